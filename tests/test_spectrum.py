"""Tests of the channel measurements."""

import numpy as np
import pytest

from dasher import channel_bench, ngspice, raw, spectrum

DF = 10e6
FREQUENCY = np.arange(0, 80e9 + DF / 2, DF)
START, WIDTH, EDGE = 20e-12, 125e-12, 25e-12


def trapezoid(time, amplitude=1.0, start=START, width=WIDTH, edge=EDGE):
    """The source pulse in the time domain."""
    points = [start, start + edge, start + width, start + width + edge]
    return amplitude * np.interp(time, points, [0, 1, 1, 0], left=0, right=0)


def ramp_through_pole(time, tau):
    """Response of a single pole to a ramp of unit slope starting at 0."""
    shifted = np.maximum(time, 0)
    return shifted - tau * (1 - np.exp(-shifted / tau))


def pole_pulse(time, amplitude, tau):
    """The source pulse after a single pole."""
    slope = amplitude / EDGE
    return slope * (ramp_through_pole(time - START, tau) - ramp_through_pole(time - START - EDGE, tau)
                    - ramp_through_pole(time - START - WIDTH, tau)
                    + ramp_through_pole(time - START - WIDTH - EDGE, tau))


def write_ascii_raw(path, names, columns, complex_values):
    """Write vectors as an ngspice ASCII raw file."""
    lines = ["Title: test", "Plotname: test", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.12e},{value.imag:.12e}" if complex_values else f"{value:.12e}"
            lines.append(f"{point}\t{text}" if index == 0 else f"\t{text}")
    path.write_text("\n".join(lines) + "\n")


# S21 and loss

def test_s21_is_twice_the_load_over_the_source():
    assert spectrum.s21_from_voltages([0.25, 0.1j], [1.0, 1.0]) == pytest.approx([0.5, 0.2j])


def test_loss_of_a_flat_attenuator():
    s21 = np.full(FREQUENCY.size, 10 ** (-7 / 20)) * np.exp(-2j * np.pi * FREQUENCY * 300e-12)
    assert spectrum.loss_db(FREQUENCY, s21, 4e9) == pytest.approx(7.0, abs=1e-9)


def test_loss_interpolates_between_grid_points():
    frequency = np.array([3e9, 5e9])
    s21 = 10 ** (-np.array([6.0, 8.0]) / 20)
    assert spectrum.loss_db(frequency, s21, 4e9) == pytest.approx(7.0, abs=1e-9)
    assert spectrum.loss_db(frequency, s21, 4.5e9) == pytest.approx(7.5, abs=1e-9)


# pulse spectrum

def test_trapezoid_spectrum_matches_a_sampled_pulse():
    step = 0.25e-12
    time = np.arange(0, 20e-9, step)
    sampled = np.fft.rfft(trapezoid(time, 0.8)) * step
    frequency = np.fft.rfftfreq(time.size, step)
    chosen = frequency <= 40e9
    expected = spectrum.trapezoid_spectrum(frequency[chosen], 0.8, START, WIDTH, EDGE)
    assert spectrum.trapezoid_spectrum([0.0], 0.8, START, WIDTH, EDGE)[0] == pytest.approx(0.8 * WIDTH)
    assert np.max(np.abs(sampled[chosen] - expected)) < 1e-3 * 0.8 * WIDTH


# pulse response

def test_pulse_through_a_delay_and_attenuator():
    # widen the band, because a flat S21 keeps the ringing of the pulse corners
    frequency = np.arange(0, 640e9 + 1, 20e6)
    delay = 300e-12
    s21 = 0.6 * np.exp(-2j * np.pi * frequency * delay)
    time, voltage = spectrum.pulse_response(frequency, s21, 1.0, START, WIDTH, EDGE, step=0.25e-12)
    expected = trapezoid(time - delay, 0.3)
    assert np.max(np.abs(voltage - expected)) < 0.005 * 0.3
    assert time[1] - time[0] <= 0.25e-12


def test_pulse_through_a_single_pole():
    tau = 20 * 400e-15
    s21 = 1 / (1 + 2j * np.pi * FREQUENCY * tau)
    time, voltage = spectrum.pulse_response(FREQUENCY, s21, 1.0, START, WIDTH, EDGE, step=0.25e-12)
    expected = pole_pulse(time, 0.5, tau)
    assert np.max(np.abs(voltage - expected)) < 0.003 * np.max(expected)
    # a causal response stays at zero before the pulse
    assert np.max(np.abs(voltage[time < START])) < 0.003 * np.max(expected)


# comparison

def test_identical_waveforms_agree():
    time = np.linspace(0, 1e-9, 401)
    error, _ = spectrum.compare(time, trapezoid(time), time, trapezoid(time), 0, 1e-9, 1e-12)
    assert error == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, last", [(0.03, 0.01), (0.01, 0.03)])
def test_comparison_picks_the_largest_difference_in_either_order(first, last):
    time = np.linspace(0, 1e-9, 1001)
    reference = trapezoid(time)
    other = reference.copy()
    other[100] += first
    other[900] -= last
    error, when = spectrum.compare(time, reference, time, other, 0, 1e-9, 1e-12)
    assert error == pytest.approx(100 * max(first, last), rel=1e-6)
    assert when == pytest.approx(time[100] if first > last else time[900], abs=1e-13)


def test_comparison_is_a_share_of_the_reference_peak():
    time = np.linspace(0, 1e-9, 1001)
    reference = -0.5 * trapezoid(time)
    error, _ = spectrum.compare(time, reference, time, 2 * reference, 0, 1e-9, 1e-12)
    assert error == pytest.approx(100.0, rel=1e-6)


# missing or garbled inputs

def test_nan_in_s21_fails():
    s21 = np.ones(FREQUENCY.size, dtype=complex)
    s21[5] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.pulse_response(FREQUENCY, s21, 1.0, START, WIDTH, EDGE)
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.loss_db(FREQUENCY, s21, 4e9)


def test_grid_without_dc_fails():
    with pytest.raises(spectrum.SpectrumError, match="0 Hz"):
        spectrum.pulse_response(FREQUENCY[1:], np.ones(FREQUENCY.size - 1), 1.0, START, WIDTH, EDGE)


def test_uneven_grid_fails():
    frequency = np.concatenate([FREQUENCY[:10], FREQUENCY[11:]])
    with pytest.raises(spectrum.SpectrumError, match="uniform"):
        spectrum.pulse_response(frequency, np.ones(frequency.size), 1.0, START, WIDTH, EDGE)


def test_loss_outside_the_grid_fails():
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.loss_db(FREQUENCY[:100], np.ones(100), 4e9)


def test_unequal_lengths_fail():
    with pytest.raises(spectrum.SpectrumError, match="points"):
        spectrum.loss_db(FREQUENCY, np.ones(FREQUENCY.size - 1), 4e9)


def test_zero_source_fails():
    with pytest.raises(spectrum.SpectrumError, match="zero"):
        spectrum.s21_from_voltages([0.5, 0.5], [1.0, 0.0])


def test_truncated_waveform_fails():
    time = np.linspace(0, 1e-9, 401)
    short = time[:200]
    with pytest.raises(spectrum.SpectrumError, match="window"):
        spectrum.compare(short, trapezoid(short), time, trapezoid(time), 0, 1e-9, 1e-12)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


# bench on made-up simulator output

@pytest.fixture
def model(tmp_path, monkeypatch):
    """A stand-in channel file, so that the bench finds its input."""
    path = tmp_path / "channel.sp"
    path.write_text("* stand-in\n")
    monkeypatch.setattr(channel_bench, "CHANNEL", path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return path


def fake_simulator(tmp_path, monkeypatch, bump=0.0, drop_vector=False, damage=None):
    """Stand in for ngspice with a delayed pole whose transient carries a known bump."""
    delay, gain, tau = 400e-12, 0.45, 10e-12

    def run(deck, folder, name="run"):
        if name == "pulse":
            s21 = gain * np.exp(-2j * np.pi * FREQUENCY * delay) / (1 + 2j * np.pi * FREQUENCY * tau)
            names = ["frequency", "v(source)"] + ([] if drop_vector else ["v(ctl_dq)"])
            columns = [FREQUENCY.astype(complex), np.ones(FREQUENCY.size, complex), s21 / 2][:len(names)]
            write_ascii_raw(folder / "pulse_ac.raw", names, columns, True)
            time = np.arange(0, 3e-9 + 1e-13, 0.25e-12)
            output = pole_pulse(time - delay, gain / 2, tau)
            output[time.size // 2] += bump * np.max(output)
            write_ascii_raw(folder / "pulse_tran.raw", ["time", "v(source)", "v(ctl_dq)"],
                            [time, trapezoid(time), output], False)
            if damage:
                damage(folder)
        else:
            frequency = np.arange(50e6, 16e9 + 1, 50e6)
            ones = np.ones(frequency.size, complex)
            write_ascii_raw(folder / "crosstalk_ac.raw", ["frequency", "v(source)", "v(dram_dq)", "v(ctl_dq)", "v(ctl_agg1)"],
                            [frequency.astype(complex), ones, 0.02 * ones, 0.01 * ones, 0.3 * ones], True)
        return ""

    monkeypatch.setattr(ngspice, "run", run)


def test_bench_reports_exactly_two_figures(tmp_path, monkeypatch, capsys, model):
    fake_simulator(tmp_path, monkeypatch, bump=0.02)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 0
    figures = ngspice.measures(capsys.readouterr().out)
    assert set(figures) == {"loss_db", "pulse_error_pct"}
    pole = np.hypot(1, 2 * np.pi * 4e9 * 10e-12)
    assert figures["loss_db"] == pytest.approx(-20 * np.log10(0.45 / pole), abs=1e-3)
    assert figures["pulse_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_bench_fails_on_a_missing_vector(tmp_path, monkeypatch, capsys, model):
    fake_simulator(tmp_path, monkeypatch, drop_vector=True)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "no vector v(ctl_dq)" in capsys.readouterr().err


def test_bench_fails_on_a_failed_simulation(tmp_path, monkeypatch, capsys, model):
    def run(deck, folder, name="run"):
        raise ngspice.SimulationError("ngspice reported 'timestep too small'")

    monkeypatch.setattr(ngspice, "run", run)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_bench_fails_on_a_missing_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channel_bench, "CHANNEL", tmp_path / "absent.sp")
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_bench_fails_on_a_missing_header(tmp_path, monkeypatch, capsys, model):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_on_a_garbled_raw_file(tmp_path, monkeypatch, capsys, model):
    def damage(folder):
        text = (folder / "pulse_ac.raw").read_text()
        (folder / "pulse_ac.raw").write_text(text.replace("No. Points: 8001", "No. Points: many"))

    fake_simulator(tmp_path, monkeypatch, damage=damage)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_bench_fails_on_nan_in_the_transient(tmp_path, monkeypatch, capsys, model):
    def damage(folder):
        lines = (folder / "pulse_tran.raw").read_text().split("\n")
        lines[-20] = "\tnan"
        (folder / "pulse_tran.raw").write_text("\n".join(lines))

    fake_simulator(tmp_path, monkeypatch, damage=damage)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "NaN" in capsys.readouterr().err


def test_bench_fails_on_a_truncated_transient(tmp_path, monkeypatch, capsys, model):
    def damage(folder):
        text = (folder / "pulse_tran.raw").read_text()
        (folder / "pulse_tran.raw").write_text(text[:len(text) // 2])

    fake_simulator(tmp_path, monkeypatch, damage=damage)
    assert channel_bench.main(["--folder", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err
