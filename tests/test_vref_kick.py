"""Vref kick per pad transition from synthetic waveforms with known kicks."""

import numpy as np
import pytest

from dasher import measure, vref_kick

UI = 125e-12
DT = 1e-12
VSET = 0.115
TAU = 2e-9
FAST = 0.6          # share of a kick at the edge, the rest settles with TAIL
TAIL = 50e-12


def transitions(seed, count, phase):
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, count)
    changes = np.nonzero(np.diff(bits))[0] + 1
    times = 1e-9 + changes * UI + phase
    rising = bits[changes] == 1
    return times[rising], times[~rising]


def vref_wave(kicks, stop=12e-9, start=4e-3):
    """Vref behind TAU, with each kind of transition stepping it by its kick.

    Vref starts start volts off its source, as the lane's does after its start.
    """
    t = np.arange(0, stop, DT)
    drive = np.zeros_like(t)
    for times, kick in kicks:
        for time in times:
            index = int(round(time / DT))
            drive[index] += kick * FAST
            tail = np.arange(index, t.size)
            drive[tail] += kick * (1 - FAST) * DT / TAIL * np.exp(-(t[tail] - t[index]) / TAIL)
    vref = np.empty_like(t)
    level = VSET + start
    for k in range(t.size):
        level += drive[k] + (VSET - level) * DT / TAU
        vref[k] = level
    return t, vref


def fit(kick_a, kick_b):
    a_rise, a_fall = transitions(1, 80, 20e-12)
    b_rise, b_fall = transitions(2, 80, 80e-12)
    t, vref = vref_wave([(a_rise, kick_a), (a_fall, -kick_a), (b_rise, kick_b), (b_fall, -kick_b)])
    named = {"a rise": a_rise, "a fall": a_fall, "b rise": b_rise, "b fall": b_fall}
    return vref_kick.step_responses(t, vref, VSET, named, [(1e-9, 11.5e-9)])


@pytest.mark.parametrize("kicks", [(1.2e-3, 0.4e-3), (0.4e-3, 1.2e-3), (-0.5e-3, 0.9e-3)])
def test_kicks_and_time_constant_of_known_steps(kicks):
    lags, steps, tau = fit(*kicks)
    print(f"kicks {kicks[0] * 1e3:+.2f} and {kicks[1] * 1e3:+.2f} mV: fitted tau {tau * 1e9:.3f} ns, "
          + ", ".join(f"{name} {vref_kick.kick_at(lags, step, lags[-1]) * 1e3:+.3f} mV" for name, step in steps.items()))
    # the kernels take up a little of the decay over their own span
    assert tau == pytest.approx(TAU, rel=0.06)
    for line, kick in zip("ab", kicks):
        for edge, sign in (("rise", 1), ("fall", -1)):
            step = steps[f"{line} {edge}"]
            assert vref_kick.kick_at(lags, step, lags[-1]) == pytest.approx(sign * kick, rel=0.05)
            early = FAST + (1 - FAST) * (1 - np.exp(-vref_kick.EARLY / TAIL))
            assert vref_kick.kick_at(lags, step, vref_kick.EARLY) == pytest.approx(sign * kick * early, rel=0.05)
            assert abs(vref_kick.kick_at(lags, step, -20e-12)) < 0.05 * abs(kick)


def test_pad_transitions_at_mid_swing():
    print("pad transitions: a 0 to 0.2 V square wave crosses at 0.1 V")
    t = np.arange(0, 2e-9, 1e-12)
    pad = np.where((t % 500e-12) < 250e-12, 0.0, 0.2)
    rising, falling = vref_kick.pad_transitions(t, pad)
    assert rising[0] == pytest.approx(249.5e-12, abs=1e-15)
    assert falling[0] == pytest.approx(499.5e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        vref_kick.pad_transitions(t, np.zeros_like(t))


def test_step_responses_reject_garbled_input():
    print("vref kick: garbled waveforms, windows and transitions must fail")
    rising, falling = transitions(1, 40, 20e-12)
    t, vref = vref_wave([(rising, 1e-3), (falling, -1e-3)], stop=8e-9)
    named = {"rise": rising, "fall": falling}
    broken = vref.copy()
    broken[100] = np.nan
    cases = [(t, broken, named, [(1e-9, 6e-9)]), (t, vref, named, []), (t, vref, named, [(1e-9, 9e-9)]),
             (t, vref, {}, [(1e-9, 6e-9)]), (t, vref, {"rise": rising + 20e-9}, [(1e-9, 6e-9)]),
             (t, vref, {"rise": np.array([2e-9, np.nan])}, [(1e-9, 6e-9)])]
    for times, values, kinds, windows in cases:
        with pytest.raises(measure.MeasureError):
            vref_kick.step_responses(times, values, VSET, kinds, windows)


def test_vref_that_runs_away_fails():
    print("vref kick: a Vref that drifts away from its source fails")
    t = np.arange(0, 8e-9, DT)
    rising, falling = transitions(1, 40, 20e-12)
    vref = VSET + 1e-3 * np.exp(t / 4e-9)
    with pytest.raises(measure.MeasureError, match="relax"):
        vref_kick.step_responses(t, vref, VSET, {"rise": rising, "fall": falling}, [(1e-9, 6e-9)])


def test_band_shares_of_two_tones():
    print("vref spectrum: 1 mV at 2 GHz and 2 mV at 100 MHz give a fifth and four fifths")
    t = np.arange(0, 20.5e-9, 1e-12)
    v = 0.12 + 1e-3 * np.sin(2 * np.pi * 2e9 * t) + 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    shares = vref_kick.band_shares(t, v, 0, 20e-9, vref_kick.BANDS)
    assert shares == pytest.approx([0.8, 0.0, 0.2, 0.0], abs=0.01)
    with pytest.raises(measure.MeasureError):
        vref_kick.band_shares(t, np.full_like(t, 0.12), 0, 20e-9, vref_kick.BANDS)
    with pytest.raises(measure.MeasureError):
        vref_kick.band_shares(t, v, 5e-9, 30e-9, vref_kick.BANDS)
