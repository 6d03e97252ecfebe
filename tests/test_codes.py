"""Sampling margins and the code sweep of the lane."""

import numpy as np
import pytest

from dasher import codes, measure

UI = 125e-12


def test_margins_of_an_edge_between_two_crossings():
    setup, hold = codes.edge_margins([1000e-12], [950e-12, 1075e-12], UI)
    assert setup[0] == pytest.approx(50e-12)
    assert hold[0] == pytest.approx(75e-12)


def test_a_run_of_equal_bits_leaves_a_side_open():
    setup, hold = codes.edge_margins([1000e-12], [950e-12, 1300e-12], UI)
    assert setup[0] == pytest.approx(50e-12)
    assert np.isnan(hold[0])


def test_worst_moves_with_data_and_pairs_crossings_again():
    edges = [1000e-12]
    crossings = [950e-12, 1075e-12]
    assert codes.worst(edges, crossings, UI, 10e-12) == pytest.approx(40e-12)
    assert codes.worst(edges, crossings, UI, -10e-12) == pytest.approx(60e-12)
    # moved past the edge, the early crossing becomes the hold side
    assert codes.worst(edges, crossings, UI, 60e-12) == pytest.approx(10e-12)


def test_sweep_centres_both_phases_whatever_their_order():
    # one edge a UI, even edges 32.5 ps early and odd edges 17.5 ps late
    crossings = np.arange(0, 40) * UI
    early = np.arange(2, 38, 2) * UI + 30e-12
    late = np.arange(3, 38, 2) * UI + 80e-12
    for even, odd, even_sign in ((early, late, 1), (late, early, -1)):
        best, table = codes.sweep(even, odd, crossings, UI, 2e-12, 2.5e-12,
                                  range(-20, 21), range(-13, 14), range(-13, 14))
        deskew, trim_even, trim_odd, margin = best
        assert margin == pytest.approx(62.5e-12, abs=1.3e-12)
        # the earlier phase gets the larger trim
        assert (trim_even - trim_odd) * even_sign > 0
        assert len(table) == 41 * 27 * 27


def test_missing_edges_or_crossings_fail():
    with pytest.raises(measure.MeasureError, match="no sampling edges"):
        codes.edge_margins([], [1e-12], UI)
    with pytest.raises(measure.MeasureError, match="no data crossings"):
        codes.edge_margins([1e-12], [], UI)
    with pytest.raises(measure.MeasureError, match="no edge"):
        codes.worst([0.0], [5 * UI], UI, 0.0)


def test_command_fails_on_a_missing_raw_file(tmp_path, capsys):
    status = codes.main([str(tmp_path / "lane.raw"), "--deskew", "50", "--trim-even", "0", "--trim-odd", "12"])
    assert status == 1
    assert "failed" in capsys.readouterr().err
