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


def alternating(bits, ui, edge=10e-12):
    """Time and a +-1 waveform of bits, one UI each, with linear edges."""
    times, values = [0.0], [1.0 if bits[0] else -1.0]
    for k in range(1, len(bits)):
        level = 1.0 if bits[k] else -1.0
        if level != values[-1]:
            times += [k * ui - edge / 2, k * ui + edge / 2]
            values += [values[-1], level]
    times.append(len(bits) * ui)
    values.append(values[-1])
    return np.array(times), np.array(values)


def test_sweep_centres_both_phases_whatever_their_order():
    bits = [1, 0] * 20
    t, data = alternating(bits, UI)
    centres = (np.arange(40) + 0.5) * UI
    early, late = -32.5e-12, 17.5e-12
    for even_offset, odd_offset, even_sign in ((early, late, 1), (late, early, -1)):
        reads = [(centres[0::2] + even_offset, centres[1::2] + odd_offset, bits)]
        best, table = codes.sweep(t, data, reads, UI, 2e-12, 2.5e-12,
                                  range(-20, 21), range(-13, 14), range(-13, 14))
        deskew, trim_even, trim_odd, margin, errors = best
        assert errors == 0
        assert margin == pytest.approx(62.5e-12, abs=1.3e-12)
        # the earlier phase gets the larger trim
        assert (trim_even - trim_odd) * even_sign > 0
        assert len(table) == 41 * 27 * 27


def test_sampled_errors_count_a_swapped_phase():
    bits = [1, 1, 0, 1, 0, 0, 1, 0]
    t, data = alternating(bits, UI)
    centres = (np.arange(8) + 0.5) * UI
    right = [(centres[0::2], centres[1::2], bits)]
    swapped = [(centres[1::2], centres[0::2], bits)]
    assert codes.sampled_errors(t, data, right, 0, 0.0) + codes.sampled_errors(t, data, right, 1, 0.0) == 0
    wrong = codes.sampled_errors(t, data, swapped, 0, 0.0) + codes.sampled_errors(t, data, swapped, 1, 0.0)
    assert wrong == sum(bits[k] != bits[k ^ 1] for k in range(8))


def test_missing_edges_or_crossings_fail():
    with pytest.raises(measure.MeasureError, match="no sampling edges"):
        codes.edge_margins([], [1e-12], UI)
    with pytest.raises(measure.MeasureError, match="no data crossings"):
        codes.edge_margins([1e-12], [], UI)
    with pytest.raises(measure.MeasureError, match="no edge"):
        codes.worst([0.0], [5 * UI], UI, 0.0)


def test_command_fails_on_a_missing_raw_file(tmp_path, capsys):
    status = codes.main([str(tmp_path / "lane.raw"), "--deskew", "50", "--strobe", "40", "--trim-even", "0",
                         "--trim-odd", "12"])
    assert status == 1
    assert "failed" in capsys.readouterr().err


def test_a_move_below_deskew_0_goes_to_the_strobe_code():
    assert codes.split_move(10, 40, 5) == (15, 40)
    assert codes.split_move(10, 40, -10) == (0, 40)
    assert codes.split_move(10, 40, -25) == (0, 55)
    assert codes.split_move(0, 120, -7) == (0, 127)
    assert codes.split_move(0, 120, -8) is None
    assert codes.split_move(120, 40, 8) is None
