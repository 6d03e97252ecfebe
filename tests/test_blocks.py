"""Known-answer tests of the block measurement."""

import argparse

import numpy as np
import pytest

from dasher import blocks

VDD = 0.7
PS = 1e-12


class Vectors:
    """Stands in for a bench: raw files by name, each a dict of vectors."""

    def __init__(self, files, vdd=VDD):
        self.files = files
        self.vdd = vdd

    def vectors(self, name):
        if name not in self.files:
            raise blocks.BlockError(f"no raw file {name}")
        return self.files[name]


def square(t, rises, falls, edge=10 * PS, low=0.0, high=VDD):
    """A level that ramps up at each rise and down at each fall (midpoints, s)."""
    points = [(t[0], low)]
    for when, target in sorted([(r, high) for r in rises] + [(f, low) for f in falls]):
        start = points[-1][1]
        points += [(when - edge / 2, start), (when + edge / 2, target)]
    points.append((t[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(t, times, values)


# ---------------------------------------------------------------- channel

def test_step_from_ac_of_a_delayed_gain_is_the_edge_itself():
    freq = np.arange(0, 60e9 + 1, 25e6)
    delay, gain = 500 * PS, 0.4
    step = blocks.step_from_ac(freq, gain * np.exp(-2j * np.pi * freq * delay))
    assert step[500] == pytest.approx(gain / 2, abs=0.01)
    assert step[480] == pytest.approx(0.0, abs=0.01)
    assert step[520] == pytest.approx(gain, abs=0.01)
    assert step[5000] == pytest.approx(gain, abs=1e-3)


def test_step_from_ac_of_one_pole_settles_with_its_time_constant():
    freq = np.arange(0, 60e9 + 1, 25e6)
    tau = 100 * PS
    step = blocks.step_from_ac(freq, 1 / (1 + 2j * np.pi * freq * tau))
    assert step[100] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert step[300] == pytest.approx(1 - np.exp(-3), abs=0.01)


def test_step_from_ac_rejects_a_sweep_that_misses_zero_or_is_uneven():
    with pytest.raises(blocks.BlockError, match="0 Hz"):
        blocks.step_from_ac(np.arange(1e6, 1e9, 1e6), np.ones(999))
    freq = np.array([0.0, 1e6, 3e6, 4e6])
    with pytest.raises(blocks.BlockError, match="uniform"):
        blocks.step_from_ac(freq, np.ones(4))


def test_settled_length_keeps_the_tail_that_still_moves():
    step = np.ones(20000)
    step[:800] = np.linspace(0, 1, 800)
    step[800:3000] = 1 + 0.01 * np.exp(-np.arange(2200) / 200)
    length = blocks.settled_length(step, tolerance=1e-3)
    assert 800 + 200 * np.log(10) - 5 < length < 800 + 200 * np.log(10) + 5
    with pytest.raises(blocks.BlockError, match="fewer"):
        blocks.settled_length(step[:100])


def test_superpose_adds_held_responses_in_either_order():
    response = np.linspace(0, 1, 11)
    times = np.array([0.0, 5.0, 10.0, 15.0, 25.0, 100.0])
    steps = [(5.0, 2.0), (20.0, -0.5)]
    expected = [0.0, 0.0, 1.0, 2.0, 2.0 - 0.25, 1.5]
    assert blocks.superpose(steps, response, times) == pytest.approx(expected)
    assert blocks.superpose(steps[::-1], response, times) == pytest.approx(expected)


def test_source_steps_follow_data_while_enabled_and_drop_at_the_release():
    drive = blocks.Drive([(100.0, 1), (200.0, 0), (300.0, 1)], [(50.0, 1), (400.0, 0)])
    assert blocks.source_steps(drive, 0.5) == [(100.0, 0.5), (200.0, -0.5), (300.0, 0.5), (400.0, -0.5)]
    complement = blocks.Drive([(100.0, 0)], [(50.0, 1), (400.0, 0)], initial=1)
    assert blocks.source_steps(complement, 0.5) == [(50.0, 0.5), (100.0, -0.5)]


# ---------------------------------------------------------------- receivers

def test_lowpass_lags_a_ramp_by_each_pole_exactly():
    t = np.arange(0.0, 400.0)
    for poles in (1, 2, 3):
        y = blocks.lowpass(t, [10.0, 20.0], poles)
        assert y[0, -1] == pytest.approx(t[-1] - 10.0 * poles, abs=1e-6)
        assert y[1, -1] == pytest.approx(t[-1] - 20.0 * poles, abs=1e-3)
    single = blocks.lowpass(t, [10.0], 1)[0]
    assert single[30] == pytest.approx(30 - 10 * (1 - np.exp(-3)), abs=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.lowpass(t, [0.0], 1)


def test_pair_edges_takes_the_latest_filter_crossing_and_refuses_a_mismatch():
    assert list(blocks.pair_edges([10.0, 110.0, 210.0], [25.0, 130.0, 228.0])) == [0, 1, 2]
    assert blocks.pair_edges([10.0, 110.0], [25.0, 130.0, 228.0]) is None
    assert blocks.pair_edges([10.0, 20.0, 110.0], [25.0, 30.0, 130.0]) is None
    assert blocks.pair_edges([30.0, 110.0], [25.0, 130.0]) is None


def test_interpolation_weights_hold_the_ends():
    weights = blocks.interpolation_weights([0.0, 0.075, 0.1, 0.3], [0.05, 0.1, 0.15])
    assert weights.ravel() == pytest.approx([1, 0, 0, 0.5, 0.5, 0, 0, 1, 0, 0, 0, 1])


def synthetic_traces(poles, tau, rise, fall, grid):
    """Traces of an ideal receiver that follows the filter equation exactly."""
    traces = []
    t = np.arange(0.0, 2400.0)
    for cm in grid:
        levels = [-0.1, 0.01, -0.1, 0.05, -0.02, 0.1, -0.1]
        x = np.full(t.size, levels[0])
        for k, (before, after) in enumerate(zip(levels, levels[1:])):
            start = 100.0 + 300.0 * k
            ramp = 25.0 if k % 3 else 100.0
            x = np.where(t >= start, np.clip(before + (after - before) * (t - start) / ramp,
                                             min(before, after), max(before, after)), x)
        y = blocks.lowpass(x, [tau], poles)[0]
        rises = blocks.zero_crossings(t, y, 1) + rise(cm)
        falls = blocks.zero_crossings(t, y, -1) + fall(cm)
        traces.append(blocks.Trace(t, x, np.full(t.size, cm), rises, falls, 80.0))
    return traces


@pytest.mark.parametrize("poles, tau", [(1, 15.0), (3, 6.0)])
def test_fit_receiver_recovers_the_filter_and_the_delays(poles, tau):
    grid = [0.05, 0.15, 0.25]
    traces = synthetic_traces(poles, tau, lambda cm: 10 + 20 * cm, lambda cm: 14.0, grid)
    fit = blocks.fit_receiver(traces, grid)
    assert (fit.poles, fit.tau) == (poles, pytest.approx(tau, abs=0.11))
    assert fit.rise == pytest.approx([11.0, 13.0, 15.0], abs=0.2)
    assert fit.fall == pytest.approx([14.0] * 3, abs=0.2)
    assert fit.rms < 0.2


def test_fit_receiver_fails_without_edges():
    t = np.arange(0.0, 100.0)
    empty = blocks.Trace(t, np.zeros(t.size), np.zeros(t.size), np.array([]), np.array([]), 0.0)
    with pytest.raises(blocks.BlockError, match="no output edges"):
        blocks.fit_receiver([empty], [0.1])


def test_thresholds_find_the_rising_crossing_and_fail_without_one():
    sweep = np.linspace(-0.016, 0.016, 129)
    out = np.where(sweep > 0.003, VDD, 0.0)
    assert blocks.thresholds(sweep, [out], VDD, ["a"])[0] == pytest.approx(0.003, abs=0.25e-3)
    with pytest.raises(blocks.BlockError, match="never rises"):
        blocks.thresholds(sweep, [VDD - out], VDD, ["a"])


def test_integrated_noise_refers_a_flat_density_to_the_input():
    freq = np.linspace(0, 1e9, 1001)
    output = np.full(freq.size, 20e-9)
    inputs = output / 10.0
    assert blocks.integrated_noise(freq, output, inputs) == pytest.approx(20e-9 * np.sqrt(1e9) / 10, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(freq[::-1], output, inputs)


def test_mismatch_scales_with_fins_and_repeats_for_a_seed():
    devices = [("na", 1.0), ("nb", 4.0)]
    first, again, other = blocks.mismatch(devices, 7), blocks.mismatch(devices, 7), blocks.mismatch(devices, 8)
    assert first == again and first != other
    draws = np.random.default_rng(7).standard_normal(2)
    assert first["na"] == pytest.approx(draws[0] * 0.010)
    assert first["nb"] == pytest.approx(draws[1] * 0.005)


def test_subckt_devices_reads_fins_across_continuations(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt other a b\nNx a b 0 0 nmos_rvt nfin=9\n.ends\n"
                       ".subckt dq_rx inp inn out\nNtail t\n+ vbp vdd vdd pmos_lvt l=20n nfin=96\n"
                       "Rload a b 1k\nNinv out mid 0 0 nmos_slvt l=20n nfin=2\n.ends\n")
    assert blocks.subckt_devices(netlist, "dq_rx") == [("ntail", 96.0), ("ninv", 2.0)]
    with pytest.raises(blocks.BlockError, match="no devices"):
        blocks.subckt_devices(netlist, "dqs_rx")
    netlist.write_text(".subckt dq_rx a\nNbad a b 0 0 nmos_rvt\n.ends\n")
    with pytest.raises(blocks.BlockError, match="no nfin"):
        blocks.subckt_devices(netlist, "dq_rx")


# ---------------------------------------------------------------- delay lines

def test_line_states_fill_the_cells_in_order():
    assert blocks.line_states(0) == [0] * 16
    assert blocks.line_states(37) == [8, 8, 8, 8, 5] + [0] * 11
    assert blocks.line_states(127) == [8] * 15 + [7]
    with pytest.raises(blocks.BlockError):
        blocks.line_states(128)


def table_of(delay):
    """A cell table whose delay depends on the previous and own loads."""
    keys = [(8, 8, 8), (8, 0, 0), (0, 0, 0)] + [(8, 8, r) for r in range(8)] + [(8, r, 0) for r in range(1, 8)] + \
        [(r, 0, 0) for r in range(1, 8)]
    return {key: (delay(*key), delay(*key) + 1.0) for key in keys}


def test_compose_line_sums_the_cells_with_head_and_tail():
    generic = table_of(lambda previous, own, following: 20.0 + own + 0.1 * previous)
    head = {state: (-2.0, -3.0) for state in range(9)}
    tail = np.array([0.5, -0.5])
    assert blocks.compose_line(generic, head, tail, 0) == pytest.approx((320.8 - 2.0 + 0.5, 336.8 - 3.0 - 0.5))
    # code 37: four full cells, one with five loads, eleven empty, the one after it slower by its input
    rise = 4 * 28.8 + (25.0 + 0.8) + (20.0 + 0.5) + 10 * 20.0 - 2.0 + 0.5
    assert blocks.compose_line(generic, head, tail, 37)[0] == pytest.approx(rise)
    del generic[(8, 5, 0)]
    with pytest.raises(blocks.BlockError, match="neighbour states"):
        blocks.compose_line(generic, head, tail, 37)


def test_head_corrections_interpolate_between_empty_and_full():
    generic = {(8, 8, 8): (30.0, 30.0), (8, 0, 0): (20.0, 22.0)}
    head = blocks.head_corrections(generic, (28.0, 26.0), (19.0, 20.0))
    assert head[8] == pytest.approx((-2.0, -4.0))
    assert head[0] == pytest.approx((-1.0, -2.0))
    assert head[4] == pytest.approx((-1.5, -3.0))


def test_trim_table_meets_the_anchors_and_spreads_what_the_cells_miss():
    generic = table_of(lambda previous, own, following: 20.0 + 2.0 * own)
    anchors = {0: 140.0, 16: 172.0, 31: 202.0}
    table = blocks.trim_table(generic, anchors)
    assert [table[k] for k in anchors] == pytest.approx(list(anchors.values()))
    assert table[8] == pytest.approx(156.0)
    assert table[24] == pytest.approx(172.0 + 16 + (202 - 172 - 30) * 8 / 15)
    with pytest.raises(blocks.BlockError, match="anchors"):
        blocks.trim_table(generic, {0: 140.0, 16: 172.0})


def test_generic_table_measures_each_cell_between_its_nodes():
    t = np.arange(0, 900e-12, 0.5e-12)
    files = {}
    vectors = {"time": t}
    for index, states in enumerate(blocks.CHAIN_STATES):
        when_rise, when_fall = 50e-12, 450e-12
        for k in range(len(states) + 1):
            vectors[f"v(c{index}n{k})"] = square(t, [when_rise], [when_fall])
            delay = (20.0 + states[k]) * PS if k < len(states) else 0.0
            when_rise += delay
            when_fall += delay + 1.0 * PS
    files["chains.raw"] = vectors
    table = blocks.generic_table(Vectors(files))
    assert table[(8, 8, 8)] == pytest.approx((28.0, 29.0), abs=0.01)
    assert table[(8, 3, 0)] == pytest.approx((23.0, 24.0), abs=0.01)
    assert table[(0, 0, 0)] == pytest.approx((20.0, 21.0), abs=0.01)


def test_edge_delays_pair_each_edge_and_fail_on_a_missing_one():
    t = np.arange(0, 600e-12, 0.5e-12)
    source = square(t, [100e-12], [300e-12])
    target = square(t, [130e-12], [320e-12])
    assert blocks.edge_delays(t, source, target, VDD / 2) == pytest.approx((30.0, 20.0), abs=0.01)
    with pytest.raises(blocks.BlockError, match="b has no rising crossing"):
        blocks.edge_delays(t, target, source, VDD / 2, names=("a", "b"))
    with pytest.raises(blocks.BlockError, match="no falling crossing"):
        blocks.edge_delays(t, source, square(t, [130e-12], []), VDD / 2)


# ---------------------------------------------------------------- gate, sampler and back end

def gate_files(cycles=8):
    t = np.arange(0, 2700e-12, 0.5e-12)
    rises = [350e-12 + 250e-12 * k for k in range(cycles)]
    falls = [r + 125e-12 for r in rises]
    return {"gate.raw": {
        "time": t, "v(rise)": square(t, rises, [r + 100e-12 for r in rises]),
        "v(fall)": square(t, [0.0] + falls, [325e-12] + [f + 100e-12 for f in falls]),
        "v(gate_en)": square(t, [100e-12], []),
        "v(xgate.pass)": square(t, [135e-12], []), "v(open)": square(t, [260e-12], [falls[-1] + 130e-12]),
        "v(dqs_g)": square(t, [20e-12] + [f + 12e-12 for f in falls], [r + 11e-12 for r in rises]),
        "v(gn1)": square(t, [30e-12] + [f + 47e-12 for f in falls], [r + 39e-12 for r in rises])}}


def test_gate_timing_reads_the_pass_stage_and_both_edges_of_open():
    print("dqs_g falls 11 ps after rise and rises 12 ps after fall; the first cell follows in 35 and 28 ps")
    figures, head = blocks.gate_timing(Vectors(gate_files()))
    assert figures["gate_open_ps"] == pytest.approx(35.0, abs=0.05)
    assert figures["open_rise_ps"] == pytest.approx(160.0, abs=0.05)
    assert figures["gate_rise_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["gate_fall_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["open_fall_ps"] == pytest.approx(130.0, abs=0.05)
    assert head == pytest.approx((35.0, 28.0), abs=0.05)


def test_gate_timing_takes_each_edge_of_dqs_g_from_its_own_receiver():
    files = gate_files()
    vectors = files["gate.raw"]
    t = vectors["time"]
    rises = [350e-12 + 250e-12 * k for k in range(8)]
    print("rise 5 ps earlier and fall 3 ps later than dqs_g's edges would put them")
    vectors["v(rise)"] = square(t, [r - 5e-12 for r in rises], [r + 95e-12 for r in rises])
    vectors["v(fall)"] = square(t, [0.0] + [r + 128e-12 for r in rises], [325e-12] + [r + 228e-12 for r in rises])
    figures, _ = blocks.gate_timing(Vectors(files))
    assert figures["gate_rise_ps"] == pytest.approx(16.0, abs=0.05)
    assert figures["gate_fall_ps"] == pytest.approx(9.0, abs=0.05)


def test_gate_timing_fails_on_a_missing_edge_or_vector():
    with pytest.raises(blocks.BlockError, match="expected 8"):
        blocks.gate_timing(Vectors(gate_files(cycles=7)))
    files = gate_files()
    del files["gate.raw"]["v(xgate.pass)"]
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.gate_timing(Vectors(files))
    files = gate_files()
    del files["gate.raw"]["v(fall)"]
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.gate_timing(Vectors(files))


def test_classify_needs_both_latches_on_one_bit_in_time():
    reference = {"a": 16.0, "b": 24.0}
    assert blocks.classify({"a": (1, 17.0, 0.7), "b": (1, np.inf, 0.01)}, 1, reference, VDD) == "new"
    assert blocks.classify({"a": (0, np.inf, 0.01), "b": (0, 25.0, 0.7)}, 1, reference, VDD) == "old"
    assert blocks.classify({"a": (1, 18.0, 0.7), "b": (1, np.inf, 0.01)}, 1, reference, VDD) is None
    assert blocks.classify({"a": (1, 17.0, 0.7), "b": (1, np.inf, 0.08)}, 1, reference, VDD) is None
    assert blocks.classify({"a": (1, 17.0, 0.7), "b": (0, 20.0, 0.7)}, 1, reference, VDD) is None
    assert blocks.classify({"a": (0, 17.0, 0.7), "b": (0, np.inf, 0.01)}, -1, reference, VDD) == "new"


def test_window_edges_take_the_widest_over_both_directions():
    brackets = {(1, "opens"): [-4.0, -3.0], (-1, "opens"): [-2.0, -1.0],
                (1, "closes"): [5.0, 6.0], (-1, "closes"): [7.0, 8.0]}
    assert blocks.window_edges(brackets) == (-3.5, 7.5)
    swapped = {(1, "opens"): [-2.0, -1.0], (-1, "opens"): [-4.0, -3.0],
               (1, "closes"): [7.0, 8.0], (-1, "closes"): [5.0, 6.0]}
    assert blocks.window_edges(swapped) == (-3.5, 7.5)
    with pytest.raises(blocks.BlockError, match="closes"):
        blocks.window_edges({(1, "opens"): [4.0, 5.0], (1, "closes"): [1.0, 2.0]})


def test_sampler_outcomes_read_the_bit_the_delay_and_the_largest_move():
    t = np.arange(0, 450e-12, 0.25e-12)
    clock = square(t, [80e-12, 330e-12], [205e-12])
    files = {"s.raw": {"time": t, "v(clk)": clock, "v(a0q)": square(t, [346e-12], []),
                       "v(b0q)": np.full(t.size, VDD) - 0.02 * np.exp(-((t - 340e-12) / 5e-12) ** 2)}}
    outcome = blocks.sampler_outcomes(Vectors(files), "s", [blocks.SamplerCase(1, -10.0)])[0]
    assert outcome["a"][:2] == (1, pytest.approx(16.0, abs=0.05))
    assert outcome["b"][0] == 1 and outcome["b"][1] == np.inf
    assert outcome["b"][2] == pytest.approx(0.02, abs=1e-3)


def backend_files(word, before, loads=1):
    t = np.arange(0, 2100e-12, 0.5e-12)
    rises = [blocks.BACKEND_FIRST * PS + 250e-12 * k + 125e-12 for k in range(4)]
    load = 1500e-12
    files = {"time": t, "v(clk_odd)": square(t, rises, [r - 125e-12 for r in rises]),
             "v(load)": square(t, [load + 400e-12 * k for k in range(loads)], [load + 300e-12 + 400e-12 * k
                                                                               for k in range(loads)])}
    for bit, (old, new) in enumerate(zip(before, word)):
        files[f"v(q{bit})"] = np.where(t < load + (60 + 5 * bit) * PS, old * VDD, new * VDD)
    return {"backend.raw": files}, load - rises[3]


def test_backend_timing_reads_load_width_and_the_slowest_changed_output():
    files, delay = backend_files(blocks.BACKEND_WORD, [0, 0, 0, 0])
    figures = blocks.backend_timing(Vectors(files))
    assert figures["load_delay_ps"] == pytest.approx(delay / PS, abs=0.05)
    assert figures["load_width_ps"] == pytest.approx(300.0, abs=0.05)
    assert figures["demux_q_ps"] == pytest.approx(75.0, abs=0.6)
    files, _ = backend_files(blocks.BACKEND_WORD, [0, 1, 1, 0])
    assert blocks.backend_timing(Vectors(files))["demux_q_ps"] == pytest.approx(75.0, abs=0.6)


def test_backend_timing_fails_on_a_wrong_word_or_a_stray_load():
    files, _ = backend_files([1, 0, 0, 1], [0, 0, 0, 0])
    with pytest.raises(blocks.BlockError, match="the word sent"):
        blocks.backend_timing(Vectors(files))
    files, _ = backend_files(blocks.BACKEND_WORD, [0, 0, 0, 0], loads=2)
    with pytest.raises(blocks.BlockError, match="load pulses"):
        blocks.backend_timing(Vectors(files))
    files, _ = backend_files(blocks.BACKEND_WORD, blocks.BACKEND_WORD)
    with pytest.raises(blocks.BlockError, match="no word output changed"):
        blocks.backend_timing(Vectors(files))


# ---------------------------------------------------------------- parameter file

def full_records():
    records = {}
    for name, count in blocks.RECORDS:
        size = count if isinstance(count, int) else (5 if isinstance(count, str) else 30)
        records[name] = np.linspace(1.0, 2.0, size)
    records["dq_rx_poles"] = [1.0]
    records["dqs_rx_poles"] = [2.0]
    return records


def test_parameter_file_round_trips_with_comments(tmp_path):
    path = tmp_path / "model.params"
    blocks.write_params(path, full_records(), ["made by a test", "second line"])
    text = path.read_text()
    assert text.startswith("# made by a test\n# second line\ndasher_model_parameters 1\n")
    assert text.rstrip().endswith("end 0")
    records = blocks.read_params(path)
    assert list(records) == [name for name, _ in blocks.RECORDS]
    assert records["dq_self_step"] == pytest.approx(np.linspace(1.0, 2.0, 30))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("dq_rx_tau_ps 1", "dq_rx_tau_ps 2"), "garbled|dq_rx_tau_ps"),
    (lambda text: text.replace("split_fall_ps 1\n  1\n", "split_fall_ps 1\n  1x\n"), "split_fall_ps holds a garbled"),
    (lambda text: text.replace("end 0", "end 0\n1"), "follows the record end"),
    (lambda text: text.replace("end 0", ""), "without the record end"),
    (lambda text: text.replace("dasher_model_parameters 1", "dasher_model_parameters 2"), "does not start"),
])
def test_read_params_fails_on_a_garbled_file(tmp_path, edit, message):
    path = tmp_path / "model.params"
    blocks.write_params(path, full_records(), ["test"])
    path.write_text(edit(path.read_text()))
    with pytest.raises(blocks.ParamsError, match=message):
        blocks.read_params(path)


def test_parameter_file_names_a_missing_record_and_a_missing_file(tmp_path):
    records = full_records()
    del records["sampler_aperture_ps"]
    with pytest.raises(blocks.ParamsError, match="sampler_aperture_ps is missing"):
        blocks.write_params(tmp_path / "model.params", records, [])
    records = full_records()
    records["clk_odd_ps"] = np.ones(31)
    with pytest.raises(blocks.ParamsError, match="clk_odd_ps has 31 values"):
        blocks.write_params(tmp_path / "model.params", records, [])
    records = full_records()
    records["dq_rx_noise_mv"] = [np.nan]
    with pytest.raises(blocks.ParamsError, match="dq_rx_noise_mv"):
        blocks.write_params(tmp_path / "model.params", records, [])
    with pytest.raises(blocks.ParamsError, match="cannot read"):
        blocks.read_params(tmp_path / "absent.params")


# ---------------------------------------------------------------- runs

def fake_netlist(tmp_path):
    names = ["dl_cell", "dq_rx", "dqs_rx", "rx_bias", "term", "dqs_gate", "clk_buf", "sampler", "word_timer",
             "demux", "dq_split"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\nR1 a b 1k\n.ends\n" for name in names))
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=0.7\n")
    return header, netlist


def test_a_deck_that_ngspice_rejects_is_an_error(tmp_path):
    header, netlist = fake_netlist(tmp_path)
    corner = blocks.Corner("tt", 0.7, 25, 0.5, 1, 1, 1)
    bench = blocks.Bench(tmp_path / "run", header, netlist, corner)
    lines = bench.prelude("garbled deck") + ["Q1 a b c nosuchmodel", ".tran 1p 10p", ".end"]
    with pytest.raises(blocks.BlockError, match="ngspice"):
        bench.run("garbled", lines)
    assert "garbled" in bench.cpu


def test_a_netlist_without_the_blocks_is_refused(tmp_path):
    header, netlist = fake_netlist(tmp_path)
    netlist.write_text(".subckt dl_cell a b\n.ends\n")
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.Bench(tmp_path / "run", header, netlist, blocks.Corner("tt", 0.7, 25, 0.5, 1, 1, 1))


def test_the_command_fails_on_an_unknown_corner_or_override(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert blocks.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert blocks.main(["--corner", "tt", "--folder", str(tmp_path), "--at", "wirescale"]) == 1


# Set-up of a command bench

def command_args(argv):
    parser = argparse.ArgumentParser()
    blocks.command_arguments(parser)
    return parser, parser.parse_args(argv)


def test_command_setup_by_hand_writes_the_corner_and_its_overrides(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    parser, args = command_args(["--corner", "ss", "--folder", str(tmp_path), "--at", "wirescale=2"])
    folder, header, netlist, corner = blocks.command_setup(parser, args, "idle", ["dqs_rx"])
    assert folder == tmp_path.resolve()
    assert header.exists() and ".subckt dqs_rx " in netlist.read_text().lower()
    assert corner.name == "ss" and corner.wirescale == 2.0
    plain = blocks.command_setup(parser, command_args(["--corner", "ss", "--folder", str(tmp_path / "p")])[1],
                                 "idle", ["dqs_rx"])[3]
    assert plain.wirescale == 1.0 and plain.vdd == corner.vdd


@pytest.mark.parametrize("argv", [["--corner", "nokit"], ["--at", "wirescale"]])
def test_command_setup_refuses_an_unknown_corner_or_a_garbled_override(tmp_path, monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    parser, args = command_args(argv + ["--folder", str(tmp_path)])
    with pytest.raises(blocks.BlockError):
        blocks.command_setup(parser, args, "idle", ["dqs_rx"])


def test_command_setup_takes_signoffs_corner_and_refuses_one_by_hand(tmp_path, monkeypatch):
    values = {"CORNER": "ff", "VDD": "0.735", "TEMP": "0", "VDDQ": "0.525", "RSCALE": "0.8", "CSCALE": "0.8",
              "WIRESCALE": "2", "DIR": str(tmp_path), "HEADER": str(tmp_path / "h.spice"),
              "NETLIST": str(tmp_path / "n.spice")}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    parser, args = command_args([])
    folder, header, netlist, corner = blocks.command_setup(parser, args, "idle", ["dqs_rx"])
    assert (folder, header, netlist) == (tmp_path.resolve(), tmp_path / "h.spice", tmp_path / "n.spice")
    assert (corner.name, corner.vdd, corner.wirescale) == ("ff", 0.735, 2.0)
    parser, args = command_args(["--corner", "tt"])
    with pytest.raises(SystemExit):
        blocks.command_setup(parser, args, "idle", ["dqs_rx"])
