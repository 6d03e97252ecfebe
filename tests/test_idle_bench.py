"""Idle bench counters"""

from pathlib import Path

import numpy as np
import pytest

from dasher import idle_bench, measure

VDD = 0.7


def grid(stop=10e-9, step=1e-12):
    return np.arange(0.0, stop + step / 2, step)


def pulse(t, start, width, high, edge=10e-12):
    """A trapezoid from 0 to high."""
    return np.interp(t, [0, start, start + edge, start + edge + width, start + 2 * edge + width, t[-1]],
                     [0, 0, high, high, 0, 0])


# count edges

def test_edges_count_both_directions_of_a_full_pulse():
    t = grid()
    v = pulse(t, 2e-9, 1e-9, VDD)
    print("full pulse: two edges, one rising")
    assert idle_bench.edges(t, v, VDD, 0, 9e-9) == 2
    assert idle_bench.edges(t, v, VDD, 0, 9e-9, direction=1) == 1
    assert idle_bench.edges(t, v, VDD, 0, 9e-9, direction=-1) == 1
    assert idle_bench.edges(t, v, VDD, 2.5e-9, 9e-9) == 1
    assert idle_bench.edges(t, v, VDD, 4e-9, 9e-9) == 0


def test_edges_of_eight_cycles():
    t = grid()
    v = sum(pulse(t, 1e-9 + k * 250e-12, 105e-12, VDD) for k in range(8))
    print("eight strobe cycles: eight rising edges")
    assert idle_bench.edges(t, v, VDD, 0, 9e-9, direction=1) == 8
    assert idle_bench.edges(t, v, VDD, 0, 9e-9) == 16


# count mid levels

def test_runt_that_stays_mid_level_counts():
    t = grid()
    v = pulse(t, 2e-9, 1e-9, 0.4 * VDD)
    print("runt at 40 % of vdd: no edge, one mid-level run")
    assert idle_bench.edges(t, v, VDD, 0, 9e-9) == 0
    assert idle_bench.mid_levels(t, v, VDD, 0, 9e-9) == 1


def test_clean_rail_levels_do_not_count():
    t = grid()
    for level in (0.0, 0.05 * VDD, 0.95 * VDD, VDD):
        v = np.full(t.shape, level)
        print(f"steady level {level:.3f} V: nothing counts")
        assert idle_bench.edges(t, v, VDD, 0, 9e-9) == 0
        assert idle_bench.mid_levels(t, v, VDD, 0, 9e-9) == 0


def test_level_just_inside_the_band_counts():
    t = grid()
    assert idle_bench.mid_levels(t, np.full(t.shape, 0.11 * VDD), VDD, 0, 9e-9) == 1
    assert idle_bench.mid_levels(t, np.full(t.shape, 0.89 * VDD), VDD, 0, 9e-9) == 1
    assert idle_bench.mid_levels(t, np.full(t.shape, 0.09 * VDD), VDD, 0, 9e-9) == 0


def test_two_runts_count_twice():
    t = grid()
    v = pulse(t, 2e-9, 0.5e-9, 0.3 * VDD) + pulse(t, 5e-9, 0.5e-9, 0.6 * VDD)
    assert idle_bench.mid_levels(t, v, VDD, 0, 9e-9) == 2
    assert idle_bench.mid_levels(t, v, VDD, 4e-9, 9e-9) == 1


# reject garbled input

def test_garbled_or_missing_input_fails():
    t = grid()
    v = np.zeros(t.shape)
    print("NaN, short, unordered and out-of-range inputs fail")
    with pytest.raises(measure.MeasureError):
        idle_bench.edges(t, np.where(t > 5e-9, np.nan, v), VDD, 0, 9e-9)
    with pytest.raises(measure.MeasureError):
        idle_bench.mid_levels(t, v[:-1], VDD, 0, 9e-9)
    with pytest.raises(measure.MeasureError):
        idle_bench.edges(t[::-1], v, VDD, 0, 9e-9)
    with pytest.raises(measure.MeasureError):
        idle_bench.edges(t, v, VDD, 0, 11e-9)
    with pytest.raises(measure.MeasureError):
        idle_bench.mid_levels(t, v, VDD, 5e-9, 5e-9)


def test_raw_without_a_probe_fails():
    plan = idle_bench.sequence()
    t = np.linspace(0, plan.stop, 100)
    vectors = {name: np.zeros(t.shape) for name in idle_bench.PROBES}
    vectors["time"] = t
    del vectors["v(dqs_g)"]
    with pytest.raises(measure.MeasureError, match="dqs_g"):
        idle_bench.evaluate(vectors, plan, VDD)


# pick the worst

def test_worst_idle_in_both_orders():
    assert idle_bench.worst_idle([0, 3]) == 3
    assert idle_bench.worst_idle([3, 0]) == 3
    with pytest.raises(measure.MeasureError):
        idle_bench.worst_idle([])


def test_worst_burst_in_both_orders():
    print("burst counts: the one furthest from 8")
    assert idle_bench.worst_burst([8, 6]) == 6
    assert idle_bench.worst_burst([6, 8]) == 6
    assert idle_bench.worst_burst([8, 11, 7]) == 11
    assert idle_bench.worst_burst([7, 11, 8]) == 11
    assert idle_bench.worst_burst([9, 7]) == 7
    assert idle_bench.worst_burst([7, 9]) == 7
    with pytest.raises(measure.MeasureError):
        idle_bench.worst_burst([])


def test_nearest_seeds_in_both_orders():
    margins = {1: 0.020, 2: 0.009, 3: 0.015, 4: -0.002, 5: 0.030}
    assert idle_bench.nearest(margins, 3) == [4, 2, 3]
    assert idle_bench.nearest(dict(reversed(list(margins.items()))), 3) == [4, 2, 3]
    with pytest.raises(measure.MeasureError):
        idle_bench.nearest({1: 0.01, 2: 0.02}, 3)


# find thresholds

def test_loop_thresholds_known_values():
    print("loop values: settled, clamped high, clamped low")
    found = idle_bench.loop_thresholds([0.0312, 0.2, -0.2], [VDD / 2 - 0.003, 0.01, 0.69], VDD)
    assert found[0] == pytest.approx(0.0312)
    assert found[1] == np.inf
    assert found[2] == -np.inf


def test_loop_thresholds_reject_a_clamp_against_the_output():
    with pytest.raises(measure.MeasureError):
        idle_bench.loop_thresholds([0.2], [0.69], VDD)
    with pytest.raises(measure.MeasureError):
        idle_bench.loop_thresholds([np.nan], [VDD / 2], VDD)


def test_offset_figures_take_the_lowest_common_mode_and_its_sigma():
    grid = [0.0, 0.25, 0.5]
    rng = np.random.default_rng(1)
    spread = rng.standard_normal((30, 3)) * np.array([0.002, 0.003, 0.004])
    table = np.vstack([[0.040, 0.020, 0.030], np.array([0.040, 0.020, 0.030]) + spread])
    figures, sigma = idle_bench.offset_figures(grid, table)
    assert figures["builtin_min_mv"] == pytest.approx(20.0)
    assert figures["builtin_min_cm_v"] == 0.25
    assert sigma == pytest.approx(np.std(spread, axis=0, ddof=1) * 1e3)
    assert figures["builtin_sigmas"] == pytest.approx(min(np.array([40, 20, 30]) / sigma))


def test_offset_figures_bound_a_threshold_beyond_the_clamp():
    table = np.array([[0.03, np.inf], [0.02, np.inf], [0.025, 0.19], [0.035, np.inf]])
    figures, sigma = idle_bench.offset_figures([0.1, 0.7], table)
    assert figures["builtin_min_mv"] == pytest.approx(30.0)
    assert np.isnan(sigma[1])
    assert figures["nearest_margin_mv"] == pytest.approx(20.0)


# draw the noise

def test_noise_rms_step_and_seed():
    points = idle_bench.noise_points(7, 400e-9, rms=2e-3)
    assert np.diff([p[0] for p in points]) == pytest.approx(idle_bench.NOISE_STEP)
    print(f"noise rms {idle_bench.pwl_rms(points) * 1e3:.3f} mV for 2 mV asked")
    assert idle_bench.pwl_rms(points) == pytest.approx(2e-3, rel=0.05)
    assert idle_bench.noise_points(7, 10e-9) == idle_bench.noise_points(7, 10e-9)
    assert idle_bench.noise_points(7, 10e-9) != idle_bench.noise_points(8, 10e-9)
    pins = idle_bench.noise_seeds(idle_bench.NOISE_SEED, "idle")
    assert pins[0] != pins[1]


def test_pwl_rms_known_answers():
    assert idle_bench.pwl_rms([(0, 1.0), (1, 1.0)]) == pytest.approx(1.0)
    assert idle_bench.pwl_rms([(0, 0.0), (1, 1.0)]) == pytest.approx(np.sqrt(1 / 3))
    assert idle_bench.pwl_rms([(0, -1.0), (1, 1.0)]) == pytest.approx(np.sqrt(1 / 3))
    with pytest.raises(ValueError):
        idle_bench.pwl_rms([(0, 1.0)])


# lay out the run

def test_sequence_windows_and_burst():
    plan = idle_bench.sequence()
    states = [state for state, _, _ in plan.windows]
    assert states == ["terminated", "shorted", "open"]
    for (_, begin, end), (_, following, _) in zip(plan.windows, plan.windows[1:]):
        assert end - begin == pytest.approx(20e-9)
        assert following == pytest.approx(end)
    first = plan.reads[0]
    assert plan.windows[0][1] - first.release >= 3e-9
    assert plan.burst_start == pytest.approx(plan.windows[-1][2])
    assert plan.reads[1].preamble == pytest.approx(plan.burst_start)
    data, enable = idle_bench.strobe_changes(plan)
    assert sum(1 for _, level in data if level == 1) == 16
    assert enable[-1][1] == 1


def test_pin_states_follow_the_windows():
    plan = idle_bench.sequence()
    odt = dict(plan.odt)
    short = dict(plan.short)
    for state, begin, end in plan.windows:
        assert odt[begin] == (state == "terminated")
        if state == "shorted":
            assert short[begin] == 1 and short[end] == 0
    assert odt[plan.burst_start] == 1


def test_nearest_seeds_break_ties_on_the_second_key():
    margins = {1: (-0.2, 0.01), 2: (-0.2, -0.05), 3: (0.01, 0.05)}
    assert idle_bench.nearest(margins, 2) == [2, 1]
    assert idle_bench.nearest(dict(reversed(list(margins.items()))), 2) == [2, 1]


# count a whole run

def synthetic_run(glitch_at=None, stop=None, glitch_on=("v(rise)", "v(xgate.dqs)", "v(dqs_g)")):
    """Waveforms of a run with a clean normal burst, quiet windows and an eight-cycle burst.

    rise and the rebuilt strobe carry the strobe pulses, fall the pulses
    between them and dqs_g the strobe inverted, which rests high once the
    supply is up; the glitch goes on the nodes of glitch_on.
    """
    plan = idle_bench.sequence()
    stop = stop or plan.stop
    t = np.arange(0.0, stop, 1e-12)
    starts = [plan.reads[0].first_edge + 0.55e-9 + k * 250e-12 for k in range(8)]
    burst = plan.reads[1].first_edge + 0.55e-9
    starts += [burst + k * 250e-12 for k in range(8) if burst + k * 250e-12 + 250e-12 < stop]
    strobe = sum(pulse(t, start, 105e-12, VDD) for start in starts)
    between = sum(pulse(t, start + 125e-12, 80e-12, VDD) for start in starts)
    reopen = plan.windows[0][1] - 0.3e-9
    first = starts[0]
    gate_open = np.interp(t, [0, 1.6e-9, 1.61e-9, first + 2e-9, first + 2.01e-9, reopen, reopen + 10e-12, 1],
                          [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    vectors = {name: np.zeros(t.shape) for name in idle_bench.PROBES}
    # dqs_g carries the strobe inverted and comes up with the supply
    gated = np.interp(t, [0, 0.1e-9, 1], [0, VDD, VDD]) - strobe
    vectors.update({"time": t, "v(rise)": strobe.copy(), "v(fall)": between, "v(xgate.dqs)": strobe.copy(),
                    "v(dqs_g)": gated, "v(open)": gate_open})
    if glitch_at is not None:
        for name in glitch_on:
            sign = -1 if name == "v(dqs_g)" else 1
            vectors[name] = vectors[name] + sign * pulse(t, glitch_at, 60e-12, VDD)
    return plan, vectors


def test_whole_run_known_counts():
    plan, vectors = synthetic_run()
    found = idle_bench.evaluate(vectors, plan, VDD)
    print(idle_bench.describe("synthetic", found))
    print("dqs_g rises once with the supply, which is no strobe edge")
    assert found["normal_edges"] == 8
    assert found["idle_edges"] == 0
    assert found["burst_edges"] == 8


def test_whole_run_counts_a_glitch_in_a_window():
    plan, _ = synthetic_run()
    _, vectors = synthetic_run(glitch_at=plan.windows[1][1] + 5e-9)
    found = idle_bench.evaluate(vectors, plan, VDD)
    print(idle_bench.describe("glitch at rise, the rebuilt strobe and dqs_g", found))
    # two edges and two passes through the middle at each of the three nodes
    assert found["shorted"] == (4, 0, 4, 4, 0)
    assert found["idle_edges"] == 12
    assert found["burst_edges"] == 8


def test_a_glitch_at_one_receiver_alone_counts():
    plan, _ = synthetic_run()
    for node, counts in (("v(rise)", (4, 0, 0, 0, 0)), ("v(fall)", (0, 4, 0, 0, 0))):
        _, vectors = synthetic_run(glitch_at=plan.windows[2][1] + 3e-9, glitch_on=(node,))
        found = idle_bench.evaluate(vectors, plan, VDD)
        print(f"glitch at {node} alone: {found['open']}")
        assert found["open"] == counts
        assert found["idle_edges"] == 4


def test_stopped_run_counts_up_to_its_end_and_has_no_burst():
    plan, _ = synthetic_run()
    stop = plan.windows[1][1] + 8e-9
    _, vectors = synthetic_run(glitch_at=plan.windows[1][1] + 5e-9, stop=stop)
    found = idle_bench.evaluate(vectors, plan, VDD, stopped=True)
    assert found["stopped_at"] == pytest.approx(stop, abs=2e-12)
    assert found["idle_edges"] == 12
    assert found["open"] is None
    assert found["burst_edges"] is None
    with pytest.raises(measure.MeasureError):
        idle_bench.evaluate(vectors, plan, VDD)


def test_common_modes_end_at_the_open_level():
    assert idle_bench.common_modes(0.233) == [0.0, 0.05, 0.1, 0.15, 0.2, 0.233]
    assert idle_bench.common_modes(0.7)[-2:] == [0.65, 0.7]
    assert idle_bench.common_modes(0.28) == [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.28]


def test_shut_gate_counts_once_a_window():
    t = grid(20e-9)
    rising_late = np.interp(t, [0, 0.3e-9, 0.6e-9, 1], [0, 0, VDD, VDD])
    never = np.zeros(t.shape)
    closing = np.interp(t, [0, 10e-9, 10.02e-9, 1], [VDD, VDD, 0, 0])
    print("open rising 0.45 ns into the window: not shut; never open or closing inside: shut")
    assert idle_bench.shut(t, rising_late, VDD, 0.0, 20e-9) == 0
    assert idle_bench.shut(t, never, VDD, 0.0, 20e-9) == 1
    assert idle_bench.shut(t, closing, VDD, 0.0, 20e-9) == 1
    assert idle_bench.shut(t, closing, VDD, 0.0, 9e-9) == 0


# runs that stop

def stopping_run(monkeypatch, idle_edges):
    """run_plan with every simulation stopping and a partial count of idle_edges."""
    def stop(*args, **kwargs):
        raise idle_bench.ngspice.SimulationError("time step too small")

    monkeypatch.setattr(idle_bench.ngspice, "run", stop)
    monkeypatch.setattr(idle_bench, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(idle_bench, "partial", lambda *args: {"idle_edges": idle_edges, "stopped_at": 1e-9})
    plan, _ = synthetic_run()
    return plan


def test_stopped_run_with_an_edge_stands_as_a_failure(monkeypatch, tmp_path):
    plan = stopping_run(monkeypatch, 3)
    print("a stopped run that already counted 3 edges: returned as a lower bound")
    assert idle_bench.run_plan(tmp_path, "h", "c", plan, VDD, "nominal")["idle_edges"] == 3


def test_stopped_run_without_an_edge_is_an_error(monkeypatch, tmp_path):
    plan = stopping_run(monkeypatch, 0)
    print("a run that stops twice before any edge: undecided, an error")
    with pytest.raises(measure.MeasureError):
        idle_bench.run_plan(tmp_path, "h", "c", plan, VDD, "nominal")


# place the seeds

def test_seeded_runs_put_each_seed_on_each_receiver():
    devices = [("ninp_p", 96.0), ("ninv1n", 2.0)]
    runs = idle_bench.seeded_runs(devices, [26, 3])
    print([name for name, _ in runs])
    assert [name for name, _ in runs] == ["seeds 26 and 3", "seeds 3 and 26"]
    assert runs[0][1]["xrx_rise"] == idle_bench.blocks.mismatch(devices, 26)
    assert runs[0][1]["xrx_fall"] == idle_bench.blocks.mismatch(devices, 3)
    assert runs[1][1]["xrx_rise"] == idle_bench.blocks.mismatch(devices, 3)
    assert runs[1][1]["xrx_fall"] == idle_bench.blocks.mismatch(devices, 26)
    with pytest.raises(ValueError):
        idle_bench.seeded_runs(devices, [26])


def test_deck_alters_each_receiver_and_refuses_another(tmp_path):
    plan = idle_bench.sequence()
    text = idle_bench.deck(tmp_path / "h", tmp_path / "c", plan, VDD,
                           {"xrx_rise": {"ninp_p": 2e-3}, "xrx_fall": {"ninp_p": -1e-3}})
    assert "alter @n.xrx_rise.ninp_p[delvtrand] = 2.000000e-03" in text
    assert "alter @n.xrx_fall.ninp_p[delvtrand] = -1.000000e-03" in text
    assert "Xrx_fall rx_dqs_c rx_dqs_t fall" in text
    with pytest.raises(ValueError):
        idle_bench.deck(tmp_path / "h", tmp_path / "c", plan, VDD, {"xrx": {"ninp_p": 2e-3}})


def test_run_all_returns_every_run_by_name_and_passes_its_error_on():
    runs = [("b", 2), ("a", 1), ("c", None)]
    results = idle_bench.run_all("top", runs, lambda where, name, shifts: (name, shifts))
    assert results == {"b": ("b", 2), "a": ("a", 1), "c": ("c", None)}
    folders = idle_bench.run_all("top", [("seeds 3 and 4", None)], lambda where, name, shifts: where)
    assert folders == {"seeds 3 and 4": Path("top") / "seeds3and4"}

    def job(where, name, shifts):
        if name == "a":
            raise idle_bench.ngspice.SimulationError("run a stopped")
        return name

    with pytest.raises(idle_bench.RUN_ERRORS, match="run a stopped"):
        idle_bench.run_all("top", runs, job)
