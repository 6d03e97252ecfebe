"""Lane measurements: word sampling, bit comparison, eye width and energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and value vectors differ in shape")
    if t.size < 2:
        raise MeasureError(f"{name}: waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return t, v


def crossings(t, v, level, direction=0, name="signal"):
    """Times at which v crosses level, by linear interpolation.

    direction +1 keeps rising crossings, -1 falling ones, 0 both.
    """
    t, v = _waveform(t, v, name)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def level_at(t, v, when, low, high, name="signal"):
    """Logic levels of v at the times in when: 1, 0, or -1 between low and high."""
    t, v = _waveform(t, v, name)
    when = np.asarray(when, dtype=float)
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError(f"{name}: a sampling time lies outside the waveform")
    value = np.interp(when, t, v)
    return np.where(value >= high, 1, np.where(value <= low, 0, -1))


def sample_words(t, clock, bits, vdd, start, stop, name="word"):
    """Words taken on the falling edges of clock between start and stop.

    bits is a list of waveforms, bit 0 first. A bit between 10 % and 90 % of
    vdd at its sampling time reads as -1, which compares as an error.
    """
    if not bits:
        raise MeasureError(f"{name}: no bit waveforms")
    edges = crossings(t, clock, vdd / 2, direction=-1, name=f"{name}_clk")
    edges = edges[(edges >= start) & (edges < stop)]
    columns = [level_at(t, bit, edges, 0.1 * vdd, 0.9 * vdd, name=f"{name}{k}")
               for k, bit in enumerate(bits)]
    return [list(row) for row in np.array(columns, dtype=int).T.reshape(len(edges), len(bits))]


def compare(words, sent, width=8):
    """Compare words with the sent bits at a fixed alignment, bit 0 of word 0 first.

    Returns (errors, bits): bits counts the sent bits that met a received bit,
    errors counts mismatches, unknown levels, missing bits and every bit of an
    extra word.
    """
    sent = list(sent)
    if not sent:
        raise MeasureError("compare: nothing was sent")
    if any(bit not in (0, 1) for bit in sent):
        raise MeasureError("compare: sent bits must be 0 or 1")
    received = []
    for word in words:
        if len(word) != width:
            raise MeasureError(f"compare: a word has {len(word)} bits, expected {width}")
        received.extend(word)
    compared = min(len(sent), len(received))
    errors = sum(1 for k in range(compared) if received[k] != sent[k])
    errors += abs(len(sent) - len(received))
    return errors, compared


def eye_width(t, v, threshold, ui, start, stop, transitions, name="eye"):
    """Horizontal eye opening at threshold, in UI, over the window start to stop.

    The crossing times are folded on the unit interval; the eye is the widest
    gap between neighbouring phases. A count of crossings other than the
    number of data transitions means a runt or a glitch, so the eye is closed.
    """
    if ui <= 0:
        raise MeasureError(f"{name}: unit interval must be positive")
    times = crossings(t, v, threshold, name=name)
    times = times[(times >= start) & (times < stop)]
    if transitions < 2:
        raise MeasureError(f"{name}: the window holds fewer than two data transitions")
    if times.size != transitions:
        return 0.0
    phases = np.sort(np.mod(times, ui))
    gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
    return float(gaps.max() / ui)


def energy_per_bit(t, current, voltage, start, stop, bits):
    """Supply energy over start to stop, divided by bits, in joules.

    current is the current drawn from the supply (positive when it delivers).
    """
    t, current = _waveform(t, current, "supply current")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("supply voltage holds NaN or infinite values")
    if bits <= 0:
        raise MeasureError("energy: bit count must be positive")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("energy: window lies outside the waveform")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    power = np.interp(grid, t, current * voltage)
    return float(np.trapezoid(power, grid) / bits)
