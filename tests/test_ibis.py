"""Known-answer tests of the IBIS generator."""

from types import SimpleNamespace

import numpy as np
import pytest

from dasher import ibis

VDD = 0.7


def sweep(vdd=VDD, leak=1e-9):
    """A pin of 40 ohm to ground and 10 kohm to vdd, as the sweeps see it."""
    pin = ibis.pin_voltages(*ibis.SWEEP)
    ground = pin / 40.0
    pull_up = (pin - vdd) / 10e3
    total = ground + pull_up
    # the bias-off copy's supply, which also feeds a constant leak
    supply = pull_up - leak
    return pin, total, supply


# clamp tables

def test_split_gives_the_leg_to_ground_and_the_pull_up_to_vdd():
    pin, total, supply = sweep()
    gnd_clamp, power_clamp = ibis.split_clamps(pin, total, supply, VDD)
    grid = ibis.table_voltages()
    assert gnd_clamp == pytest.approx(grid / 40.0, abs=1e-9)
    assert power_clamp == pytest.approx(-grid / 10e3, abs=1e-9)


def test_split_tables_sum_to_the_pin_current():
    pin, total, supply = sweep()
    gnd_clamp, power_clamp = ibis.split_clamps(pin, total, supply, VDD)
    grid = ibis.table_voltages()
    inside = (VDD - grid >= grid[0]) & (VDD - grid <= grid[-1])
    summed = gnd_clamp[inside] + np.interp(VDD - grid[inside], grid, power_clamp)
    assert summed == pytest.approx(np.interp(grid[inside], pin, total), abs=1e-9)


def test_split_follows_the_rail_of_the_corner():
    pin, total, supply = sweep(vdd=0.665)
    gnd_clamp, power_clamp = ibis.split_clamps(pin, total, supply, 0.665)
    assert power_clamp == pytest.approx(-ibis.table_voltages() / 10e3, abs=1e-9)


def test_leakage_alone_stays_in_the_ground_clamp():
    pin = ibis.pin_voltages(*ibis.SWEEP)
    ripple = 1e-7 * np.sin(40 * pin)
    total = pin / 40.0 + ripple
    gnd_clamp, power_clamp = ibis.split_clamps(pin, total, ripple - 2e-9, VDD)
    grid = ibis.table_voltages()
    assert np.all(power_clamp == 0)
    assert gnd_clamp == pytest.approx(grid / 40.0 + 1e-7 * np.sin(40 * grid), abs=1e-9)


def test_split_needs_the_whole_range():
    pin, total, supply = sweep()
    keep = pin < 1.0
    with pytest.raises(ibis.IbisError, match="does not cover"):
        ibis.split_clamps(pin[keep], total[keep], supply[keep], VDD)


def test_split_rejects_garbled_sweeps():
    pin, total, supply = sweep()
    with pytest.raises(ibis.IbisError):
        ibis.split_clamps(pin, total[:-1], supply, VDD)
    with pytest.raises(ibis.IbisError):
        ibis.split_clamps(pin[::-1], total, supply, VDD)
    with pytest.raises(ibis.IbisError):
        ibis.split_clamps([], [], [], VDD)


# C_comp and thresholds

def test_capacitance_of_a_known_admittance():
    frequency = 4e9
    current = -1j * 2 * np.pi * frequency * 205e-15
    assert ibis.pin_capacitance(current, frequency) == pytest.approx(205e-15, rel=1e-9)
    assert ibis.pin_capacitance(2 * current, frequency) == pytest.approx(410e-15, rel=1e-9)


def test_capacitance_takes_the_real_part_of_a_complex_frequency():
    current = -1j * 2 * np.pi * 4e9 * 200e-15 + 3e-3
    assert ibis.pin_capacitance(current, complex(4e9, 0)) == pytest.approx(200e-15, rel=1e-9)


def test_a_sign_slip_in_the_admittance_fails():
    with pytest.raises(ibis.IbisError, match="not positive"):
        ibis.pin_capacitance(1j * 2 * np.pi * 4e9 * 200e-15, 4e9)


def test_crossing_of_a_known_receiver():
    x = np.arange(0.05, 0.30, 0.5e-3)
    y = VDD / 2 * (1 + np.tanh((x - 0.1177) / 2e-3))
    assert ibis.crossing(x, y, VDD / 2, "dq") == pytest.approx(0.1177, abs=5e-5)


def test_switching_points_of_a_strobe_pin_in_either_order():
    x = np.arange(0.05, 0.30, 0.5e-3)
    high = VDD / 2 * (1 + np.tanh((x - 0.1533) / 2e-3))
    low = VDD / 2 * (1 - np.tanh((x - 0.0967) / 2e-3))
    print("rx_rise switches at 153.3 mV and rx_fall at 96.7 mV")
    assert ibis.switching(x, [high, low], VDD, "dqs") == pytest.approx((0.0967, 0.1533), abs=5e-5)
    assert ibis.switching(x, [low, high], VDD, "dqs") == pytest.approx((0.0967, 0.1533), abs=5e-5)
    assert ibis.switching(x, [high], VDD, "dq") == pytest.approx((0.1533, 0.1533), abs=5e-5)
    with pytest.raises(ibis.IbisError, match="never crosses"):
        ibis.switching(x, [high, np.zeros_like(x)], VDD, "dqs")


def test_a_receiver_that_never_switches_fails():
    x = np.arange(0.05, 0.30, 0.5e-3)
    with pytest.raises(ibis.IbisError, match="never crosses"):
        ibis.crossing(x, np.zeros_like(x), VDD / 2, "dqs")


# trained Vref and the strobe inputs

def test_trained_vref_of_each_corner():
    assert [ibis.trained_vref(name) for name in ("tt", "ss", "ff")] == pytest.approx([0.1175, 0.125, 0.1075])


def test_an_unknown_corner_has_no_trained_vref():
    with pytest.raises(ibis.IbisError, match="nokit"):
        ibis.trained_vref("nokit")


def test_sweep_deck_holds_vref_at_the_trained_level():
    corner = SimpleNamespace(name="ss", vddq=0.475)
    deck = ibis.sweep_deck("header.sp", "netlist.sp", corner)
    assert "Vref_dc vref 0 0.125000" in deck
    assert "Vmid mid 0 0.118750" in deck


def test_each_strobe_pin_carries_a_true_and_an_inverting_input():
    true = ibis.pin_circuit("t", "dqs", "pad", "other", "vdd", "on")
    complement = ibis.pin_circuit("c", "dqs_c", "pad", "other", "vdd", "on")
    receivers = [line for line in true if line.startswith("Xrx")]
    print(receivers)
    assert receivers == ["Xrx_t_rise pad other out_t_rise vbn_t vbp_t vdd 0 dqs_rx",
                         "Xrx_t_fall other pad out_t_fall vbn_t vbp_t vdd 0 dqs_rx"]
    receivers = [line for line in complement if line.startswith("Xrx")]
    assert receivers == ["Xrx_c_rise other pad out_c_rise vbn_c vbp_c vdd 0 dqs_rx",
                         "Xrx_c_fall pad other out_c_fall vbn_c vbp_c vdd 0 dqs_rx"]
    assert ibis.outputs("t", "dqs") == ["out_t_rise", "out_t_fall"]
    assert [line for line in ibis.pin_circuit("d", "dq", "pad", "vref", "vdd", "on") if line.startswith("Xrx")] == \
        ["Xrx_d pad vref out_d vbn_d vbp_d vdd 0 dq_rx"]
    with pytest.raises(ibis.IbisError, match="unknown"):
        ibis.pin_circuit("x", "clk", "pad", "other", "vdd", "on")


# the file

# lower and upper switching points of dq, dqs and dqs_c at each corner, V
THRESHOLDS = {"tt": ((0.1177, 0.1177), (0.0967, 0.1533), (0.0969, 0.1531)),
              "ss": ((0.1252, 0.1252), (0.08882, 0.14832), (0.08952, 0.14782)),
              "ff": ((0.1077, 0.1077), (0.10182, 0.16072), (0.10172, 0.16062))}
SLOPES = {"tt": 0.9992, "ss": 0.9978, "ff": 0.9915}


def corner_data(name, vdd, temp, vddq, capacitance, scale):
    grid = ibis.table_voltages()
    pins = {}
    for kind, (lower, upper) in zip(ibis.KINDS, THRESHOLDS[name]):
        pins[kind] = ibis.PinData(scale * grid / 40.0, -grid / 10e3, capacitance, [capacitance] * 3,
                                  lower - 0.025, upper + 0.025, upper, lower)
    pins["dq_off"] = ibis.PinData(grid * 0, -grid / 10e3, capacitance - 5e-15, [capacitance - 5e-15] * 3,
                                  *(getattr(pins["dq"], field) for field in ("vinl", "vinh", "threshold",
                                                                            "threshold_low")))
    vref = ibis.trained_vref(name)
    for kind in ("dq", "dq_off"):
        pins[kind].vref_points = tuple((vref + step, THRESHOLDS[name][0][0] + SLOPES[name] * step)
                                       for step in (-0.02, 0.0, 0.02))
        pins[kind].sensitivity = SLOPES[name]
    return ibis.CornerData(name, vdd, temp, vddq, pins)


def three_corners():
    return {"tt": corner_data("tt", 0.7, 25, 0.5, 205e-15, 1.0),
            "ss": corner_data("ss", 0.665, 105, 0.475, 245e-15, 0.8),
            "ff": corner_data("ff", 0.735, 0, 0.525, 166e-15, 1.25)}


def model_spec(text, model):
    """Vinl and Vinh rows of a model's [Model Spec] as {name: [typ, min, max]}."""
    block = text.split(f"[Model] {model}\n", 1)[1].split("[Model Spec]", 1)[1].split("[Temperature Range]", 1)[0]
    rows = {}
    for line in block.splitlines():
        words = line.split()
        if words and words[0] in ("Vinl", "Vinh"):
            rows[words[0]] = [float(word) for word in words[1:4]]
    if set(rows) != {"Vinl", "Vinh"}:
        raise AssertionError(f"[Model Spec] of {model} lacks Vinl or Vinh")
    return rows


def diff_pin_vdiff(text):
    lines = text.split("[Diff Pin]", 1)[1].splitlines()
    return float(lines[1].split()[2])


def test_written_file_parses_with_its_columns(tmp_path):
    from pyibisami.ibis.file import IBISModel
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(ibis.ibis_text(three_corners()))
    view = IBISModel(str(path))
    assert view.ibis_parsing_errors == "Success!"
    model = view.model_dict["models"][ibis.DQ_MODEL]
    assert model.vrange == pytest.approx([0.7, 0.665, 0.735])
    assert model.trange == pytest.approx([25, 105, 0])
    curve = model.iv_data.curves["gnd_clamp"]
    grid = ibis.table_voltages()
    assert curve.current("typ") == pytest.approx(grid / 40.0, rel=1e-5, abs=1e-12)
    assert curve.current("min") == pytest.approx(0.8 * grid / 40.0, rel=1e-5, abs=1e-12)
    assert curve.current("max") == pytest.approx(1.25 * grid / 40.0, rel=1e-5, abs=1e-12)


def test_c_comp_columns_hold_the_smallest_and_largest(tmp_path):
    from pyibisami.ibis.file import IBISModel
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(ibis.ibis_text(three_corners()))
    model = IBISModel(str(path)).model_dict["models"][ibis.DQS_MODEL]
    assert model.ccomp == pytest.approx([205e-15, 166e-15, 245e-15])


def test_each_column_carries_its_own_thresholds():
    text = ibis.ibis_text(three_corners())
    for kind, model in zip(ibis.KINDS, (ibis.DQ_MODEL, ibis.DQS_MODEL, ibis.DQS_C_MODEL)):
        rows = model_spec(text, model)
        levels = [THRESHOLDS[name][ibis.KINDS.index(kind)] for name in ibis.COLUMNS]
        assert rows["Vinl"] == pytest.approx([lower - 0.025 for lower, _ in levels], abs=1e-4)
        assert rows["Vinh"] == pytest.approx([upper + 0.025 for _, upper in levels], abs=1e-4)


def test_vdiff_is_the_largest_strobe_switching_point_plus_the_allowance():
    # the largest switching point is 29.9 mV below zero at ss, with DQS_t swept
    text = ibis.ibis_text(three_corners())
    assert diff_pin_vdiff(text) == pytest.approx(0.0299 + 0.025, abs=1e-4)
    words = " ".join(text.split())
    print(words[words.index("DQS: each"):words.index("C_comp: pair")])
    assert "rises above +28.3 +29.6 +29.5 mV (typ, min, max) with DQS_c at vddq/4 and +28.1 +29.2 +29.5 mV" in words
    assert "falls below -28.3 -29.9 -29.4 mV and -28.1 -29.1 -29.4 mV" in words
    data = three_corners()
    data["ff"].pins["dqs_c"].threshold_low = 0.25 * 0.525 - 0.040
    assert diff_pin_vdiff(ibis.ibis_text(data)) == pytest.approx(0.065, abs=1e-4)


def test_file_lines_fit_80_columns():
    text = ibis.ibis_text(three_corners())
    assert max(len(line) for line in text.splitlines()) <= 80
    assert text.startswith("| Generated by python3 -m dasher.ibis")


def test_a_missing_corner_fails():
    data = three_corners()
    del data["ss"]
    with pytest.raises(ibis.IbisError, match="ss"):
        ibis.ibis_text(data)


def test_the_committed_view_parses():
    from pyibisami.ibis.file import IBISModel
    print(f"parsing {ibis.VIEW}")
    view = IBISModel(str(ibis.VIEW))
    assert view.ibis_parsing_errors == "Success!"
    assert set(view.model_dict["models"]) == {ibis.DQ_MODEL, ibis.DQ_OFF_MODEL, ibis.DQS_MODEL, ibis.DQS_C_MODEL}
    assert ibis.VIEW.read_text().startswith(f"| Generated by {ibis.COMMAND}")


def test_the_committed_dq_thresholds_sit_around_the_trained_vref():
    # the receiver's own offset is a fraction of a millivolt, so each centre lies within 3 mV of Vref
    rows = model_spec(ibis.VIEW.read_text(), ibis.DQ_MODEL)
    for column, name in enumerate(ibis.COLUMNS):
        centre = (rows["Vinl"][column] + rows["Vinh"][column]) / 2
        print(f"{name}: DQ threshold {centre * 1e3:.1f} mV, trained Vref {ibis.trained_vref(name) * 1e3:.1f} mV")
        assert centre == pytest.approx(ibis.trained_vref(name), abs=3e-3)
        assert rows["Vinh"][column] - rows["Vinl"][column] == pytest.approx(0.05, abs=2e-4)


def test_the_committed_strobe_thresholds_sit_either_side_of_the_mid_level():
    text = ibis.VIEW.read_text()
    for model in (ibis.DQS_MODEL, ibis.DQS_C_MODEL):
        rows = model_spec(text, model)
        for column, vddq in enumerate((0.5, 0.475, 0.525)):
            below = vddq / 4 - (rows["Vinl"][column] + 0.025)
            above = rows["Vinh"][column] - 0.025 - vddq / 4
            print(f"{model} {ibis.COLUMNS[column]}: switches {-below * 1e3:+.1f} and {above * 1e3:+.1f} mV "
                  "from vddq/4")
            assert 0.020 < below < 0.040
            assert 0.020 < above < 0.040
    assert 0.045 < diff_pin_vdiff(text) < 0.065


# threshold against Vref

def test_sensitivity_of_a_known_line_in_either_order():
    points = [(0.0975, 0.0977 + 0.9992 * -0.020), (0.1175, 0.0977), (0.1375, 0.0977 + 0.9992 * 0.020)]
    assert ibis.sensitivity(points) == pytest.approx(0.9992, abs=1e-9)
    assert ibis.sensitivity(points[::-1]) == pytest.approx(0.9992, abs=1e-9)
    assert ibis.sensitivity([(0.10, 0.20), (0.12, 0.24)]) == pytest.approx(2.0, abs=1e-9)
    assert ibis.sensitivity([(0.10, 0.12), (0.12, 0.10)]) == pytest.approx(-1.0, abs=1e-9)


def test_sensitivity_of_garbled_points_fails():
    with pytest.raises(ibis.IbisError, match="two or more"):
        ibis.sensitivity([(0.1175, 0.1177)])
    with pytest.raises(ibis.IbisError, match="two or more"):
        ibis.sensitivity([])
    with pytest.raises(ibis.IbisError, match="not finite"):
        ibis.sensitivity([(0.0975, 0.0977), (0.1175, float("nan"))])
    with pytest.raises(ibis.IbisError, match="garbled"):
        ibis.sensitivity([(0.0975, "low"), (0.1175, 0.1177)])
    with pytest.raises(ibis.IbisError, match="within 1 mV"):
        ibis.sensitivity([(0.1175, 0.1170), (0.1175, 0.1180)])


def test_switching_against_each_vref_of_the_deck():
    level = np.arange(0.05, 0.30, 0.5e-3)
    switches = {"dq_low": 0.0978, "dq": 0.1177, "dq_high": 0.1376}
    vectors = {"v(thr)": level}
    vectors.update({f"v(out_{name})": 0.35 * (1 + np.tanh((level - point) / 2e-3))
                    for name, point in switches.items()})
    points = ibis.vref_switching(vectors, 0.7, "tt")
    assert [vref for vref, _ in points] == pytest.approx([0.0975, 0.1175, 0.1375])
    assert [point for _, point in points] == pytest.approx([0.0978, 0.1177, 0.1376], abs=5e-5)
    del vectors["v(out_dq_high)"]
    with pytest.raises(ibis.IbisError, match="out_dq_high"):
        ibis.vref_switching(vectors, 0.7, "tt")


def test_threshold_deck_moves_vref_either_side_of_the_trained_level():
    deck = ibis.threshold_deck("header.sp", "netlist.sp", SimpleNamespace(name="ff", vddq=0.525))
    assert "Vref_dq_low vref_dq_low 0 0.087500" in deck
    assert "Vref_dq vref_dq 0 0.107500" in deck
    assert "Vref_dq_high vref_dq_high 0 0.127500" in deck
    assert "Xrx_dq_high thr vref_dq_high out_dq_high vbn_dq_high vbp_dq_high vdd 0 dq_rx" in deck
    assert "Vmid mid 0 0.131250" in deck


def test_tslew_ac_is_the_window_over_the_slowest_characterised_edge():
    # 200 mV in 200 ps is the slowest dq_rx edge, so the 50 mV window takes 50 ps
    assert ibis.TSLEW_AC == pytest.approx(50e-12)


# relative thresholds and the AMI link in the file

def dq_block(text):
    return text.split(f"[Model] {ibis.DQ_MODEL}\n", 1)[1].split("[Model]", 1)[0]


def test_dq_carries_thresholds_relative_to_the_external_reference():
    block = dq_block(ibis.ibis_text(three_corners()))
    print(block[block.index("[Receiver Thresholds]"):block.index("[GND Clamp]")])
    for line in ("[Receiver Thresholds]", "Vth = 0.1177", "Vinh_ac = +0.0250", "Vinh_dc = +0.0250",
                 "Vinl_ac = -0.0250", "Vinl_dc = -0.0250", "Tslew_ac = 50ps", "Threshold_sensitivity = 0.9992",
                 "Reference_supply Ext_ref", "[External Reference] 0.1175 0.1250 0.1075"):
        assert f"\n{line}\n" in block
    assert "Vinl = 0.0927\nVinh = 0.1427\n" in block


def test_dq_names_the_ami_model_and_the_strobe_does_not(tmp_path):
    from pyibisami.ibis.file import IBISModel
    text = ibis.ibis_text(three_corners())
    assert text.splitlines()[3] == "[IBIS Ver] 7.0"
    assert "[Algorithmic Model]\nExecutable Linux_gcc_64 dasher_rx.so dasher_rx.ami\n[End Algorithmic Model]\n" \
        in dq_block(text)
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(text)
    view = IBISModel(str(path))
    assert view.ibis_parsing_errors == "Success!"
    models = view.model_dict["models"]
    assert (models[ibis.DQ_MODEL].dll_file, models[ibis.DQ_MODEL].ami_file) == ("dasher_rx.so", "dasher_rx.ami")
    assert models[ibis.DQ_MODEL].spec_warnings == []
    assert not models[ibis.DQS_MODEL].is_ami and not models[ibis.DQS_C_MODEL].is_ami


def test_a_file_without_a_measured_sensitivity_fails():
    data = three_corners()
    data["tt"].pins["dq"].sensitivity = float("nan")
    with pytest.raises(ibis.IbisError, match="Threshold_sensitivity"):
        ibis.ibis_text(data)


def test_the_committed_view_names_the_ami_model_and_a_relative_vth():
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(str(ibis.VIEW)).model_dict["models"][ibis.DQ_MODEL]
    assert (model.dll_file, model.ami_file) == ("dasher_rx.so", "dasher_rx.ami")
    assert (ibis.VIEW.parent / "dasher_rx.ami").is_file()
    block = dq_block(ibis.VIEW.read_text())
    vth = float(block.split("\nVth = ", 1)[1].split()[0])
    slope = float(block.split("\nThreshold_sensitivity = ", 1)[1].split()[0])
    print(f"Vth {vth * 1e3:.2f} mV at the trained tt Vref of {ibis.trained_vref('tt') * 1e3:.1f} mV, "
          f"dVth/dVref {slope:.4f}")
    assert vth == pytest.approx(ibis.trained_vref("tt"), abs=1e-3)
    assert 0.95 < slope < 1.05


# ODT selector

def test_sweep_deck_holds_a_dq_copy_with_the_termination_off():
    deck = ibis.sweep_deck("header.sp", "netlist.sp", SimpleNamespace(name="tt", vddq=0.5))
    assert "Xterm_dq_off_on pad_dq_off_on 0 0 term" in deck
    assert "Xterm_dq_off_ac1 pad_dq_off_ac1 0 0 term" in deck
    assert "Xterm_dq_on pad_dq_on odt_en 0 term" in deck


def test_dq_pins_select_odt_on_by_default_or_off(tmp_path):
    from pyibisami.ibis.file import IBISModel
    data = three_corners()
    text = ibis.ibis_text(data)
    assert "\n1    DQ0      DQ\n" in text
    path = tmp_path / "dasher_strobe.ibs"
    path.write_text(text)
    view = IBISModel(str(path))
    rows = view.model_dict["model_selectors"][ibis.DQ_SELECTOR]
    assert [model for model, _ in rows] == [ibis.DQ_MODEL, ibis.DQ_OFF_MODEL]
    models = view.model_dict["models"]
    assert models[ibis.DQ_OFF_MODEL].ccomp == pytest.approx([200e-15, 161e-15, 240e-15])
    assert models[ibis.DQ_OFF_MODEL].iv_data.curves["gnd_clamp"].current("typ") == pytest.approx(0.0, abs=1e-12)
    assert models[ibis.DQ_MODEL].iv_data.curves["gnd_clamp"].current("typ") == \
        pytest.approx(ibis.table_voltages() / 40.0, rel=1e-5, abs=1e-12)
    off = text.split(f"[Model] {ibis.DQ_OFF_MODEL}\n", 1)[1].split("[GND Clamp]", 1)[0]
    assert "Threshold_sensitivity = 0.9992" in off
    assert "Executable Linux_gcc_64 dasher_rx.so dasher_rx.ami" in off
    assert model_spec(text, ibis.DQ_OFF_MODEL) == model_spec(text, ibis.DQ_MODEL)
