"""IBIS-AMI receive model of the DQ path."""

import argparse
import ctypes
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, corners, lane, measure, stimulus

ROOT = corners.ROOT
SOURCE = ROOT / "ami" / "dasher_rx.cpp"
VIEW = ROOT / "views" / "dasher_rx.ami"
TYPICAL = ROOT / "tests" / "cases" / "typical.params"
LIBRARY = "dasher_rx.so"
ROOT_NAME = "dasher_rx"
COMPILER = "g++"
FLAGS = ["-std=c++17", "-O2", "-fPIC", "-shared", "-Wall", "-Wextra", "-Werror"]
SAMPLE = 1e-12              # s, 125 samples a UI and the step responses' own grid
LINES = (("dq", "dq_self_step"), ("agg1", "dq_agg1_step"), ("agg2", "dq_agg2_step"))
TAIL = 3e-9                 # s of waveform after the last read's release
AGREEMENT = 0.002           # UI between the AMI_Init and AMI_GetWave eyes


class AmiError(measure.MeasureError):
    pass


def log(text):
    print(f"ami: {text}", file=sys.stderr, flush=True)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Build and load

def build(folder, source=SOURCE):
    """Compile the model into folder and return the library's path."""
    if shutil.which(COMPILER) is None:
        raise AmiError(f"{COMPILER} is not on PATH, so the AMI library cannot be built")
    if not Path(source).is_file():
        raise AmiError(f"AMI model source {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / LIBRARY
    command = [COMPILER, *FLAGS, "-o", str(library), str(source)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise AmiError(f"{COMPILER} failed on {source}:\n{result.stderr.strip()}")
    return library


class Checked:
    """A library function whose return value is kept.

    pyibis-ami 10.1.0 drops the return values of AMI_Init and AMI_GetWave, so
    the bench wraps both to see a failure that the model reports.
    """

    def __init__(self, function):
        function.restype = ctypes.c_long
        self.function = function
        self.results = []

    def __call__(self, *args):
        result = self.function(*args)
        self.results.append(result)
        return result


def open_library(path):
    """Load the library with pyibis-ami and wrap its status returns."""
    try:
        from pyibisami.ami.model import AMIModel
    except ImportError as error:
        raise AmiError(f"pyibis-ami cannot be imported: {error}") from None

    try:
        model = AMIModel(str(path))
    except OSError as error:
        raise AmiError(f"cannot load the AMI library {path}: {error}") from None
    except AttributeError as error:
        raise AmiError(f"the AMI library {path} lacks a required function: {error}") from None
    if not model.has_getwave:
        raise AmiError(f"the AMI library {path} does not export AMI_GetWave, which the view declares")
    model._amiInit = Checked(model._amiInit)
    model._amiGetWave = Checked(model._amiGetWave)
    return model


def load_view(path=VIEW):
    """Parse an .ami file; any parser error or warning fails."""
    try:
        from pyibisami.ami.configurator import AMIParamConfigurator
    except ImportError as error:
        raise AmiError(f"pyibis-ami cannot be imported: {error}") from None

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AmiError(f"cannot read the AMI parameter file {path}: {error.strerror}") from None
    try:
        configurator = AMIParamConfigurator(text)
    except (RuntimeError, ValueError) as error:
        raise AmiError(f"AMI parameter file {path} does not parse: {error}") from None
    if configurator.ami_parsing_errors:
        raise AmiError(f"AMI parameter file {path}: " + "; ".join(configurator.ami_parsing_errors))
    if configurator.root_name != ROOT_NAME:
        raise AmiError(f"AMI parameter file {path} is for {configurator.root_name}, not {ROOT_NAME}")
    return configurator


def initialize(model, configurator, rows, bit_time=stimulus.UI, sample=SAMPLE, overrides=None):
    """Run AMI_Init on the impulse rows (victim first) and return the filtered rows."""
    from pyibisami.ami.model import AMIModelInitializer

    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    parameters = dict(configurator.input_ami_params)
    parameters.update(overrides or {})
    matrix = (ctypes.c_double * rows.size)(*rows.ravel())
    setup = AMIModelInitializer(parameters, info_params=configurator.info_ami_params,
                                channel_response=matrix, row_size=rows.shape[1],
                                num_aggressors=rows.shape[0] - 1, sample_interval=ctypes.c_double(sample),
                                bit_time=ctypes.c_double(bit_time))
    model.initialize(setup)
    message = (model.msg or b"").decode(errors="replace")
    if model._amiInit.results[-1] != 1:
        raise AmiError(f"AMI_Init failed: {message or 'no message'}")
    log(message)
    return np.array(model.initOut).reshape(rows.shape)


def get_wave(model, wave):
    """Run the waveform through AMI_GetWave in blocks and return the output."""
    before = len(model._amiGetWave.results)
    output, _, _ = model.getWave(np.asarray(wave, dtype=float))
    results = model._amiGetWave.results[before:]
    if not results or any(result != 1 for result in results):
        raise AmiError("AMI_GetWave failed")
    return output


# Parameters from the block measurement

def read_records(path):
    try:
        records = blocks.read_params(path)
    except blocks.ParamsError as error:
        raise AmiError(f"block parameters: {error}") from None
    if records["sample_ps"][0] != SAMPLE * 1e12:
        raise AmiError(f"{path}: responses are sampled at {records['sample_ps'][0]:g} ps, the model needs "
                       f"{SAMPLE * 1e12:g} ps")
    return records


def mid_level(records):
    """Middle of the settled pad swing, V."""
    swing = records["corner_vddq"][0] * records["dq_self_step"][-1]
    return float(records["dq_idle_v"][0] + swing / 2)


def receiver(records, level):
    """The model's parameters from the dq_rx fit, with the delay at a crossing's common mode (level)."""
    grid = records["dq_rx_cm_v"]
    rise = float(np.interp(level, grid, records["dq_rx_rise_ps"]))
    fall = float(np.interp(level, grid, records["dq_rx_fall_ps"]))
    return {"poles": int(records["dq_rx_poles"][0]), "tau_ps": float(records["dq_rx_tau_ps"][0]),
            "delay_ps": (rise + fall) / 2}


def impulse_rows(records):
    """Impulse responses (V/s) of the victim and its two aggressors at the pad, one row each."""
    steps = [np.asarray(records[name], dtype=float) for _, name in LINES]
    length = max(step.size for step in steps)
    rows = []
    for step in steps:
        held = np.concatenate([step, np.full(length - step.size, step[-1])])
        rows.append(np.diff(held, prepend=0.0) / SAMPLE)
    return np.array(rows)


def pad_waveform(records, reads, tail=TAIL):
    """(t, v) of the victim's pad for the lane's reads, with both aggressors, from the step responses."""
    vddq = float(records["corner_vddq"][0])
    stop = reads[-1].release + tail
    t = np.arange(0.0, stop, SAMPLE)
    times_ps = t * 1e12
    wave = np.full_like(t, records["dq_idle_v"][0])
    for line, name in LINES:
        data, enable, _ = stimulus.dq_changes(reads, line)
        drive = blocks.Drive([(when * 1e12, bit) for when, bit in data], [(when * 1e12, on) for when, on in enable])
        wave += blocks.superpose(blocks.source_steps(drive, vddq), records[name], times_ps)
    return t, wave


def eye_width(t, output, level, reads, sent, lead, name="AMI output"):
    """Eye in UI of the output's crossings of level, folded over each read's own data window."""
    gates = lane.windows(reads, lead, float(np.asarray(t)[-1]))
    try:
        return lane.stage_eye(t, output, level, gates, sent, name)
    except AmiError:
        raise
    except measure.MeasureError as error:
        raise AmiError(str(error)) from None


# View

def view_text(records, source, command):
    values = receiver(records, mid_level(records))
    return "\n".join([
        f"| IBIS-AMI parameters of the {ROOT_NAME} receive model, generated by {command}",
        f"| from the block measurement in {source}. Do not edit by hand.",
        f"| Corner of that measurement: vdd {records['corner_vdd'][0]:g} V, vddq {records['corner_vddq'][0]:g} V, "
        f"{records['corner_temp'][0]:g} C.",
        f"({ROOT_NAME}",
        '  (Description "DQ receive path of dasher-strobe from the pad to the sampler input. A linear filter '
        'with unity DC gain, so slice its output at the trained Vref less any DC level removed from the input.")',
        "  (Reserved_Parameters",
        '    (AMI_Version (Usage Info) (Type String) (Value "7.0"))',
        "    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
        "    (GetWave_Exists (Usage Info) (Type Boolean) (Value True))",
        "  )",
        "  (Model_Specific",
        f"    (poles (Usage In) (Type Integer) (Value {values['poles']})",
        '      (Description "identical first-order sections of the dq_rx fit"))',
        f"    (tau_ps (Usage In) (Type Float) (Value {values['tau_ps']:.4f})",
        '      (Description "time constant of each section in ps"))',
        f"    (delay_ps (Usage In) (Type Float) (Value {values['delay_ps']:.4f})",
        '      (Description "mean of the rising and falling dq_rx delay at mid-swing in ps"))',
        "  )",
        ")",
        ""])


def write_view(params, output, command):
    records = read_records(params)
    text = view_text(records, relative(params), command)
    Path(output).write_text(text)
    return text


# Lane comparison

def evaluate(library, configurator, records, reads, sent, vref, lead, overrides=None):
    """Eyes in UI at vref of the model's output for the lane's reads, from AMI_GetWave and from AMI_Init.

    The AMI_Init eye superposes the filtered step responses of every source
    step, so the two eyes differ only where the two entry points do.
    """
    model = open_library(library)
    filtered = initialize(model, configurator, impulse_rows(records), overrides=overrides)
    t, pad = pad_waveform(records, reads)
    output = get_wave(model, pad)
    if output.size != t.size:
        raise AmiError(f"AMI_GetWave returned {output.size} samples for {t.size}")
    eye = eye_width(t, output, vref, reads, sent, lead)

    steps = dict(records)
    for (_, name), row in zip(LINES, filtered):
        steps[name] = np.cumsum(row) * SAMPLE
    _, superposed = pad_waveform(steps, reads)
    init_eye = eye_width(t, superposed, vref, reads, sent, lead, name="AMI_Init output")
    return eye, init_eye


def controls(library, configurator, records, reads, sent, vref, lead):
    """Eyes in UI at vref without the receiver filter and with its time constant doubled."""
    t, pad = pad_waveform(records, reads)
    pad_eye = eye_width(t, pad, vref, reads, sent, lead, name="model pad")
    tau = float(configurator.input_ami_params["tau_ps"])
    slow_eye, _ = evaluate(library, configurator, records, reads, sent, vref, lead, {"tau_ps": 2 * tau})
    return pad_eye, slow_eye


def compare(run, folder, params, codes, view=VIEW):
    """Add the AMI model's eye and its error against the transistor eye at the sampler input."""
    folder = Path(folder)
    records = read_records(params)
    configurator = load_view(view)
    library = build(folder)
    vref = lane.vref_volts(codes)
    lead = codes["gate_lead"]
    fresh = receiver(records, mid_level(records))
    log(f"library built in {relative(folder)}, view {relative(view)}; the block measurement of this run fits "
        f"{fresh['poles']} pole(s) of {fresh['tau_ps']:.2f} ps")

    # check both entry points
    eye, init_eye = evaluate(library, configurator, records, run.reads, run.sent, vref, lead)
    log(f"AMI_Init gives {init_eye:.4f} UI and AMI_GetWave {eye:.4f} UI")
    if abs(init_eye - eye) > AGREEMENT:
        raise AmiError(f"the AMI_Init eye {init_eye:.4f} UI and the AMI_GetWave eye {eye:.4f} UI differ by more "
                       f"than {AGREEMENT} UI")
    lane_eye = run.figures["eye_ui"]
    run.figures["ami_eye_ui"] = eye
    run.figures["ami_eye_error_pct"] = lane.eye_error_pct(eye, lane_eye)
    bits = sum(len(own) for own in run.sent)
    log(f"AMI eye {eye:.4f} UI at vref {vref * 1e3:.1f} mV against {lane_eye:.4f} UI on transistors, "
        f"{bits} bits, no noise or jitter")

    # log the receiver controls
    # The shared channel sets most of the eye, so the 20 % figure alone cannot
    # tell this receiver from none or from a pole twice as slow.
    pad_eye, slow_eye = controls(library, configurator, records, run.reads, run.sent, vref, lead)
    run.figures["ami_pad_eye_ui"] = pad_eye
    run.figures["ami_doubled_tau_eye_ui"] = slow_eye
    log(f"without the receiver filter {pad_eye:.4f} UI ({lane.eye_error_pct(pad_eye, lane_eye):.2f} % from the "
        f"transistors), with tau doubled {slow_eye:.4f} UI ({lane.eye_error_pct(slow_eye, lane_eye):.2f} %)")
    if "pad_eye_ui" in run.figures:
        log(f"the receiver closes {pad_eye - eye:.4f} UI in the model and {run.figures['pad_eye_ui'] - lane_eye:.4f} "
            f"UI from pad to sampler input on the transistors")

    # slice where a tool that removes the DC would
    middle = mid_level(records)
    t, pad = pad_waveform(records, run.reads)
    model = open_library(library)
    initialize(model, configurator, impulse_rows(records))
    centred = get_wave(model, pad - middle)
    centred_eye = eye_width(t, centred, 0.0, run.reads, run.sent, lead, name="AMI output less mid-swing")
    run.figures["ami_mid_swing_eye_ui"] = centred_eye
    log(f"mid-swing is {middle * 1e3:.1f} mV, {(middle - vref) * 1e3:+.1f} mV from vref; a DC-free waveform "
        f"sliced at 0 gives {centred_eye:.4f} UI")
    return eye


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the AMI view from a block measurement, build the library, "
                                                 "and compare its eye with a lane's.")
    parser.add_argument("--params", default=str(TYPICAL), help="block parameters for the view")
    parser.add_argument("--output", help="write the view to this .ami file")
    parser.add_argument("--build", help="build the library in this folder")
    parser.add_argument("--channel", help="block parameters of a lane run whose channel the eye uses")
    parser.add_argument("--view", default=str(VIEW), help="view that the eye uses")
    parser.add_argument("--vref-code", type=int, help="trained Vref code of that lane run")
    parser.add_argument("--gate-lead", type=int, default=1, help="gate lead of that lane run")
    parser.add_argument("--lane-eye", type=float, help="transistor eye at the sampler input of that run, UI")
    parser.add_argument("--lane-pad-eye", type=float, help="transistor pad eye against vref of that run, UI")
    args = parser.parse_args(argv)
    if not (args.output or args.build or args.channel):
        parser.error("give --output, --build or --channel")
    if args.channel and (args.vref_code is None or args.lane_eye is None):
        parser.error("--channel needs --vref-code and --lane-eye")

    try:
        if args.output:
            command = f"python3 -m dasher.ami --params {relative(args.params)} --output {relative(args.output)}"
            write_view(args.params, args.output, command)
            load_view(args.output)
            log(f"wrote {relative(args.output)} from {relative(args.params)}")
        if args.build:
            library = build(args.build)
            open_library(library)
            log(f"built and loaded {relative(library)}")
        if args.channel:
            codes = {"vref": args.vref_code, "gate_lead": args.gate_lead}
            reads = stimulus.plan()
            _, _, sent = stimulus.dq_changes(reads, "dq")
            figures = {"eye_ui": args.lane_eye}
            if args.lane_pad_eye is not None:
                figures["pad_eye_ui"] = args.lane_pad_eye
            run = lane.LaneRun(figures, {}, reads, sent, [], codes)
            compare(run, args.build or ROOT / "build" / "ami", args.channel, codes, args.view)
            for key in ("ami_eye_ui", "ami_eye_error_pct", "ami_pad_eye_ui", "ami_doubled_tau_eye_ui",
                        "ami_mid_swing_eye_ui"):
                print(f"{key} = {run.figures[key]:.4f}")
    except AmiError as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
