"""First strobe pulse bench."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks, corners, idle_bench, measure, ngspice, raw, stimulus

ROOT = corners.ROOT
CELLS = ["term", "rx_bias", "dqs_rx", "dqs_gate", "dl_cell", "clk_buf"]
PARENTS = ["spice/delay_line.sp"]
BENCH_MODELS = ["bench/channel.sp", "bench/dram.sp", "bench/clock_pins.sp"]
WORKERS = 2

# Set the slowest path through the line and the trims
STROBE_CODE = 127
TRIM_CODE = 31
LINE_BITS = 127
TRIM_BITS = 32
CLOCK_BITS = 8              # clock pins of the byte
GATE_LEAD = 1               # controller cycles from gate_en to the first strobe edge
FIRST_EDGE = 2.5e-9
CYCLES = 8                  # strobe cycles of one burst
TAIL = 2.0e-9               # last strobe edge at the DRAM to the end, past the line at code 127 at ss
STEP = 2e-12                # largest time step, as the lane's
STROBE_CM = 0.125           # V, the strobe's common mode in a read
RAMP = 100e-12


def log(text):
    print(f"first_pulse: {text}", file=sys.stderr, flush=True)


# Measure the first pulse

def first_phase(t, v, level, high=True, after=0.0, count=CYCLES, name="clock"):
    """Width in s of the first high (or low) phase of v after time after.

    The waveform must hold exactly count such phases after that time, each
    closed by the opposite crossing, because a pulse lost in the line would
    otherwise leave the second pulse to be measured as the first.
    """
    t, v = measure._waveform(t, v, name)
    if not t[0] <= after < t[-1]:
        raise measure.MeasureError(f"{name}: start {after * 1e9:.3f} ns lies outside the waveform")
    enter = measure.crossings(t, v, level, direction=1 if high else -1, name=name)
    leave = measure.crossings(t, v, level, direction=-1 if high else 1, name=name)
    enter, leave = enter[enter > after], leave[leave > after]
    if enter.size != count:
        raise measure.MeasureError(f"{name}: {enter.size} {'high' if high else 'low'} phases after "
                                   f"{after * 1e9:.3f} ns, expected {count}")
    closing = leave[leave > enter[0]]
    if closing.size == 0:
        raise measure.MeasureError(f"{name}: the first {'high' if high else 'low'} phase never ends")
    return float(closing[0] - enter[0])


def narrowest(widths):
    """(name, width) of the narrowest of {name: width}, the first name in order on a tie."""
    if not widths:
        raise measure.MeasureError("no first-pulse widths to compare")
    for name, width in widths.items():
        if not np.isfinite(width) or width <= 0:
            raise measure.MeasureError(f"{name}: width {width} is not a positive number")
    return min(sorted(widths.items()), key=lambda item: item[1])


def narrowing_pair(grid, table, common_mode=STROBE_CM):
    """(seed for rx_rise, seed for rx_fall) that narrow the first high phase most.

    The rebuilt strobe rises when DQS_t - DQS_c passes the built-in offset of
    rx_rise and falls when it passes minus that of rx_fall, so the largest
    offset on rx_rise with the smallest on rx_fall gives the narrowest first
    high phase. table holds the nominal row and then one row a seed, in V at
    the common modes of grid; each seed's offset is taken at common_mode.
    """
    grid = np.asarray(grid, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != grid.size:
        raise measure.MeasureError("the threshold table needs a nominal row, two seeds and one column a common mode")
    if not grid[0] <= common_mode <= grid[-1]:
        raise measure.MeasureError(f"the common mode {common_mode:g} V lies outside the table")
    offsets = np.array([np.interp(common_mode, grid, row) for row in table[1:]])
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError(f"a seed's threshold at {common_mode:g} V lies beyond the clamp")
    order = np.argsort(offsets, kind="stable")
    return int(order[-1]) + 1, int(order[0]) + 1


def evaluate(vectors, vdd, after):
    """Widths in ps of the first clk_even high phase and the first clk_odd low phase."""
    missing = [name for name in ("time", "v(clk_even)", "v(clk_odd)") if name not in vectors]
    if missing:
        raise measure.MeasureError(f"raw file lacks {', '.join(missing)}")
    t = vectors["time"]
    return {"even": first_phase(t, vectors["v(clk_even)"], vdd / 2, True, after, name="clk_even") * 1e12,
            "odd": first_phase(t, vectors["v(clk_odd)"], vdd / 2, False, after, name="clk_odd") * 1e12}


# Lay out the deck

def thermometer(code, count):
    return ["vdd_logic" if index < code else "0" for index in range(count)]


def continued(items, per_line=8):
    return ["+ " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def deck(header, cells, vdd, shifts=None, name="first_pulse"):
    """One read of one burst through the channel, both receivers, the gate, the line and clk_buf.

    shifts maps a receiver (xrx_rise, xrx_fall) to the delvtrand of each of its devices.
    """
    read = stimulus.Read(FIRST_EDGE, 1)
    rise, fall = stimulus.gate_window(read, GATE_LEAD)
    stop = read.last_fall + TAIL
    lines = ["first strobe pulse through the line at its top code", f".include {header}", f".include {cells}"]
    lines += [f".include {ROOT / path}" for path in PARENTS + BENCH_MODELS]
    ramp = f"pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})"
    lines += ["", "* supplies", f"Vsupply vdd 0 {ramp}", f"Vlogic vdd_logic 0 {ramp}", "Vddq vddq 0 {vddq}"]

    # drive DQS through the channel, the DQ lines released
    lines += ["", "* DRAM and channel"]
    for line in ("agg1", "dq", "agg2"):
        lines += [f"Xdram_{line} dram_{line} 0 0 vddq dram_driver", f"Xterm_{line} pad_{line} vdd_logic 0 term"]
    data, enable = stimulus.strobe_changes([read])
    strobe = stimulus.pwl(data, 0, stimulus.EDGE)
    lines.append(stimulus.format_pwl("data_dqs_t", "data_dqs_t", strobe))
    lines.append(stimulus.format_pwl("data_dqs_c", "data_dqs_c", [(t, 1 - v) for t, v in strobe]))
    lines.append(stimulus.format_pwl("en_dqs", "en_dqs", stimulus.pwl(enable, 0, stimulus.EDGE)))
    lines += ["Xdram_dqs_t dram_dqs_t data_dqs_t en_dqs vddq dram_driver",
              "Xdram_dqs_c dram_dqs_c data_dqs_c en_dqs vddq dram_driver",
              "Xchannel dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c "
              "pad_agg1 pad_dq pad_agg2 pad_dqs_t pad_dqs_c channel",
              "Xterm_dqs_t pad_dqs_t vdd_logic 0 term", "Xterm_dqs_c pad_dqs_c vdd_logic 0 term"]

    # place the receivers and the gate
    lines += ["", "* receivers and gate", "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
              "Xrx_rise pad_dqs_t pad_dqs_c rise vbn vbp vdd 0 dqs_rx",
              "Xrx_fall pad_dqs_c pad_dqs_t fall vbn vbp vdd 0 dqs_rx",
              "Xgate rise fall gate_en 0 0 0 dqs_g open vdd 0 dqs_gate"]
    gate = stimulus.pwl([(rise, vdd), (fall, 0)], 0, stimulus.LOGIC_EDGE)
    lines.append(stimulus.format_pwl("gate_en", "gate_set", gate))
    lines += ["Rgate_en gate_set gate_en 500", "Cwire_gate_en gate_en 0 {10f*wirescale*cscale}",
              "Cwire_open open 0 {30f*wirescale*cscale}",
              "Nreset_p reset open vdd vdd pmos_rvt l=20n nfin=6", "Nreset_n reset open 0 0 nmos_rvt l=20n nfin=6",
              "Creset reset 0 {0.15f*wirescale*cscale}"]

    # delay at the top codes and load the clocks
    lines += ["", "* strobe line and clock buffer", "Xline dqs_g line line_b vdd 0"]
    lines += continued(thermometer(STROBE_CODE, LINE_BITS))
    lines[-1] += " delay_line"
    # The line carries the strobe inverted, so clk_buf's even half makes clk_odd and its odd half clk_even.
    lines.append("Xclk_buf line")
    lines += continued(thermometer(TRIM_CODE, TRIM_BITS)) + continued(thermometer(TRIM_CODE, TRIM_BITS))
    lines.append("+ clk_odd clk_even vdd 0 clk_buf")
    lines += ["Cwire_clk_even clk_even 0 {30f*wirescale*cscale}", "Cwire_clk_odd clk_odd 0 {30f*wirescale*cscale}",
              f"Xpins clk_even clk_odd load_pin open_pin vdd_logic 0 clock_pins bits={CLOCK_BITS}",
              "Rload_pin load_pin 0 1k", "Ropen_pin open_pin 0 1k"]

    # The gate's stacked nodes leak only picoamperes at 0 C, so every node gets 100 Gohm to ground.
    lines += ["", ".option rshunt=1e11 trtol=1",
              f".tran 1p {stop * 1e12:.0f}p 0 {STEP * 1e12:g}p uic",
              ".save v(pad_dqs_t) v(pad_dqs_c) v(rise) v(fall) v(xgate.dqs) v(dqs_g) v(line) v(clk_even) v(clk_odd)",
              ".control"]
    for receiver, devices in (shifts or {}).items():
        if receiver not in idle_bench.RECEIVERS:
            raise ValueError(f"no receiver {receiver} in the first pulse deck")
        lines += [f"alter @n.{receiver}.{device}[delvtrand] = {shift:.6e}" for device, shift in devices.items()]
    lines += ["run", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", rise


def run_one(folder, header, cells, vdd, name, shifts=None):
    """Simulate one run and return its widths in ps."""
    text, after = deck(header, cells, vdd, shifts)
    ngspice.run(text, folder, name="first_pulse")
    return evaluate(raw.read(Path(folder) / "first_pulse.raw"), vdd, after)


# Run the bench

def main(argv=None):
    parser = argparse.ArgumentParser(description="First strobe pulse bench")
    blocks.command_arguments(parser)
    args = parser.parse_args(argv)

    # set up the corner
    try:
        folder, header, cells, values = blocks.command_setup(parser, args, "first_pulse",
                                                             idle_bench.leaf_cells(CELLS))
    except blocks.BlockError as error:
        log(f"failed: {error}")
        return 1
    corner, vdd, wirescale = values.name, values.vdd, values.wirescale
    log(f"corner {corner}, vdd {vdd:g} V, wirescale {wirescale:g}, strobe code {STROBE_CODE}, trims {TRIM_CODE} "
        f"and {TRIM_CODE}, run folder {folder}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        # rank the mismatch seeds as the idle bench does, and find the pair that narrows the pulse most
        devices, chosen, _, grid, table = idle_bench.nearest_seeds(folder / "threshold", header, cells, vdd, log)
        late, early = narrowing_pair(grid, table)
        log(f"largest offset at {STROBE_CM:g} V: seed {late}, smallest: seed {early}")

        # run the nominal receivers, the nearest seeds and the narrowing pair
        runs = [("nominal", None)] + idle_bench.seeded_runs(devices, chosen)
        runs.append((f"seed {late} on rise and {early} on fall", {"xrx_rise": blocks.mismatch(devices, late),
                                                                    "xrx_fall": blocks.mismatch(devices, early)}))

        results = idle_bench.run_all(folder, runs, lambda where, name, shifts: run_one(where, header, cells, vdd,
                                                                                       name, shifts), WORKERS)
    except idle_bench.RUN_ERRORS as error:
        log(f"failed: {error}")
        return 1

    # pick the narrowest pulse
    for name, widths in results.items():
        log(f"{name}: first high phase at clk_even {widths['even']:.1f} ps, first low phase at clk_odd "
            f"{widths['odd']:.1f} ps")
    even = narrowest({name: widths["even"] for name, widths in results.items()})
    odd = narrowest({name: widths["odd"] for name, widths in results.items()})
    worst = narrowest({f"clk_even, {even[0]}": even[1], f"clk_odd, {odd[0]}": odd[1]})
    log(f"narrowest first pulse {worst[1]:.1f} ps at {worst[0]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime - start.ru_utime + usage.ru_stime - start.ru_stime
    log(f"ngspice took {cpu:.0f} s of CPU")

    print(f"nominal_even_ps = {results['nominal']['even']:.2f}")
    print(f"nominal_odd_ps = {results['nominal']['odd']:.2f}")
    print(f"even_ps = {even[1]:.2f}")
    print(f"odd_ps = {odd[1]:.2f}")
    print(f"width_min_ps = {worst[1]:.2f}")
    print(f"seeds = {idle_bench.SEEDS}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
