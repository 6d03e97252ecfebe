"""Known-answer tests of the crossed-corner summary."""

import json

import pytest

from dasher import crossed


def test_figures_of_a_deck_and_of_signoff():
    deck = "odt_ohm_min = 47.9108\nodt_ohm_max = 4.81069e+01\nsim: done\n"
    assert crossed.figures_of(deck, "term_odt") == {"odt_ohm_min": 47.9108, "odt_ohm_max": 48.1069}
    line = "offset ss: seeds=30, offset_mv=6.1728, mean_mv=-0.0632\nrow offset, met on the schematic\n"
    assert crossed.figures_of(line, "offset") == {"seeds": 30, "offset_mv": 6.1728, "mean_mv": -0.0632}


def test_a_garbled_figure_is_not_read():
    assert crossed.figures_of("delay_spread_ps = 2.6.0x\n", "rx") == {}


@pytest.mark.parametrize("rise, fall, worst", [(3.0, -7.5, -7.5), (-7.5, 3.0, -7.5), (-3.0, 7.5, 7.5),
                                                (7.5, -3.0, 7.5)])
def test_dq_split_keeps_the_worst_skew_with_its_sign(rise, fall, worst):
    found = {"track_rise_ps": rise, "track_fall_ps": fall, "skew_rise_ps": fall, "skew_fall_ps": rise}
    extra = crossed.derived("dq_split", found, {})
    assert extra["skew_worst_ps"] == worst
    assert "track_worst_ps" not in extra


def test_odt_share_follows_the_resistor_scale():
    found = {"odt_ohm_min": 31.6, "odt_ohm_max": 32.4}
    assert crossed.derived("term_odt", found, {"rscale": 0.8})["odt_share_pct"] == pytest.approx(1.25)
    assert crossed.derived("term_odt", found, {"rscale": 1.0})["odt_share_pct"] == pytest.approx(-21.0)


def test_idle_output_is_the_highest_of_three_states():
    found = {"idle_open_out_max_mv": 0.06, "idle_terminated_out_max_mv": 0.5, "idle_shorted_out_max_mv": 0.1}
    assert crossed.derived("rx_fail_safe", found, {})["idle_out_max_mv"] == 0.5
    del found["idle_shorted_out_max_mv"]
    assert "idle_out_max_mv" not in crossed.derived("rx_fail_safe", found, {})


def result(tmp_path, bench, crossing, text, code=0):
    folder = tmp_path / crossing / bench
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text(text)
    (folder / "result.json").write_text(json.dumps({"bench": bench, "crossing": crossing, "exit": code,
                                                    "cpu_s": 1.0, "command": "x"}))


def test_judge_marks_a_miss_a_missing_figure_and_a_run_that_is_absent(tmp_path):
    names = list(crossed.CROSSINGS)
    result(tmp_path, "rx", names[0], "delay_spread_ps = 5.4\n")
    result(tmp_path, "rx", names[1], "delay_spread_ps = 25\n")
    result(tmp_path, "rx", names[2], "nothing printed\n", code=1)
    run = next(run for run in crossed.RUNS if run.bench == "rx")
    results = {("rx", name): crossed.collect(run, name, tmp_path) for name in names[:3]}
    rows, misses = crossed.judge(results)
    cells = next(cells for check, cells in rows if check.bench == "rx")
    assert cells[names[0]] == (5.4, "ok")
    assert cells[names[1]] == (25.0, "MISS")
    assert cells[names[2]] == (None, "failed")
    assert cells[names[3]] == (None, "not run")
    assert misses >= 3


def test_a_check_between_two_limits():
    check = crossed.Check("idle_strobe", "burst_edges", 8, 8)
    assert check.judge(8) and not check.judge(7) and not check.judge(9)
    assert check.limit() == "8 to 8"


def test_builtin_offset_is_counted_in_sigmas_of_the_same_crossing():
    names = list(crossed.CROSSINGS)
    modes = {"builtin_offset_cm050_mv": 33.0, "builtin_offset_cm125_mv": 25.0, "builtin_offset_cm250_mv": 13.0,
             "builtin_offset_cm400_mv": 9.0}
    results = {("rx_fail_safe", names[0]): {"figures": dict(modes)},
               ("rx_offset", names[0]): {"figures": {"dqs_rx_offset_sigma_mv": 2.6}},
               ("rx_fail_safe", names[1]): {"figures": {"builtin_offset_min_mv": 18.0}}}
    crossed.joined(results)
    assert results[("rx_fail_safe", names[0])]["figures"]["builtin_sigmas"] == pytest.approx(5.0)
    assert "builtin_sigmas" not in results[("rx_fail_safe", names[1])]["figures"]
