"""Channel loss and pulse response from S21."""

import numpy as np


class SpectrumError(ValueError):
    pass


def _finite(name, values, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise SpectrumError(f"{name} must be a non-empty 1-D array")
    if np.iscomplexobj(array) and not complex_ok:
        raise SpectrumError(f"{name} must be real")
    if not np.all(np.isfinite(array)):
        raise SpectrumError(f"{name} holds NaN or infinite values")
    return array


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise SpectrumError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def s21_from_voltages(output, source):
    """S21 of a two-port between equal source and load resistances, 2 V(out) / V(source)."""
    output = _finite("output voltage", output, complex_ok=True)
    source = _finite("source voltage", source, complex_ok=True)
    _same_length("output voltage", output, "source voltage", source)
    if np.any(np.abs(source) == 0):
        raise SpectrumError("source voltage is zero at some frequency, so S21 is undefined")
    return 2 * output / source


def loss_db(frequency, s21, at):
    """Insertion loss in dB at one frequency, interpolated linearly in dB between grid points."""
    frequency = _finite("frequency", frequency)
    s21 = _finite("S21", s21, complex_ok=True)
    _same_length("frequency", frequency, "S21", s21)
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency must rise strictly")
    if not frequency[0] <= at <= frequency[-1]:
        raise SpectrumError(f"{at:g} Hz lies outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise SpectrumError("S21 is zero at some frequency, so its loss is infinite")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def trapezoid_spectrum(frequency, amplitude, start, width, edge):
    """Fourier transform of a trapezoidal pulse.

    The pulse leaves 0 at start, rises linearly over edge to amplitude and falls back
    over edge, and width is measured between its 50 % points.
    """
    if width <= 0 or edge < 0:
        raise SpectrumError("the pulse needs a positive width and a non-negative edge")
    if edge > width:
        raise SpectrumError("the pulse edge cannot be longer than its width")
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(frequency, s21, amplitude, start, width, edge, step=None):
    """Load voltage for a trapezoidal source pulse, by inverse FFT of S21 / 2 times its spectrum.

    frequency must be a uniform grid from 0 Hz. The source sits behind the port resistance,
    so the load sees S21 / 2 of the source voltage. Returns (time, voltage), one period of
    1 / df long, with a time step of at most step (the spectrum is padded with zeros).
    """
    frequency = _finite("frequency", frequency)
    s21 = _finite("S21", s21, complex_ok=True)
    _same_length("frequency", frequency, "S21", s21)
    if frequency.size < 3:
        raise SpectrumError("the frequency grid needs at least three points")
    if frequency[0] != 0:
        raise SpectrumError(f"the frequency grid must start at 0 Hz, not {frequency[0]:g} Hz")
    spacing = np.diff(frequency)
    df = spacing[0]
    if df <= 0 or np.max(np.abs(spacing - df)) > 1e-6 * df:
        raise SpectrumError("the frequency grid must be uniform and rising")

    # take the transfer at the grid, with a real DC point
    transfer = np.array(s21, dtype=complex) / 2
    transfer[0] = transfer[0].real
    spectrum = transfer * trapezoid_spectrum(frequency, amplitude, start, width, edge)

    # pad to the requested time step
    points = 2 * (frequency.size - 1)
    if step is not None:
        points = max(points, int(np.ceil(1 / (df * step))))
        points += points % 2
    voltage = np.fft.irfft(spectrum, points) * points * df
    time = np.arange(points) / (points * df)
    return time, voltage


def compare(reference_time, reference, other_time, other, start, stop, step):
    """Largest difference of other from reference on a common grid, as % of the reference peak.

    Both waveforms must cover start to stop. Returns (percent, time of the largest difference).
    """
    reference_time = _finite("reference time", reference_time)
    reference = _finite("reference waveform", reference)
    other_time = _finite("compared time", other_time)
    other = _finite("compared waveform", other)
    _same_length("reference time", reference_time, "reference waveform", reference)
    _same_length("compared time", other_time, "compared waveform", other)
    if not stop > start or step <= 0:
        raise SpectrumError("the comparison window needs start < stop and a positive step")
    for name, time in (("reference", reference_time), ("compared", other_time)):
        if np.any(np.diff(time) <= 0):
            raise SpectrumError(f"the {name} time must rise strictly")
        if time[0] > start or time[-1] < stop:
            raise SpectrumError(f"the {name} waveform covers {time[0]:g} to {time[-1]:g} s, "
                                f"not the window {start:g} to {stop:g} s")

    # resample both on one grid
    grid = np.arange(start, stop + step / 2, step)
    first = np.interp(grid, reference_time, reference)
    second = np.interp(grid, other_time, other)
    peak = np.max(np.abs(first))
    if peak == 0:
        raise SpectrumError("the reference waveform is zero in the window")
    difference = np.abs(second - first)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / peak), float(grid[worst])
