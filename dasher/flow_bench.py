"""Logic flow bench."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .corners import ROOT

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"
# Every core of the CI machine. Runs on four and eight threads gave
# byte-identical databases through global route (doc/flow.rst), and only
# detailed route and global placement use more than one thread.
THREADS = 8

# Kit Liberty lists for the routed timing, one corner a session
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))

# Stages of the flow, as their logs appear
STAGES = (
    ("1_2_yosys", "synthesis"), ("2_1_floorplan", "floorplan"), ("3_3_place_gp", "global placement"),
    ("3_5_place_dp", "detailed placement"), ("4_1_cts", "clock tree and repair"),
    ("5_1_grt", "global route and repair"), ("5_2_route", "detailed route"), ("6_report", "final report"),
)

# Steps of the flow that the stage times group, by the first characters of their logs
STEP_GROUPS = (
    ("1_", "synthesis"), ("2_", "floorplan, tap cells and power grid"),
    ("3_", "placement, pins and resizing"), ("4_", "clock tree and the repair after it"),
    ("5_1", "global route with pin access and repair"), ("5_2", "detailed route"),
    ("5_3", "fill cells"), ("6_", "final report with extraction"),
)

UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER = re.compile(r"^corner (\w+)\s*$")
VIOLATION = re.compile(r"^violation type:")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) ")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.MULTILINE)
SCALE = {"ps": 1e-3, "ns": 1.0}


class FlowError(Exception):
    pass


def log(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def parse_timing(text, source="timing report"):
    """Corner name, worst setup and worst hold slack in ns of one routed timing report."""
    corner = None
    unit = None
    slacks = {}
    for line in text.splitlines():
        match = CORNER.match(line)
        if match:
            if corner is not None:
                raise FlowError(f"{source}: two corner lines")
            corner = match.group(1)
            continue
        match = UNIT.match(line)
        if match:
            unit = match.group(1)
            continue
        if SETUP_WARNING.match(line):
            raise FlowError(f"{source}: the constraints leave paths untimed: {line.strip()}")
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{source}: cannot read {line.strip()!r}")
            side, value = match.groups()
            if side in slacks:
                raise FlowError(f"{source}: two worst {side} slacks")
            try:
                slacks[side] = float(value)
            except ValueError:
                raise FlowError(f"{source}: slack {value!r} is not a number") from None
            if slacks[side] != slacks[side] or abs(slacks[side]) == float("inf"):
                raise FlowError(f"{source}: slack {value!r} is not a finite number")
    if corner is None:
        raise FlowError(f"{source}: no corner line")
    if unit is None:
        raise FlowError(f"{source}: no time unit")
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"{source}: no worst {side} slack")
    return corner, slacks["max"] * SCALE[unit], slacks["min"] * SCALE[unit]


def worst_slacks(reports):
    """Worst setup and hold slack (ns) over reports of distinct corners, with the corners that set them."""
    if not reports:
        raise FlowError("no timing reports")
    seen = set()
    setup = hold = None
    for corner, setup_ns, hold_ns in reports:
        if corner in seen:
            raise FlowError(f"corner {corner} reported twice")
        seen.add(corner)
        if setup is None or setup_ns < setup[0]:
            setup = (setup_ns, corner)
        if hold is None or hold_ns < hold[0]:
            hold = (hold_ns, corner)
    return setup, hold


def parse_drc(text, source="route DRC report"):
    """Count of violations in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"{source} line {number}: cannot read {line.strip()!r}")
        elif count == 0:
            raise FlowError(f"{source} line {number}: detail before any violation")
    return count


def router_count(text, source="detailed route log"):
    """The violation count of the detailed router's last iteration, from its log."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise FlowError(f"{source}: no violation count")
    return int(counts[-1])


def elapsed_seconds(text, source="step log"):
    """Wall time of one flow step from the elapsed line at the end of its log."""
    found = ELAPSED.findall(text)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} elapsed-time lines, not one")
    hours, minutes, seconds = found[0]
    return 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)


def stage_times(logs):
    """Wall seconds of each group of steps, from the step logs of a finished flow."""
    times = {name: 0.0 for _, name in STEP_GROUPS}
    paths = sorted(Path(logs).glob("[1-6]_*.log"))
    if not paths:
        raise FlowError(f"no step logs in {logs}")
    for path in paths:
        if path.name.endswith(".tmp.log"):
            raise FlowError(f"{path} belongs to a step that did not finish")
        group = next((name for prefix, name in STEP_GROUPS if path.name.startswith(prefix)), None)
        if group is None:
            raise FlowError(f"{path.name} belongs to no stage")
        times[group] += elapsed_seconds(path.read_text(errors="replace"), str(path))
    return times


def flow_environment(threads):
    environment = dict(os.environ)

    # Yosys's abc stalls under a long TMPDIR or a dumb terminal
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") in ("", "dumb"):
        environment["TERM"] = "xterm"

    environment["DASHER_ROOT"] = str(ROOT)
    environment["NUM_CORES"] = str(threads)
    return environment


def make_command(work, *targets):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def run_flow(work, threads, gds=False):
    """Run the stock flow through the final report, logging each stage as it starts.

    The target is the final report's log, which brings the extracted
    parasitics that the timing reads. The GDS, which no figure needs, is made
    only on request, for the layout plot.
    """
    logs = work / "logs" / "asap7" / "dasher_lane" / "base"
    command = make_command(work, "finish" if gds else str(logs / "6_report.log"))
    output = work / "make.log"
    log(f"running the flow in {work} with {threads} threads")
    start = time.monotonic()
    with open(output, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT,
                                   env=flow_environment(threads))
        announced = set()
        while process.poll() is None:
            for stem, name in STAGES:
                if stem not in announced and any(logs.glob(f"{stem}*.log")):
                    announced.add(stem)
                    log(f"{name} started at {time.monotonic() - start:.0f} s")
            time.sleep(2)
    wall = time.monotonic() - start
    if process.returncode != 0:
        tail = output.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow failed (make exit {}), last lines of {}:\n{}".format(
            process.returncode, output, "\n".join(tail)))
    return wall


def library_files(work, variable):
    """Liberty files that the platform lists under one variable."""
    result = subprocess.run(make_command(work, f"print-{variable}"), capture_output=True, text=True,
                            env=flow_environment(1))
    if result.returncode != 0:
        raise FlowError(f"cannot read {variable} from the flow: {result.stderr.strip()[-300:]}")
    for line in result.stdout.splitlines():
        if line.startswith(f"{variable}: "):
            files = line.split(":", 1)[1].split()
            if not files:
                break
            for name in files:
                if not Path(name).is_file():
                    raise FlowError(f"{variable} names a missing file {name}")
            return files
    raise FlowError(f"the flow gave no {variable}")


def time_corner(work, results, corner, variable):
    """Routed timing at one corner in an OpenROAD session of its own."""
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    environment = flow_environment(1)
    environment.update({
        "DASHER_LIBERTY": " ".join(library_files(work, variable)),
        "DASHER_ODB": str(odb), "DASHER_SPEF": str(spef), "DASHER_SDC": str(SDC), "DASHER_CORNER": corner,
    })
    report = work / f"timing_{corner}.rpt"
    with open(report, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = report.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see {report}")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"timing at {corner}: {errors[0]}")
    found = parse_timing(text, str(report))
    if found[0] != corner:
        raise FlowError(f"{report} is for corner {found[0]}, not {corner}")
    log(f"{corner}: setup slack {found[1]:.4f} ns, hold slack {found[2]:.4f} ns")
    return found


def evaluate(work):
    """Figures of a finished flow in work."""
    results = work / "results" / "asap7" / "dasher_lane" / "base"
    drc = work / "reports" / "asap7" / "dasher_lane" / "base" / "5_route_drc.rpt"
    route_log = work / "logs" / "asap7" / "dasher_lane" / "base" / "5_2_route.log"
    for path in (drc, route_log):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    violations = parse_drc(drc.read_text(errors="replace"), str(drc))

    # An empty report also follows a clean route, so hold it against the log
    logged = router_count(route_log.read_text(errors="replace"), str(route_log))
    if logged != violations:
        raise FlowError(f"{drc.name} lists {violations} violations, the router's log {logged}")
    log(f"detailed route: {violations} violations in {drc.name}")
    reports = [time_corner(work, results, corner, variable) for corner, variable in CORNERS]
    setup, hold = worst_slacks(reports)
    log(f"worst setup slack at {setup[1]}, worst hold slack at {hold[1]}")
    return {"setup_slack_ns": setup[0], "hold_slack_ns": hold[0], "route_violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the byte-lane logic, timed at slow and fast.")
    parser.add_argument("--corner", help="accepted by hand for the common bench pattern; the flow times slow and fast")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--threads", type=int, default=THREADS, help="NUM_CORES of the flow")
    parser.add_argument("--gds", action="store_true", help="also stream the GDS for the layout plot")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a finished flow in the folder without running it")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        if args.folder or args.corner:
            parser.error("signoff sets the folder, and the flow has no corner")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.folder or ROOT / "build" / "flow").resolve()
        if args.corner:
            log(f"corner {args.corner} not used, the flow times the kit's slow and fast corners")
    work = folder / "flow"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # Start from the sources every time
        if not args.reports_only:
            for tool in ("make", "yosys", "openroad"):
                if shutil.which(tool) is None:
                    raise FlowError(f"{tool} is not on PATH")
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
            wall = run_flow(work, args.threads, args.gds)
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
            log(f"flow took {wall:.0f} s wall and {cpu:.0f} s CPU on {args.threads} threads")
            for name, seconds in stage_times(work / "logs" / "asap7" / "dasher_lane" / "base").items():
                log(f"stage {name}: {seconds:.0f} s")
        elif not work.is_dir():
            raise FlowError(f"no flow run in {work}")

        figures = evaluate(work)
    except (FlowError, OSError) as error:
        log(f"failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
