"""The AMI receive model against known answers."""

import math

import numpy as np
import pytest

from dasher import ami, lane, measure, stimulus

DT = ami.SAMPLE
UI = stimulus.UI
TAU = 16e-12


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami"))


@pytest.fixture(scope="module")
def view():
    return ami.load_view(ami.VIEW)


def ramp_integral(t, tau, poles):
    """Integral of the unit step response of poles identical sections."""
    t = np.maximum(t, 0.0)
    decay = np.exp(-t / tau)
    if poles == 1:
        return t - tau * (1 - decay)
    if poles == 2:
        return t - 2 * tau + decay * (2 * tau + t)
    raise ValueError(poles)


def step_response(t, tau, poles):
    t = np.maximum(t, 0.0)
    return 1 - np.exp(-t / tau) * sum((t / tau) ** k / math.factorial(k) for k in range(poles))


def triangle_response(t, tau, poles, dt=DT):
    """Response to a triangle of unit area and base 2 dt centred at t = 0.

    A single sample of 1/dt is that triangle when the input is taken as
    linear between samples.
    """
    return (ramp_integral(t + dt, tau, poles) - 2 * ramp_integral(t, tau, poles)
            + ramp_integral(t - dt, tau, poles)) / dt ** 2


def impulse(size=2000, at=100):
    row = np.zeros(size)
    row[at] = 1 / DT
    return row, (np.arange(size) - at) * DT


def run_init(library, view, rows, **overrides):
    model = ami.open_library(library)
    return ami.initialize(model, view, rows, overrides=overrides)


# Known answers

# A section after the first sees a curved input that the update takes as
# linear, as in the real-number model, so only one pole is exact. On a 2 ps
# impulse two poles err by 2.5 % of the peak at 8 ps and 1.3 % at 16 ps.
@pytest.mark.parametrize("poles,tau,tolerance", [(1, 16e-12, 1e-6), (2, 8e-12, 0.03), (2, 16e-12, 0.015)])
def test_impulse_matches_the_poles(library, view, poles, tau, tolerance):
    row, t = impulse()
    out = run_init(library, view, row, poles=poles, tau_ps=tau * 1e12, delay_ps=0.0)[0]
    exact = triangle_response(t, tau, poles)
    assert np.max(np.abs(out - exact)) < tolerance * np.max(exact)

    # continuous impulse response, away from the sample of the input
    if poles == 1:
        ideal = np.exp(-t / tau) / tau
    else:
        ideal = t / tau ** 2 * np.exp(-t / tau)
    late = t >= 5 * DT
    assert np.max(np.abs(out[late] - ideal[late])) < 0.01 * np.max(ideal)
    assert out.sum() * DT == pytest.approx(1.0, rel=1e-4)


def test_zero_time_constant_leaves_the_delay(library, view):
    generator = np.random.default_rng(3)
    row = np.concatenate([np.zeros(20), generator.uniform(-1, 1, 500)])
    passed = run_init(library, view, row, poles=2, tau_ps=0.0, delay_ps=0.0)[0]
    assert np.max(np.abs(passed - row)) < 1e-12
    delayed = run_init(library, view, row, poles=1, tau_ps=0.0, delay_ps=2.25)[0]
    shifted = np.interp(np.arange(row.size) - 2.25, np.arange(row.size), row)
    assert np.max(np.abs(delayed - shifted)) < 1e-12


def test_impulse_catches_a_doubled_time_constant(library, view):
    row, t = impulse()
    out = run_init(library, view, row, poles=1, tau_ps=32.0, delay_ps=0.0)[0]
    assert np.max(np.abs(out - triangle_response(t, TAU, 1))) > 0.2 * np.max(triangle_response(t, TAU, 1))


def test_delay_of_whole_and_part_samples(library, view):
    row, t = impulse()
    whole = run_init(library, view, row, poles=1, tau_ps=16.0, delay_ps=5.0)[0]
    assert np.max(np.abs(whole - triangle_response(t - 5e-12, TAU, 1))) < 1e-6 * np.max(whole)
    part = run_init(library, view, row, poles=1, tau_ps=16.0, delay_ps=2.3)[0]
    peak = np.max(triangle_response(t, TAU, 1))
    assert np.max(np.abs(part - triangle_response(t - 2.3e-12, TAU, 1))) < 1e-6 * peak
    assert np.max(np.abs(part - triangle_response(t - 2e-12, TAU, 1))) > 0.01 * peak


def test_every_aggressor_row_is_filtered(library, view):
    row, t = impulse()
    rows = np.array([row, 0.5 * row, -row])
    out = run_init(library, view, rows, poles=1, tau_ps=16.0, delay_ps=0.0)
    exact = triangle_response(t, TAU, 1)
    for scale, filtered in zip((1.0, 0.5, -1.0), out):
        assert np.max(np.abs(filtered - scale * exact)) < 1e-6 * np.max(exact)


def getwave(library, view, wave, **overrides):
    model = ami.open_library(library)
    ami.initialize(model, view, impulse()[0], overrides=overrides)
    output, _, _ = model.getWave(np.asarray(wave, dtype=float), bits_per_call=3)
    assert model._amiGetWave.results and all(result == 1 for result in model._amiGetWave.results)
    return output


def test_getwave_step_keeps_the_dc_level(library, view):
    size, at = 3000, 200
    wave = np.full(size, 0.11)
    wave[at:] = 0.36
    output = getwave(library, view, wave, poles=2, tau_ps=8.0, delay_ps=0.0)

    # the step is a ramp over one sample ending at sample `at`
    t = (np.arange(size) - at) * DT
    exact = 0.11 + 0.25 * (ramp_integral(t + DT, 8e-12, 2) - ramp_integral(t, 8e-12, 2)) / DT
    assert np.max(np.abs(output - exact)) < 2e-3 * 0.25
    assert np.max(np.abs(output - 0.11 - 0.25 * step_response(t, 16e-12, 2))) > 0.1 * 0.25
    assert output[0] == pytest.approx(0.11, abs=1e-12)
    assert output[-1] == pytest.approx(0.36, abs=1e-9)


def test_getwave_is_linear_in_the_dc_level(library, view):
    generator = np.random.default_rng(11)
    wave = 0.12 + generator.uniform(-0.12, 0.12, 4000)
    settings = {"poles": 1, "tau_ps": 16.0, "delay_ps": 13.7}
    with_dc = getwave(library, view, wave, **settings)
    without = getwave(library, view, wave - 0.1213, **settings)
    assert np.max(np.abs(with_dc - 0.1213 - without)) < 1e-12


def test_getwave_agrees_with_init(library, view):
    row, _ = impulse(size=4000, at=0)
    model = ami.open_library(library)
    response = ami.initialize(model, view, row, overrides={"poles": 1, "tau_ps": 16.0, "delay_ps": 3.0})[0]
    generator = np.random.default_rng(7)
    wave = np.concatenate([np.zeros(50), generator.uniform(-0.1, 0.3, 3000)])
    output = ami.get_wave(model, wave)
    expected = np.convolve(wave, response)[:wave.size] * DT
    assert np.max(np.abs(output - expected)) < 1e-9


# Refusals

@pytest.mark.parametrize("name", ["gain", "vref_v"])
def test_unknown_parameter_fails(library, view, name):
    with pytest.raises(ami.AmiError, match=f"AMI_Init failed: .*unknown parameter {name}"):
        run_init(library, view, impulse()[0], **{name: 0.1})


@pytest.mark.parametrize("overrides,message", [({"poles": 4}, "poles must be 1, 2 or 3"),
                                                ({"tau_ps": -1.0}, "tau_ps must not be negative"),
                                                ({"delay_ps": "fast"}, "delay_ps is not a finite number")])
def test_bad_value_fails(library, view, overrides, message):
    with pytest.raises(ami.AmiError, match=message):
        run_init(library, view, impulse()[0], **overrides)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="cannot load the AMI library"):
        ami.open_library(tmp_path / "none.so")


def test_library_without_getwave_fails(tmp_path):
    source = tmp_path / "init_only.cpp"
    source.write_text('extern "C" long AMI_Init() { return 1; }\nextern "C" long AMI_Close(void *) { return 1; }\n')
    with pytest.raises(ami.AmiError, match="does not export AMI_GetWave"):
        ami.open_library(ami.build(tmp_path, source))


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.cpp"
    source.write_text("long AMI_Init( {\n")
    with pytest.raises(ami.AmiError, match="g\\+\\+ failed"):
        ami.build(tmp_path, source)


def test_garbled_or_missing_view_fails(tmp_path):
    text = ami.VIEW.read_text()
    cut = tmp_path / "cut.ami"
    cut.write_text(text[:text.rindex(")")])
    with pytest.raises(ami.AmiError, match="does not parse"):
        ami.load_view(cut)
    usage = tmp_path / "usage.ami"
    usage.write_text(text.replace("(tau_ps (Usage In)", "(tau_ps (Usage Inn)"))
    with pytest.raises(ami.AmiError, match="tau_ps"):
        ami.load_view(usage)
    with pytest.raises(ami.AmiError, match="cannot read"):
        ami.load_view(tmp_path / "none.ami")


def test_garbled_or_missing_block_parameters_fail(tmp_path):
    text = ami.TYPICAL.read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("dq_rx_tau_ps 1\n  16", "dq_rx_tau_ps 1\n  1x6"))
    with pytest.raises(ami.AmiError, match="dq_rx_tau_ps"):
        ami.read_records(garbled)
    with pytest.raises(ami.AmiError, match="cannot read"):
        ami.read_records(tmp_path / "none.params")


def test_failure_stops_the_lane_bench(tmp_path):
    assert issubclass(ami.AmiError, measure.MeasureError)
    run = lane.LaneRun({"eye_ui": 0.75}, {}, [], [], [])
    with pytest.raises(ami.AmiError, match="cannot read"):
        ami.compare(run, tmp_path, ami.TYPICAL, {"vref": 47, "gate_lead": 1}, view=tmp_path / "none.ami")


# Generated view

def test_view_is_generated_from_the_typical_block_measurement():
    records = ami.read_records(ami.TYPICAL)
    command = "python3 -m dasher.ami --params tests/cases/typical.params --output views/dasher_rx.ami"
    assert ami.VIEW.read_text() == ami.view_text(records, "tests/cases/typical.params", command)


def test_view_holds_the_fit(view):
    records = ami.read_records(ami.TYPICAL)
    values = view.input_ami_params
    assert values["poles"] == int(records["dq_rx_poles"][0])
    assert values["tau_ps"] == pytest.approx(records["dq_rx_tau_ps"][0], abs=1e-4)
    middle = records["dq_idle_v"][0] + records["corner_vddq"][0] * records["dq_self_step"][-1] / 2
    assert ami.mid_level(records) == pytest.approx(middle)
    rise = np.interp(middle, records["dq_rx_cm_v"], records["dq_rx_rise_ps"])
    fall = np.interp(middle, records["dq_rx_cm_v"], records["dq_rx_fall_ps"])
    assert values["delay_ps"] == pytest.approx((rise + fall) / 2, abs=1e-4)
    assert view.info_ami_params["GetWave_Exists"].pvalue is True
    assert set(values) == {"root_name", "poles", "tau_ps", "delay_ps"}


# Channel and eye

def ideal_records(agg1=0.0, agg2=0.0):
    """Records of an ideal channel: steps held from t = 0, the victim at 1 V/V."""
    size = 600
    return {"corner_vddq": np.array([0.5]), "dq_idle_v": np.array([0.01]),
            "dq_self_step": np.ones(size), "dq_agg1_step": np.full(size, agg1),
            "dq_agg2_step": np.full(size, agg2), "sample_ps": np.array([1.0])}


def test_impulse_rows_integrate_to_the_steps():
    records = ami.read_records(ami.TYPICAL)
    rows = ami.impulse_rows(records)
    assert rows.shape == (3, records["dq_self_step"].size)
    assert np.allclose(np.cumsum(rows[0]) * DT, records["dq_self_step"], atol=1e-12)
    agg = records["dq_agg1_step"]
    assert np.allclose(np.cumsum(rows[1])[:agg.size] * DT, agg, atol=1e-12)
    assert np.allclose(np.cumsum(rows[1])[agg.size:] * DT, agg[-1], atol=1e-12)


def test_pad_waveform_of_an_ideal_channel():
    reads = stimulus.plan()
    t, pad = ami.pad_waveform(ideal_records(agg1=0.1, agg2=-0.2), reads)
    _, _, victim = stimulus.dq_changes(reads, "dq")
    _, _, first = stimulus.dq_changes(reads, "agg1")
    _, _, second = stimulus.dq_changes(reads, "agg2")
    for read, own, one, two in zip(reads, victim, first, second):
        for index in range(len(own)):
            # middle of a victim bit, which both aggressors still send bit index at
            when = read.first_edge + (index + 0.5) * UI + stimulus.SKEW["dq"]
            expected = 0.01 + 0.5 * (own[index] + 0.1 * one[index] - 0.2 * two[index])
            assert np.interp(when, t, pad) == pytest.approx(expected, abs=1e-9)


def pwl_wave(t, reads, sent, rise_late):
    """0 to 0.2 V with 50 ps edges, the rising ones later by rise_late for each read, about 0.1 V."""
    wave = np.zeros_like(t)
    for read, own, late in zip(reads, sent, rise_late):
        level = 0
        for index, bit in enumerate(own + [0]):
            if bit == level:
                continue
            begin = read.first_edge + 200e-12 + index * UI - 25e-12 + (late if bit else 0.0)
            ramp = np.clip((t - begin) / 50e-12, 0, 1)
            wave = np.where(t >= begin, 0.2 * ramp if bit else 0.2 * (1 - ramp), wave)
            level = bit
    return wave - 0.1


# A level of +50 mV moves rising crossings 12.5 ps later and falling ones
# 12.5 ps earlier on these 4 V/ns edges.
@pytest.mark.parametrize("late,level,eye", [((10e-12, 20e-12), 0.0, 0.84), ((20e-12, 10e-12), 0.0, 0.84),
                                            ((0.0, 0.0), 0.0, 1.0), ((10e-12, 20e-12), 0.05, 0.64),
                                            ((10e-12, 20e-12), -0.05, 0.88)])
def test_eye_of_a_known_signal(late, level, eye):
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    t = np.arange(0, reads[-1].release + 2e-9, DT)
    wave = pwl_wave(t, reads, sent, late) + 0.1175
    assert ami.eye_width(t, wave, 0.1175 + level, reads, sent, 1) == pytest.approx(eye, abs=1e-6)


def test_eye_of_a_missing_read_fails():
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    t = np.arange(0, reads[-1].release + 2e-9, DT)
    wave = pwl_wave(t, reads, sent, (0.0, 0.0))
    wave[t > reads[1].preamble] = -0.1
    with pytest.raises(ami.AmiError, match="no crossing"):
        ami.eye_width(t, wave, 0.0, reads, sent, 1)


# Eyes of the typical channel at Vref code 47 (117.5 mV), 144 bits. Both
# controls come within 20 % of the transistor lane's 0.7566 UI, so the
# receiver is checked here against its own absence and a doubled pole.
@pytest.mark.parametrize("overrides,expected", [({}, 0.7434), ({"tau_ps": 0.0}, 0.7906),
                                                ({"tau_ps": 32.0}, 0.6411)])
def test_typical_eye_tells_the_receiver_apart(library, view, overrides, expected):
    records = ami.read_records(ami.TYPICAL)
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    vref = 0.1175
    print(f"\nAMI eye of the typical channel with {overrides or 'the view'}", end="")
    eye, init_eye = ami.evaluate(library, view, records, reads, sent, vref, 1, overrides)
    print(f": {eye:.4f} UI")
    assert eye == pytest.approx(expected, abs=0.002)
    assert init_eye == pytest.approx(eye, abs=1e-3)
    assert 100 * abs(eye - 0.7566) / 0.7566 < 20


def test_controls_bracket_the_fitted_eye(library, view):
    records = ami.read_records(ami.TYPICAL)
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    eye, _ = ami.evaluate(library, view, records, reads, sent, 0.1175, 1)
    pad_eye, slow_eye = ami.controls(library, view, records, reads, sent, 0.1175, 1)
    t, pad = ami.pad_waveform(records, reads)
    assert pad_eye == pytest.approx(ami.eye_width(t, pad, 0.1175, reads, sent, 1), abs=1e-9)
    assert pad_eye > eye + 0.04
    assert slow_eye < eye - 0.08


def test_missing_compiler_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ami, "COMPILER", "no-such-compiler")
    with pytest.raises(ami.AmiError, match="not on PATH"):
        ami.build(tmp_path)


def test_missing_parameter_and_wrong_root_fail(library, view):
    from pyibisami.ami.model import AMIModelInitializer

    for parameters, message in (({"root_name": "dasher_rx", "poles": 1, "tau_ps": 16.0},
                                 "parameter delay_ps is missing"),
                                ({"root_name": "other_rx", "poles": 1, "tau_ps": 16.0, "delay_ps": 1.0},
                                 "for other_rx, not dasher_rx"),
                                ({"root_name": "dasher_rx", "poles": 1, "tau_ps": 16.0, "delay_ps": 20000.0},
                                 "delay_ps must be below 100 bit times")):
        model = ami.open_library(library)
        row = impulse()[0]
        setup = AMIModelInitializer(parameters, info_params=view.info_ami_params,
                                    channel_response=(ami.ctypes.c_double * row.size)(*row), row_size=row.size,
                                    sample_interval=ami.ctypes.c_double(DT), bit_time=ami.ctypes.c_double(UI))
        model.initialize(setup)
        assert model._amiInit.results[-1] == 0
        assert message in model.msg.decode()


@pytest.mark.parametrize("eyes", [(0.75, 0.74), (0.74, 0.75)])
def test_init_and_getwave_eyes_must_agree(monkeypatch, tmp_path, eyes):
    monkeypatch.setattr(ami, "evaluate", lambda *args: eyes)
    run = lane.LaneRun({"eye_ui": 0.75}, {}, [], [], [])
    with pytest.raises(ami.AmiError, match="differ by more than"):
        ami.compare(run, tmp_path, ami.TYPICAL, {"vref": 47, "gate_lead": 1})


def test_compare_adds_the_figures(tmp_path):
    reads = stimulus.plan()
    _, _, sent = stimulus.dq_changes(reads, "dq")
    run = lane.LaneRun({"eye_ui": 0.8}, {}, reads, sent, [])
    eye = ami.compare(run, tmp_path, ami.TYPICAL, {"vref": 47, "gate_lead": 1})
    assert run.figures["ami_eye_ui"] == eye
    assert run.figures["ami_eye_error_pct"] == pytest.approx(100 * abs(eye - 0.8) / 0.8)
    assert run.figures["ami_pad_eye_ui"] > eye > run.figures["ami_doubled_tau_eye_ui"]

    # a DC-free waveform sliced at 0 is sliced at mid-swing, 3.8 mV above code 47
    assert run.figures["ami_mid_swing_eye_ui"] == pytest.approx(0.7648, abs=0.002)
    assert run.figures["ami_mid_swing_eye_ui"] > eye + 0.01
