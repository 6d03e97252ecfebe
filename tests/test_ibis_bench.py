"""Known-answer tests of the IBIS bench."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from dasher import ibis, ibis_bench as bench

TIME = np.linspace(0.0, 2e-9, 2001)


def edge_waveform(time=TIME, swing=0.25):
    """A pin rising through 40 ohm into the termination: 0 to swing over 25 ps at 500 ps."""
    return swing * np.clip((time - 500e-12) / 25e-12, 0.0, 1.0)


def bump(time, height, centre=1.2e-9, width=20e-12):
    return height * np.exp(-((time - centre) / width) ** 2)


# largest difference

def test_known_difference_as_a_share_of_the_swing():
    transistor = edge_waveform()
    difference, swing, percent = bench.pin_error(TIME, transistor, TIME, transistor + bump(TIME, 5e-3))
    assert swing == pytest.approx(0.25)
    assert difference == pytest.approx(5e-3, rel=1e-6)
    assert percent == pytest.approx(2.0, rel=1e-6)


def test_twice_the_difference_gives_twice_the_figure():
    transistor = edge_waveform()
    _, _, once = bench.pin_error(TIME, transistor, TIME, transistor + bump(TIME, 4e-3))
    _, _, twice = bench.pin_error(TIME, transistor, TIME, transistor + bump(TIME, 8e-3))
    assert twice == pytest.approx(2 * once, rel=1e-6)


def test_a_dip_counts_as_much_as_a_bump():
    transistor = edge_waveform()
    _, _, above = bench.pin_error(TIME, transistor, TIME, transistor + bump(TIME, 6e-3))
    _, _, below = bench.pin_error(TIME, transistor, TIME, transistor - bump(TIME, 6e-3))
    assert above == pytest.approx(below, rel=1e-9)


def test_a_late_edge_shows_its_share():
    # a model edge 5 ps late misses the ramp by a fifth of the swing
    transistor = edge_waveform()
    late = edge_waveform(TIME - 5e-12)
    _, _, percent = bench.pin_error(TIME, transistor, TIME, late)
    assert percent == pytest.approx(20.0, rel=1e-3)


def test_the_model_is_read_on_the_transistor_time_points():
    transistor = edge_waveform()
    fine = np.linspace(0.0, 2e-9, 8001)
    _, _, percent = bench.pin_error(TIME, transistor, fine, edge_waveform(fine) + 2.5e-3)
    assert percent == pytest.approx(1.0, rel=1e-6)


def test_missing_or_garbled_waveforms_fail():
    transistor = edge_waveform()
    with pytest.raises(bench.BenchError):
        bench.pin_error(TIME, transistor, TIME, [])
    with pytest.raises(bench.BenchError):
        bench.pin_error(TIME, transistor, TIME, np.full_like(TIME, np.nan))
    with pytest.raises(bench.BenchError):
        bench.pin_error(TIME, transistor, TIME, ["high"] * len(TIME))
    with pytest.raises(bench.BenchError):
        bench.pin_error(TIME, transistor, TIME[:100], transistor)
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.pin_error(TIME, transistor, TIME[:100], transistor[:100])
    with pytest.raises(bench.BenchError, match="no swing"):
        bench.pin_error(TIME, np.zeros_like(TIME), TIME, transistor)


def test_a_run_without_a_pin_fails():
    vectors = {"time": TIME}
    for _, pad, model in bench.PINS:
        vectors[f"v({pad})"] = edge_waveform()
        vectors[f"v({model})"] = edge_waveform()
    del vectors["v(ibis_dqs_c)"]
    with pytest.raises(bench.BenchError, match="ibis_dqs_c"):
        bench.compare(vectors)


# worst pin

def test_worst_is_the_largest_in_either_order():
    assert bench.worst({"DQ": 0.4, "DQS_t": 1.3}) == ("DQS_t", 1.3)
    assert bench.worst({"DQS_t": 1.3, "DQ": 0.4}) == ("DQS_t", 1.3)
    assert bench.worst({"DQ": 2.1, "DQS_c": 0.7}) == ("DQ", 2.1)


def test_worst_of_nothing_or_a_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.worst({})
    with pytest.raises(bench.BenchError, match="DQ"):
        bench.worst({"DQ": float("nan"), "DQS_t": 1.0})
    with pytest.raises(bench.BenchError):
        bench.worst({"DQ": None})


# reading the view

def test_a_missing_view_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no IBIS file"):
        bench.load_view(tmp_path / "dasher_strobe.ibs", "tt")


def test_a_garbled_view_fails(tmp_path):
    text = ibis.VIEW.read_text()
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(text.replace("[Model] DQS_ODT40", "[Model] DQS_ODT40\nModel_type Sideways"))
    with pytest.raises(bench.BenchError, match="cannot parse"):
        bench.load_view(path, "tt")
    path.write_text(text[:len(text) // 2])
    with pytest.raises(bench.BenchError, match="cannot parse"):
        bench.load_view(path, "tt")


def test_a_view_without_a_model_fails(tmp_path):
    text = ibis.VIEW.read_text()
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(text.replace(ibis.DQ_MODEL, "DQ_OPEN"))
    with pytest.raises(bench.BenchError, match=ibis.DQ_MODEL):
        bench.load_view(path, "tt")


def test_an_unknown_corner_fails():
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.load_view(ibis.VIEW, "nokit")


def test_each_corner_takes_its_column():
    models = {name: bench.load_view(ibis.VIEW, name) for name in ("tt", "ss", "ff")}
    for kind in ("dq", "dqs", "dqs_c"):
        rails = [models[name][kind].rail for name in ("tt", "ss", "ff")]
        assert rails == pytest.approx([0.7, 0.665, 0.735])
        capacitances = [models[name][kind].c_comp for name in ("tt", "ss", "ff")]
        assert capacitances[2] < capacitances[0] < capacitances[1]
        # 125 mV lies on the ODT leg, so the ss column (48 ohm) draws least and ff (32 ohm) most
        currents = [np.interp(0.125, models[name][kind].gnd_v, models[name][kind].gnd_i)
                    for name in ("tt", "ss", "ff")]
        assert currents[1] < currents[0] < currents[2]


def test_picking_a_garbled_value_fails():
    with pytest.raises(bench.BenchError):
        bench.pick(None, "typ", "C_comp")
    with pytest.raises(bench.BenchError):
        bench.pick(["fast"], "typ", "C_comp")
    assert bench.pick([2.0, 1.0, 3.0], "largest", "C_comp") == 3.0
    assert bench.pick([2.0, 3.0, 1.0], "smallest", "C_comp") == 1.0
    assert bench.pick([2.0], "max", "C_comp") == 2.0


def test_the_load_sums_both_tables_against_the_rail():
    model = bench.PinModel(np.array([-0.5, 0.0, 0.5]), np.array([-1e-2, 0.0, 1e-2]),
                           np.array([-0.5, 0.0, 0.5]), np.array([1e-4, 0.0, -1e-4]), 2e-13, 0.7)
    lines = bench.behavioural_load("dq", "ibis_dq", model)
    assert lines[0].startswith("Bload_dq ibis_dq 0 I = pwl(v(ibis_dq), -0.5, -1.000000e-02")
    assert "pwl((v(ibis_rail) - v(ibis_dq)), -0.5, 1.000000e-04" in lines[1]
    assert lines[2] == "Cload_dq ibis_dq 0 2.000000e-13"


# thresholds

SPEC = """[Model] DQ_ODT40
Model_type Input
Vinl = 0.0927
Vinh = 0.1427
[Model Spec]
| subparameter typ min max
Vinl 0.0927 0.0999 0.0828
Vinh 0.1427 0.1499 0.1328
[Temperature Range] 25 105 0
[Model] DQS_ODT40
[Model Spec]
| subparameter typ min max
Vinl 0.1283 0.1233 0.1357
Vinh 0.1783 0.1733 0.1857
[End]
"""


def test_each_column_of_the_model_spec_is_read():
    assert bench.spec_thresholds(SPEC, ibis.DQ_MODEL, "typ") == pytest.approx((0.0927, 0.1427))
    assert bench.spec_thresholds(SPEC, ibis.DQ_MODEL, "min") == pytest.approx((0.0999, 0.1499))
    assert bench.spec_thresholds(SPEC, ibis.DQ_MODEL, "max") == pytest.approx((0.0828, 0.1328))
    assert bench.spec_thresholds(SPEC, ibis.DQS_MODEL, "min") == pytest.approx((0.1233, 0.1733))


def test_a_missing_or_garbled_model_spec_fails():
    with pytest.raises(bench.BenchError, match="no \\[Model\\]"):
        bench.spec_thresholds(SPEC, ibis.DQS_C_MODEL, "typ")
    with pytest.raises(bench.BenchError, match="lacks Vinh"):
        bench.spec_thresholds(SPEC.replace("Vinh 0.1427", "Vin 0.1427"), ibis.DQ_MODEL, "typ")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.spec_thresholds(SPEC.replace("Vinl 0.0927 0.0999 0.0828", "Vinl 0.0927"), ibis.DQ_MODEL, "max")
    with pytest.raises(bench.BenchError, match="above Vinh"):
        bench.spec_thresholds(SPEC.replace("Vinh 0.1427 0.1499", "Vinh 0.1427 0.0900"), ibis.DQ_MODEL, "min")
    with pytest.raises(bench.BenchError, match="no \\[Model Spec\\]"):
        bench.spec_thresholds(SPEC.replace("[Model Spec]", "[Spec]", 1), ibis.DQ_MODEL, "typ")


def test_a_window_on_the_switching_point_passes():
    bench.check_thresholds({"dq": (0.0999, 0.1499)}, {"dq": 0.1249})


def test_a_window_off_by_more_than_a_millivolt_fails_either_way():
    # the untrained Vref put the ss window 13 mV low; 1.5 mV either way must fail too
    with pytest.raises(bench.BenchError, match="-13.2 mV"):
        bench.check_thresholds({"dq": (0.0867, 0.1367)}, {"dq": 0.1249})
    with pytest.raises(bench.BenchError, match="\\+1.5 mV"):
        bench.check_thresholds({"dq": (0.0999, 0.1499)}, {"dq": 0.1234})
    with pytest.raises(bench.BenchError, match="-1.5 mV"):
        bench.check_thresholds({"dq": (0.0999, 0.1499)}, {"dq": 0.1264})


def test_a_window_without_a_switching_point_fails():
    with pytest.raises(bench.BenchError, match=ibis.DQS_C_MODEL):
        bench.check_thresholds({"dqs_c": (0.07, 0.12)}, {"dq": 0.1249})


def test_switching_points_of_known_receivers():
    level = np.arange(0.05, 0.30, 0.5e-3)
    vectors = {"v(thr)": level,
               "v(out_dq)": 0.35 * (1 + np.tanh((level - 0.1249) / 2e-3)),
               "v(out_dqs_rise)": 0.35 * (1 + np.tanh((level - 0.1483) / 2e-3)),
               "v(out_dqs_fall)": 0.35 * (1 - np.tanh((level - 0.0893) / 2e-3)),
               "v(out_dqs_c_rise)": 0.35 * (1 - np.tanh((level - 0.0853) / 2e-3)),
               "v(out_dqs_c_fall)": 0.35 * (1 + np.tanh((level - 0.1463) / 2e-3))}
    print("strobe pins switch at 89.3 and 148.3 mV (DQS_t) and 85.3 and 146.3 mV (DQS_c)")
    points = bench.switching_points(vectors, 0.7)
    assert points["dq"] == pytest.approx(0.1249, abs=5e-5)
    assert points["dqs"] == pytest.approx(0.1188, abs=5e-5)
    assert points["dqs_c"] == pytest.approx(0.1158, abs=5e-5)
    del vectors["v(out_dqs_c_fall)"]
    with pytest.raises(bench.BenchError, match="out_dqs_c_fall"):
        bench.switching_points(vectors, 0.7)


# thresholds relative to Vref

RELATIVE = """[Model] DQ_ODT40
Model_type Input
[Receiver Thresholds]
Vth = 0.1177
Vinh_ac = +0.0250
Vinh_dc = +0.0250
Vinl_ac = -0.0250
Vinl_dc = -0.0250
Tslew_ac = 50ps
Threshold_sensitivity = 0.9992
Reference_supply Ext_ref
[External Reference] 0.1175 0.1250 0.1075
[GND Clamp]
[End]
"""

# switching points of the pad at the ss Vref and 20 mV either side
SS_POINTS = [(0.105, 0.10503), (0.125, 0.12494), (0.145, 0.14494)]


def test_relative_thresholds_are_read():
    values = bench.relative_thresholds(RELATIVE, ibis.DQ_MODEL)
    assert values["Vth"] == pytest.approx(0.1177)
    assert values["Threshold_sensitivity"] == pytest.approx(0.9992)
    assert values["Vinl_dc"] == pytest.approx(-0.025) and values["Vinh_ac"] == pytest.approx(0.025)
    assert values["Tslew_ac"] == pytest.approx(50e-12)
    assert values["External_reference"] == pytest.approx([0.1175, 0.125, 0.1075])
    assert bench.relative_thresholds(RELATIVE.replace("0.1177", "117.7mV"), ibis.DQ_MODEL)["Vth"] == \
        pytest.approx(0.1177)


def test_missing_or_garbled_relative_thresholds_fail():
    with pytest.raises(bench.BenchError, match="no \\[Receiver Thresholds\\]"):
        bench.relative_thresholds(RELATIVE.replace("[Receiver Thresholds]", ""), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="lacks Threshold_sensitivity"):
        bench.relative_thresholds(RELATIVE.replace("Threshold_sensitivity = 0.9992\n", ""), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.relative_thresholds(RELATIVE.replace("Vth = 0.1177", "Vth = high"), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="Pullup_ref"):
        bench.relative_thresholds(RELATIVE.replace("Ext_ref", "Pullup_ref"), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="wrong sign"):
        bench.relative_thresholds(RELATIVE.replace("Vinl_dc = -0.0250", "Vinl_dc = +0.0250"), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="no \\[External Reference\\]"):
        bench.relative_thresholds(RELATIVE.replace("[External Reference] 0.1175 0.1250 0.1075\n", ""),
                                  ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="typ, min and max"):
        bench.relative_thresholds(RELATIVE.replace("0.1175 0.1250 0.1075", "0.1175 0.1250"), ibis.DQ_MODEL)
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.relative_thresholds(RELATIVE.replace("Reference_supply Ext_ref", "Reference_supply Ext ref"),
                                  ibis.DQ_MODEL)


def test_relative_window_on_the_switching_points_passes():
    values = bench.relative_thresholds(RELATIVE, ibis.DQ_MODEL)
    largest = bench.check_relative(values, "min", SS_POINTS)
    print(f"largest error {largest * 1e3:.2f} mV")
    assert 0.2e-3 < largest < 0.4e-3


def test_relative_window_off_or_with_a_wrong_slope_fails():
    values = bench.relative_thresholds(RELATIVE, ibis.DQ_MODEL)
    shifted = [(vref, point + 1.5e-3) for vref, point in SS_POINTS]
    with pytest.raises(bench.BenchError, match="-1.[0-9] mV"):
        bench.check_relative(values, "min", shifted)
    shifted = [(vref, point - 1.5e-3) for vref, point in SS_POINTS]
    with pytest.raises(bench.BenchError, match="\\+1.[0-9] mV"):
        bench.check_relative(values, "min", shifted)
    with pytest.raises(bench.BenchError, match="Vref 105.0 mV"):
        bench.check_relative(dict(values, Threshold_sensitivity=2 * 0.9992), "min", SS_POINTS)
    with pytest.raises(bench.BenchError, match="Vref 105.0 mV"):
        bench.check_relative(dict(values, Threshold_sensitivity=0.0), "min", SS_POINTS)
    with pytest.raises(bench.BenchError, match="no switching points"):
        bench.check_relative(values, "min", [])


# link to the AMI model

CASES = Path(__file__).parent / "cases"


def test_a_model_without_an_algorithmic_model_fails():
    with pytest.raises(bench.BenchError, match="no \\[Algorithmic Model\\]"):
        bench.resolve_link(CASES / "ibis_link_none.ibs")


def test_a_link_without_a_row_for_this_platform_fails():
    with pytest.raises(bench.BenchError, match="no Executable row for this platform.*windows 64 bits"):
        bench.resolve_link(CASES / "ibis_link_windows.ibs")


def test_a_link_to_a_missing_file_fails(tmp_path):
    view = tmp_path / "ibis_link.ibs"
    shutil.copyfile(CASES / "ibis_link.ibs", view)
    with pytest.raises(bench.BenchError, match="dasher_rx.so, which is not in"):
        bench.resolve_link(view)
    (tmp_path / "dasher_rx.so").write_bytes(b"")
    with pytest.raises(bench.BenchError, match="dasher_rx.ami, which is not in"):
        bench.resolve_link(view)
    (tmp_path / "dasher_rx.ami").write_text("")
    assert bench.resolve_link(view) == (tmp_path / "dasher_rx.so", tmp_path / "dasher_rx.ami")


def test_a_link_resolves_in_the_folder_of_the_file_not_the_working_one(tmp_path, monkeypatch):
    view = tmp_path / "kit" / "ibis_link.ibs"
    view.parent.mkdir()
    shutil.copyfile(CASES / "ibis_link.ibs", view)
    for name in ("dasher_rx.so", "dasher_rx.ami"):
        (tmp_path / name).write_text("")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(bench.BenchError, match="not in"):
        bench.resolve_link(view)


def test_dc_gain_of_a_known_response():
    impulse = np.zeros(1000)
    impulse[0] = 1e12
    decay = np.exp(-np.arange(1000) / 16.0)
    assert bench.dc_gain(impulse, 1e12 * decay / decay.sum()) == pytest.approx(1.0)
    assert bench.dc_gain(impulse, 0.5e12 * decay / decay.sum()) == pytest.approx(0.5)


def test_dc_gain_of_a_garbled_response_fails():
    impulse = np.zeros(100)
    impulse[0] = 1e12
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.dc_gain(impulse, np.full(100, np.nan))
    with pytest.raises(bench.BenchError, match="99 samples for 100"):
        bench.dc_gain(impulse, np.zeros(99))
    with pytest.raises(bench.BenchError, match="no area"):
        bench.dc_gain(np.zeros(100), np.zeros(100))


def test_the_link_of_a_file_without_one_fails_before_a_build(tmp_path):
    with pytest.raises(bench.BenchError, match="no \\[Algorithmic Model\\]"):
        bench.check_link(CASES / "ibis_link_none.ibs", tmp_path)
    assert not (tmp_path / "dasher_rx.so").exists()


def test_the_link_needs_the_ami_file_beside_the_view(tmp_path):
    view = tmp_path / "views" / "dasher_strobe.ibs"
    view.parent.mkdir()
    shutil.copyfile(ibis.VIEW, view)
    with pytest.raises(bench.BenchError, match="dasher_rx.ami, which is not in"):
        bench.check_link(view, tmp_path / "run")


def test_the_committed_link_loads_with_unity_gain(tmp_path):
    gain = bench.check_link(ibis.VIEW, tmp_path)
    print(f"DC gain {gain:.5f}")
    assert gain == pytest.approx(1.0, abs=bench.GAIN_TOLERANCE)
    for name in ("dasher_strobe.ibs", "dasher_rx.ami", "dasher_rx.so"):
        assert (tmp_path / name).is_file()


def test_the_odt_off_model_is_reached_through_the_selector(tmp_path):
    models = bench.load_view(ibis.VIEW, "tt")
    assert set(models) == {"dq", "dq_off", "dqs", "dqs_c"}
    text = ibis.VIEW.read_text()
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(text.replace(f"{ibis.DQ_OFF_MODEL:<12} ODT off\n", ""))
    with pytest.raises(bench.BenchError, match=f"no pin of .* uses {ibis.DQ_OFF_MODEL}"):
        bench.load_view(path, "tt")
