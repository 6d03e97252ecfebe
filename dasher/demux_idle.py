"""Demultiplexer idle bench."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks, crossed, idle_bench, measure, ngspice, raw

CELLS = ["sampler", "demux", "word_timer"]
BENCH_MODELS = ["bench/clock_pins.sp"]
WORKERS = 2

FIRST_EDGE = 1000e-12       # first rising clk_even edge at the driver input
HALF = 125e-12              # 4 GHz strobe
EDGE = 20e-12               # 0 to 100 % at the driver input
OPEN_RISE = 400e-12
RAMP = 100e-12
IDLE = 1e-6                 # last edge to the reading
SETTLED = 1e-9              # last edge to the reference reading
TAIL = 20e-9                # past the reading
STEP = 2e-12                # time step through the burst, as the lane's
QUIET = 2.5e-9              # last edge to the end of the fine steps, past the last load pulse at ss
MAX_STEP = 200e-12          # once the clocks stop, the waveform moves on a scale of nanoseconds
CURRENT_LIMIT = 10e-6
RAIL_BAND = 0.1             # share of vdd from a rail that still reads as a logic level

# Each burst is 16 bits, bit 0 on the first clk_even edge. The paired patterns
# leave every opaque latch facing an input that would drive it the other way.
PATTERNS = {"ones": "1" * 16, "zeros": "0" * 16, "pairs": "1100" * 4, "pairs_inverted": "0011" * 4}

LATCHES = "abcdefg"
# In idle clk_even rests low and clk_odd high, so the even chain holds a, c, e
# and g on their own nodes and the odd chain holds b, d and f.
OPAQUE = {"even": "aceg", "odd": "bdf"}


def log(text):
    print(f"demux_idle: {text}", file=sys.stderr, flush=True)


# Expected chain

def chain_levels(bits):
    """{(demux, latch): level} of every shift latch once the burst has stopped.

    bits holds the burst, bit 0 first, even bits on clk_even. Each latch
    inverts, so after the last clk_odd edge the odd chain shows its last bit
    inverted in a, the one before in b and c, and so on. The even chain has
    gone on by one half cycle into its low phase.
    """
    bits = [int(bit) for bit in bits]
    if len(bits) < 8 or len(bits) % 2 or any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError("a burst needs an even number of at least 8 bits, each 0 or 1")
    levels = {}
    for demux, stream, lead in (("even", bits[0::2], 0), ("odd", bits[1::2], 1)):
        newest = stream[::-1]
        for index, latch in enumerate(LATCHES):
            bit = newest[(index + lead) // 2]
            levels[(demux, latch)] = bit if index % 2 else 1 - bit
    return levels


def node_name(demux, latch):
    return f"v(xdemux_{demux}.shift_{latch})"


# Measure the idle state

def last_edge(t, clocks, vdd):
    """Time of the last mid-supply crossing of any of the clocks."""
    found = [measure.crossings(t, v, vdd / 2, name=name) for name, v in clocks.items()]
    found = np.concatenate(found) if found else np.array([])
    if found.size == 0:
        raise measure.MeasureError("the clocks never cross mid-supply")
    return float(found.max())


def idle_state(vectors, vdd, bits, idle=IDLE, settled=SETTLED):
    """Supply current and chain nodes at settled and at idle after the last clock edge.

    Returns a dict: last_edge (s), current and settled_current (A drawn from
    the demultiplexer supply), and nodes, {(demux, latch): (expected level,
    V settled, V idle)}. A node off its expected rail once settled means the
    burst went wrong, which fails the run.
    """
    needed = ["time", "v(clk_even)", "v(clk_odd)", "i(vdemux)"]
    needed += [node_name(demux, latch) for demux in OPAQUE for latch in LATCHES]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise measure.MeasureError(f"raw file lacks {', '.join(missing)}")
    t = vectors["time"]
    edge = last_edge(t, {"clk_even": vectors["v(clk_even)"], "clk_odd": vectors["v(clk_odd)"]}, vdd)
    reading, reference = edge + idle, edge + settled
    if reading > t[-1]:
        raise measure.MeasureError(f"the run ends {(reading - t[-1]) * 1e9:.1f} ns before the idle reading")

    def at(name, when):
        t_checked, v = measure._waveform(t, vectors[name], name)
        return float(np.interp(when, t_checked, v))

    nodes = {}
    for key, level in chain_levels(bits).items():
        name = node_name(*key)
        early, late = at(name, reference), at(name, reading)
        if abs(early - level * vdd) > RAIL_BAND * vdd:
            raise measure.MeasureError(f"{name} is at {early:.3f} V {settled * 1e9:g} ns after the last edge, "
                                       f"expected {'vdd' if level else 'ground'}")
        nodes[key] = (level, early, late)
    # ngspice gives the current into the source's positive terminal
    return {"last_edge": edge, "current": -at("i(vdemux)", reading), "settled_current": -at("i(vdemux)", reference),
            "nodes": nodes}


def rail_distance(volts, vdd):
    """Distance of a node from the nearer rail, as a share of vdd."""
    return max(0.0, min(volts, vdd - volts)) / vdd


def flipped(nodes, vdd):
    """Nodes that sit nearer the other rail than the one they were driven to."""
    return [key for key, (level, _, late) in nodes.items() if abs(late - level * vdd) > vdd / 2]


def worst_node(nodes, vdd):
    """(key, share of vdd) of the node farthest from either rail, the first key in order on a tie."""
    if not nodes:
        raise measure.MeasureError("no chain nodes to judge")
    shares = {key: rail_distance(late, vdd) for key, (_, _, late) in nodes.items()}
    return max(sorted(shares.items()), key=lambda item: item[1])


def verdict(current, share):
    """True when the chain needs keepers or a reset."""
    if not (np.isfinite(current) and np.isfinite(share)):
        raise measure.MeasureError("the current or a node level is not a number")
    return current > CURRENT_LIMIT or share > RAIL_BAND


# Lay out the deck

def clock_points(vdd, cycles, rising):
    """PWL corners of a driver input: rising starts low and rises on the first edge."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, low)]
    for cycle in range(cycles):
        for half, level in ((0, high), (1, low)):
            centre = FIRST_EDGE + (2 * cycle + half) * HALF
            points += [(centre - EDGE / 2, points[-1][1]), (centre + EDGE / 2, level)]
    return points


def data_points(vdd, bits):
    """PWL corners of the data driver input, inverted as its inverter inverts it.

    Each bit is centred on its clock edge. The line is low before the burst
    and holds the last bit after it.
    """
    levels = [0] + [int(bit) for bit in bits]
    points = [(0.0, vdd * (1 - levels[0]))]
    for index in range(1, len(levels)):
        change = FIRST_EDGE + (index - 1.5) * HALF
        if levels[index] != levels[index - 1]:
            points += [(change - EDGE / 2, points[-1][1]), (change + EDGE / 2, vdd * (1 - levels[index]))]
    return points


def pwl_line(name, node, points):
    """A PWL voltage source of points in seconds, eight corners a line."""
    return blocks.pwl_source(name, node, [(time * 1e12, level) for time, level in points], per_line=8)


def deck(header, cells, vdd, bits, name="demux_idle"):
    """One burst into both samplers and demultiplexers, then the clocks stop as the gate leaves them."""
    cycles = len(bits) // 2
    last = FIRST_EDGE + (2 * cycles - 1) * HALF
    stop = last + IDLE + TAIL
    lines = ["demultiplexer idle current after a burst", f".include {header}", f".include {cells}"]
    lines += [f".include {blocks.ROOT / path}" for path in BENCH_MODELS]

    # ramp the supplies, the demultiplexers alone on vdemux
    ramp = f"pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})"
    lines += ["", "* supplies"]
    lines += [f"V{supply} vdd_{supply} 0 {ramp}" for supply in ("demux", "sampler", "timer", "drive", "aux")]

    # drive the clocks at 4 GHz through two inverters each
    lines += ["", "* strobe clocks", pwl_line("even", "even_in", clock_points(vdd, cycles, True)),
              pwl_line("odd", "odd_in", clock_points(vdd, cycles, False))]
    for clock in ("even", "odd"):
        lines += [f"N{clock}_pre_n {clock}_mid {clock}_in 0 0 nmos_rvt l=20n nfin=4",
                  f"N{clock}_pre_p {clock}_mid {clock}_in vdd_drive vdd_drive pmos_rvt l=20n nfin=4",
                  f"N{clock}_driver_n clk_{clock} {clock}_mid 0 0 nmos_rvt l=20n nfin=40",
                  f"N{clock}_driver_p clk_{clock} {clock}_mid vdd_drive vdd_drive pmos_rvt l=20n nfin=40"]

    # load the distribution wires and the pins of seven more bits
    lines += ["", "* strobe distribution", "Ceven_wire clk_even 0 {30f*cscale*wirescale}",
              "Codd_wire clk_odd 0 {30f*cscale*wirescale}", "Cload_wire load 0 {30f*cscale*wirescale}",
              "Xpins clk_even clk_odd load open vdd_aux 0 clock_pins bits=7"]

    # send the burst
    lines += ["", "* data", pwl_line("data", "data_in", data_points(vdd, bits)),
              pwl_line("data_b", "data_b_in", [(time, vdd - level) for time, level in data_points(vdd, bits)]),
              "Nd_n d data_in 0 0 nmos_rvt l=20n nfin=2", "Nd_p d data_in vdd_drive vdd_drive pmos_rvt l=20n nfin=2",
              "Ndb_n db data_b_in 0 0 nmos_rvt l=20n nfin=2",
              "Ndb_p db data_b_in vdd_drive vdd_drive pmos_rvt l=20n nfin=2", "Cd d 0 1f", "Cdb db 0 1f"]

    # raise open for the read and drop it before the last clk_odd edge, as the gate does
    fall = last - HALF
    lines += ["", "* open", pwl_line("open", "open_in", [(0.0, 0.0), (OPEN_RISE - EDGE / 2, 0.0),
                                                        (OPEN_RISE + EDGE / 2, vdd), (fall - EDGE / 2, vdd),
                                                        (fall + EDGE / 2, 0.0)]),
              "Nopen_pre_n open_mid open_in 0 0 nmos_rvt l=20n nfin=1",
              "Nopen_pre_p open_mid open_in vdd_drive vdd_drive pmos_rvt l=20n nfin=1",
              "Nopen_n open open_mid 0 0 nmos_rvt l=20n nfin=8",
              "Nopen_p open open_mid vdd_drive vdd_drive pmos_rvt l=20n nfin=8",
              "Copen open 0 {30f*cscale*wirescale}"]

    # connect the bit as the lane does
    lines += ["", "* bit", "Xsampler_even d db clk_even q_even qb_even vdd_sampler 0 sampler",
              "Xsampler_odd d db clk_odd q_odd qb_odd vdd_sampler 0 sampler",
              "Xtimer clk_even clk_odd open load word_clk vdd_timer 0 word_timer",
              "Xdemux_even q_even clk_even open load word0 word2 word4 word6 vdd_demux 0 demux",
              "Xdemux_odd q_odd clk_odd open load word1 word3 word5 word7 vdd_demux 0 demux"]
    lines += [f"Cwire_word{bit} word{bit} 0 {{4f*wirescale*cscale}}" for bit in range(8)]
    lines += ["Cwire_word_clk word_clk 0 {4f*wirescale*cscale}"]

    # pace the steps until the clocks have stopped
    # ngspice honours a breakpoint at every PWL corner, so this source holds the
    # step near 2 ps through the supply ramp and the burst. A longer step
    # anywhere there stopped the run with a time step too small.
    steps = range(0, int(round((last + QUIET) / STEP)) + 1)
    lines += ["", "* step pacing", pwl_line("pace", "pace", [(k * STEP, 1e-3 * (k % 2)) for k in steps]),
              "Rpace pace 0 1k"]

    probes = ["v(clk_even)", "v(clk_odd)", "i(vdemux)", "v(load)", "v(q_even)", "v(q_odd)"]
    probes += [node_name(demux, latch) for demux in OPAQUE for latch in LATCHES]
    lines += ["", f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic", ".save " + " ".join(probes),
              ".control", "run", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(path, vdd, bits):
    """Idle state read from a raw file."""
    return idle_state(raw.read(path), vdd, bits)


def run_one(folder, header, cells, vdd, bits, name):
    """Simulate one pattern in its own folder and return its idle state."""
    ngspice.run(deck(header, cells, vdd, bits, name), folder, name=name)
    return evaluate(Path(folder) / f"{name}.raw", vdd, bits)


# Report

def node_table(results, vdd):
    lines = [f"{'pattern':<15} {'node':<16} {'level':>5} {'settled V':>10} {'idle V':>8} {'off rail':>9}"]
    for pattern, state in results.items():
        flips = flipped(state["nodes"], vdd)
        for key, (level, early, late) in state["nodes"].items():
            demux, latch = key
            mark = (" opaque" if latch in OPAQUE[demux] else "") + (" flipped" if key in flips else "")
            lines.append(f"{pattern:<15} {demux + '.shift_' + latch:<16} {level:>5} {early:>10.4f} {late:>8.4f} "
                         f"{100 * rail_distance(late, vdd):>8.2f}%{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Demultiplexer idle current 1 us after the strobe stops")
    blocks.command_arguments(parser)
    parser.add_argument("--patterns", default=",".join(PATTERNS), help="patterns to run, with commas between them")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="simulations at once")
    parser.add_argument("--crossing", help=f"a crossed corner instead of --corner: {', '.join(crossed.CROSSINGS)}")
    args = parser.parse_args(argv)
    if args.crossing:
        if args.crossing not in crossed.CROSSINGS or args.corner or args.at:
            parser.error(f"--crossing takes one of {', '.join(crossed.CROSSINGS)}, without --corner or --at")
        args.corner, overrides = crossed.CROSSINGS[args.crossing]
        args.at = ",".join(f"{key}={value:g}" for key, value in overrides.items())
    chosen = [name for name in args.patterns.split(",") if name]
    unknown = [name for name in chosen if name not in PATTERNS]
    if unknown or not chosen:
        parser.error(f"unknown pattern {', '.join(unknown) or '(none)'}, known: {', '.join(PATTERNS)}")

    # set up the corner
    try:
        folder, header, cells, corner = blocks.command_setup(parser, args, "demux_idle", CELLS)
    except blocks.BlockError as error:
        log(f"failed: {error}")
        return 1
    log(f"corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C, wirescale {corner.wirescale:g}, "
        f"run folder {folder}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # run the patterns, two at a time
    def one(where, pattern, bits):
        log(f"{pattern}: started")
        state = run_one(where, header, cells, corner.vdd, bits, pattern)
        log(f"{pattern}: {state['current'] * 1e9:.2f} nA at {IDLE * 1e6:g} us, "
            f"{state['settled_current'] * 1e9:.2f} nA at {SETTLED * 1e9:g} ns")
        return state

    try:
        results = idle_bench.run_all(folder, [(pattern, PATTERNS[pattern]) for pattern in chosen], one, args.workers)
    except (ngspice.SimulationError, raw.RawError, measure.MeasureError) as error:
        log(f"failed: {error}")
        return 1

    # judge the worst pattern
    print(node_table(results, corner.vdd), file=sys.stderr)
    current = max(((state["current"], pattern) for pattern, state in results.items()), key=lambda item: item[0])
    node = max(((*worst_node(state["nodes"], corner.vdd)[::-1], pattern) for pattern, state in results.items()),
               key=lambda item: item[0])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime - start.ru_utime + usage.ru_stime - start.ru_stime
    demux, latch = node[1]
    log(f"highest current {current[0] * 1e9:.2f} nA ({current[1]}), node farthest from its rail "
        f"{demux}.shift_{latch} at {100 * node[0]:.2f} % of vdd ({node[2]}), {cpu:.0f} s of CPU")
    for pattern, state in results.items():
        print(f"{pattern}_current_na = {state['current'] * 1e9:.4g}")
        print(f"{pattern}_settled_current_na = {state['settled_current'] * 1e9:.4g}")
        print(f"{pattern}_off_rail_pct = {100 * worst_node(state['nodes'], corner.vdd)[1]:.4g}")
        print(f"{pattern}_flipped = {len(flipped(state['nodes'], corner.vdd))}")
    print(f"current_max_na = {current[0] * 1e9:.4g}")
    print(f"off_rail_max_pct = {100 * node[0]:.4g}")
    print(f"cpu_s = {cpu:.0f}")
    needs = verdict(current[0], node[0])
    print(f"keepers_needed = {int(needs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
