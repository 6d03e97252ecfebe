"""Lane bench: a transistor lane reads PRBS7 through the channel.

Run by signoff as bench lane, or by hand: python3 -m dasher.lane --corner tt.
"""

import argparse
import os
import resource
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ami, blocks, corners, measure, model_bench, ngspice, plots, raw, stimulus

ROOT = corners.ROOT
LEAVES = ["term", "rx_bias", "dq_rx", "dqs_rx", "dqs_gate", "dl_cell", "dq_split", "clk_buf",
          "word_timer", "sampler", "demux"]
PARENTS = ["spice/delay_line.sp", "spice/lane.sp"]
BENCH_MODELS = ["bench/channel.sp", "bench/dram.sp", "bench/clock_pins.sp", "bench/vref_pins.sp"]
STAND_INS = [name for name in LEAVES if name != "dq_split"] + ["delay_line"]
# start levels that a stand-in of the block named drops, by node prefix
STAND_IN_NODES = {"xlane.xgate.": "dqs_gate", "xlane.xtimer.": "word_timer"}
CODES = ROOT / "bench" / "lane_codes.toml"
CODE_TOPS = {"vref": 255, "strobe": 127, "deskew": 127, "trim_even": 32, "trim_odd": 32, "gate_lead": 2}
OTHER_BITS = 7
WORD_PIN = "0.5f"       # logic input pin on each word bit
ENERGY_CYCLES = (8, 56)  # strobe cycles of the first read that the energy spans
# Longest time step of the lane transient at each corner, s. At ff 2.5 ps and
# 3 ps stalled with a time step too small at 3.8 ns, and 3 ps stalled again at
# 4.5 ns with 2 ps steps held over the first sampling edges.
MAX_STEP = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
DEFAULT_STEP = 2e-12
RELTOL = 2e-3

# Receivers of the other seven bits on Vref, by the aggressor pad they follow.
# Each group switches with the data of its pad, so its tails and drains move as
# a receiver's do. Two groups with unrelated PRBS phases, 30 ps apart, cancel
# part of each other's kick as seven independent bits would, while the kick
# within a group adds in full, which errs on the safe side. The groups copy the
# pads through 20 ohm, the source impedance of a driven pad, so the channel
# sees the load of one pad as in the channel bench.
VREF_GROUPS = (("agg1", 4), ("agg2", 3))

# Pad thresholds searched for the best pad eye, V
THRESHOLD_RANGE = (0.04, 0.21)
THRESHOLD_STEP = 0.5e-3
PLATEAU = 0.002          # UI within which a threshold counts as best


def log(text):
    print(f"lane: {text}", flush=True)


def check_codes(codes, source="codes"):
    """Raise on a missing key or a code outside its range."""
    for key, top in CODE_TOPS.items():
        if key not in codes:
            raise KeyError(f"{source} has no {key}")
        value = codes[key]
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
            raise ValueError(f"{source}: {key} = {value} lies outside 0..{top}")
    return {key: int(codes[key]) for key in CODE_TOPS}


def load_codes(corner, path=CODES):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise KeyError(f"{path} has no codes for corner {corner}")
    return check_codes(table[corner], f"{path}, corner {corner}")


def thermometer(code, count):
    return ["vdd_logic" if index < code else "0" for index in range(count)]


def continued(items, per_line=8):
    return "\n".join("+ " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line))


def vref_volts(codes):
    return codes["vref"] * 2.5e-3


def receiver_deck(header, cells, codes, vdd):
    """Operating point of the receivers and Vref's load with the pads low.

    The node names match the lane deck, so the levels can start the lane.
    """
    lines = ["receiver levels before a read", f".include {header}", f".include {cells}",
             f".include {ROOT}/bench/vref_pins.sp",
             "Vsupply vdd 0 {vdd}", "Vaux vdd_aux 0 {vdd}", "Vlogic vdd_logic 0 {vdd}",
             ".subckt receivers dq vref rx_en vdd vss",
             "Xterm_dq dq rx_en vss term",
             "Xbias rx_en vbn vbp vdd vss rx_bias",
             "Xdq_rx dq vref dq_rx_out vbn vbp vdd vss dq_rx",
             ".ends receivers",
             "Xlane pad_dq vref vdd_logic vdd 0 receivers",
             f"Vvref vref_set 0 {vref_volts(codes):g}", "Rvref vref_set vref 2k",
             "Xbias_pins vdd_logic vbn_pins vbp_pins vdd_aux 0 rx_bias"]
    for line, bits in VREF_GROUPS:
        lines += [f"Rfollow_{line} pins_{line} 0 20",
                  f"Xvref_{line} vref pins_{line} vbn_pins vbp_pins vdd_aux 0 vref_pins bits={bits}"]
    lines += [".option rshunt=1e11", ".control", "op", "write levels.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_levels(header, cells, codes, vdd, folder):
    """Settled levels of the receivers and of Vref, from an operating point.

    The lane starts from these, because eight receivers coming up from 0 V
    kick Vref by millivolts, and behind 2 kohm and the Vref decoupling that
    lasts into the first read.
    """
    ngspice.run(receiver_deck(header, cells, codes, vdd), folder, name="levels")
    vectors = raw.read(Path(folder) / "levels.raw")
    levels = {}
    for name, value in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in ("vdd", "vdd_aux", "vdd_logic", "vref_set"):
            continue
        levels[node] = float(value[0])
    for node in ("vref", "xlane.vbn", "xlane.vbp", "vbn_pins", "vbp_pins"):
        if node not in levels:
            raise measure.MeasureError(f"receiver operating point lacks {node}")
    return levels


def deck(header, cells, codes, reads, vdd, stand_ins=(), levels=None, max_step=DEFAULT_STEP):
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
    lines += ["", "* Vref and logic inputs", f"Vvref vref_set 0 {vref_volts(codes):g}", "Rvref vref_set vref 2k"]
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

    # receivers of the other seven bits, see VREF_GROUPS
    lines += ["", "* Vref inputs of the other seven bits, with a bias of their own",
              "Xbias_pins vdd_logic vbn_pins vbp_pins vdd_aux 0 rx_bias"]
    for line, bits in VREF_GROUPS:
        lines += [f"Bfollow_{line} follow_{line} 0 V = v(pad_{line})",
                  f"Rfollow_{line} follow_{line} pins_{line} 20",
                  f"Xvref_{line} vref pins_{line} vbn_pins vbp_pins vdd_aux 0 vref_pins bits={bits}"]

    stop = stimulus.gate_window(reads[-1], codes["gate_lead"])[1] + 0.5e-9
    probes = ["v(xlane.d)", "v(xlane.db)", "v(clk_even)", "v(clk_odd)", "v(word_clk)", "v(load)",
              "v(pad_dq)", "v(pad_dqs_t)", "v(pad_dqs_c)", "v(vref)", "v(gate_en)", "v(xlane.dqs_g)",
              "v(xlane.open)", "v(xlane.dq_rx_out)", "v(xlane.deskew_out)", "v(xlane.dqs_rise)",
              "v(xlane.dqs_fall)",
              "v(pad_agg1)", "v(pad_agg2)", "i(vsupply)"]
    probes += [f"v(word{bit})" for bit in range(8)]
    if "dqs_gate" not in stand_ins:
        probes.append("v(xlane.xgate.dqs)")
    # A shunt of 100 Gohm on every node gives the nodes between two off devices
    # a path to ground, because they leak only picoamperes at 0 C.
    start = {node: value for node, value in initial_levels(vdd).items()
             if not any(node.startswith(prefix) and name in stand_ins for prefix, name in STAND_IN_NODES.items())}
    start["vref"] = vref_volts(codes)
    start.update(levels or {})
    start = [f"v({node})={value:.6g}" for node, value in start.items()]
    lines += [""] + [".ic " + " ".join(start[k:k + 6]) for k in range(0, len(start), 6)]
    # Short steps and a tight truncation tolerance carry the lane past the
    # sampler evaluations where longer steps stalled with a time step too small.
    # A reltol of 2e-3 saves a tenth of the CPU time or more, and moved no eye
    # by more than 0.0014 UI and no margin by more than 0.6 ps at tt.
    lines += [f".option rshunt=1e11 trtol=1 reltol={RELTOL:g}", f".tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p uic", ".save " + " ".join(probes),
              ".control", "run", "write lane.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", sent


def initial_levels(vdd):
    """Settled levels of the delay lines, dq_split and clk_buf with the strobe and DQ low, and a word timer left armed.

    The lane starts from these levels with uic. Its operating point does not
    converge, because every latch of the back end starts balanced, and a run
    from all nodes at 0 V stalls where the clock chain first switches. The
    gate drives the strobe line inverted, so the line and clk_buf rest with
    their input high.
    """
    # start the rebuilt strobe low, as a preamble leaves it
    levels = {"xlane.xgate.dqs": 0.0, "xlane.xgate.dqs_b": vdd, "xlane.xgate.set_b": vdd}
    for line, source, out, outb, rest in (("xlane.xdqs_line", "xlane.dqs_g", "xlane.dqs_d", "xlane.dqs_db", vdd),
                                          ("xlane.xdeskew", "xlane.dq_rx_out", "xlane.deskew_out",
                                           "xlane.deskew_outb", 0.0)):
        levels[source] = rest
        for stage in range(1, 16):
            levels[f"{line}.stage{stage}"] = rest
            levels[f"{line}.stage{stage}_b"] = vdd - rest
        levels[out], levels[outb] = rest, vdd - rest
    high = ["set_b", "up", "gated", "trim1", "trim2", "trim3", "trim4", "buf2", "split_b"]
    low = ["down", "latched", "gated_stack", "trim1_b", "trim2_b", "trim3_b", "trim4_b", "buf1", "buf4"]
    levels.update({f"xlane.xsplit.{name}": vdd for name in high})
    levels.update({f"xlane.xsplit.{name}": 0.0 for name in low})
    levels["xlane.d"], levels["xlane.db"] = 0.0, vdd
    high = ["even_head", "odd_head", "even1", "odd1", "even2", "odd2", "even3", "odd3", "even_trim", "odd_trim",
            "even_buf2", "odd_buf2"]
    low = ["split_b", "even1_b", "odd1_b", "even2_b", "odd2_b", "even3_b", "odd3_b", "even_trim_b", "odd_trim_b",
           "even_buf1", "even_buf3", "odd_buf1"]
    for name in high:
        levels[f"xlane.xclk_buf.{name}"] = vdd
    for name in low:
        levels[f"xlane.xclk_buf.{name}"] = 0.0
    levels["clk_even"], levels["clk_odd"] = 0.0, vdd

    # start the word timer armed, with its ring one edge past a word
    # Its latches can come up either way, and the first opening of the gate
    # must clear this state without a load.
    high = ["armed", "arm_b", "count_a", "count_d", "fire_b", "start_b", "hold_b", "stop_b", "reset_b",
            "open_late_b", "resolved"]
    low = ["armed_b", "clock_b", "count_b", "count_c", "count_d_b", "start", "reset", "replica_q_b"]
    levels.update({f"xlane.xtimer.{name}": vdd for name in high})
    levels.update({f"xlane.xtimer.{name}": 0.0 for name in low})
    return levels


def windows(reads, lead, stop):
    """(start, end) of each read, from its gate_en rise to the next read's."""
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


def transitions(bits):
    return sum(bits[k] != bits[k + 1] for k in range(len(bits) - 1))


def folded_eye(times, eye_windows, ui=stimulus.UI, name="eye"):
    """Narrowest horizontal eye, in UI, of crossing times over the read windows.

    eye_windows holds (start, stop, transitions) for each read. The crossings
    of a window are folded on the unit interval and its eye is the widest gap
    between neighbouring phases. A window whose crossings do not number its
    data transitions holds a runt or a lost pulse, so its eye is 0.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise measure.MeasureError(f"{name}: crossing times must be a list of finite numbers")
    if not eye_windows:
        raise measure.MeasureError(f"{name}: no read windows")
    eyes = []
    for start, stop, count in eye_windows:
        if count < 2:
            raise measure.MeasureError(f"{name}: a window holds fewer than two data transitions")
        inside = times[(times >= start) & (times < stop)]
        if inside.size != count:
            eyes.append(0.0)
            continue
        phases = np.sort(np.mod(inside, ui))
        gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
        eyes.append(float(gaps.max() / ui))
    return min(eyes)


def data_windows(times, gates, sent, ui=stimulus.UI):
    """Eye windows of a stage from its own crossings.

    Bit 0 of every read is a 1 after the low preamble, so the first crossing in
    a read's gate window is the leading edge of bit 0 at that stage. The window
    runs from half a UI after it to half a UI before the end of the last bit.
    """
    times = np.sort(np.asarray(times, dtype=float))
    found = []
    for (start, stop), own in zip(gates, sent):
        if own[0] != 1:
            raise measure.MeasureError("data windows: a read does not start with a 1")
        inside = times[(times >= start) & (times < stop)]
        if inside.size == 0:
            raise measure.MeasureError("data windows: a read has no crossing at this stage")
        first = inside[0]
        found.append((first + ui / 2, first + (len(own) - 0.5) * ui, transitions(own)))
    return found


def stage_eye(t, v, level, gates, sent, name):
    """Eye of one waveform at a level, over windows of its own crossings."""
    times = measure.crossings(t, v, level, name=name)
    return folded_eye(times, data_windows(times, gates, sent), name=name)


def best_threshold(t, pad, gates, sent, low=THRESHOLD_RANGE[0], high=THRESHOLD_RANGE[1],
                   step=THRESHOLD_STEP):
    """(threshold in V, eye in UI) of the widest pad eye over fixed thresholds.

    Where several thresholds give the widest eye within PLATEAU, the middle of
    that run of thresholds is taken.
    """
    levels = np.arange(low, high + step / 2, step)
    eyes = []
    for level in levels:
        times = measure.crossings(t, pad, level, name="pad")
        try:
            eyes.append(folded_eye(times, data_windows(times, gates, sent), name="pad"))
        except measure.MeasureError:
            eyes.append(0.0)
    eyes = np.array(eyes)
    best = int(np.argmax(eyes))
    if eyes[best] <= 0:
        raise measure.MeasureError("pad: no threshold opens the eye")
    first = last = best
    while first > 0 and eyes[first - 1] >= eyes[best] - PLATEAU:
        first -= 1
    while last < len(eyes) - 1 and eyes[last + 1] >= eyes[best] - PLATEAU:
        last += 1
    middle = (first + last) // 2
    return float(levels[middle]), float(eyes[middle])


def vref_ripple(t, vref, gates):
    """(mean, peak to peak) of Vref in V over the read windows in gates.

    The mean is weighted by time, because the simulator's steps crowd
    around the data edges, where Vref is kicked.
    """
    t, vref = measure._waveform(t, vref, "vref")
    if not gates:
        raise measure.MeasureError("vref: no read windows")
    area = duration = 0.0
    low, high = np.inf, -np.inf
    for start, end in gates:
        if not end > start:
            raise measure.MeasureError(f"vref: read window {start:g} to {end:g} s is empty")
        if start < t[0] or end > t[-1]:
            raise measure.MeasureError(f"vref: read window {start:g} to {end:g} s lies outside the waveform")
        inside = (t > start) & (t < end)
        times = np.concatenate([[start], t[inside], [end]])
        values = np.interp(times, t, vref)
        area += float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))
        duration += end - start
        low, high = min(low, values.min()), max(high, values.max())
    return area / duration, float(high - low)


def sampler_windows(edges, sent):
    """(first even edge, last odd edge, transitions) of each read."""
    found = []
    for (_, _, even, odd), own in zip(edges, sent):
        if len(even) == 0 or len(odd) == 0:
            raise measure.MeasureError("sampler input: a read has no sampling clock edges")
        found.append((float(even[0]), float(odd[-1]), transitions(own)))
    return found


def edge_margins(edges, data_crossings, ui=stimulus.UI):
    """Setup and hold margin of each edge against the nearest data crossings.

    Setup is the time from the last crossing within one UI before the edge,
    hold the time to the first crossing within one UI after it. A side with
    no crossing in that UI (a run of equal bits) gives NaN.
    """
    edges = np.asarray(edges, dtype=float)
    data_crossings = np.sort(np.asarray(data_crossings, dtype=float))
    if edges.size == 0:
        raise measure.MeasureError("margins: no sampling edges")
    if data_crossings.size == 0:
        raise measure.MeasureError("margins: no data crossings")
    setup = np.full(edges.shape, np.nan)
    hold = np.full(edges.shape, np.nan)
    for k, edge in enumerate(edges):
        before = data_crossings[(data_crossings <= edge) & (data_crossings > edge - ui)]
        after = data_crossings[(data_crossings > edge) & (data_crossings < edge + ui)]
        if before.size:
            setup[k] = edge - before.max()
        if after.size:
            hold[k] = after.min() - edge
    return setup, hold


def worst_margins(edges, data_crossings, ui=stimulus.UI):
    """(worst setup, worst hold) over all sampling edges and over the first two of each read.

    edges holds (even edges, odd edges) of each read. The first two edges of
    a read are its first even edge (bit 0) and its first odd edge (bit 1).
    Returns {"setup", "hold", "first_setup", "first_hold"} in seconds.
    """
    every, first = [], []
    for even, odd in edges:
        if len(even) == 0 or len(odd) == 0:
            raise measure.MeasureError("margins: a read has no sampling clock edges")
        every += list(even) + list(odd)
        first += [even[0], odd[0]]
    figures = {}
    for prefix, chosen in (("", every), ("first_", first)):
        setup, hold = edge_margins(chosen, data_crossings, ui)
        for side, values in (("setup", setup), ("hold", hold)):
            values = values[np.isfinite(values)]
            if values.size == 0:
                raise measure.MeasureError(f"margins: no {prefix}{side} crossing within one UI")
            figures[prefix + side] = float(values.min())
    return figures


def evaluate(vectors, reads, sent, lead, vdd):
    """The lane's figures from its waveforms, as a dict.

    errors, bits, eye_ui (sampler input), energy_pj, the eyes at the pad (at
    the Vref used and at the pad's best threshold, with that threshold), the
    mean and ripple of Vref over the reads, the eyes at the dq_rx output and
    at d, and the worst setup and hold margins.
    """
    for name in ("time", "v(xlane.d)", "v(xlane.db)", "v(clk_even)", "v(clk_odd)", "v(word_clk)",
                 "i(vsupply)", "v(pad_dq)", "v(vref)", "v(xlane.dq_rx_out)"):
        if name not in vectors:
            raise measure.MeasureError(f"lane raw file lacks {name}")
    t = vectors["time"]
    figures = {"errors": 0, "bits": 0}

    # compare the words with the bits sent
    words_bits = [vectors[f"v(word{bit})"] for bit in range(8)]
    edges = read_edges(vectors, reads, lead, vdd)
    for index, ((start, end, even, odd), own) in enumerate(zip(edges, sent)):
        words = measure.sample_words(t, vectors["v(word_clk)"], words_bits, vdd, start, end)
        read_errors, read_bits = measure.compare(words, own)
        log(f"read {index + 1}: {len(words)} words, {read_bits} bits compared, {read_errors} in error, "
            f"{len(even)} even and {len(odd)} odd clock edges")
        figures["errors"] += read_errors
        figures["bits"] += read_bits

    # read the eye stage by stage
    gates = [(start, end) for start, end, _, _ in edges]
    pad, vref = vectors["v(pad_dq)"], vectors["v(vref)"]
    figures["pad_eye_ui"] = stage_eye(t, pad - vref, 0.0, gates, sent, "pad against vref")
    threshold, figures["pad_best_eye_ui"] = best_threshold(t, pad, gates, sent)
    figures["pad_threshold_mv"] = threshold * 1e3
    mean, ripple = vref_ripple(t, vref, gates)
    figures["vref_mv"], figures["vref_ripple_mv"] = mean * 1e3, ripple * 1e3
    figures["rx_eye_ui"] = stage_eye(t, vectors["v(xlane.dq_rx_out)"], vdd / 2, gates, sent, "dq_rx output")
    if "v(xlane.deskew_out)" in vectors:
        figures["deskew_eye_ui"] = stage_eye(t, vectors["v(xlane.deskew_out)"], vdd / 2, gates, sent,
                                             "deskew line output")
    figures["d_eye_ui"] = stage_eye(t, vectors["v(xlane.d)"], vdd / 2, gates, sent, "d")
    data = vectors["v(xlane.d)"] - vectors["v(xlane.db)"]
    crossings = measure.crossings(t, data, 0.0, name="sampler input")
    figures["eye_ui"] = folded_eye(crossings, sampler_windows(edges, sent), name="sampler input")

    # take the sampling margins
    # A lane that lost a strobe edge can leave an edge with no crossing in
    # reach. The margins are then left out and said so, and the errors and
    # the eye still come out.
    try:
        margins = worst_margins([(even, odd) for _, _, even, odd in edges], crossings)
        figures.update({f"{key}_ps": value * 1e12 for key, value in margins.items()})
    except measure.MeasureError as error:
        log(f"sampling margins not measured: {error}")

    even = edges[0][2]
    low, high = ENERGY_CYCLES
    if len(even) <= high:
        raise measure.MeasureError(f"read 1 has {len(even)} even clock edges, the energy needs {high + 1}")
    energy = measure.energy_per_bit(t, -vectors["i(vsupply)"], vdd, even[low], even[high], 2 * (high - low))
    figures["energy_pj"] = energy * 1e12
    return figures


def model_edges(path):
    """Times in seconds of the d edges in the model's eye dump.

    The dump holds one line per edge of d, `d TIME_PS RISE` with RISE 1 or 0,
    among lines of other kinds. A garbled d line fails.
    """
    times = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"model trace {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "d":
            continue
        try:
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise ValueError
            times.append(float(fields[1]) * 1e-12)
        except ValueError:
            raise measure.MeasureError(f"model trace {path}, line {number}: garbled d edge: {line!r}") from None
    if not times:
        raise measure.MeasureError(f"model trace {path} holds no d edges")
    return np.array(times)


def model_eye(times, eye_windows):
    """Eye in UI of the model's d edge times over the transistor lane's read windows."""
    return folded_eye(times, eye_windows, name="model d")


def eye_error_pct(eye_model, eye_lane):
    if eye_lane <= 0:
        raise measure.MeasureError("the transistor eye is closed, so no model error can be given")
    return 100 * abs(eye_model - eye_lane) / eye_lane


@dataclass
class LaneRun:
    """Figures, waveforms and read windows of one lane run."""
    figures: dict
    vectors: dict
    reads: list
    sent: list
    windows: list           # sampler-input windows (start, stop, transitions), for model_eye
    codes: dict = field(default_factory=dict)


def run(codes, folder, header, cells, vdd, stand_ins=(), raw_path=None, max_step=DEFAULT_STEP):
    """Run the transistor lane at codes in folder and return a LaneRun.

    codes has the keys of bench/lane_codes.toml. header and cells are the
    corner header and the leaf netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST
    under signoff), and max_step the longest time step in seconds. With
    raw_path the waveforms of an earlier run are evaluated again and nothing
    is simulated. Raises ngspice.SimulationError,
    raw.RawError or measure.MeasureError.
    """
    codes = check_codes(codes)
    folder = Path(folder)
    reads = stimulus.plan()
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if raw_path:
        _, sent = deck(header, cells, codes, reads, vdd, stand_ins)
        log(f"evaluating {raw_path} without simulating")
        vectors = raw.read(Path(raw_path))
    else:
        levels = receiver_levels(header, cells, codes, vdd, folder)
        log(f"receivers settled, vref {levels['vref'] * 1e3:.2f} mV")
        text, sent = deck(header, cells, codes, reads, vdd, stand_ins, levels, max_step)
        log(f"{len(reads)} reads, {sum(len(own) for own in sent)} bits, codes {codes}")
        ngspice.run(text, folder, name="lane")
        vectors = raw.read(folder / "lane.raw")
    figures = evaluate(vectors, reads, sent, codes["gate_lead"], vdd)
    if not raw_path:
        figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    edges = read_edges(vectors, reads, codes["gate_lead"], vdd)
    return LaneRun(figures, vectors, reads, sent, sampler_windows(edges, sent), codes)


def report(figures):
    """Log the stage figures, then print the bench figures as name = value."""
    log(f"pad eye {figures['pad_eye_ui']:.3f} UI at vref {figures['vref_mv']:.2f} mV "
        f"(ripple {figures['vref_ripple_mv']:.2f} mV), {figures['pad_best_eye_ui']:.3f} UI at the best "
        f"threshold {figures['pad_threshold_mv']:.1f} mV")
    stages = [f"dq_rx output {figures['rx_eye_ui']:.3f} UI"]
    if "deskew_eye_ui" in figures:
        stages.append(f"deskew line output {figures['deskew_eye_ui']:.3f} UI")
    stages += [f"d {figures['d_eye_ui']:.3f} UI", f"sampler input {figures['eye_ui']:.3f} UI"]
    log("eye at " + ", ".join(stages))
    if "setup_ps" in figures:
        log(f"worst setup {figures['setup_ps']:.1f} ps and hold {figures['hold_ps']:.1f} ps over all sampling "
            f"edges, {figures['first_setup_ps']:.1f} ps and {figures['first_hold_ps']:.1f} ps over the first two "
            "of each read")
    if "cpu_s" in figures:
        log(f"ngspice took {figures['cpu_s']:.0f} s of CPU")
    for key in ("errors", "bits"):
        print(f"{key} = {figures[key]}")
    for key in ("eye_ui", "energy_pj", "pad_eye_ui", "pad_best_eye_ui", "pad_threshold_mv", "vref_mv",
                "vref_ripple_mv", "rx_eye_ui",
                "setup_ps", "hold_ps", "first_setup_ps", "first_hold_ps"):
        if key in figures:
            print(f"{key} = {figures[key]:.4f}")
    for key in ("model_eye_ui", "model_eye_error_pct", "ami_eye_ui", "ami_eye_error_pct"):
        if key in figures:
            print(f"{key} = {figures[key]:.4f}")
    if "cpu_s" in figures:
        print(f"cpu_s = {figures['cpu_s']:.0f}")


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


def model_comparison(lane, folder, params, codes):
    """Add the model's eye at the sampler input, same pattern and codes, and its error against the lane."""
    trace, errors, bits = model_bench.model_lane_trace(folder, params, codes)
    log(f"model lane at the same codes: {errors} errors in {bits} bits")
    times = np.array([time for time, _ in trace["d"]]) * 1e-12
    eye = model_eye(times, lane.windows)
    lane.figures["model_eye_ui"] = eye
    lane.figures["model_eye_error_pct"] = eye_error_pct(eye, lane.figures["eye_ui"])
    log(f"model eye at the sampler input {eye:.3f} UI against {lane.figures['eye_ui']:.3f} UI on transistors")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, by hand only")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--codes", help="run at the codes of this file instead of training on the model, by hand only")
    parser.add_argument("--plot", help="also write the eye at the sampler input to this PNG file")
    parser.add_argument("--raw", help="evaluate this raw file of an earlier run, by hand only")
    args = parser.parse_args(argv)

    environment = corners.from_environment()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = [name for name in stand_ins if name not in STAND_INS]
    if unknown:
        parser.error(f"no stand-in for {', '.join(unknown)}")
    if environment:
        if stand_ins or args.corner or args.raw or args.codes:
            parser.error("signoff runs the lane at its own corner, with transistors only and on trained codes")
        corner, vdd = environment["name"], environment["vdd"]
        values = environment
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        generator = "python3 -m dasher.lane under signoff"
    else:
        corner = args.corner or "tt"
        values = corners.load()[corner]
        vdd = values["vdd"]
        folder = Path(args.folder or ROOT / "build" / "lane" / corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(corner))
        cells = folder / "cells.spice"
        cells.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                                 for name in LEAVES if name not in stand_ins))
        generator = f"python3 -m dasher.lane --corner {corner}"
    trained = not (args.codes or args.raw or stand_ins)

    # train on the model, or take codes by hand
    params = None
    try:
        if trained:
            log(f"corner {corner}, codes trained on the model")
            params, codes, result = model_bench.measure_and_train(
                folder / "model", header, cells, blocks.Corner.from_values(corner, values), generator, prbs_reads=1)
            model_bench.check_training(result)
        else:
            codes = load_codes(corner, args.codes or CODES)
            log(f"corner {corner}, codes from {args.codes or CODES}")
    except (model_bench.ModelBenchError, blocks.BlockError, blocks.ParamsError, OSError, KeyError,
            ValueError) as error:
        log(f"failed: {error}")
        return 1
    if stand_ins:
        log(f"stand-ins for {', '.join(stand_ins)}")

    try:
        lane = run(codes, folder, header, cells, vdd, stand_ins, args.raw, MAX_STEP.get(corner, DEFAULT_STEP))
        if params:
            model_comparison(lane, folder / "model_lane", params, codes)
            if corner == "tt":
                ami.compare(lane, folder / "ami", params, codes)
    except (ngspice.SimulationError, raw.RawError, measure.MeasureError, model_bench.ModelBenchError) as error:
        log(f"failed: {error}")
        return 1
    if args.plot:
        plot(args.plot, lane.vectors, lane.reads, codes["gate_lead"], vdd,
             f"Lane at {corner}, transistors, {lane.figures['bits']} bits (bench lane)")
        log(f"plot written to {args.plot}")
    log(f"the bench took {model_bench.children_cpu():.0f} s of CPU in all (block measurement, Verilator, model, "
        "ngspice)")
    report(lane.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
