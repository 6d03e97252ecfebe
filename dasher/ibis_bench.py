"""IBIS pin model against the transistor pads."""

import argparse
import logging
import os
import platform
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ami, blocks, corners, ibis, raw

ROOT = corners.ROOT
CELLS = ibis.CELLS
BENCH_MODELS = ["bench/dram.sp"]

# Column of each corner. A simulator pairs the slow-weak tables with the largest C_comp.
TABLE_COLUMN = {"tt": "typ", "ss": "min", "ff": "max"}
C_COMP_PICK = {"tt": "typ", "ss": "largest", "ff": "smallest"}
RAIL_TOLERANCE = 1e-3       # V between the file's [Voltage Range] column and the corner's vdd
THRESHOLD_TOLERANCE = 1e-3  # V between a [Model Spec] window's centre and the pad's switching point
COLUMN_INDEX = {"typ": 0, "min": 1, "max": 2}
RELATIVE_KEYS = ("Vth", "Vinh_ac", "Vinh_dc", "Vinl_ac", "Vinl_dc", "Threshold_sensitivity")

# AMI link: a unit impulse through AMI_Init, 2 ns on the model's 1 ps grid
IMPULSE_SAMPLES = 2000
GAIN_TOLERANCE = 0.01

# Drive patterns, one bit a UI after a settled low
UI = 125e-12
EDGE = 25e-12               # DRAM driver edges
LEAD = 250e-12
DQ_BITS = [0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 0]
DQS_BITS = [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0, 0]
STEP = 1e-12
VREF_OHM = 2000.0

# Pins compared: name, transistor node, IBIS node
PINS = [("DQ", "pad_dq", "ibis_dq"), ("DQ_ODT_off", "pad_dq_off", "ibis_dq_off"),
        ("DQS_t", "pad_dqs_t", "ibis_dqs_t"), ("DQS_c", "pad_dqs_c", "ibis_dqs_c")]
MODEL_OF = {"dq": ibis.DQ_MODEL, "dq_off": ibis.DQ_OFF_MODEL, "dqs": ibis.DQS_MODEL, "dqs_c": ibis.DQS_C_MODEL}
DQ_MODELS = (ibis.DQ_MODEL, ibis.DQ_OFF_MODEL)


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"ibis_bench: {text}", file=sys.stderr, flush=True)


# Measurement

def pin_error(time, transistor, time_model, model):
    """Largest difference of the model's pin waveform from the transistors', the swing of the
    transistor waveform, and the difference as a percentage of that swing.

    The model waveform is interpolated onto the transistor time points.
    """
    arrays = []
    for name, values in (("transistor time", time), ("transistor waveform", transistor),
                         ("model time", time_model), ("model waveform", model)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise BenchError(f"{name} is not numeric") from None
        if array.ndim != 1 or len(array) < 2:
            raise BenchError(f"{name} has fewer than two samples")
        if not np.all(np.isfinite(array)):
            raise BenchError(f"{name} is not finite")
        arrays.append(array)
    time, transistor, time_model, model = arrays
    if len(time) != len(transistor) or len(time_model) != len(model):
        raise BenchError("a waveform and its time points differ in length")
    if np.any(np.diff(time) < 0) or np.any(np.diff(time_model) < 0):
        raise BenchError("time points go backwards")
    if time_model[0] > time[0] or time_model[-1] < time[-1]:
        raise BenchError("the model waveform does not cover the transistor waveform")
    swing = float(np.max(transistor) - np.min(transistor))
    if not swing > 0:
        raise BenchError("the transistor waveform has no swing")
    difference = float(np.max(np.abs(np.interp(time, time_model, model) - transistor)))
    return difference, swing, 100.0 * difference / swing


def worst(figures):
    """(name, value) of the largest figure; an empty or non-finite set fails."""
    if not figures:
        raise BenchError("no pin figures")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"pin {name} has no figure")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# IBIS file

@dataclass
class PinModel:
    gnd_v: np.ndarray
    gnd_i: np.ndarray
    power_v: np.ndarray
    power_i: np.ndarray
    c_comp: float
    rail: float


def parse_view(path):
    """The file as pyibis-ami's parser reads it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no IBIS file {path}")
    try:
        from pyibisami.ibis.file import IBISModel
    except ImportError as error:
        raise BenchError(f"pyibis-ami is not installed: {error}") from None
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    try:
        view = IBISModel(str(path))
    except Exception as error:   # the parser raises whatever its grammar meets
        raise BenchError(f"pyibis-ami cannot parse {path}: {error}") from None
    for warning in view.model_dict.get("warnings", []):
        log(f"parser warning: {warning}")
    return view


def load_view(path, corner_name):
    """The DQ and DQS models of the file at the corner's column, through pyibis-ami's parser."""
    if corner_name not in TABLE_COLUMN:
        raise BenchError(f"no IBIS column for corner {corner_name!r}, known: {', '.join(TABLE_COLUMN)}")
    view = parse_view(path)
    models = view.model_dict["models"]
    selectors = view.model_dict.get("model_selectors", {})
    pins = {}
    for component in view.model_dict["components"].values():
        pins.update(component.pins)
    column = TABLE_COLUMN[corner_name]
    loaded = {}
    for kind, model_name in MODEL_OF.items():
        if model_name not in models:
            raise BenchError(f"{path} has no [Model] {model_name}")
        users = [name for name, (model, _) in pins.items()
                 if model == model_name or model_name in [row[0] for row in selectors.get(model, [])]]
        if not users:
            raise BenchError(f"no pin of {path} uses {model_name}")
        loaded[kind] = pin_model(models[model_name], model_name, column, C_COMP_PICK[corner_name])
    return loaded


def pick(values, choice, name):
    if values is None:
        raise BenchError(f"{name} is missing")
    values = list(values) if isinstance(values, (list, tuple)) else [values]
    if not values or any(not isinstance(v, (int, float)) for v in values):
        raise BenchError(f"{name} is garbled: {values!r}")
    values = values + [values[0]] * (3 - len(values))
    return {"typ": values[0], "min": values[1], "max": values[2],
            "smallest": min(values), "largest": max(values)}[choice]


def pin_model(model, name, column, c_choice):
    curves = model.iv_data.curves if model.iv_data is not None else {}
    missing = [kw for kw in ("gnd_clamp", "power_clamp") if kw not in curves]
    if missing:
        raise BenchError(f"[Model] {name} lacks {', '.join(missing)}")
    gnd, power = curves["gnd_clamp"], curves["power_clamp"]
    return PinModel(gnd.v, gnd.current(column), power.v, power.current(column),
                    pick(model.ccomp, c_choice, f"C_comp of {name}"),
                    pick(model.vrange, column, f"[Voltage Range] of {name}"))


# Thresholds, which pyibis-ami skips, so they are read from the text

def spec_thresholds(text, model_name, column):
    """(Vinl, Vinh) of a model's [Model Spec] in one column."""
    marker = f"[Model] {model_name}"
    if marker not in text:
        raise BenchError(f"no [Model] {model_name}")
    block = text.split(marker, 1)[1].split("[Model]", 1)[0].split("[End]", 1)[0]
    if "[Model Spec]" not in block:
        raise BenchError(f"[Model] {model_name} has no [Model Spec]")
    rows = {}
    for line in block.split("[Model Spec]", 1)[1].splitlines()[1:]:
        words = line.split("|", 1)[0].split()
        if not words:
            continue
        if words[0].startswith("["):
            break
        if words[0] in ("Vinl", "Vinh"):
            try:
                rows[words[0]] = float(words[1 + COLUMN_INDEX[column]])
            except (IndexError, ValueError):
                raise BenchError(f"{words[0]} of {model_name} is garbled: {line.strip()!r}") from None
    missing = [name for name in ("Vinl", "Vinh") if name not in rows]
    if missing:
        raise BenchError(f"[Model Spec] of {model_name} lacks {', '.join(missing)}")
    if not rows["Vinl"] < rows["Vinh"]:
        raise BenchError(f"[Model Spec] of {model_name} has Vinl {rows['Vinl']:g} V above Vinh {rows['Vinh']:g} V")
    return rows["Vinl"], rows["Vinh"]


def check_thresholds(windows, switching):
    """Fail when a window's centre misses the pad's switching point by more than THRESHOLD_TOLERANCE."""
    for kind, (vinl, vinh) in windows.items():
        if kind not in switching:
            raise BenchError(f"no switching point measured for {MODEL_OF[kind]}")
        centre = (vinl + vinh) / 2
        error = centre - switching[kind]
        log(f"{MODEL_OF[kind]}: window centre {centre * 1e3:.1f} mV, pad switches at "
            f"{switching[kind] * 1e3:.1f} mV, {error * 1e3:+.2f} mV")
        if abs(error) > THRESHOLD_TOLERANCE:
            raise BenchError(f"{MODEL_OF[kind]} thresholds are centred {error * 1e3:+.1f} mV from the pad's "
                             f"switching point of {switching[kind] * 1e3:.1f} mV")


def switching_points(vectors, vdd):
    """Centre of each pin's switching points in the threshold sweep, V.

    A strobe pin has two, one for each receiver of the pair, and its window
    is centred between them.
    """
    points = {}
    for kind in ibis.KINDS:
        needed = ["v(thr)"] + [f"v({out})" for out in ibis.outputs(kind, kind)]
        missing = [key for key in needed if key not in vectors]
        if missing:
            raise BenchError(f"the threshold sweep lacks {', '.join(missing)}")
        try:
            lower, upper = ibis.switching(vectors["v(thr)"], [vectors[key] for key in needed[1:]], vdd, MODEL_OF[kind])
        except ibis.IbisError as error:
            raise BenchError(str(error)) from None
        points[kind] = (lower + upper) / 2
    return points


# Thresholds relative to Vref, which pyibis-ami also skips

def model_block(text, model_name):
    marker = f"[Model] {model_name}"
    if marker not in text:
        raise BenchError(f"no [Model] {model_name}")
    return text.split(marker, 1)[1].split("[Model]", 1)[0].split("[End]", 1)[0]


def keyword_lines(block, keyword, model_name):
    """Lines of one keyword of a model block, up to the next keyword."""
    marker = f"[{keyword}]"
    if marker not in block:
        raise BenchError(f"[Model] {model_name} has no {marker}")
    lines = []
    for line in block.split(marker, 1)[1].splitlines():
        line = line.split("|", 1)[0].strip()
        if line.startswith("["):
            break
        lines.append(line)
    return lines


def scaled(text, name, model_name):
    """A number of the file in SI units, with an optional unit of V or s."""
    value = text.strip()
    for suffix, scale in (("mV", 1e-3), ("V", 1.0), ("ps", 1e-12), ("ns", 1e-9)):
        if value.endswith(suffix):
            value, unit = value[:-len(suffix)], scale
            break
    else:
        unit = 1.0
    try:
        number = float(value) * unit
    except ValueError:
        raise BenchError(f"{name} of {model_name} is garbled: {text.strip()!r}") from None
    if not np.isfinite(number):
        raise BenchError(f"{name} of {model_name} is not finite")
    return number


def relative_thresholds(text, model_name):
    """[Receiver Thresholds] and [External Reference] of a model, values in V and s."""
    block = model_block(text, model_name)
    values = {}
    for line in keyword_lines(block, "Receiver Thresholds", model_name):
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name] = scaled(value, name, model_name)
        elif line:
            words = line.split()
            if len(words) != 2:
                raise BenchError(f"[Receiver Thresholds] of {model_name} has an unparsed line {line!r}")
            values[words[0]] = words[1]
    missing = [name for name in RELATIVE_KEYS + ("Reference_supply",) if name not in values]
    if missing:
        raise BenchError(f"[Receiver Thresholds] of {model_name} lacks {', '.join(missing)}")
    if values["Reference_supply"] != "Ext_ref":
        raise BenchError(f"[Receiver Thresholds] of {model_name} refers to {values['Reference_supply']}, not Ext_ref")
    if not (values["Vinl_ac"] <= values["Vinl_dc"] < 0 < values["Vinh_dc"] <= values["Vinh_ac"]):
        raise BenchError(f"[Receiver Thresholds] of {model_name} has offsets out of order or of the wrong sign")
    reference = [word for line in keyword_lines(block, "External Reference", model_name)
                 for word in line.split()]
    if len(reference) != 3:
        raise BenchError(f"[External Reference] of {model_name} needs typ, min and max, got {reference!r}")
    values["External_reference"] = [scaled(word, "[External Reference]", model_name) for word in reference]
    return values


def check_relative(values, column, points, model_name=ibis.DQ_MODEL):
    """Fail when the threshold that [Receiver Thresholds] gives at a Vref misses the pad's switching
    point there by more than THRESHOLD_TOLERANCE; returns the largest error."""
    if not points:
        raise BenchError("no switching points against Vref")
    reference = values["External_reference"]
    largest = 0.0
    for vref, point in points:
        vth = values["Vth"] + values["Threshold_sensitivity"] * (vref - reference[0])
        centre = vth + (values["Vinl_dc"] + values["Vinh_dc"]) / 2
        error = centre - point
        log(f"{model_name}: Vref {vref * 1e3:.1f} mV, relative window centre {centre * 1e3:.2f} mV, "
            f"pad switches at {point * 1e3:.2f} mV, {error * 1e3:+.2f} mV")
        if abs(error) > THRESHOLD_TOLERANCE:
            raise BenchError(f"[Receiver Thresholds] of {model_name} are centred {error * 1e3:+.1f} mV from the "
                             f"pad's switching point of {point * 1e3:.1f} mV at Vref {vref * 1e3:.1f} mV")
        largest = max(largest, abs(error))
    log(f"{model_name}: the {column} reference is {reference[COLUMN_INDEX[column]] * 1e3:.1f} mV")
    return largest


# Link to the AMI model

def platform_row():
    """Platform and bits as pyibis-ami matches an Executable row on this machine."""
    bits = "64" if platform.architecture()[0] == "64bit" else "32"
    return f"{'Windows' if platform.system().lower() == 'windows' else 'Linux'}, {bits} bits"


def executable_files(path, model_name=ibis.DQ_MODEL):
    """(library, parameter file) names of a model's Executable row for this platform, through pyibis-ami."""
    models = parse_view(path).model_dict["models"]
    if model_name not in models:
        raise BenchError(f"{path} has no [Model] {model_name}")
    model = models[model_name]
    if not model.is_ami:
        raise BenchError(f"[Model] {model_name} of {path} has no [Algorithmic Model], so a board tool cannot "
                         "reach the receive model")
    if not model.dll_file or not model.ami_file:
        rows = ", ".join(f"{row.os} {row.bits} bits" for row in model.ami_executables) or "none"
        raise BenchError(f"[Algorithmic Model] of {model_name} in {path} has no Executable row for this platform "
                         f"({platform_row()}); its rows: {rows}")
    return model.dll_file, model.ami_file


def resolve_link(path, model_name=ibis.DQ_MODEL):
    """Paths of the library and parameter file that a model names, in the folder of the IBIS file."""
    names = executable_files(path, model_name)
    folder = Path(path).resolve().parent
    files = tuple(folder / name for name in names)
    for name, file in zip(names, files):
        if not file.is_file():
            raise BenchError(f"{model_name} names {name}, which is not in {folder}")
    return files


def dc_gain(impulse, response):
    """Area of the response over the area of the impulse."""
    impulse, response = (np.asarray(values, dtype=float).ravel() for values in (impulse, response))
    if impulse.size == 0 or response.size != impulse.size:
        raise BenchError(f"AMI_Init returned {response.size} samples for {impulse.size}")
    if not np.all(np.isfinite(response)):
        raise BenchError("AMI_Init returned samples that are not finite")
    area = impulse.sum()
    if not area != 0:
        raise BenchError("the impulse has no area")
    return float(response.sum() / area)


def check_link(view, folder):
    """Stage the IBIS file and its .ami in folder, build the library there, load both through the
    Executable row and run AMI_Init on a unit impulse; returns the DC gain."""
    view, folder = Path(view), Path(folder)
    library_name, parameter_name = executable_files(view)
    for name in DQ_MODELS[1:]:
        if executable_files(view, name) != (library_name, parameter_name):
            raise BenchError(f"{name} and {ibis.DQ_MODEL} name different AMI files")
    if library_name != ami.LIBRARY:
        raise BenchError(f"{ibis.DQ_MODEL} names {library_name}, but the build makes {ami.LIBRARY}")
    source = view.resolve().parent / parameter_name
    if not source.is_file():
        raise BenchError(f"{ibis.DQ_MODEL} names {parameter_name}, which is not in {source.parent}")
    folder.mkdir(parents=True, exist_ok=True)
    staged = folder / view.name
    if view.resolve() != staged.resolve():
        shutil.copyfile(view, staged)
        shutil.copyfile(source, folder / parameter_name)

    # Build the library beside the staged file, then follow the link as a board tool would
    try:
        ami.build(folder)
        library, parameters = resolve_link(staged)
        model = ami.open_library(library)
        configurator = ami.load_view(parameters)
        impulse = np.zeros(IMPULSE_SAMPLES)
        impulse[0] = 1.0 / ami.SAMPLE
        response = ami.initialize(model, configurator, impulse)
    except ami.AmiError as error:
        raise BenchError(f"AMI link: {error}") from None
    gain = dc_gain(impulse, response)
    log(f"link: {ibis.DQ_MODEL} -> {library.name} and {parameters.name} in {folder}, AMI_Init on a unit impulse "
        f"gives a DC gain of {gain:.5f}")
    if abs(gain - 1.0) > GAIN_TOLERANCE:
        raise BenchError(f"the AMI model's DC gain is {gain:.4f}, not within {GAIN_TOLERANCE} of 1")
    return gain


# Deck

def table_expression(x, voltages, currents):
    pairs = ", ".join(f"{v:.6g}, {i:.6e}" for v, i in zip(voltages, currents))
    return f"pwl({x}, {pairs})"


def behavioural_load(name, node, model):
    """The IBIS pin as clamp tables summed into one current and C_comp to ground."""
    ground = table_expression(f"v({node})", model.gnd_v, model.gnd_i)
    power = table_expression(f"(v(ibis_rail) - v({node}))", model.power_v, model.power_i)
    return [f"Bload_{name} {node} 0 I = {ground}", f"+ + {power}", f"Cload_{name} {node} 0 {model.c_comp:.6e}"]


def bit_points(bits):
    """Driver control points, 0 to 1 V, of a bit list with ramped edges."""
    points = [(0.0, float(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = LEAD + index * UI - EDGE / 2
            points += [(start, float(bits[index - 1])), (start + EDGE, float(bits[index]))]
    return points


def source(name, node, points):
    pairs = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
    return f"V{name} {node} 0 pwl({pairs})"


def bench_deck(header, netlist, corner, models):
    stop = LEAD + max(len(DQ_BITS), len(DQS_BITS)) * UI
    lines = ["* IBIS pin model against the transistor pads", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in BENCH_MODELS]
    lines += [".option rshunt=1e11", "Vsupply vdd 0 {vdd}", "Vodt odt_en 0 {vdd}", "Vdram vddq 0 {vddq}",
              "Venable drive_en 0 1", f"Vrail ibis_rail 0 {models['dq'].rail:.6f}",
              source("data_dq", "data_dq", bit_points(DQ_BITS)),
              source("data_t", "data_t", bit_points(DQS_BITS)),
              source("data_c", "data_c", bit_points([1 - bit for bit in DQS_BITS]))]

    # Place the transistor pads as the lane has them
    lines += [f"Vref_source vref_source 0 {ibis.trained_vref(corner.name):.6f}",
              f"Rvref vref_source vref {VREF_OHM:g}", "Cvref vref 0 {1p*cscale}"]
    lines += ibis.pin_circuit("dq", "dq", "pad_dq", "vref", "vdd", "vdd")
    lines += ibis.pin_circuit("dqs", "dqs", "pad_dqs_t", "pad_dqs_c", "vdd", "vdd")
    lines += ["Xterm_dqs_c pad_dqs_c odt_en 0 term"]

    # Give the unterminated pad its own Vref, so its receiver does not kick the other's
    lines += [f"Rvref_off vref_source vref_off {VREF_OHM:g}", "Cvref_off vref_off 0 {1p*cscale}"]
    lines += ibis.pin_circuit("dq_off", "dq", "pad_dq_off", "vref_off", "vdd", "vdd", odt="0")

    # Place the IBIS loads
    lines += behavioural_load("dq", "ibis_dq", models["dq"])
    lines += behavioural_load("dq_off", "ibis_dq_off", models["dq_off"])
    lines += behavioural_load("dqs_t", "ibis_dqs_t", models["dqs"])
    lines += behavioural_load("dqs_c", "ibis_dqs_c", models["dqs_c"])

    # Drive each pair of loads from its own copy of the DRAM driver
    for transistor, model, data in (("pad_dq", "ibis_dq", "data_dq"), ("pad_dq_off", "ibis_dq_off", "data_dq"),
                                    ("pad_dqs_t", "ibis_dqs_t", "data_t"), ("pad_dqs_c", "ibis_dqs_c", "data_c")):
        lines += [f"Xdriver_{transistor} {transistor} {data} drive_en vddq dram_driver",
                  f"Xdriver_{model} {model} {data} drive_en vddq dram_driver"]

    probes = " ".join(f"v({node})" for _, pad, model in PINS for node in (pad, model))
    lines += [f".tran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {STEP * 1e12:g}p", ".control", "run",
              f"write ibis_bench.raw {probes}", ".endc", ".end"]
    return lines


def compare(vectors):
    figures = {}
    for name, pad, model in PINS:
        needed = ["time", f"v({pad})", f"v({model})"]
        missing = [key for key in needed if key not in vectors]
        if missing:
            raise BenchError(f"the run lacks {', '.join(missing)}")
        difference, swing, percent = pin_error(vectors["time"], vectors[f"v({pad})"],
                                               vectors["time"], vectors[f"v({model})"])
        log(f"{name}: largest difference {difference * 1e3:.2f} mV over a swing of {swing * 1e3:.1f} mV, "
            f"{percent:.2f} %")
        figures[name] = percent
    return figures


def run(folder, header, netlist, corner, view):
    log(f"corner {corner.name}: vdd {corner.vdd:g} V, {corner.temp:g} C, vddq {corner.vddq:g} V, "
        f"rscale {corner.rscale:g}, cscale {corner.cscale:g}, wirescale {corner.wirescale:g}")
    models = load_view(view, corner.name)
    for kind, model in models.items():
        log(f"{MODEL_OF[kind]}: {TABLE_COLUMN[corner.name]} tables, C_comp {model.c_comp * 1e15:.1f} fF "
            f"({C_COMP_PICK[corner.name]}), rail {model.rail:g} V")
        if abs(model.rail - corner.vdd) > RAIL_TOLERANCE:
            raise BenchError(f"{MODEL_OF[kind]} has a rail of {model.rail:g} V in its {TABLE_COLUMN[corner.name]} "
                             f"column against vdd {corner.vdd:g} V at {corner.name}")
    text = Path(view).read_text()
    column = TABLE_COLUMN[corner.name]
    windows = {kind: spec_thresholds(text, MODEL_OF[kind], column) for kind in MODEL_OF}
    relative = {name: relative_thresholds(text, name) for name in DQ_MODELS}
    for name, values in relative.items():
        reference = values["External_reference"][COLUMN_INDEX[column]]
        if abs(reference - ibis.trained_vref(corner.name)) > 0.5e-3:
            raise BenchError(f"[External Reference] of {name} is {reference * 1e3:.1f} mV in its {column} column, "
                             f"not the trained Vref of {ibis.trained_vref(corner.name) * 1e3:.1f} mV")
    gain = check_link(view, folder)
    try:
        ibis.run_deck(folder, "ibis_threshold", ibis.threshold_deck(header, netlist, corner))
        thresholds = raw.read(Path(folder) / "ibis_threshold.raw")
        ibis.run_deck(folder, "ibis_bench", bench_deck(header, netlist, corner, models))
        vectors = raw.read(Path(folder) / "ibis_bench.raw")
    except (ibis.IbisError, raw.RawError) as error:
        raise BenchError(str(error)) from None
    # The ODT-off model has the receiver of the ODT-on one
    switching = switching_points(thresholds, corner.vdd)
    switching["dq_off"] = switching["dq"]
    check_thresholds(windows, switching)
    try:
        points = ibis.vref_switching(thresholds, corner.vdd, corner.name)
    except ibis.IbisError as error:
        raise BenchError(str(error)) from None
    for name, values in relative.items():
        check_relative(values, column, points, name)
    figures = compare(vectors)
    log(f"AMI link DC gain {gain:.5f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the IBIS pin model with the transistor pads on a 40 ohm edge.")
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--ibis", default=str(ibis.VIEW), help="IBIS file to check")
    args = parser.parse_args(argv)
    environment = corners.from_environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if environment:
            if args.corner or args.folder:
                parser.error("signoff sets the corner and the folder")
            corner = blocks.Corner.from_values(environment["name"], environment)
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        else:
            name = args.corner or "tt"
            folder = Path(args.folder or ROOT / "build" / "ibis_bench" / name).resolve()
            header, netlist, corner = blocks.hand_setup(name, folder, cells=CELLS)
        figures = run(folder, header, netlist, corner, args.ibis)
        pin, value = worst(figures)
    except (BenchError, blocks.BlockError, OSError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = max(0.0, used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime)
        log(f"child processes used {cpu:.1f} s of CPU")
    log(f"worst pin {pin}")
    print(f"pin_error_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
