"""Vref kick per data edge, from a lane run's waveforms.

Run by hand on a lane raw file: python3 -m dasher.vref_kick RAW --corner ff --code 45.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import corners, lane, measure, raw, stimulus

SOURCE_OHMS = 2e3        # bench Vref source behind its code
STEP = 2e-12             # regression grid, s
LAGS = (-40e-12, 200e-12)
EARLY = 20e-12           # the fast part of a kick is read this long after the pad's crossing
BANDS = ((0, 250e6), (250e6, 1e9), (1e9, 3e9), (3e9, 50e9))
PADS = {"dq": 1, "agg1": dict(lane.VREF_GROUPS)["agg1"], "agg2": dict(lane.VREF_GROUPS)["agg2"]}


def log(text):
    print(f"vref_kick: {text}", flush=True)


def pad_transitions(t, pad, name="pad"):
    """(rising, falling) crossing times of a pad at the middle of its swing."""
    t, pad = measure._waveform(t, pad, name)
    low, high = np.percentile(pad, 1), np.percentile(pad, 99)
    if high - low <= 0:
        raise measure.MeasureError(f"{name}: the pad does not switch")
    middle = (low + high) / 2
    rising = measure.crossings(t, pad, middle, direction=1, name=name)
    falling = measure.crossings(t, pad, middle, direction=-1, name=name)
    return rising, falling


def step_responses(t, vref, vset, transitions, windows, step=STEP, lags=LAGS):
    """Step of Vref after each kind of pad transition, and Vref's time constant.

    transitions holds {name: times}. Vref's slope on a uniform grid is fitted
    over the windows as the sum of one kernel a kind of transition, each
    spanning lags, and a decay towards vset. Returns (lag times, {name: step
    in V at each lag}, time constant in s).
    """
    t, vref = measure._waveform(t, vref, "vref")
    if not windows:
        raise measure.MeasureError("vref kick: no windows")
    if not transitions:
        raise measure.MeasureError("vref kick: no transitions")
    for start, end in windows:
        if not end > start or start < t[0] or end > t[-1]:
            raise measure.MeasureError(f"vref kick: window {start:g} to {end:g} s is empty or outside the waveform")
    grid = np.arange(min(start for start, _ in windows), max(end for _, end in windows), step)
    level = np.interp(grid, t, vref)
    offsets = np.arange(int(np.floor(lags[0] / step)), int(np.ceil(lags[1] / step)) + 1)

    # one lagged impulse train a kind of transition
    columns = []
    for name, times in transitions.items():
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise measure.MeasureError(f"vref kick: {name} times must be finite numbers")
        index = np.round((times - grid[0]) / step).astype(int)
        index = index[(index >= 0) & (index < grid.size)]
        if index.size == 0:
            raise measure.MeasureError(f"vref kick: no {name} transition inside the windows")
        train = np.bincount(index, minlength=grid.size).astype(float)
        for offset in offsets:
            shifted = np.zeros(grid.size)
            if offset >= 0:
                shifted[offset:] = train[:grid.size - offset]
            else:
                shifted[:offset] = train[-offset:]
            columns.append(shifted)
    columns += [level - vset, np.ones(grid.size)]

    # fit the slope inside the windows, clear of their edges
    inside = np.zeros(grid.size, dtype=bool)
    for start, end in windows:
        inside |= (grid >= start - lags[0]) & (grid < end - lags[1])
    slope = np.gradient(level, step) * step
    design = np.column_stack(columns)[inside]
    coefficients = np.linalg.lstsq(design, slope[inside], rcond=None)[0]
    decay = coefficients[-2]
    if not decay < 0:
        raise measure.MeasureError("vref kick: Vref does not relax towards its source")
    steps = {name: np.cumsum(coefficients[k * offsets.size:(k + 1) * offsets.size])
             for k, name in enumerate(transitions)}
    return offsets * step, steps, -step / decay


def kick_at(lags, steps, when):
    """Step in V at a lag, from the lag grid of step_responses."""
    return float(np.interp(when, lags, steps))


def band_shares(t, v, start, end, bands, step=1e-12):
    """Share of the variance of v between start and end in each (low, high) band in Hz."""
    t, v = measure._waveform(t, v, "vref")
    if not end > start or start < t[0] or end > t[-1]:
        raise measure.MeasureError(f"vref spectrum: window {start:g} to {end:g} s is empty or outside the waveform")
    grid = np.arange(start, end, step)
    values = np.interp(grid, t, v)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    frequency = np.fft.rfftfreq(grid.size, step)
    if power.sum() <= 0:
        raise measure.MeasureError("vref spectrum: the window holds no ripple")
    return [float(power[(frequency >= low) & (frequency < high)].sum() / power.sum()) for low, high in bands]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("--corner", required=True, help="corner of the run, for its supply")
    parser.add_argument("--code", type=int, required=True, help="Vref code of the run")
    parser.add_argument("--lead", type=int, default=1, help="gate lead of the run, in steps")
    args = parser.parse_args(argv)

    try:
        vdd = corners.load()[args.corner]["vdd"]
        vectors = raw.read(Path(args.raw))
        t, vref, pad = vectors["time"], vectors["v(vref)"], vectors["v(pad_dq)"]
        reads = stimulus.plan()
        edges = lane.read_edges(vectors, reads, args.lead, vdd)
        gates = [(start, end) for start, end, _, _ in edges]
        vset = lane.vref_volts({"vref": args.code})

        # kicks of each pad's transitions
        transitions = {}
        for name in PADS:
            rising, falling = pad_transitions(t, vectors[f"v(pad_{name})"], name)
            transitions[f"{name} rise"], transitions[f"{name} fall"] = rising, falling
        lags, steps, tau = step_responses(t, vref, vset, transitions, gates)
        capacitance = tau / SOURCE_OHMS
        log(f"{args.raw}: Vref time constant {tau * 1e9:.2f} ns, so {capacitance * 1e12:.2f} pF behind 2 kohm")
        for name, step in steps.items():
            receivers = PADS[name.split()[0]]
            whole = kick_at(lags, step, lags[-1])
            log(f"{name}: {kick_at(lags, step, EARLY) * 1e3:+.3f} mV at {EARLY * 1e12:.0f} ps, "
                f"{whole * 1e3:+.3f} mV at {lags[-1] * 1e12:.0f} ps, {receivers} receiver(s), "
                f"{whole * capacitance / receivers * 1e15:+.3f} fC a receiver")

        # spectrum over the first read, and Vref where each read starts
        shares = band_shares(t, vref, *gates[0], BANDS)
        log("ripple power over read 1: " + ", ".join(
            f"{share * 100:.0f} % at {low / 1e9:g} to {high / 1e9:g} GHz" for share, (low, high) in zip(shares, BANDS)))
        log(f"vref {(vref[0] - vset) * 1e3:+.2f} mV from its source at {t[0] * 1e15:.0f} fs, "
            + ", ".join(f"{(np.interp(read.first_edge, t, vref) - vset) * 1e3:+.2f} mV at the first strobe edge "
                        f"of read {number}" for number, read in enumerate(reads, 1)))

        # pad eye at Vref, at its mean and at the best threshold
        _, _, sent = stimulus.dq_changes(reads, "dq")
        mean, ripple = lane.vref_ripple(t, vref, gates)
        at_vref = lane.stage_eye(t, pad - vref, 0.0, gates, sent, "pad against vref")
        at_mean = lane.stage_eye(t, pad, mean, gates, sent, "pad at the mean vref")
        threshold, best = lane.best_threshold(t, pad, gates, sent)
    except (KeyError, OSError, raw.RawError, measure.MeasureError) as error:
        log(f"failed: {error}")
        return 1
    log(f"vref {mean * 1e3:.2f} mV with {ripple * 1e3:.2f} mV of ripple, set to {vset * 1e3:.2f} mV")
    log(f"pad eye {at_vref:.4f} UI at vref, {at_mean:.4f} UI at its mean, {best:.4f} UI at the best "
        f"threshold {threshold * 1e3:.1f} mV")
    log(f"the ripple closes {at_mean - at_vref:.4f} UI and the offset from the best threshold {best - at_mean:.4f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
