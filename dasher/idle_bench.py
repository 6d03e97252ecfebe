"""Idle strobe bench."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import blocks, corners, measure, ngspice, raw, stimulus

ROOT = corners.ROOT
CELLS = ["term", "rx_bias", "dqs_rx", "dqs_gate"]
BENCH_MODELS = ["bench/channel.sp", "bench/dram.sp"]
WORKERS = 2

# Lay out the held-open part
SETTLE = 3e-9               # release to the first idle window
WINDOW = 20e-9
STATES = ("terminated", "shorted", "open")
GATE_LEAD = 1               # controller cycles from gate_en to the first strobe edge
NORMAL_CODE = 0             # one burst of 8 strobe cycles
HELD_CODE = 7               # above the one burst sent, so the gate stays open
BURST_CYCLES = 8
SHORT_OHMS = 10.0
TAIL = 1.0e-9               # after the last strobe edge at the DRAM, past the channel and the gate
OPENING = 0.5e-9            # gate_en to the first window
OPEN_GRACE = 0.5e-9         # window start to the check that open is high
RETRY_STEP = 1e-12          # carried a toggling receiver through where 2 ps with trtol=1 stopped
IDLE_STEP = 25e-12
RAMP = 100e-12              # supply ramp from 0 V
SETTLE_START = 1.1e-9
CHANNEL = 0.5e-9            # DRAM to pins
RING = 0.3e-9               # after the release at the pins
GUARD_STEP = 5e-12
GUARD_MARGIN = 20e-12
GUARD_AFTER = 300e-12

# Set the noise on each receiver input
NOISE_SEED = 2024
NOISE_STEP = 25e-12
NOISE_RMS = 2e-3

# Set the mismatch seeds and the threshold search
SEEDS = blocks.OFFSET_SEEDS
NEAREST = 2
CM_STEP = 0.05
LOOP_GAIN = 10.0
CLAMP = 0.2                 # V, largest differential input of the threshold loop

# Bound a clean logic level, share of vdd
LOW_BAND = 0.1
HIGH_BAND = 0.9

# Receivers of the pair, each with its own mismatch in a seeded run
RECEIVERS = ("xrx_rise", "xrx_fall")

# Nodes counted in every idle window: both receiver outputs, the strobe that the
# gate's latch rebuilds from them, and the gated strobe
COUNTED = (("v(rise)", "rise"), ("v(fall)", "fall"), ("v(xgate.dqs)", "rebuilt strobe"), ("v(dqs_g)", "dqs_g"))

# dqs_g carries the strobe inverted, so the strobe's rising edges are its falling ones
STROBE_RISE = -1

PROBES = ["v(pad_dqs_t)", "v(pad_dqs_c)", "v(rx_dqs_t)", "v(rx_dqs_c)", "v(rise)", "v(fall)", "v(xgate.dqs)",
          "v(dqs_g)", "v(open)", "v(gate_en)"]


def log(text):
    print(f"idle_strobe: {text}", file=sys.stderr, flush=True)


# Count edges and mid levels

def window_samples(t, v, start, stop, name):
    """Samples of v with start <= t < stop, after checking the waveform."""
    t, v = measure._waveform(t, v, name)
    if not start < stop:
        raise measure.MeasureError(f"{name}: empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"{name}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside "
                                   f"the waveform")
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{name}: fewer than two samples in the window")
    return t[inside], v[inside]


def edges(t, v, vdd, start, stop, direction=0, name="signal"):
    """Crossings of vdd/2 inside the window; direction +1 counts rising ones only, -1 falling."""
    t, v = window_samples(t, v, start, stop, name)
    return int(measure.crossings(t, v, vdd / 2, direction=direction, name=name).size)


def mid_levels(t, v, vdd, start, stop, name="signal"):
    """Runs of consecutive samples inside the window that lie outside both rail bands.

    Each run counts once, so a runt that stays between the bands counts,
    and so does the middle of an ordinary edge that a sample happens to hit.
    """
    t, v = window_samples(t, v, start, stop, name)
    middle = (v > LOW_BAND * vdd) & (v < HIGH_BAND * vdd)
    return int(np.count_nonzero(middle[1:] & ~middle[:-1]) + int(middle[0]))


def worst_idle(counts):
    """The largest idle count over runs."""
    counts = list(counts)
    if not counts:
        raise measure.MeasureError("no idle counts to compare")
    return max(counts)


def worst_burst(counts, expected=BURST_CYCLES):
    """The burst count furthest from expected, the lower one on a tie."""
    counts = list(counts)
    if not counts:
        raise measure.MeasureError("no burst counts to compare")
    return min(counts, key=lambda count: (-abs(count - expected), count))


def nearest(margins, count=NEAREST):
    """Seeds of the count smallest margins, smallest first. margins maps seed to a margin or a tuple of them."""
    if len(margins) < count:
        raise measure.MeasureError(f"{len(margins)} seeds gave a margin, {count} are needed")
    return [seed for seed, _ in sorted(margins.items(), key=lambda item: (item[1], item[0]))[:count]]


# Draw seeded noise

def noise_points(seed, stop, step=NOISE_STEP, rms=NOISE_RMS):
    """PWL points of Gaussian noise, samples every step and linear between them.

    Linear interpolation leaves two thirds of the sample variance in the
    waveform, so the samples are drawn wider by the square root of 3/2.
    """
    if stop <= 0 or step <= 0 or rms < 0:
        raise ValueError("noise needs a positive span and step and a non-negative rms")
    count = int(np.ceil(stop / step)) + 1
    generator = np.random.default_rng(seed)
    values = generator.standard_normal(count) * rms * np.sqrt(1.5)
    return [(k * step, float(value)) for k, value in enumerate(values)]


def pwl_rms(points):
    """rms of a piecewise-linear waveform over its span."""
    t = np.array([p[0] for p in points], dtype=float)
    v = np.array([p[1] for p in points], dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("rms needs at least two points in increasing time")
    a, b, width = v[:-1], v[1:], np.diff(t)
    return float(np.sqrt(np.sum(width * (a * a + a * b + b * b) / 3) / (t[-1] - t[0])))


def series_source(name, positive, negative, points, per_line=6):
    """A B source of pwl(time) between two nodes."""
    text = stimulus.format_pwl(name, positive, points, per_line).split("\n")
    head = f"B{name} {positive} 0 V"
    if not text[0].startswith(head):
        raise ValueError(f"unexpected source line {text[0]!r}")
    text[0] = f"B{name} {positive} {negative} V" + text[0][len(head):]
    return "\n".join(text)


# Lay out the run

@dataclass
class Plan:
    """The transient of one run: the reads, the pin states, the logic inputs and the windows."""
    name: str
    reads: list                 # strobe reads, the last one released unless held
    held: bool                  # the DRAM keeps driving after the last read
    odt: list                   # (time, 0 or 1) changes, ODT on at the start
    short: list                 # (time, 0 or 1) changes, pins apart at the start
    odt_start: int
    gate: list                  # (time, 0 or 1) changes of gate_en, low at the start
    code: list                  # (time, burst code) changes
    code_start: int
    stop: float
    step: float                 # largest time step
    windows: list = None        # idle windows (state, start, stop)
    burst_start: float = None
    busy: list = None           # spans that need short steps


def channel_span(read, lead=CHANNEL):
    """Times at the pins from the preamble to past the release of a read, with margin."""
    return read.preamble + lead - GUARD_MARGIN, read.release + lead + RING


def sequence(first_edge=2.5e-9):
    """The normal read, the idle windows and the burst through the held-open gate, as one deck."""
    first = stimulus.Read(first_edge, 1)
    rise, fall = stimulus.gate_window(first, GATE_LEAD)
    # Raise gate_en on the last controller edge before the release has settled, and start the windows
    # once the gate has opened behind the 150 um of open.
    settled = first.release + SETTLE
    held_open = first.first_edge + np.floor((settled - first.first_edge) / stimulus.STEP) * stimulus.STEP
    if held_open - fall < 0.999 * stimulus.STEP:
        raise ValueError("gate_en would not stay low for one controller cycle")
    start = max(settled, held_open + OPENING)
    windows = []
    for state in STATES:
        windows.append((state, start, start + WINDOW))
        start += WINDOW
    second = stimulus.Read(start + stimulus.PREAMBLE, 1)
    odt = [(begin, int(state == "terminated")) for state, begin, _ in windows] + [(start, 1)]
    short = [(begin, 1) for state, begin, _ in windows if state == "shorted"]
    short += [(end, 0) for state, _, end in windows if state == "shorted"]
    code_change = fall + stimulus.STEP / 2
    busy = [(0.0, RAMP + SETTLE_START), channel_span(first), (start + CHANNEL - GUARD_MARGIN, second.last_fall + TAIL)]
    busy += [(time - GUARD_MARGIN, time + GUARD_AFTER) for time in (rise, fall, held_open, code_change)]
    busy += [(time - GUARD_MARGIN, time + GUARD_AFTER) for time, _ in odt + short]
    return Plan("idle", [first, second], True, odt, short, 1, [(rise, 1), (fall, 0), (held_open, 1)],
                   [(code_change, HELD_CODE)], NORMAL_CODE, second.last_fall + TAIL, IDLE_STEP, windows, start,
                   merge(busy))


def merge(spans):
    """Overlapping (start, stop) spans joined, in order."""
    joined = []
    for begin, end in sorted(spans):
        if joined and begin <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((begin, end))
    return joined


def guard_points(spans, step=None):
    """Times of a PWL source with a point every step inside each span.

    Each point is a breakpoint, so ngspice takes steps of at most step there.
    """
    step = step or GUARD_STEP
    points = []
    for begin, end in spans:
        points += [float(t) for t in np.arange(max(begin, step), end, step)]
    return points


def strobe_changes(plan):
    """DQS_t data and driver enable."""
    data, enable = stimulus.strobe_changes(plan.reads)
    return data, (enable[:-1] if plan.held else enable)


def deck(header, cells, plan, vdd, shifts=None, noise_seed=NOISE_SEED):
    """The transient deck; shifts maps a receiver of RECEIVERS to the delvtrand of each of its devices."""
    lines = ["idle strobe through the channel", f".include {header}", f".include {cells}"]
    lines += [f".include {ROOT / path}" for path in BENCH_MODELS]
    # Start from 0 V with the supplies ramped, because the operating point of the gate's latches with
    # the channel attached failed in two of three decks.
    ramp = f"pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})"
    lines += ["", "* supplies", f"Vsupply vdd 0 {ramp}", f"Vlogic vdd_logic 0 {ramp}", "Vddq vddq 0 {vddq}"]

    # Hold the time step short around every switching event, because longer steps there stopped
    # ngspice with a time step too small at every step size.
    points = [f"{t * 1e12:.3f}p 0" for t in guard_points(plan.busy)]
    lines += ["", "* step guard", "Vguard guard 0 pwl(0 0"] + [
        "+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)] + ["+ )", "Rguard guard 0 1k"]

    # drive DQS through the channel, the DQ lines quiet
    lines += ["", "* DRAM and channel"]
    for line in ("agg1", "dq", "agg2"):
        lines += [f"Xdram_{line} dram_{line} 0 0 vddq dram_driver", f"Xterm_{line} pad_{line} vdd_logic 0 term"]
    data, enable = strobe_changes(plan)
    strobe = stimulus.pwl(data, 0, stimulus.EDGE)
    lines.append(stimulus.format_pwl("data_dqs_t", "data_dqs_t", strobe))
    lines.append(stimulus.format_pwl("data_dqs_c", "data_dqs_c", [(t, 1 - v) for t, v in strobe]))
    lines.append(stimulus.format_pwl("en_dqs", "en_dqs", stimulus.pwl(enable, 0, stimulus.EDGE)))
    lines += ["Xdram_dqs_t dram_dqs_t data_dqs_t en_dqs vddq dram_driver",
              "Xdram_dqs_c dram_dqs_c data_dqs_c en_dqs vddq dram_driver",
              "Xchannel dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c "
              "pad_agg1 pad_dq pad_agg2 pad_dqs_t pad_dqs_c channel"]

    # set the pins: ODT, short and noise
    lines += ["", "* strobe pins"]
    odt = stimulus.pwl([(t, vdd * v) for t, v in plan.odt], vdd * plan.odt_start, stimulus.LOGIC_EDGE)
    lines.append(stimulus.format_pwl("odt", "odt_set", odt))
    lines += ["Rodt odt_set odt_en 500", "Xterm_dqs_t pad_dqs_t odt_en 0 term", "Xterm_dqs_c pad_dqs_c odt_en 0 term"]
    lines.append(stimulus.format_pwl("short_control", "short_on", stimulus.pwl(plan.short, 0, stimulus.LOGIC_EDGE)))
    lines.append(f"Bshort pad_dqs_t pad_dqs_c I = (v(pad_dqs_t) - v(pad_dqs_c)) * v(short_on) / {SHORT_OHMS:g}")
    for pin, seed in zip(("t", "c"), noise_seeds(noise_seed, plan.name)):
        points = noise_points(seed, plan.stop)
        lines.append(series_source(f"noise_{pin}", f"rx_dqs_{pin}", f"pad_dqs_{pin}",
                                   points + [(stimulus.HOLD, points[-1][1])]))

    # place the receiver and the gate
    lines += ["", "* receiver and gate", "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
              "Xrx_rise rx_dqs_t rx_dqs_c rise vbn vbp vdd 0 dqs_rx",
              "Xrx_fall rx_dqs_c rx_dqs_t fall vbn vbp vdd 0 dqs_rx",
              "Xgate rise fall gate_en bursts0 bursts1 bursts2 dqs_g open vdd 0 dqs_gate"]
    gate = stimulus.pwl([(t, vdd * v) for t, v in plan.gate], 0, stimulus.LOGIC_EDGE)
    lines.append(stimulus.format_pwl("gate_en", "gate_set", gate))
    lines += ["Rgate_en gate_set gate_en 500", "Cwire_gate_en gate_en 0 {10f*wirescale*cscale}"]
    for bit in range(3):
        changes = [(t, vdd * ((code >> bit) & 1)) for t, code in plan.code]
        points = stimulus.pwl(changes, vdd * ((plan.code_start >> bit) & 1), stimulus.LOGIC_EDGE)
        lines.append(stimulus.format_pwl(f"bursts{bit}", f"bursts_set{bit}", points))
        lines.append(f"Rbursts{bit} bursts_set{bit} bursts{bit} 1k")

    # load dqs_g and open
    lines += ["", "* first delay cell on dqs_g",
              "Nline_p line dqs_g vdd vdd pmos_rvt l=20n nfin=4", "Nline_n line dqs_g 0 0 nmos_rvt l=20n nfin=2",
              "Cline line 0 {0.15f*wirescale*cscale}",
              "* open over 150 um to the word timer and the demultiplexers",
              "Cwire_open open 0 {30f*wirescale*cscale}",
              "Nreset_p reset open vdd vdd pmos_rvt l=20n nfin=6", "Nreset_n reset open 0 0 nmos_rvt l=20n nfin=6",
              "Creset reset 0 {0.15f*wirescale*cscale}"]

    # The gate's stacked nodes leak only picoamperes at 0 C, so every node gets 100 Gohm to ground.
    lines += ["", ".option rshunt=1e11",
              f".tran 1p {plan.stop * 1e12:.0f}p 0 {plan.step * 1e12:.0f}p uic",
              ".save " + " ".join(PROBES), ".control"]
    for receiver, devices in (shifts or {}).items():
        if receiver not in RECEIVERS:
            raise ValueError(f"no receiver {receiver} in the idle deck")
        lines += [f"alter @n.{receiver}.{name}[delvtrand] = {shift:.6e}" for name, shift in devices.items()]
    lines += ["run", f"write {plan.name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_seeds(seed, name):
    """Two seeds for the pins, fixed by the bench seed and the name of the run."""
    generator = np.random.default_rng([seed, sum(name.encode())])
    return [int(value) for value in generator.integers(1 << 31, size=2)]


# Find the built-in offset at the idle common modes

def common_modes(top, step=CM_STEP):
    """Idle common modes from ground to top, the open pins' level, which comes last."""
    grid = list(np.arange(0.0, top - step / 2, step))
    return [round(float(cm), 4) for cm in grid] + [float(top)]


def open_level_deck(header, cells):
    """Operating point of open pins: ODT off and nothing else on them but the two receivers."""
    return "\n".join(["open strobe pins", f".include {header}", f".include {cells}",
                      "Vsupply vdd 0 {vdd}", "Vlogic vdd_logic 0 {vdd}", "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
                      "Xterm_t pin_t 0 0 term", "Xterm_c pin_c 0 0 term",
                      "Xrx_rise pin_t pin_c out vbn vbp vdd 0 dqs_rx", "Xrx_fall pin_c pin_t out_fall vbn vbp vdd 0 dqs_rx",
                      ".option rshunt=1e12", ".control", "op",
                      "write open.raw v(pin_t) v(pin_c) v(out)", ".endc", ".end"]) + "\n"


def open_level(folder, header, cells, vdd):
    """Level of open pins in V, the highest idle common mode."""
    ngspice.run(open_level_deck(header, cells), folder, name="open")
    vectors = raw.read(Path(folder) / "open.raw")
    for name in ("v(pin_t)", "v(pin_c)"):
        if name not in vectors:
            raise measure.MeasureError(f"open.raw lacks {name}")
    level = float(max(vectors["v(pin_t)"][0], vectors["v(pin_c)"][0]))
    if not 0 < level <= vdd:
        raise measure.MeasureError(f"open pins sit at {level:.4f} V, outside 0 to vdd")
    return level


def threshold_deck(header, cells, grid, seed_shifts):
    """dqs_rx held at its threshold by a loop, at each common mode, nominal and then once a seed.

    The differential input follows LOOP_GAIN times the distance of the output
    from vdd/2, clamped to CLAMP, so one operating point finds the threshold.
    One copy is stepped through the common modes, because copies side by side
    cost 60 s at tt for what one copy does in 15 s, and a DC sweep of them
    300 s, since each flip of a copy stepped gmin.
    """
    lines = ["dqs_rx threshold at the idle common modes", f".include {header}", f".include {cells}",
             "Vsupply vdd 0 {vdd}", "Vlogic vdd_logic 0 {vdd}", "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
             "Vcommon common 0 0",
             f"Bdifference difference 0 V = max(min({LOOP_GAIN:g} * ({{vdd}} / 2 - v(out)), {CLAMP:g}), {-CLAMP:g})",
             "Epositive positive 0 vol='v(common) + v(difference)/2'",
             "Enegative negative 0 vol='v(common) - v(difference)/2'",
             "Xrx positive negative out vbn vbp vdd 0 dqs_rx", ".option rshunt=1e12", ".control"]
    for seed, shifts in [(0, {})] + list(seed_shifts):
        lines += [f"alter @n.xrx.{name}[delvtrand] = {shift:.6e}" for name, shift in shifts.items()]
        for k, cm in enumerate(grid):
            lines += [f"alter vcommon dc = {cm:.6g}", "op", f"write threshold{seed}_{k}.raw v(difference) v(out)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def loop_thresholds(differences, outputs, vdd):
    """Thresholds in V from the loop's operating points.

    The loop leaves the output at vdd/2 less the input over LOOP_GAIN, at
    most 20 mV, which the receiver's gain of a few hundred refers back to
    the input as under 0.2 mV. A loop held at its clamp leaves the output
    near a rail: low means a threshold above +CLAMP (+inf), high one below
    -CLAMP (-inf).
    """
    found = []
    for difference, out in zip(differences, outputs):
        difference, out = float(difference), float(out)
        if not (np.isfinite(difference) and np.isfinite(out)):
            raise measure.MeasureError("threshold loop: a value is not a finite number")
        if abs(difference) < CLAMP * (1 - 1e-6):
            found.append(difference)
        elif out < vdd / 2 and difference > 0:
            found.append(np.inf)
        elif out > vdd / 2 and difference < 0:
            found.append(-np.inf)
        else:
            raise measure.MeasureError(f"threshold loop: output {out:.4f} V does not match the clamp at "
                                       f"{difference * 1e3:.1f} mV")
    return np.array(found)


def thresholds(folder, header, cells, vdd, devices, log=log):
    """Thresholds in V, one row for the nominal part and one a seed, one column a common mode.

    The common modes run from ground, near the terminated pins' level, to
    the open pins' level, and every idle state and change between states
    lies in that range.
    """
    top = open_level(folder, header, cells, vdd)
    log(f"open pins settle at {top * 1e3:.1f} mV")
    grid = common_modes(top)
    seed_shifts = [(seed, blocks.mismatch(devices, seed)) for seed in range(1, SEEDS + 1)]
    ngspice.run(threshold_deck(header, cells, grid, seed_shifts), folder, name="threshold")
    rows = []
    for seed in range(SEEDS + 1):
        differences, outputs = [], []
        for k in range(len(grid)):
            vectors = raw.read(Path(folder) / f"threshold{seed}_{k}.raw")
            for name in ("v(difference)", "v(out)"):
                if name not in vectors:
                    raise measure.MeasureError(f"threshold{seed}_{k}.raw lacks {name}")
            differences.append(vectors["v(difference)"][0])
            outputs.append(vectors["v(out)"][0])
        rows.append(loop_thresholds(differences, outputs, vdd))
    return grid, np.array(rows)


def offset_figures(grid, table):
    """Built-in offset of the nominal part and the seeds' spread, in mV.

    A threshold beyond the loop's clamp counts as the clamp, and the sigma
    is taken only at common modes where every seed settled inside it.
    """
    bounded = np.clip(table, -CLAMP, CLAMP) * 1e3
    nominal, seeds = bounded[0], bounded[1:]
    inside = np.all(np.isfinite(table[1:]), axis=0)
    if not np.any(inside):
        raise measure.MeasureError("no common mode at which every seed's threshold lies inside the clamp")
    sigma = np.full(len(grid), np.nan)
    sigma[inside] = np.std(seeds[:, inside], axis=0, ddof=1)
    lowest = int(np.argmin(nominal))
    return {"builtin_min_mv": float(nominal[lowest]), "builtin_min_cm_v": float(grid[lowest]),
            "sigma_max_mv": float(np.nanmax(sigma)), "builtin_sigmas": float(np.nanmin(nominal / sigma)),
            "nearest_margin_mv": float(np.min(seeds))}, sigma


# Count a run

def closing(t, gate_open, vdd, after):
    """Time at which open has fallen below the low band after time after."""
    down = measure.crossings(t, gate_open, LOW_BAND * vdd, direction=-1, name="open")
    down = down[down > after]
    if down.size == 0:
        raise measure.MeasureError("the gate never closed after the first burst")
    return float(down[0])


def idle_count(t, nodes, vdd, start, stop):
    """Counts of edges and mid-level runs in a window, one for each (waveform, name) of nodes."""
    return tuple(edges(t, v, vdd, start, stop, 0, name) + mid_levels(t, v, vdd, start, stop, name) for v, name in nodes)


def shut(t, gate_open, vdd, begin, end):
    """1 when open lies below vdd/2 anywhere in a window after its first OPEN_GRACE.

    A gate that is shut passes nothing, so such a window counts as failed.
    The grace allows for open's slow rise behind its 150 um of wire, which
    at ss took 0.27 ns to reach vdd/2.
    """
    inside = (t >= begin + OPEN_GRACE) & (t < end)
    if not np.any(inside):
        raise measure.MeasureError("open: no samples in the window")
    return int(np.min(gate_open[inside]) < vdd / 2)


def evaluate(vectors, plan, vdd, name="nominal", stopped=False):
    """Counts of one run: idle_edges, burst_edges and the counts behind them.

    A run that stopped is counted up to its last time point. Its idle count
    is then a lower bound and it has no burst_edges.
    """
    missing = [probe for probe in ["time"] + PROBES if probe not in vectors]
    if missing:
        raise measure.MeasureError(f"{name}: raw file lacks {', '.join(missing)}")
    t = vectors["time"]
    end = float(t[-1]) if stopped else plan.stop
    nodes = [(vectors[probe], label) for probe, label in COUNTED]
    gated, gate_open = vectors["v(dqs_g)"], vectors["v(open)"]
    found = {"stopped_at": float(t[-1]) if stopped else None}

    # count at the gate after it closes itself, through the release
    opened = measure.crossings(t, gate_open, HIGH_BAND * vdd, direction=1, name="open")
    if opened.size == 0:
        raise measure.MeasureError(f"{name}: the gate never opened for the first burst")
    closed = closing(t, gate_open, vdd, float(opened[0]))
    start = min(plan.windows[0][1], end)
    found["normal_edges"] = edges(t, gated, vdd, t[0], closed, STROBE_RISE, "dqs_g")
    counts = idle_count(t, nodes, vdd, closed, start)
    found["release_receiver"], found["release"] = sum(counts[:-1]), counts[-1]
    idle = found["release"]

    # count both nodes in the idle windows
    for state, begin, stop in plan.windows:
        stop = min(stop, end)
        if stop - begin < 2 * IDLE_STEP:
            found[state], found[f"{state}_pins"] = None, None
            continue
        counts = idle_count(t, nodes, vdd, begin, stop) + (shut(t, gate_open, vdd, begin, stop),)
        found[state] = counts
        idle += sum(counts)
        pins = (t >= begin) & (t < stop)
        found[f"{state}_pins"] = (float(np.min(vectors["v(pad_dqs_t)"][pins])),
                                  float(np.max(vectors["v(pad_dqs_t)"][pins])))
    found["idle_edges"] = idle

    # count rising edges through the held-open gate
    found["burst_edges"] = None if stopped else edges(t, gated, vdd, plan.burst_start, min(plan.stop, t[-1]),
                                                      STROBE_RISE, "dqs_g")
    return found


# Run the bench

def seeded_runs(devices, chosen):
    """(name, shifts) of the seeded runs: each chosen seed once on each receiver of the pair.

    Run k puts seed k on rx_rise and the next seed on rx_fall, so with two
    seeds two runs place each seed on each receiver, and both receivers of
    every run lie near the threshold.
    """
    if len(chosen) < 2:
        raise ValueError("the seeded runs need at least two seeds")
    runs = []
    for k, seed in enumerate(chosen):
        other = chosen[(k + 1) % len(chosen)]
        runs.append((f"seeds {seed} and {other}", {"xrx_rise": blocks.mismatch(devices, seed),
                                                    "xrx_fall": blocks.mismatch(devices, other)}))
    return runs


# What a failed run of the transient benches raises
RUN_ERRORS = (ngspice.SimulationError, raw.RawError, measure.MeasureError, blocks.BlockError, OSError, ValueError)


def run_all(folder, runs, job, workers=WORKERS):
    """job(run folder, name, shifts) for every (name, shifts) of runs, each in a folder of its own below
    folder, on workers ngspice runs at once, by name."""
    with ThreadPoolExecutor(workers) as pool:
        futures = [(name, pool.submit(job, Path(folder) / name.replace(" ", ""), name, shifts))
                   for name, shifts in runs]
        return {name: future.result() for name, future in futures}


def leaf_cells(names=CELLS):
    """The leaf files for names and every leaf cell that they instantiate, from spice/."""
    found, queue = [], list(names)
    while queue:
        name = queue.pop(0)
        if name in found:
            continue
        path = ROOT / "spice" / f"{name}.sp"
        if not path.exists():
            raise FileNotFoundError(f"no leaf file {path}")
        found.append(name)
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                queue.append(next(word for word in reversed(words) if "=" not in word).lower())
    return found


def run_plan(folder, header, cells, plan, vdd, name, shifts=None):
    """Simulate and count one run.

    A run that stops is counted up to where it stopped. If that already
    holds an edge, the count stands as a lower bound, since nothing later
    can take it back. Otherwise the run is simulated again with short steps
    throughout, and a second stop without an edge is an error.
    """
    path = Path(folder) / f"{plan.name}.raw"
    for attempt, step in enumerate((plan.step, RETRY_STEP)):
        if attempt:
            log(f"{name}: running again with steps of at most {step * 1e12:.0f} ps")
            plan = replace(plan, step=step)
        path.unlink(missing_ok=True)
        try:
            ngspice.run(deck(header, cells, plan, vdd, shifts), folder, name=plan.name)
            return evaluate(raw.read(path), plan, vdd, name)
        except ngspice.SimulationError as error:
            log(f"{name}: {error}")

        # A stopped run can show a failure but never a pass, so it must hold an edge.
        found = partial(path, plan, vdd, name)
        if found is not None and found["idle_edges"] > 0:
            return found
    raise measure.MeasureError(f"{name}: the run stopped twice before it counted an edge, so the idle "
                               "strobe is undecided")


def partial(path, plan, vdd, name):
    """Counts of a run that stopped, or None when it left too little to count."""
    try:
        return evaluate(raw.read(path), plan, vdd, name, stopped=True)
    except (raw.RawError, measure.MeasureError) as error:
        log(f"{name}: nothing to count in the stopped run ({error})")
        return None


def describe(name, found):
    """One log line for a run."""
    parts = [f"{found['normal_edges']} rising edges in the normal burst, {found['release']} at the gate after it "
             f"closed ({found['release_receiver']} at the receivers and the rebuilt strobe, not counted)"]
    for state in STATES:
        if found[state] is None:
            parts.append(f"{state} not reached")
            continue
        *counts, closed = found[state]
        low, high = found[f"{state}_pins"]
        parts.append(f"{state} " + ", ".join(f"{count} at {label}" for count, (_, label) in zip(counts, COUNTED))
                     + (", gate shut" if closed else "") + f" (DQS_t {low * 1e3:.0f} to {high * 1e3:.0f} mV)")
    text = f"{name}: " + "; ".join(parts) + f"; idle_edges {found['idle_edges']}, burst_edges {found['burst_edges']}"
    if found["stopped_at"] is not None:
        text += f"; stopped at {found['stopped_at'] * 1e9:.3f} ns, so idle_edges is a lower bound"
    return text


def nearest_seeds(folder, header, cells, vdd, log=log):
    """(dqs_rx devices, the NEAREST seeds, offset figures, common modes, thresholds) at the idle common modes.

    The seeds are ranked by their lowest threshold over the idle range, ties
    beyond the clamp broken by their mean threshold. The thresholds hold one
    row for the nominal part and one a seed, one column a common mode.
    """
    devices = blocks.subckt_devices(cells, "dqs_rx")
    log(f"dqs_rx thresholds over {SEEDS} seeds at the idle common modes (DC)")
    grid, table = thresholds(folder, header, cells, vdd, devices, log)
    figures, sigma = offset_figures(grid, table)
    for k, cm in enumerate(grid):
        log(f"  {cm:.3f} V: nominal {table[0, k] * 1e3:7.2f} mV, seeds lowest {np.min(table[1:, k]) * 1e3:7.2f} mV, "
            f"sigma {sigma[k]:.2f} mV")
    bounded = np.clip(table, -CLAMP, CLAMP)
    margins = {seed: (float(np.min(bounded[seed])), float(np.mean(bounded[seed]))) for seed in range(1, SEEDS + 1)}
    chosen = nearest(margins)
    log("nearest seeds " + ", ".join(f"{seed} ({np.min(table[seed]) * 1e3:.2f} mV at "
                                     f"{grid[int(np.argmin(table[seed]))]:g} V)" for seed in chosen))
    return devices, chosen, figures, grid, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Idle strobe bench")
    blocks.command_arguments(parser)
    args = parser.parse_args(argv)

    # set up the corner
    try:
        folder, header, cells, values = blocks.command_setup(parser, args, "idle", leaf_cells())
    except blocks.BlockError as error:
        log(f"failed: {error}")
        return 1
    corner, vdd = values.name, values.vdd
    log(f"corner {corner}, vdd {vdd:g} V, run folder {folder}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        devices, chosen, figures, _, _ = nearest_seeds(folder / "threshold", header, cells, vdd)

        # run the nominal part and the nearest seeds
        plan = sequence()
        rms = [pwl_rms(noise_points(seed, plan.stop)) for seed in noise_seeds(NOISE_SEED, plan.name)]
        log(f"noise on the receiver inputs: {rms[0] * 1e3:.2f} and {rms[1] * 1e3:.2f} mV rms, samples every "
            f"{NOISE_STEP * 1e12:.0f} ps, seed {NOISE_SEED}")
        log("idle windows " + ", ".join(f"{state} {begin * 1e9:.3f} to {end * 1e9:.3f} ns"
                                        for state, begin, end in plan.windows) +
            f", burst from {plan.burst_start * 1e9:.3f} ns")
        runs = [("nominal", None)] + seeded_runs(devices, chosen)
        results = run_all(folder, runs, lambda where, name, shifts: run_plan(where, header, cells, plan, vdd,
                                                                             name, shifts))
    except RUN_ERRORS as error:
        log(f"failed: {error}")
        return 1

    for name, found in results.items():
        log(describe(name, found))
    # A stopped run that already counted an edge fails the row on what it simulated. One that counted
    # none has decided nothing, so the bench fails.
    stopped = [name for name, found in results.items() if found["stopped_at"] is not None]
    undecided = [name for name in stopped if results[name]["idle_edges"] == 0]
    if undecided:
        log(f"failed: {', '.join(undecided)} stopped before any count was decided")
        return 1
    bursts = [found["burst_edges"] for found in results.values() if found["burst_edges"] is not None]
    if len(set(bursts)) > 1:
        log("runs disagree on burst_edges: " + ", ".join(f"{name} {found['burst_edges']}"
                                                         for name, found in results.items()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime - start.ru_utime + usage.ru_stime - start.ru_stime
    log(f"ngspice took {cpu:.0f} s of CPU")

    print(f"idle_edges = {worst_idle(found['idle_edges'] for found in results.values())}")
    if stopped:
        log(f"burst_edges is not printed, because {', '.join(stopped)} stopped before the burst")
    else:
        print(f"burst_edges = {worst_burst(bursts)}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"seeds = {SEEDS}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
