"""The lane's figures from synthetic waveforms with known answers."""

import numpy as np
import pytest

from dasher import lane, measure, stimulus

VDD = 0.7
UI = stimulus.UI
LEAD = 1
INSERTION = 600e-12   # DRAM to sampler input, made up for the test
PAD_DELAY = 200e-12   # DRAM to pad, made up for the test
PAD_HIGH = 0.2
PAD_EDGE = 50e-12


def edges_of(bits, start):
    """(time, rising) of every transition of bits sent from start, from a low level."""
    found, level = [], 0
    for index, bit in enumerate(bits + [0]):
        if bit != level:
            found.append((start + index * UI, bit == 1))
            level = bit
    return found


def pad_wave(t, reads, sent, rise_late):
    """Pad between 0 and PAD_HIGH with linear edges, rising edges later by rise_late."""
    wave = np.zeros_like(t)
    for read, own in zip(reads, sent):
        for time, rising in edges_of(own, read.first_edge + PAD_DELAY):
            begin = time - PAD_EDGE / 2 + (rise_late if rising else 0.0)
            ramp = np.clip((t - begin) / PAD_EDGE, 0, 1)
            wave = np.where(t >= begin, PAD_HIGH * ramp if rising else PAD_HIGH * (1 - ramp), wave)
    return wave


def synthetic(flip=None, drop_word=False, current=5e-3, rise_late=10e-12, clock_late=0.0):
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    stop = stimulus.gate_window(reads[-1], LEAD)[1] + 0.5e-9
    t = np.arange(0, stop, 1e-12)
    data = np.full_like(t, -VDD)
    even = np.zeros_like(t)
    odd = np.zeros_like(t)
    word_clk = np.zeros_like(t)
    words = [np.zeros_like(t) for _ in range(8)]
    for number, (read, own) in enumerate(zip(reads, sent)):
        start = read.first_edge + INSERTION
        for index, bit in enumerate(own):
            window = (t >= start + index * UI) & (t < start + (index + 1) * UI)
            data[window] = VDD if bit else -VDD
        for cycle in range(read.bursts * 8):
            centre = start + (2 * cycle + 0.5) * UI + clock_late
            even[(t >= centre) & (t < centre + UI)] = VDD
            odd[(t >= centre + UI) & (t < centre + 2 * UI)] = VDD
        for word in range(read.bits // 8):
            if drop_word and word == 3:
                continue
            load = start + (8 * word + 7.9) * UI
            pulse = (t >= load) & (t < load + 250e-12)
            word_clk[pulse] = VDD
            bits = list(own[8 * word:8 * word + 8])
            if flip == (number, 8 * word + 2):
                bits[2] ^= 1
            for k in range(8):
                words[k][t >= load] = VDD * bits[k]
    pad = pad_wave(t, reads, sent, rise_late)
    vectors = {"time": t, "v(xlane.d)": (VDD + data) / 2, "v(xlane.db)": (VDD - data) / 2,
               "v(clk_even)": even, "v(clk_odd)": odd, "v(word_clk)": word_clk,
               "i(vsupply)": np.full_like(t, -current), "v(pad_dq)": pad,
               "v(vref)": np.full_like(t, PAD_HIGH / 2),
               "v(xlane.dq_rx_out)": np.where(pad > PAD_HIGH / 2, VDD, 0.0)}
    for k in range(8):
        vectors[f"v(word{k})"] = words[k]
    return vectors, reads, sent


def test_clean_lane():
    vectors, reads, sent = synthetic()
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    print(figures)
    assert (figures["errors"], figures["bits"]) == (0, 144)
    assert figures["eye_ui"] == pytest.approx(1.0, abs=0.01)
    # 0.7 V times 5 mA for 96 bits of 125 ps
    assert figures["energy_pj"] == pytest.approx(0.7 * 5e-3 * 125e-12 * 1e12, rel=1e-3)


def test_lane_counts_a_flipped_and_a_missing_word():
    vectors, reads, sent = synthetic(flip=(1, 2))
    assert lane.evaluate(vectors, reads, sent, LEAD, VDD)["errors"] == 1
    vectors, reads, sent = synthetic(drop_word=True)
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert figures["bits"] == 136 and figures["errors"] >= 8


def test_lane_energy_scales_with_current():
    vectors, reads, sent = synthetic(current=10e-3)
    assert lane.evaluate(vectors, reads, sent, LEAD, VDD)["energy_pj"] == pytest.approx(0.875, rel=1e-3)


def test_lane_rejects_missing_vectors():
    vectors, reads, sent = synthetic()
    for name in ("v(word_clk)", "v(pad_dq)", "v(vref)"):
        broken = dict(vectors)
        del broken[name]
        with pytest.raises(measure.MeasureError, match=name.replace("(", r"\(").replace(")", r"\)")):
            lane.evaluate(broken, reads, sent, LEAD, VDD)


@pytest.mark.parametrize("rise_late", [10e-12, -10e-12])
def test_pad_eyes_and_best_threshold_follow_the_edge_skew(rise_late):
    # Rising crossings come rise_late after falling ones at mid-level. The
    # threshold that lines them up sits lower for late rises, by
    # PAD_HIGH * rise_late / PAD_EDGE / 2.
    vectors, reads, sent = synthetic(rise_late=rise_late)
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    expected = PAD_HIGH / 2 - PAD_HIGH * rise_late / PAD_EDGE / 2
    print(f"rise {rise_late * 1e12:+.0f} ps: threshold {figures['pad_threshold_mv']:.1f} mV, "
          f"eyes {figures['pad_eye_ui']:.3f} and {figures['pad_best_eye_ui']:.3f} UI")
    assert figures["pad_threshold_mv"] == pytest.approx(expected * 1e3, abs=0.6)
    assert figures["pad_best_eye_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["pad_eye_ui"] == pytest.approx(1 - abs(rise_late) / UI, abs=0.01)
    assert figures["rx_eye_ui"] == pytest.approx(1 - abs(rise_late) / UI, abs=0.01)


@pytest.mark.parametrize("late", [10e-12, -15e-12])
def test_margins_move_with_the_clock(late):
    vectors, reads, sent = synthetic(clock_late=late)
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert figures["setup_ps"] == pytest.approx(62.5 + late * 1e12, abs=1.1)
    assert figures["hold_ps"] == pytest.approx(62.5 - late * 1e12, abs=1.1)
    assert figures["first_setup_ps"] == pytest.approx(62.5 + late * 1e12, abs=1.1)
    assert figures["first_hold_ps"] == pytest.approx(62.5 - late * 1e12, abs=1.1)


def test_worst_margins_pick_the_worst_in_either_order():
    crossings = np.array([0, 125, 250, 375, 500, 625]) * 1e-12
    early = (np.array([50e-12, 300e-12]), np.array([180e-12, 440e-12]))
    late = (np.array([300e-12, 50e-12]), np.array([440e-12, 180e-12]))
    for edges in (early, late):
        figures = lane.worst_margins([edges], crossings)
        # setups 50, 50, 55, 65 and holds 75, 75, 70, 60
        assert figures["setup"] == pytest.approx(50e-12)
        assert figures["hold"] == pytest.approx(60e-12)
    first = lane.worst_margins([early], crossings)
    assert (first["first_setup"], first["first_hold"]) == (pytest.approx(50e-12), pytest.approx(70e-12))
    first = lane.worst_margins([late], crossings)
    assert (first["first_setup"], first["first_hold"]) == (pytest.approx(50e-12), pytest.approx(60e-12))
    with pytest.raises(measure.MeasureError, match="no sampling clock edges"):
        lane.worst_margins([(np.array([]), np.array([1e-12]))], crossings)


def test_folded_eye_known_widths():
    # crossings at phases 0 and 30 ps leave a 95 ps gap
    times = np.concatenate([np.arange(4) * 2 * UI, np.arange(4) * 2 * UI + UI + 30e-12])
    assert lane.folded_eye(times, [(0, 10 * UI, 8)]) == pytest.approx(95 / 125)
    # twice the spread closes twice as much
    times = np.concatenate([np.arange(4) * 2 * UI, np.arange(4) * 2 * UI + UI + 60e-12])
    assert lane.folded_eye(times, [(0, 10 * UI, 8)]) == pytest.approx(65 / 125)
    # a lost crossing closes the eye, and the narrowest window wins in either order
    assert lane.folded_eye(times, [(0, 10 * UI, 9)]) == 0.0
    clean = np.arange(4) * UI + 20 * UI
    assert lane.folded_eye(np.concatenate([times, clean]), [(0, 10 * UI, 8), (19 * UI, 25 * UI, 4)]) \
        == pytest.approx(65 / 125)
    assert lane.folded_eye(np.concatenate([times, clean]), [(19 * UI, 25 * UI, 4), (0, 10 * UI, 8)]) \
        == pytest.approx(65 / 125)


def test_folded_eye_rejects_bad_input():
    with pytest.raises(measure.MeasureError, match="no read windows"):
        lane.folded_eye([1e-12, 2e-12], [])
    with pytest.raises(measure.MeasureError, match="finite"):
        lane.folded_eye([1e-12, float("nan")], [(0, 1e-9, 2)])
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        lane.folded_eye([1e-12], [(0, 1e-9, 1)])


def test_model_eye_matches_the_lane_on_the_same_edges(tmp_path):
    vectors, reads, sent = synthetic()
    edges = lane.read_edges(vectors, reads, LEAD, VDD)
    windows = lane.sampler_windows(edges, sent)
    data = vectors["v(xlane.d)"] - vectors["v(xlane.db)"]
    crossings = measure.crossings(vectors["time"], data, 0.0)
    # move the model's rising edges 12 ps later, which closes its eye by 12 ps
    rising = np.interp(crossings + 1e-13, vectors["time"], data) > 0
    trace = tmp_path / "trace.txt"
    lines = ["clk_even 100.0"] + [f"d {(time + 12e-12 * up) * 1e12:.3f} {int(up)}"
                                  for time, up in zip(crossings, rising)]
    trace.write_text("\n".join(lines) + "\nword 700.0 1 0 1 0 1 0 1 0\n")
    times = lane.model_edges(trace)
    assert len(times) == len(crossings)
    eye = lane.model_eye(times, windows)
    assert eye == pytest.approx(1 - 12 / 125, abs=0.009)
    assert lane.eye_error_pct(eye, 0.8) == pytest.approx(100 * abs(eye - 0.8) / 0.8)
    assert lane.eye_error_pct(0.5, 0.4) == pytest.approx(25.0)
    with pytest.raises(measure.MeasureError, match="closed"):
        lane.eye_error_pct(eye, 0.0)


def test_model_edges_reject_garbled_or_missing_traces(tmp_path):
    with pytest.raises(measure.MeasureError, match="trace"):
        lane.model_edges(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("d 100.0 1\nd 2x0.0 0\n")
    with pytest.raises(measure.MeasureError, match="line 2"):
        lane.model_edges(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("clk_even 100.0\n")
    with pytest.raises(measure.MeasureError, match="no d edges"):
        lane.model_edges(empty)


def test_codes_out_of_range_or_missing_fail():
    codes = {"vref": 47, "strobe": 40, "deskew": 0, "trim_even": 14, "trim_odd": 26, "gate_lead": 1}
    assert lane.check_codes(codes) == codes
    with pytest.raises(ValueError, match="strobe"):
        lane.check_codes(dict(codes, strobe=128))
    with pytest.raises(ValueError, match="deskew"):
        lane.check_codes(dict(codes, deskew=-1))
    with pytest.raises(KeyError, match="trim_odd"):
        lane.check_codes({key: value for key, value in codes.items() if key != "trim_odd"})


def test_data_windows_start_half_a_ui_after_bit_0():
    sent = [[1, 0, 1, 1], [1, 1, 0, 0]]
    gates = [(0.0, 2e-9), (2e-9, 4e-9)]
    times = [0.5e-9, 0.5e-9 + UI, 0.5e-9 + 2 * UI, 2.6e-9, 2.6e-9 + 2 * UI]
    found = lane.data_windows(times, gates, sent)
    assert found[0] == (pytest.approx(0.5e-9 + UI / 2), pytest.approx(0.5e-9 + 3.5 * UI), 2)
    assert found[1] == (pytest.approx(2.6e-9 + UI / 2), pytest.approx(2.6e-9 + 3.5 * UI), 1)
    with pytest.raises(measure.MeasureError, match="no crossing"):
        lane.data_windows(times[:3], gates, sent)
    with pytest.raises(measure.MeasureError, match="start with a 1"):
        lane.data_windows(times, gates, [[0, 1, 1, 0], [1, 0, 0, 1]])


def test_best_threshold_fails_on_a_flat_pad():
    vectors, reads, sent = synthetic()
    edges = lane.read_edges(vectors, reads, LEAD, VDD)
    gates = [(start, end) for start, end, _, _ in edges]
    flat = np.full_like(vectors["time"], 0.3)
    with pytest.raises(measure.MeasureError, match="no threshold"):
        lane.best_threshold(vectors["time"], flat, gates, sent)


def test_lane_reports_errors_when_margins_cannot_be_taken(monkeypatch, capsys):
    vectors, reads, sent = synthetic(flip=(0, 10))

    def no_margins(edges, crossings, ui=UI):
        raise measure.MeasureError("margins: no first_setup crossing within one UI")

    monkeypatch.setattr(lane, "worst_margins", no_margins)
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert figures["errors"] == 1 and "setup_ps" not in figures
    lane.report(figures)
    output = capsys.readouterr().out
    assert "margins not measured" in output
    assert "errors = 1" in output and "setup_ps" not in output


def test_model_comparison_takes_the_trace_in_picoseconds(monkeypatch, tmp_path):
    vectors, reads, sent = synthetic()
    edges = lane.read_edges(vectors, reads, LEAD, VDD)
    windows = lane.sampler_windows(edges, sent)
    data = vectors["v(xlane.d)"] - vectors["v(xlane.db)"]
    crossings = measure.crossings(vectors["time"], data, 0.0)
    rising = np.interp(crossings + 1e-13, vectors["time"], data) > 0

    # hand the model its edges in ps, the rising ones 20 ps late
    def trace(folder, params, codes):
        return {"d": [((time + 20e-12 * up) * 1e12, bool(up)) for time, up in zip(crossings, rising)]}, 0, 144

    monkeypatch.setattr(lane.model_bench, "model_lane_trace", trace)
    run = lane.LaneRun({"eye_ui": 0.9}, vectors, reads, sent, windows)
    lane.model_comparison(run, tmp_path, tmp_path / "model.params", {})
    assert run.figures["model_eye_ui"] == pytest.approx(1 - 20 / 125, abs=0.009)
    assert run.figures["model_eye_error_pct"] == pytest.approx(100 * (0.9 - run.figures["model_eye_ui"]) / 0.9)


def test_deck_takes_the_corner_step_and_reltol(tmp_path):
    codes = {"vref": 47, "strobe": 49, "deskew": 0, "trim_even": 8, "trim_odd": 24, "gate_lead": 1}
    text, _ = lane.deck(tmp_path / "header.spice", tmp_path / "cells.spice", codes, stimulus.plan(), 0.7,
                        max_step=lane.MAX_STEP["ff"])
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran == [".tran 1p 28000p 0 2p uic"]
    assert f"reltol={lane.RELTOL:g}" in text
    text, _ = lane.deck(tmp_path / "header.spice", tmp_path / "cells.spice", codes, stimulus.plan(), 0.7,
                        max_step=lane.MAX_STEP["tt"])
    assert ".tran 1p 28000p 0 3p uic" in text.splitlines()


def test_deck_starts_the_word_timer_armed(tmp_path):
    codes = {"vref": 47, "strobe": 49, "deskew": 0, "trim_even": 8, "trim_odd": 24, "gate_lead": 1}
    text, _ = lane.deck(tmp_path / "header.spice", tmp_path / "cells.spice", codes, stimulus.plan(), 0.7)
    start = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    for node, level in (("armed", 0.7), ("armed_b", 0), ("count_b", 0), ("count_d", 0.7), ("resolved", 0.7)):
        assert f"v(xlane.xtimer.{node})={level:g} " in start + " "
    text, _ = lane.deck(tmp_path / "header.spice", tmp_path / "cells.spice", codes, stimulus.plan(), 0.7,
                        stand_ins=["word_timer"])
    assert "xlane.xtimer." not in text
    assert "v(xlane.xgate.dqs)=0" in text


def test_vref_ripple_of_a_known_wave():
    # 2 mV sine on 120 mV inside two windows, a 50 mV start-up spike before them
    print("vref ripple: sine of 2 mV amplitude in two read windows")
    t = np.arange(0, 10e-9, 1e-12)
    vref = 0.120 + 0.002 * np.sin(2 * np.pi * 1e9 * t)
    vref[t < 0.5e-9] += 0.05
    mean, ripple = lane.vref_ripple(t, vref, [(1e-9, 5e-9), (6e-9, 9e-9)])
    assert ripple == pytest.approx(4e-3, rel=1e-3)
    assert mean == pytest.approx(0.120, abs=1e-6)


def test_vref_ripple_counts_a_kick_in_either_window():
    print("vref ripple: one 3 mV kick, in the first window and then the second")
    t = np.arange(0, 10e-9, 1e-12)
    for kick_at in (2e-9, 7e-9):
        vref = np.full_like(t, 0.110)
        vref[(t >= kick_at) & (t < kick_at + 100e-12)] -= 0.003
        mean, ripple = lane.vref_ripple(t, vref, [(1e-9, 5e-9), (6e-9, 9e-9)])
        assert ripple == pytest.approx(3e-3, rel=1e-3)
        assert mean == pytest.approx(0.110 - 0.003 * 0.1 / 7, rel=1e-3)


def test_vref_mean_is_weighted_by_time():
    # 1 ns at 100 mV in 1000 steps, a ramp to 120 mV over 0.5 ns, then 0.5 ns at 120 mV
    print("vref mean: crowded samples on the low part")
    t = np.concatenate([np.linspace(0, 1e-9, 1001), [1.5e-9, 2e-9]])
    vref = np.where(t <= 1e-9, 0.100, 0.120)
    vref[1000] = 0.100
    mean, ripple = lane.vref_ripple(t, vref, [(0, 2e-9)])
    assert mean == pytest.approx(0.1075, abs=1e-6)
    assert ripple == pytest.approx(0.020, rel=1e-6)


def test_vref_ripple_rejects_garbled_input():
    print("vref ripple: garbled waveforms and windows must fail")
    t = np.arange(0, 10e-9, 1e-12)
    vref = np.full_like(t, 0.12)
    broken = vref.copy()
    broken[500] = np.nan
    cases = [(t, broken, [(1e-9, 2e-9)]), (t, vref[:-1], [(1e-9, 2e-9)]), (t[::-1], vref, [(1e-9, 2e-9)]),
             (t, vref, []), (t, vref, [(2e-9, 2e-9)]), (t, vref, [(9e-9, 11e-9)])]
    for times, values, gates in cases:
        with pytest.raises(measure.MeasureError):
            lane.vref_ripple(times, values, gates)


def test_lane_prints_vref_and_its_ripple(capsys):
    print("lane: 3 mV square ripple on vref reaches the printed figures")
    vectors, reads, sent = synthetic()
    t = vectors["time"]
    vectors["v(vref)"] = PAD_HIGH / 2 + 1.5e-3 * np.sign(np.sin(2 * np.pi * t / 1e-9) + 1e-9)
    figures = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert figures["vref_ripple_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vref_mv"] == pytest.approx(PAD_HIGH / 2 * 1e3, abs=0.05)
    lane.report(figures)
    output = capsys.readouterr().out
    for key in ("vref_ripple_mv = 3.0000", "vref_mv = ", "pad_eye_ui = ", "pad_best_eye_ui = ",
                "pad_threshold_mv = "):
        assert key in output
