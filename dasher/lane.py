"""Lane bench: a transistor lane reads PRBS7 through the channel.

Run by signoff as bench lane, or by hand: python3 -m dasher.lane --corner tt.
"""

import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import corners, measure, ngspice, plots, raw, stimulus

ROOT = corners.ROOT
LEAVES = ["term", "rx_bias", "dq_rx", "dqs_rx", "dqs_gate", "dl_cell", "clk_buf",
          "word_timer", "sampler", "demux"]
PARENTS = ["spice/delay_line.sp", "spice/lane.sp"]
BENCH_MODELS = ["bench/channel.sp", "bench/dram.sp", "bench/clock_pins.sp"]
STAND_INS = LEAVES + ["delay_line"]
CODES = ROOT / "bench" / "lane_codes.toml"
OTHER_BITS = 7
WORD_PIN = "0.5f"       # logic input pin on each word bit
ENERGY_CYCLES = (8, 56)  # strobe cycles of the first read that the energy spans


def log(text):
    print(f"lane: {text}", flush=True)


def load_codes(corner, path=CODES):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise KeyError(f"{path} has no codes for corner {corner}")
    codes = table[corner]
    for key, top in (("vref", 255), ("strobe", 127), ("deskew", 127), ("trim_even", 32),
                     ("trim_odd", 32), ("gate_lead", 2)):
        if not 0 <= int(codes[key]) <= top:
            raise ValueError(f"{path}: {corner}.{key} = {codes[key]} lies outside 0..{top}")
    return codes


def thermometer(code, count):
    return ["vdd_logic" if index < code else "0" for index in range(count)]


def continued(items, per_line=8):
    return "\n".join("+ " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line))


def deck(header, cells, codes, reads, vdd, stand_ins=()):
    """The lane deck and the bits the victim sends in each read."""
    lines = ["lane read through the channel", f".include {header}"]
    for name in stand_ins:
        if name != "delay_line":
            lines.append(f".include {ROOT}/bench/stand_in/{name}.sp")
    if stand_ins:
        lines.insert(2, f".include {ROOT}/bench/stand_in/models.sp")
    lines.append(f".include {cells}")
    parents = list(PARENTS)
    if "delay_line" in stand_ins:
        parents[0] = "bench/stand_in/delay_line.sp"
    lines += [f".include {ROOT}/{path}" for path in parents + BENCH_MODELS]

    lines += ["", "* supplies", "Vsupply vdd 0 {vdd}", "Vaux vdd_aux 0 {vdd}", "Vlogic vdd_logic 0 {vdd}",
              "Vddq vddq 0 {vddq}"]

    # DRAM drivers and channel
    lines += ["", "* DRAM and channel"]
    sent = None
    for line in ("agg1", "dq", "agg2"):
        data, enable, bits = stimulus.dq_changes(reads, line)
        if line == "dq":
            sent = bits
        lines.append(stimulus.format_pwl(f"data_{line}", f"data_{line}", stimulus.pwl(data, 0, stimulus.EDGE)))
        lines.append(stimulus.format_pwl(f"en_{line}", f"en_{line}", stimulus.pwl(enable, 0, stimulus.EDGE)))
        lines.append(f"Xdram_{line} dram_{line} data_{line} en_{line} vddq dram_driver")
    data, enable = stimulus.strobe_changes(reads)
    strobe = stimulus.pwl(data, 0, stimulus.EDGE)
    lines.append(stimulus.format_pwl("data_dqs_t", "data_dqs_t", strobe))
    lines.append(stimulus.format_pwl("data_dqs_c", "data_dqs_c", [(t, 1 - v) for t, v in strobe]))
    lines.append(stimulus.format_pwl("en_dqs", "en_dqs", stimulus.pwl(enable, 0, stimulus.EDGE)))
    lines.append("Xdram_dqs_t dram_dqs_t data_dqs_t en_dqs vddq dram_driver")
    lines.append("Xdram_dqs_c dram_dqs_c data_dqs_c en_dqs vddq dram_driver")
    lines.append("Xchannel dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c "
                 "pad_agg1 pad_dq pad_agg2 pad_dqs_t pad_dqs_c channel")
    lines.append("Xterm_agg1 pad_agg1 vdd 0 term")
    lines.append("Xterm_agg2 pad_agg2 vdd 0 term")

    # Vref, gate_en and burst count from the logic
    lines += ["", "* Vref and logic inputs", f"Vvref vref_set 0 {codes['vref'] * 2.5e-3:g}", "Rvref vref_set vref 2k"]
    gate = []
    for read in reads:
        rise, fall = stimulus.gate_window(read, codes["gate_lead"])
        gate += [(rise, vdd), (fall, 0)]
    lines.append(stimulus.format_pwl("gate_en", "gate_set", stimulus.pwl(gate, 0, stimulus.LOGIC_EDGE)))
    lines.append("Rgate_en gate_set gate_en 500")
    for bit in range(3):
        changes = [(stimulus.gate_window(read, codes["gate_lead"])[0] - 0.5e-9, vdd * (((read.bursts - 1) >> bit) & 1))
                   for read in reads]
        first = changes.pop(0)[1]
        points = stimulus.pwl(changes, first, stimulus.LOGIC_EDGE)
        lines.append(stimulus.format_pwl(f"bursts{bit}", f"bursts_set{bit}", points))
        lines.append(f"Rbursts{bit} bursts_set{bit} bursts{bit} 1k")

    # the lane and its loads
    lines += ["", "* lane", "Xlane pad_dq pad_dqs_t pad_dqs_c vref vdd_logic vdd_logic gate_en bursts0 bursts1 bursts2",
              "+ word0 word1 word2 word3 word4 word5 word6 word7 word_clk clk_even clk_odd load open vdd 0"]
    lines.append(continued(thermometer(codes["strobe"], 127)))
    lines.append(continued(thermometer(codes["deskew"], 127)))
    lines.append(continued(thermometer(codes["trim_even"], 32)))
    lines.append(continued(thermometer(codes["trim_odd"], 32)))
    lines[-1] += " lane"
    lines.append(f"Xpins clk_even clk_odd load open vdd_aux 0 clock_pins bits={OTHER_BITS}")
    for bit in range(8):
        lines.append(f"Cpin_word{bit} word{bit} 0 {WORD_PIN}")
    lines.append(f"Cpin_word_clk word_clk 0 {WORD_PIN}")

    stop = stimulus.gate_window(reads[-1], codes["gate_lead"])[1] + 0.5e-9
    probes = ["v(xlane.d)", "v(xlane.db)", "v(clk_even)", "v(clk_odd)", "v(word_clk)", "v(load)",
              "v(pad_dq)", "v(pad_dqs_t)", "v(pad_dqs_c)", "v(vref)", "v(gate_en)", "v(xlane.dqs_g)",
              "v(xlane.open)", "v(xlane.dq_rx_out)", "v(xlane.dqs_rx_out)", "i(vsupply)"]
    probes += [f"v(word{bit})" for bit in range(8)]
    # A shunt of 100 Gohm on every node gives the nodes between two off devices
    # a path to ground, because they leak only picoamperes at 0 C.
    levels = [f"v({node})={value:g}" for node, value in initial_levels(vdd).items()]
    levels.append(f"v(vref)={codes['vref'] * 2.5e-3:g}")
    lines += [""] + [".ic " + " ".join(levels[k:k + 6]) for k in range(0, len(levels), 6)]
    # Short steps and a tight truncation tolerance carry the lane past the
    # sampler evaluations where longer steps stalled with a time step too small.
    lines += [".option rshunt=1e11 trtol=1", f".tran 1p {stop * 1e12:.0f}p 0 2p uic", ".save " + " ".join(probes),
              ".control", "run", "write lane.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", sent


def initial_levels(vdd):
    """Settled levels of the delay lines and clk_buf with the strobe and DQ low.

    The lane starts from these levels with uic. Its operating point does not
    converge, because every latch of the back end starts balanced, and a run
    from all nodes at 0 V stalls where the clock chain first switches.
    """
    levels = {}
    for line, source, out, outb in (("xlane.xdqs_line", "xlane.dqs_g", "xlane.dqs_d", "xlane.dqs_db"),
                                    ("xlane.xdeskew", "xlane.dq_rx_out", "xlane.d", "xlane.db")):
        levels[source] = 0.0
        for stage in range(1, 16):
            levels[f"{line}.stage{stage}"] = 0.0
            levels[f"{line}.stage{stage}_b"] = vdd
        levels[out], levels[outb] = 0.0, vdd
    high = ["split_b", "odd_head", "even1_b", "odd1", "even2_b", "odd2", "even3_b", "odd3",
            "even_trim_b", "odd_trim", "even_buf1", "even_buf3", "odd_buf2"]
    low = ["even_head", "even1", "odd1_b", "even2", "odd2_b", "even3", "odd3_b", "even_trim",
           "odd_trim_b", "even_buf2", "odd_buf1", "odd_buf3"]
    for name in high:
        levels[f"xlane.xclk_buf.{name}"] = vdd
    for name in low:
        levels[f"xlane.xclk_buf.{name}"] = 0.0
    levels["clk_even"], levels["clk_odd"] = 0.0, vdd
    return levels


def windows(reads, lead, stop):
    starts = [stimulus.gate_window(read, lead)[0] for read in reads]
    return list(zip(starts, starts[1:] + [stop]))


def read_edges(vectors, reads, lead, vdd):
    """(start, end, even edges, odd edges) of each read's window.

    The edges are the rising crossings of clk_even and clk_odd at vdd/2.
    """
    t = vectors["time"]
    even = measure.crossings(t, vectors["v(clk_even)"], vdd / 2, direction=1, name="clk_even")
    odd = measure.crossings(t, vectors["v(clk_odd)"], vdd / 2, direction=1, name="clk_odd")
    return [(start, end, even[(even >= start) & (even < end)], odd[(odd >= start) & (odd < end)])
            for start, end in windows(reads, lead, t[-1])]


def evaluate(vectors, reads, sent, lead, vdd):
    """errors, bits, eye_ui and energy_pj from the lane's waveforms."""
    for name in ("time", "v(xlane.d)", "v(xlane.db)", "v(clk_even)", "v(clk_odd)", "v(word_clk)",
                 "i(vsupply)"):
        if name not in vectors:
            raise measure.MeasureError(f"lane raw file lacks {name}")
    t = vectors["time"]
    words_bits = [vectors[f"v(word{bit})"] for bit in range(8)]
    errors = bits = 0
    eyes = []
    edges = read_edges(vectors, reads, lead, vdd)
    data = vectors["v(xlane.d)"] - vectors["v(xlane.db)"]
    for index, ((start, end, even, odd), own) in enumerate(zip(edges, sent)):
        words = measure.sample_words(t, vectors["v(word_clk)"], words_bits, vdd, start, end)
        read_errors, read_bits = measure.compare(words, own)
        log(f"read {index + 1}: {len(words)} words, {read_bits} bits compared, {read_errors} in error")
        errors += read_errors
        bits += read_bits
        transitions = sum(own[k] != own[k + 1] for k in range(len(own) - 1))
        if len(even) == 0 or len(odd) == 0:
            log(f"read {index + 1}: no sampling clock edges, eye taken as closed")
            eyes.append(0.0)
            continue
        eye = measure.eye_width(t, data, 0.0, stimulus.UI, even[0], odd[-1], transitions, name="sampler input")
        log(f"read {index + 1}: {len(even)} even and {len(odd)} odd clock edges, eye {eye:.3f} UI")
        eyes.append(eye)

    even = edges[0][2]
    low, high = ENERGY_CYCLES
    if len(even) <= high:
        raise measure.MeasureError(f"read 1 has {len(even)} even clock edges, the energy needs {high + 1}")
    energy = measure.energy_per_bit(t, -vectors["i(vsupply)"], vdd, even[low], even[high], 2 * (high - low))
    return errors, bits, min(eyes), energy * 1e12


def plot(path, vectors, reads, lead, vdd, title):
    """Eye of the sampler input over two UI, with the sampling edges of both clocks."""
    plt = plots.pyplot()

    t = vectors["time"]
    data = (vectors["v(xlane.d)"] - vectors["v(xlane.db)"]) * 1e3
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for _, _, edges, odd in read_edges(vectors, reads, lead, vdd):
        for edge in edges:
            # fold each strobe cycle on its even edge, which sits at 0.5 UI
            window = (t >= edge - stimulus.UI / 2) & (t <= edge + 1.5 * stimulus.UI)
            axes.plot((t[window] - edge) / stimulus.UI + 0.5, data[window], color="tab:blue",
                      linewidth=0.3, alpha=0.4)
        for edge in odd:
            earlier = edges[edges <= edge]
            if earlier.size:
                axes.axvline((edge - earlier[-1]) / stimulus.UI + 0.5, color="tab:red", linewidth=0.3,
                             alpha=0.4)
    axes.axvline(0.5, color="tab:green", linewidth=1.0, label="clk_even edge")
    axes.plot([], [], color="tab:red", linewidth=1.0, label="clk_odd edges")
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI), folded on each clk_even edge")
    axes.set_ylabel("v(d) - v(db) (mV)")
    plots.finish(figure, axes, path, title, "lower right", software="python3 -m dasher.lane --plot")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, by hand only")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--plot", help="also write the eye at the sampler input to this PNG file")
    parser.add_argument("--raw", help="evaluate this raw file of an earlier run, by hand only")
    args = parser.parse_args(argv)

    environment = corners.from_environment()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = [name for name in stand_ins if name not in STAND_INS]
    if unknown:
        parser.error(f"no stand-in for {', '.join(unknown)}")
    if environment:
        if stand_ins or args.corner or args.raw:
            parser.error("signoff runs the lane at its own corner and with transistors only")
        corner, vdd = environment["name"], environment["vdd"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        corner = args.corner or "tt"
        vdd = corners.load()[corner]["vdd"]
        folder = Path(args.folder or ROOT / "build" / "lane" / corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(corner))
        cells = folder / "cells.spice"
        cells.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                                 for name in LEAVES if name not in stand_ins))

    codes = load_codes(corner, args.codes)
    reads = stimulus.plan()
    text, sent = deck(header, cells, codes, reads, vdd, stand_ins)
    log(f"corner {corner}, {len(reads)} reads, {sum(len(own) for own in sent)} bits, codes {dict(codes)}")
    if stand_ins:
        log(f"stand-ins for {', '.join(stand_ins)}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        if args.raw:
            log(f"evaluating {args.raw} without simulating")
        else:
            ngspice.run(text, folder, name="lane", timeout=3600)
        vectors = raw.read(Path(args.raw) if args.raw else folder / "lane.raw")
        errors, bits, eye, energy = evaluate(vectors, reads, sent, codes["gate_lead"], vdd)
    except (ngspice.SimulationError, raw.RawError, measure.MeasureError) as error:
        log(f"failed: {error}")
        return 1
    if not args.raw:
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
        log(f"ngspice took {used:.0f} s of CPU")
    if args.plot:
        plot(args.plot, vectors, reads, codes["gate_lead"], vdd,
             f"Lane at {corner}, transistors, {bits} bits (bench lane)")
        log(f"plot written to {args.plot}")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_ui = {eye:.4f}")
    print(f"energy_pj = {energy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
