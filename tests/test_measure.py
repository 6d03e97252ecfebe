"""Known-answer tests of the lane measurements."""

import numpy as np
import pytest

from dasher import measure
from dasher.prbs import prbs7

UI = 125e-12
VDD = 0.7


def nrz(bits, ui=UI, edge=20e-12, jitter=None, points=40):
    """Full-swing NRZ waveform with linear edges centred on the bit boundaries."""
    shifts = np.zeros(len(bits) - 1) if jitter is None else np.asarray(jitter)
    corners_t, corners_v = [0.0], [bits[0] * VDD]
    for k in range(len(bits) - 1):
        if bits[k] != bits[k + 1]:
            centre = (k + 1) * ui + shifts[k]
            corners_t += [centre - edge / 2, centre + edge / 2]
            corners_v += [bits[k] * VDD, bits[k + 1] * VDD]
    corners_t.append(len(bits) * ui)
    corners_v.append(bits[-1] * VDD)
    t = np.linspace(0, len(bits) * ui, len(bits) * points + 1)
    return t, np.interp(t, corners_t, corners_v)


def test_crossings_known_times_and_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 1.75, 2.25])
    assert measure.crossings(t, v, 0.25, direction=1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, direction=-1) == pytest.approx([1.75])


def test_crossings_rejects_garbled_waveforms():
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError, match="shape"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.crossings([0], [0], 0.5)


def test_compare_counts_flips_missing_and_extra_bits():
    sent = [1, 0, 1, 1, 0, 0, 1, 0] * 2
    words = [sent[:8], sent[8:]]
    assert measure.compare(words, sent) == (0, 16)
    flipped = [list(sent[:8]), list(sent[8:])]
    flipped[1][3] ^= 1
    assert measure.compare(flipped, sent) == (1, 16)
    unknown = [list(sent[:8]), list(sent[8:])]
    unknown[0][0] = -1
    assert measure.compare(unknown, sent) == (1, 16)
    assert measure.compare(words[:1], sent) == (8, 8)
    assert measure.compare(words + [sent[:8]], sent) == (8, 16)


def test_compare_holds_fixed_alignment():
    sent = prbs7(32)
    shifted = sent[1:] + [0]
    words = [shifted[k:k + 8] for k in range(0, 32, 8)]
    errors, bits = measure.compare(words, sent)
    assert bits == 32 and errors > 8


def test_compare_rejects_bad_input():
    with pytest.raises(measure.MeasureError, match="nothing was sent"):
        measure.compare([[0] * 8], [])
    with pytest.raises(measure.MeasureError, match="7 bits"):
        measure.compare([[0] * 7], [0] * 8)
    with pytest.raises(measure.MeasureError, match="0 or 1"):
        measure.compare([[0] * 8], [2] * 8)


def test_sample_words_reads_on_falling_edges():
    # clock falls at 1.5, 3.5; bit 0 high before 2, bit 1 low then high
    t = np.linspace(0, 4, 401)
    clock = np.where((t % 2) < 1, VDD, 0.0)
    bit0 = np.where(t < 2, VDD, 0.0)
    bit1 = np.where(t < 2, 0.0, VDD)
    words = measure.sample_words(t, clock, [bit0, bit1], VDD, 0, 4)
    assert words == [[1, 0], [0, 1]]
    middle = np.full_like(t, VDD / 2)
    assert measure.sample_words(t, clock, [middle, bit1], VDD, 0, 4)[0][0] == -1
    assert measure.sample_words(t, clock, [bit0, bit1], VDD, 2, 4) == [[0, 1]]


def test_eye_width_of_clean_and_jittered_data():
    bits = prbs7(127)
    transitions = sum(bits[k] != bits[k + 1] for k in range(126))
    t, v = nrz(bits)
    eye = measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 126.5 * UI, transitions)
    assert eye == pytest.approx(1.0, abs=0.01)

    # two crossings moved by +20 ps and -10 ps close the eye by 30 ps
    shifts = np.zeros(126)
    moved = [k for k in range(126) if bits[k] != bits[k + 1]]
    shifts[moved[3]], shifts[moved[9]] = 20e-12, -10e-12
    t, v = nrz(bits, jitter=shifts)
    eye = measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 126.5 * UI, transitions)
    assert eye == pytest.approx(1 - 30 / 125, abs=0.01)

    # the same shifts in the other order give the same eye
    shifts[moved[3]], shifts[moved[9]] = -10e-12, 20e-12
    t, v = nrz(bits, jitter=shifts)
    eye = measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 126.5 * UI, transitions)
    assert eye == pytest.approx(1 - 30 / 125, abs=0.01)


def test_eye_width_is_closed_by_a_missing_crossing():
    bits = [0, 1, 0, 1, 1, 0, 0, 1]
    t, v = nrz(bits)
    transitions = sum(bits[k] != bits[k + 1] for k in range(7))
    assert measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 7.5 * UI, transitions) > 0.9
    assert measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 7.5 * UI, transitions + 1) == 0.0
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.eye_width(t, v, VDD / 2, UI, 0.5 * UI, 7.5 * UI, 1)


def test_energy_of_a_known_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 1e-3)
    current[t > 5e-9] = 3e-3
    # 0.7 mW for 5 ns and 2.1 mW for 5 ns over 80 bits
    energy = measure.energy_per_bit(t, current, VDD, 0, 10e-9, 80)
    assert energy == pytest.approx((0.7e-3 * 5e-9 + 2.1e-3 * 5e-9) / 80, rel=1e-3)
    # the window alone counts
    energy = measure.energy_per_bit(t, current, VDD, 6e-9, 10e-9, 32)
    assert energy == pytest.approx(2.1e-3 * 4e-9 / 32, rel=1e-3)


def test_energy_rejects_bad_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.energy_per_bit(t, np.ones(11), VDD, 0, 2e-9, 8)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.energy_per_bit(t, np.ones(11), VDD, 0, 1e-9, 0)
