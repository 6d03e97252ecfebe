"""Known-answer tests of the IBIS generator."""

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


def test_a_receiver_that_never_switches_fails():
    x = np.arange(0.05, 0.30, 0.5e-3)
    with pytest.raises(ibis.IbisError, match="never crosses"):
        ibis.crossing(x, np.zeros_like(x), VDD / 2, "dqs")


# the file

def corner_data(name, vdd, temp, vddq, capacitance, scale):
    grid = ibis.table_voltages()
    pins = {kind: ibis.PinData(scale * grid / 40.0, -grid / 10e3, capacitance, [capacitance] * 3,
                               0.09, 0.14, 0.115) for kind in ("dq", "dqs")}
    return ibis.CornerData(name, vdd, temp, vddq, pins)


def three_corners():
    return {"tt": corner_data("tt", 0.7, 25, 0.5, 205e-15, 1.0),
            "ss": corner_data("ss", 0.665, 105, 0.475, 245e-15, 0.8),
            "ff": corner_data("ff", 0.735, 0, 0.525, 166e-15, 1.25)}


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
    assert set(view.model_dict["models"]) == {ibis.DQ_MODEL, ibis.DQS_MODEL}
    assert ibis.VIEW.read_text().startswith(f"| Generated by {ibis.COMMAND}")
