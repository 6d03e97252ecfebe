"""The lane's figures from synthetic waveforms with known answers."""

import numpy as np
import pytest

from dasher import lane, measure, stimulus

VDD = 0.7
UI = stimulus.UI
LEAD = 1
INSERTION = 600e-12   # DRAM to sampler input, made up for the test


def synthetic(flip=None, drop_word=False, current=5e-3):
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    stop = stimulus.gate_window(reads[-1], LEAD)[1] + 0.5e-9
    t = np.arange(0, stop, 1e-12)
    data = np.zeros_like(t)
    even = np.zeros_like(t)
    odd = np.zeros_like(t)
    word_clk = np.zeros_like(t)
    words = [np.zeros_like(t) for _ in range(8)]
    for read, own in zip(reads, sent):
        start = read.first_edge + INSERTION
        for index, bit in enumerate(own):
            window = (t >= start + index * UI) & (t < start + (index + 1) * UI)
            data[window] = VDD if bit else -VDD
        for cycle in range(read.bursts * 8):
            centre = start + (2 * cycle + 0.5) * UI
            even[(t >= centre) & (t < centre + UI)] = VDD
            odd[(t >= centre + UI) & (t < centre + 2 * UI)] = VDD
        for word in range(read.bits // 8):
            if drop_word and word == 3:
                continue
            load = start + (8 * word + 7.9) * UI
            pulse = (t >= load) & (t < load + 250e-12)
            word_clk[pulse] = VDD
            bits = list(own[8 * word:8 * word + 8])
            if flip == (read.first_bit + 8 * word + 2):
                bits[2] ^= 1
            for k in range(8):
                words[k][t >= load] = VDD * bits[k]
    vectors = {"time": t, "v(xlane.d)": data / 2, "v(xlane.db)": -data / 2,
               "v(clk_even)": even, "v(clk_odd)": odd, "v(word_clk)": word_clk,
               "i(vsupply)": np.full_like(t, -current)}
    for k in range(8):
        vectors[f"v(word{k})"] = words[k]
    return vectors, reads, sent


def test_clean_lane():
    vectors, reads, sent = synthetic()
    errors, bits, eye, energy = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert (errors, bits) == (0, 144)
    assert eye == pytest.approx(1.0, abs=0.01)
    # 0.7 V times 5 mA for 96 bits of 125 ps
    assert energy == pytest.approx(0.7 * 5e-3 * 125e-12 * 1e12, rel=1e-3)


def test_lane_counts_a_flipped_and_a_missing_word():
    vectors, reads, sent = synthetic(flip=130)
    assert lane.evaluate(vectors, reads, sent, LEAD, VDD)[:2] == (1, 144)
    vectors, reads, sent = synthetic(drop_word=True)
    errors, bits, _, _ = lane.evaluate(vectors, reads, sent, LEAD, VDD)
    assert bits == 136 and errors >= 8


def test_lane_energy_scales_with_current():
    vectors, reads, sent = synthetic(current=10e-3)
    assert lane.evaluate(vectors, reads, sent, LEAD, VDD)[3] == pytest.approx(0.875, rel=1e-3)


def test_lane_rejects_missing_vectors():
    vectors, reads, sent = synthetic()
    del vectors["v(word_clk)"]
    with pytest.raises(measure.MeasureError, match="word_clk"):
        lane.evaluate(vectors, reads, sent, LEAD, VDD)
