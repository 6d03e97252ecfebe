"""Running ngspice decks in a folder of their own."""

import os
import re
import subprocess
from pathlib import Path

from . import raw
from .corners import PDK_ROOT

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi
"""

# Lines of an ngspice log that void a run.
FAILURE = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|aborted|"
    r"simulation interrupted|no such vector|could not find|unknown subckt|"
    r"cannot open|fatal)", re.IGNORECASE | re.MULTILINE)
IGNORED = re.compile(r"(^.*model issue.*$|^.*unrecognized parameter.*$)", re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run"):
    """Write deck into folder, run ngspice in batch, return the log text.

    Raises SimulationError on a non-zero exit or an error line in the log. The bench's own
    limit in signoff stops a run that hangs, so no wall-clock limit is set here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["SPICE_USERINIT_DIR"]) if "SPICE_USERINIT_DIR" in os.environ else folder
    if init == folder:
        (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    cleaned = IGNORED.sub("", log)
    failure = FAILURE.search(cleaned)
    if failure:
        line = cleaned[cleaned.rfind("\n", 0, failure.start()) + 1:cleaned.find("\n", failure.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}' on {deck_path}, see {log_path}")
    return log


# Lines of ngspice's own resource report, which look like measures.
REPORT = {"stack", "resident", "shared", "text", "library", "total"}


def measures(log):
    """Values printed as 'name = number' in a log, last one wins."""
    found = {}
    for match in MEASURE.finditer(log):
        name = match.group(1).lower()
        if name.split()[0] not in REPORT:
            found[name] = float(match.group(2))
    return found


def read_raw(path):
    return raw.read(path)


def run_counted(folder, name, lines):
    """Write lines as a deck in folder and run ngspice in batch on it.

    Returns the log text, the exit code and the CPU seconds of that ngspice
    process alone, so that benches running decks side by side can count each.
    The caller judges the exit code and the log.
    """
    folder = Path(folder)
    init = Path(os.environ["SPICE_USERINIT_DIR"]) if "SPICE_USERINIT_DIR" in os.environ else folder
    if init == folder and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                       stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = log_path.read_text(errors="replace")
    return text, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime
