"""Reach estimate on the model."""

import argparse
import re
import resource
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import blocks, corners, logic_bench, plots, prbs, raw, spectrum, verilate

ROOT = corners.ROOT
REACH_BENCH = ROOT / "bench" / "reach_tb.sv"
CHANNEL = ROOT / "bench" / "channel.sp"
PORTS = ("dram_agg1", "dram_dq", "dram_agg2", "dram_dqs_t", "dram_dqs_c",
         "ctl_agg1", "ctl_dq", "ctl_agg2", "ctl_dqs_t", "ctl_dqs_c")

UI = 125.0                  # ps
BITS = 128                  # victim bits of a read of eight bursts
BER = 1e-12
TARGET_UI = 0.3
JITTER_PS = 1.5             # rms on the sampler clock, assumed

# Family of channels: ladder sections of 8 ps, each 1/12 of the 500 ps line's loss
SECTIONS = (12, 14, 16, 18, 20)
NOMINAL_SECTIONS = 12
SECTION_PS = 8.0
LINE_PS = 500.0
LOSS_AT = 4e9
LOSS_GRID = "ac lin 3 3.5g 4.5g"
LOSS_CHECK_DB = 0.01        # generated 12 sections against bench/channel.sp

# Model runs: with 127 reads every phase of each neighbour against the victim occurs once
READS = 127
CHAINS = 9                  # Vref codes side by side in bench/reach_tb.sv
SWEEP_SHIFTS = 4
WORKERS = 2

RESPONSE_CASES = ("self", "agg1", "agg2")
REPLACED = ("dq_self_step", "dq_agg1_step", "dq_agg2_step", "dq_idle_v")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRACE_LINES = {
    "vref": re.compile(r"^vref (\d+) (\d+)$"),
    "read": re.compile(rf"^read (\d+) ({NUMBER}) (\d+) (\d+) (\d+)$"),
    "pad": re.compile(rf"^pad (\d+) ({NUMBER}) ({NUMBER})$"),
    "d": re.compile(rf"^d (\d+) ({NUMBER}) ([01])$"),
}


class ReachError(RuntimeError):
    pass


def progress(text):
    print(f"reach: {text}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Bathtub

def q_function(x):
    """Gaussian tail probability Q(x), elementwise, with a relative error below 2e-7 in the far tail."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x) / np.sqrt(2.0)
    t = 1.0 / (1.0 + 0.5 * z)
    series = -1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277))))))))
    complement = t * np.exp(-z * z + series)
    return 0.5 * np.where(x >= 0.0, complement, 2.0 - complement)


def fold(times, ui=UI):
    """Crossing phases measured from the first crossing of the cluster, and the spread of the cluster.

    The phases are folded on the unit interval and the widest gap between
    neighbours is taken as the eye, so the cluster runs from 0 to the spread.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ReachError("the bathtub needs at least two crossings")
    if not np.all(np.isfinite(times)):
        raise ReachError("a crossing time is not a finite number")
    phases = np.mod(times, ui)
    order = np.sort(phases)
    gaps = np.diff(np.concatenate([order, [order[0] + ui]]))
    widest = int(np.argmax(gaps))
    start = order[(widest + 1) % order.size]
    offsets = np.mod(phases - start, ui)
    return offsets, ui - gaps[widest]


def error_rate(phase, offsets, sigmas, ui=UI):
    """Probability that the worst crossing on either side of the eye passes a sampling phase.

    Every crossing is taken to recur at every transition, so the worst one on
    each side carries the whole Gaussian tail. This is the dual-Dirac reading
    of the deterministic part, and it errs on the safe side of a mean over
    crossings, whose sample of a few thousand bits would set the weight of
    the rare patterns.
    """
    late = np.min((phase - offsets) / sigmas)
    early = np.min((offsets + ui - phase) / sigmas)
    return float(q_function(late) + q_function(early))


def check_sigmas(sigmas, count):
    try:
        sigmas = np.broadcast_to(np.asarray(sigmas, dtype=float), (count,))
    except ValueError:
        raise ReachError(f"{np.size(sigmas)} sigmas for {count} crossings") from None
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0.0):
        raise ReachError("every crossing needs a positive, finite sigma")
    return sigmas


def bathtub_eye(times, sigmas, ui=UI, ber=BER):
    """Eye in ps over which the crossing error rate stays at or below ber, and the deterministic eye.

    Each crossing is a Gaussian of its own sigma about its time, so a single
    cluster closes by Q(ber) sigma on each side (7.03 sigma at 1e-12).
    """
    offsets, spread = fold(times, ui)
    sigmas = check_sigmas(sigmas, offsets.size)
    if not 0.0 < ber < 0.5:
        raise ReachError(f"error rate {ber} lies outside 0 to 0.5")
    low, high = spread, ui

    # find the floor of the bathtub
    for _ in range(200):
        first, second = low + (high - low) / 3.0, high - (high - low) / 3.0
        if error_rate(first, offsets, sigmas, ui) <= error_rate(second, offsets, sigmas, ui):
            high = second
        else:
            low = first
    floor = (low + high) / 2.0
    if error_rate(floor, offsets, sigmas, ui) > ber:
        return 0.0, ui - spread

    # walk each wall down to the error rate
    edges = []
    for outside in (spread, ui):
        inside, beyond = floor, outside
        for _ in range(100):
            middle = (inside + beyond) / 2.0
            if error_rate(middle, offsets, sigmas, ui) <= ber:
                inside = middle
            else:
                beyond = middle
        edges.append(inside)
    return edges[1] - edges[0], ui - spread


def bathtub_curve(times, sigmas, ui=UI, points=401):
    """Phases in UI about the eye centre and the error rate at each, for a plot."""
    offsets, spread = fold(times, ui)
    sigmas = check_sigmas(sigmas, offsets.size)
    phases = np.linspace(0.0, ui, points)
    rates = np.array([error_rate(phase, offsets, sigmas, ui) for phase in phases])
    centre = (spread + ui) / 2.0
    return (phases - centre) / ui, np.clip(rates, 1e-30, 1.0)


def crossing_sigmas(slopes, jitter_ps, noise_mv):
    """Sigma of each crossing: clock jitter and receiver noise turned into time at the pad's slope (V/ps)."""
    slopes = np.abs(np.asarray(slopes, dtype=float))
    if not np.all(np.isfinite(slopes)) or np.any(slopes <= 0.0):
        raise ReachError("a crossing slope is zero or not a finite number")
    if jitter_ps < 0.0 or noise_mv < 0.0:
        raise ReachError("jitter and noise must not be negative")
    return np.sqrt(jitter_ps ** 2 + (noise_mv * 1e-3 / slopes) ** 2)


# Reach over the family

@dataclass
class Reach:
    loss_db: float
    status: str             # bracketed, above or below
    message: str


def interpolate_reach(losses, eyes, target=TARGET_UI):
    """Loss at which the eye first falls below target as the loss grows, interpolated linearly.

    A family that does not bracket the answer gives a lower bound and says so:
    the largest loss when every member keeps the target, and 0 when none does.
    """
    losses = np.asarray(losses, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    if losses.ndim != 1 or losses.shape != eyes.shape:
        raise ReachError("the family needs one eye for every loss")
    if losses.size < 2:
        raise ReachError("the family needs at least two members")
    if not np.all(np.isfinite(losses)) or not np.all(np.isfinite(eyes)):
        raise ReachError("a loss or an eye of the family is not a finite number")
    order = np.argsort(losses)
    losses, eyes = losses[order], eyes[order]
    if np.any(np.diff(losses) <= 0.0):
        raise ReachError("two members of the family have the same loss")
    short = np.nonzero(eyes < target)[0]
    if short.size == 0:
        return Reach(float(losses[-1]), "above",
                     f"every member keeps {target} UI, so the reach is at least {losses[-1]:.2f} dB, the largest "
                     f"loss of the family; the figure printed is that lower bound, not an extrapolation")
    first = int(short[0])
    if first == 0:
        return Reach(0.0, "below",
                     f"no member keeps {target} UI, so the reach lies below {losses[0]:.2f} dB, the smallest loss "
                     f"of the family; the figure printed is 0, not an extrapolation")
    low, high = losses[first - 1], losses[first]
    above, under = eyes[first - 1], eyes[first]
    loss = low + (above - target) * (high - low) / (above - under)
    message = f"the eye falls to {target} UI between {low:.2f} and {high:.2f} dB"
    if np.any(eyes[first:] >= target):
        message += ", and it opens again at a larger loss of the family"
    return Reach(float(loss), "bracketed", message)


# Channels of the family

def section_delay(sections):
    """Delay of the lossless T line that completes a line of sections/12 times 500 ps."""
    return sections * (LINE_PS / NOMINAL_SECTIONS - SECTION_PS)


def channel_subckt(sections):
    """bench/channel.sp's channel with its ladder lengthened to a number of channel_section."""
    if not isinstance(sections, int) or sections < 1:
        raise ReachError(f"a channel needs a whole, positive number of sections, not {sections!r}")
    name = f"channel_{sections}"
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    before = list(PORTS[:5])
    for index in range(1, sections + 1):
        after = [f"s{index}_{line}" for line in range(1, 6)]
        lines.append(f"X{index} {' '.join(before)} {' '.join(after)} channel_section")
        before = after
    delay = section_delay(sections)
    for line, port in enumerate(PORTS[5:], 1):
        lines.append(f"T{line} {before[line - 1]} 0 {port} 0 z0=40 td={delay:.6g}p rel=10")
    lines.append(f".ends {name}")
    return name, lines


def loss_deck(sections):
    """Victim loss of every member, and of bench/channel.sp, between 40 ohm ports."""
    lines = ["channel family victim loss", f".include {CHANNEL}"]
    names = [("channel", "channel")]
    for count in sections:
        name, subckt = channel_subckt(count)
        lines += subckt
        names.append((f"s{count}", name))
    for tag, name in names:
        nodes = [f"{tag}_{port}" for port in PORTS]
        lines += [f"Vsource_{tag} source_{tag} 0 dc 0 ac 1", f"Rsource_{tag} source_{tag} {tag}_dram_dq 40",
                  f"X{tag} {' '.join(nodes)} {name}"]
        lines += [f"R{tag}_{port} {tag}_{port} 0 40" for port in PORTS if port != "dram_dq"]
    saved = " ".join(f"v(source_{tag}) v({tag}_ctl_dq)" for tag, _ in names)
    lines += [".control", LOSS_GRID, f"write loss.raw {saved}", ".endc", ".end"]
    return lines, [tag for tag, _ in names]


def read_losses(vectors, tags):
    """Loss at 4 GHz of each tag's victim, S21 = 2 v(ctl_dq) / v(source)."""
    frequency = need(vectors, "frequency")[0].real
    losses = {}
    for tag in tags:
        output, source = need(vectors, f"v({tag}_ctl_dq)", f"v(source_{tag})")
        try:
            losses[tag] = spectrum.loss_db(frequency, spectrum.s21_from_voltages(output, source), LOSS_AT)
        except spectrum.SpectrumError as error:
            raise ReachError(f"loss of {tag}: {error}") from None
    return losses


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ReachError(f"the simulation wrote no {', '.join(missing)}")
    return [vectors[name] for name in names]


def measure_losses(folder, header, netlist, corner, sections):
    bench = blocks.Bench(folder, header, netlist, corner)
    lines, tags = loss_deck(sections)
    bench.run("loss", lines)
    losses = read_losses(bench.vectors("loss.raw"), tags)
    own = losses.pop("channel")
    if NOMINAL_SECTIONS in sections and abs(losses[f"s{NOMINAL_SECTIONS}"] - own) > LOSS_CHECK_DB:
        raise ReachError(f"the generated channel of {NOMINAL_SECTIONS} sections loses "
                         f"{losses[f's{NOMINAL_SECTIONS}']:.3f} dB at 4 GHz against {own:.3f} dB for bench/channel.sp")
    progress(f"bench/channel.sp loses {own:.3f} dB at 4 GHz between 40 ohm ports")
    return {count: losses[f"s{count}"] for count in sections}, sum(bench.cpu.values())


def response_deck(bench, sections):
    """The block measurement's channel deck with a longer channel, for the victim's three responses."""
    corner = bench.corner
    name, subckt = channel_subckt(sections)
    lines = bench.prelude(f"channel of {sections} sections into the lane's pads", bench=["channel"])
    lines += subckt
    lines += [f"Vs_{line} s_{line} 0 dc 0 ac 0" for line in blocks.LINES]
    circuit = blocks.channel_circuit({line: f"s_{line}" for line in blocks.LINES}, blocks.vref_level(corner))
    swapped = [line[:-len(" channel")] + f" {name}" for line in circuit if line.startswith("Xchannel ")]
    if len(swapped) != 1:
        raise ReachError("the block measurement's channel circuit holds no single Xchannel line")
    lines += [swapped[0] if line.startswith("Xchannel ") else line for line in circuit]
    points = int(round(blocks.AC_TOP_HZ / blocks.AC_STEP_HZ)) + 1
    middle = corner.vddq / 2
    control = [".control", "op", "write channel_idle.raw v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)"]
    control += [f"alter @vs_{line}[dc] = {middle:.6g}" for line in ("agg1", "dq", "agg2")]
    control += [f"alter @vs_dqs_c[dc] = {corner.vddq:.6g}"]
    for case in RESPONSE_CASES:
        driven = "dq" if case == "self" else case
        for line in blocks.LINES:
            control.append(f"alter @vs_{line}[acmag] = {1 if line == driven else 0}")
        control += [f"ac lin {points} 0 {blocks.AC_TOP_HZ:.6g}",
                    f"write channel_{case}.raw v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)"]
    control += [".endc", ".end"]
    return lines + control


def member_responses(folder, header, netlist, corner, sections):
    bench = blocks.Bench(folder, header, netlist, corner)
    bench.run("channel_ac", response_deck(bench, sections))
    records = blocks.channel_responses(bench, list(RESPONSE_CASES))
    return {name: records[name] for name in REPLACED}, sum(bench.cpu.values())


def member_params(base, responses, path, sections, source):
    """A copy of the corner's parameter file with the victim's responses of a longer channel."""
    records = {name: list(values) for name, values in base.items()}
    records.update({name: list(values) for name, values in responses.items()})
    comments = [f"Model parameters of the corner with the DQ responses of a channel of {sections} ladder sections",
                f"written by dasher.reach from {source}; every other record is the corner's own",
                "Times in ps and voltages in V unless a name says mv; responses per volt of the DRAM source"]
    blocks.write_params(path, records, comments)


# Model runs

@dataclass
class Trace:
    vref: dict = field(default_factory=dict)        # chain: code
    reads: list = field(default_factory=list)       # (start ps, phase of bits 2, 3 and 4)
    pad: dict = field(default_factory=dict)         # chain: [(time ps, slope V/ps)]
    d: dict = field(default_factory=dict)           # chain: [(time ps, rising)]


def parse_trace(path):
    """The reach testbench's trace; a garbled, missing or out-of-order line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReachError(f"cannot read the reach trace {path}: {error.strerror}") from None
    trace = Trace()
    for number, line in enumerate(lines, 1):
        kind = line.split(" ", 1)[0]
        match = TRACE_LINES[kind].match(line) if kind in TRACE_LINES else None
        if match is None:
            raise ReachError(f"{path}:{number}: '{line}' is not a trace line")
        fields = match.groups()
        if kind == "vref":
            trace.vref[int(fields[0])] = int(fields[1])
        elif kind == "read":
            if int(fields[0]) != len(trace.reads):
                raise ReachError(f"{path}:{number}: read {fields[0]} is out of order")
            trace.reads.append((float(fields[1]), tuple(int(field) for field in fields[2:])))
        elif kind == "pad":
            trace.pad.setdefault(int(fields[0]), []).append((float(fields[1]), float(fields[2])))
        else:
            trace.d.setdefault(int(fields[0]), []).append((float(fields[1]), fields[2] == "1"))
    if not trace.vref or not trace.reads:
        raise ReachError(f"{path}: the trace lacks vref or read lines")
    unknown = sorted((set(trace.pad) | set(trace.d)) - set(trace.vref))
    if unknown:
        raise ReachError(f"{path}: chain {unknown[0]} has crossings but no vref line")
    return trace


def victim_bits(phase, pattern=tuple(prbs.prbs7(127))):
    return [pattern[(phase + k) % 127] for k in range(BITS)]


def transitions(bits):
    return sum(bits[k] != bits[k + 1] for k in range(len(bits) - 1))


@dataclass
class ChainResult:
    code: int
    eye_ui: float           # at the error rate
    open_ui: float          # deterministic
    crossings: int
    note: str = ""
    times: np.ndarray = None
    sigmas: np.ndarray = None


def cluster_centre(times, ui=UI):
    """Phase of the middle of the crossing cluster on the unit interval."""
    times = np.asarray(times, dtype=float)
    offsets, spread = fold(times, ui)
    start = float(np.mod(times[int(np.argmin(offsets))], ui))
    return float(np.mod(start + spread / 2.0, ui))


def slots(times, rising, start, centre, ui=UI):
    """Bit slot of each crossing of a read, counted from the first crossing, the rise of bit 0.

    Each crossing goes to the nearest slot of the grid through the cluster's
    centre, so the slots need no path delay. None when the read's first
    crossing is not a rise.
    """
    if not times or not rising[0]:
        return None
    first = int(round((times[0] - start - centre) / ui))
    return [int(round((time - start - centre) / ui)) - first for time in times]


def evaluate_chain(trace, chain, jitter_ps, noise_mv, ui=UI, ber=BER):
    """Eye of one Vref code over every read, from the d crossings of each data transition and their sigmas.

    Every crossing is put into its bit slot. Each transition between bits 0
    and 127 of a read must hold exactly one d crossing of its direction, and
    no other slot may hold one but the rise of bit 0 after the low preamble and
    the fall after bit 127, which are left out as in the lane's eye. Anything
    else is a runt or a lost pulse, so the eye of the code is closed. The
    slope of a transition is the smallest one of the pad's crossings in its
    slot, because a pad that crosses Vref more than once there lingers near it.
    """
    code = trace.vref[chain]
    pads = sorted(trace.pad.get(chain, []))
    edges = sorted(trace.d.get(chain, []))
    if len(edges) < 2 or len(pads) < 2:
        return ChainResult(code, 0.0, 0.0, 0, "fewer than two crossings")
    pad_times = np.array([time for time, _ in pads])
    edge_times = np.array([time for time, _ in edges])
    edge_centre = cluster_centre(edge_times, ui)
    pad_centre = cluster_centre(pad_times, ui)
    starts = [start for start, _ in trace.reads] + [np.inf]
    times, slopes = [], []
    for index, (start, phases) in enumerate(trace.reads):
        bits = victim_bits(phases[1])
        if bits[0] != 1:
            raise ReachError(f"read {index} starts the victim at phase {phases[1]}, whose first bit is not a one")
        stop = starts[index + 1]
        own_edges = edges[np.searchsorted(edge_times, start):np.searchsorted(edge_times, stop)]
        own_pads = pads[np.searchsorted(pad_times, start):np.searchsorted(pad_times, stop)]
        edge_slots = slots([time for time, _ in own_edges], [rise for _, rise in own_edges], start, edge_centre, ui)
        pad_slots = slots([time for time, _ in own_pads], [slope > 0 for _, slope in own_pads], start, pad_centre, ui)
        if edge_slots is None or pad_slots is None:
            return ChainResult(code, 0.0, 0.0, 0, f"read {index}: the first crossing is not the rise of bit 0")
        expected = {0: True, **{k: bool(bits[k]) for k in range(1, BITS) if bits[k] != bits[k - 1]}}
        if bits[-1]:
            expected[BITS] = False
        found = {}
        for slot, (time, rise) in zip(edge_slots, own_edges):
            if slot in found or expected.get(slot) is not rise:
                return ChainResult(code, 0.0, 0.0, 0, f"read {index}: a d edge in bit slot {slot} that the data "
                                                      f"do not call for")
            found[slot] = time
        if set(found) != set(expected):
            lost = min(set(expected) - set(found))
            return ChainResult(code, 0.0, 0.0, 0, f"read {index}: no d edge for the transition into bit {lost}")
        lowest = {}
        for slot, (_, slope) in zip(pad_slots, own_pads):
            lowest[slot] = min(lowest.get(slot, np.inf), abs(slope))
        for slot in sorted(found):
            if slot in (0, BITS):
                continue
            if slot not in lowest:
                return ChainResult(code, 0.0, 0.0, 0, f"read {index}: no pad crossing for the transition into "
                                                      f"bit {slot}")
            times.append(found[slot])
            slopes.append(lowest[slot])
    times = np.array(times)
    sigmas = crossing_sigmas(slopes, jitter_ps, noise_mv)
    eye, opening = bathtub_eye(times, sigmas, ui, ber)
    return ChainResult(code, eye / ui, opening / ui, times.size, times=times, sigmas=sigmas)


def best_chain(results):
    """Widest eye at the error rate; on a tie the deterministic eye, then the lower code."""
    return max(results, key=lambda result: (round(result.eye_ui, 9), round(result.open_ui, 9), -result.code))


def build_bench(folder):
    try:
        return verilate.build(folder, [*logic_bench.model_sources(), REACH_BENCH], "reach_tb",
                              options=["--no-sched-zero-delay"])
    except (logic_bench.BenchError, verilate.VerilateError) as error:
        raise ReachError(f"the reach testbench did not build: {error}") from None


def sweep(binary, folder, name, params, first, deskew_code, jitter_ps, noise_mv, reads):
    """Run the testbench at CHAINS Vref codes from first; return the result of each code."""
    path = folder / f"{name}_vref_{first}.txt"
    try:
        verilate.run(binary, [f"params={Path(params).resolve()}", f"reads={reads}", f"vref_first={first}",
                              f"deskew_code={deskew_code}", f"trace={path.resolve()}"], folder,
                     f"{name}_vref_{first}.log")
    except verilate.VerilateError as error:
        raise ReachError(f"the reach testbench failed: {error}") from None
    trace = parse_trace(path)
    if len(trace.reads) != reads or sorted(trace.vref.values()) != list(range(first, first + CHAINS)):
        raise ReachError(f"{path}: {len(trace.reads)} reads and Vref codes {sorted(trace.vref.values())}, "
                         f"expected {reads} reads and {CHAINS} codes from {first}")
    return [evaluate_chain(trace, chain, jitter_ps, noise_mv) for chain in sorted(trace.vref)]


def run_member(binary, folder, name, params, vref_code, deskew_code, jitter_ps, noise_mv, reads=READS):
    """Eye of one member at its best Vref, moving the sweep until the best code lies inside it.

    A sweep that finds the eye closed at every code is followed by one sweep
    below and one above it before the member counts as closed.
    """
    folder = Path(folder)
    top = 255 - CHAINS + 1
    first = min(max(vref_code - CHAINS // 2, 0), top)
    results = sweep(binary, folder, name, params, first, deskew_code, jitter_ps, noise_mv, reads)
    if best_chain(results).open_ui == 0.0:
        for other in sorted({min(max(first - CHAINS, 0), top), min(max(first + CHAINS, 0), top)} - {first}):
            found = sweep(binary, folder, name, params, other, deskew_code, jitter_ps, noise_mv, reads)
            if best_chain(found).open_ui > 0.0:
                first, results = other, found
                break
        else:
            closed = best_chain(results)
            low, high = max(first - CHAINS, 0), min(first + 2 * CHAINS - 1, 255)
            closed.note = f"closed at every Vref code from {low} to {high}; {closed.note}"
            return closed, results
    for _ in range(SWEEP_SHIFTS):
        best = best_chain(results)
        index = results.index(best)
        if 0 < index < CHAINS - 1 or (first, index) in ((0, 0), (top, CHAINS - 1)):
            return best, results
        first = min(max(first + index - CHAINS // 2, 0), top)
        results = sweep(binary, folder, name, params, first, deskew_code, jitter_ps, noise_mv, reads)
    best = best_chain(results)
    if 0 < results.index(best) < CHAINS - 1:
        return best, results
    raise ReachError(f"the best Vref code still lies at the end of the sweep after {SWEEP_SHIFTS} moves")


# Whole estimate

@dataclass
class Member:
    sections: int
    loss_db: float
    best: ChainResult


def estimate(folder, header, netlist, corner, params, vref_code, deskew_code, jitter_ps=JITTER_PS,
             sections=SECTIONS, reads=READS, workers=WORKERS):
    """Measure the family, run the model on each member and return (reach, members, cpu seconds)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began_python, began_children = time.process_time(), children_cpu()
    base = blocks.read_params(params)
    noise_mv = float(base["dq_rx_noise_mv"][0])
    progress(f"family of {', '.join(str(count) for count in sections)} ladder sections of {SECTION_PS:g} ps, "
             f"{NOMINAL_SECTIONS} being the project's channel; model estimate with {jitter_ps} ps rms of clock "
             f"jitter (assumed) and {noise_mv:.3f} mV rms of receiver noise (measured) on the pad's slope, "
             f"eye at {BER:g} from Q = 7.03, {reads} reads of {BITS} bits a member at new PRBS7 phases each")

    # measure the loss at 4 GHz
    losses, spice = measure_losses(folder / "loss", header, netlist, corner, sections)

    # take the pad responses of the longer members
    longer = [count for count in sections if count != NOMINAL_SECTIONS]
    with ThreadPoolExecutor(workers) as pool:
        jobs = {count: pool.submit(member_responses, folder / f"sections_{count}", header, netlist, corner, count)
                for count in longer}
        responses = {}
        for count, job in jobs.items():
            try:
                responses[count], cpu = job.result()
            except (blocks.BlockError, blocks.ParamsError, raw.RawError) as error:
                raise ReachError(f"channel of {count} sections: {error}") from None
            spice += cpu

    # write one parameter file a member
    files = {}
    for count in sections:
        if count == NOMINAL_SECTIONS:
            files[count] = Path(params)
            continue
        files[count] = folder / f"sections_{count}" / blocks.PARAMS_NAME
        member_params(base, responses[count], files[count], count, params)

    # run the model on every member
    before = children_cpu()
    binary = build_bench(folder / "model")
    build = children_cpu() - before
    before = children_cpu()
    members = []
    for count in sections:
        best, _ = run_member(binary, folder / "model", f"sections_{count}", files[count], vref_code, deskew_code,
                             jitter_ps, noise_mv, reads)
        members.append(Member(count, losses[count], best))
        if best.open_ui == 0.0:
            progress(f"{count} sections: {losses[count]:.2f} dB at 4 GHz, eye closed ({best.note})")
        else:
            progress(f"{count} sections: {losses[count]:.2f} dB at 4 GHz, best Vref code {best.code}, eye "
                     f"{best.open_ui:.3f} UI without and {best.eye_ui:.3f} UI with the random terms over "
                     f"{best.crossings} crossings")
    runs = children_cpu() - before

    reach = interpolate_reach([member.loss_db for member in members], [member.best.eye_ui for member in members])
    progress(f"reach at {TARGET_UI} UI and {BER:g}: {reach.loss_db:.2f} dB ({reach.message}); model estimate")
    cpu = children_cpu() - began_children + time.process_time() - began_python
    progress(f"CPU: {spice:.1f} s in ngspice, {build:.1f} s for the Verilator build, {runs:.1f} s in the model "
             f"runs, {cpu:.1f} s in all")
    return reach, members, cpu


def plot(path, members, title, command):
    plt = plots.pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=80)
    for member in members:
        best = member.best
        if best.times is None:
            continue
        phases, rates = bathtub_curve(best.times, best.sigmas)
        axes.semilogy(phases, rates, linewidth=1.0,
                      label=f"{member.sections} sections, {member.loss_db:.1f} dB: {best.eye_ui:.2f} UI")
    axes.axhline(BER, color="black", linewidth=0.6, linestyle="--")
    axes.set_ylim(1e-24, 1.0)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("crossing error rate")
    axes.set_title("\n".join([title, *textwrap.wrap(command, 80, break_on_hyphens=False)]), fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": command})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the reach of the DQ path on the model over a family "
                                                 "of longer channels, by hand at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder, build/reach/CORNER unless given")
    parser.add_argument("--params", help="parameter file of the corner; the blocks are measured unless given")
    parser.add_argument("--vref", type=int, help="Vref code at the middle of the first sweep")
    parser.add_argument("--deskew", type=int, default=0, help="deskew code of the victim")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at a time")
    parser.add_argument("--plot", help="write the bathtub of every member to this PNG file")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "reach" / args.corner).resolve()
    command = "python3 -m dasher.reach " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        header, netlist, corner = blocks.hand_setup(args.corner, folder / "blocks")
        params = args.params
        if params is None:
            blocks.measure_blocks(folder / "blocks", header, netlist, corner, command)
            params = folder / "blocks" / blocks.PARAMS_NAME
        vref = args.vref if args.vref is not None else int(round(blocks.vref_level(corner) / 2.5e-3))
        reach, members, _ = estimate(folder / "reach", header, netlist, corner, params, vref, args.deskew,
                                      workers=args.workers)
        if args.plot:
            title = f"Bathtub at the sampler input at {args.corner}, model estimate with {JITTER_PS} ps rms jitter"
            plot(args.plot, members, title, command)
            progress(f"bathtub written to {args.plot}")
    except (ReachError, blocks.BlockError, blocks.ParamsError, raw.RawError, OSError) as error:
        progress(f"failed: {error}")
        return 1
    print(f"reach_db = {reach.loss_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
