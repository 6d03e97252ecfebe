"""IBIS view of the DQ and DQS pins."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, corners, ngspice, raw

ROOT = corners.ROOT
CELLS = ["term", "rx_bias", "dq_rx", "dqs_rx"]
VIEW = ROOT / "views" / "dasher_strobe.ibs"
COMMAND = "python3 -m dasher.ibis (make ibis)"

# The AMI parameter file declares AMI_Version 7.0, which an IBIS file below 5.1 may not carry
IBIS_VERSION = "7.0"

# IBIS columns: the specification puts ss in min and ff in max.
COLUMNS = ("tt", "ss", "ff")

# Pins of the byte lane and their models
DQ_MODEL = "DQ_ODT40"
DQ_OFF_MODEL = "DQ_ODT_OFF"
DQ_SELECTOR = "DQ"
DQS_MODEL = "DQS_ODT40"
DQS_C_MODEL = "DQS_C_ODT40"
PINS = [(f"DQ{bit}", DQ_SELECTOR) for bit in range(8)] + [("DQS_t", DQS_MODEL), ("DQS_c", DQS_C_MODEL)]
KINDS = ("dq", "dqs", "dqs_c")

# Swept pin circuits: label, pin kind and the node on the ODT enable
SWEPT = (("dq", "dq", "odt_en"), ("dqs", "dqs", "odt_en"), ("dqs_c", "dqs_c", "odt_en"), ("dq_off", "dq", "0"))
SUPPLY_PINS = [("VDD", "POWER"), ("VSS", "GND")]

# Sweep and table grids, V
SWEEP = (-0.9, 1.55, 0.005)
TABLE = (-0.75, 1.5, 0.025)
THRESHOLD_SPAN = (0.05, 0.30, 0.5e-3)

# A vdd share that stays below this is leakage, which would give a noisy, non-monotonic table
POWER_FLOOR = 1e-6          # A

# Receiver thresholds
OFFSET_ALLOWANCE = 0.025    # V, the specification's untrimmed offset limit at the pin
VREF_STEP = 2.5e-3          # V a Vref code

# Take the DQ threshold at the Vref that training reaches at each corner, not at the untrained
# 0.235 vddq, because the pad levels follow the termination (rscale) and training moves Vref by
# up to 16 mV. Codes from the lane bench's training in CI (Lane codes, Trained codes).
TRAINED_VREF_CODE = {"tt": 47, "ss": 50, "ff": 43}

# Vref either side of the trained level for Threshold_sensitivity, V
VREF_OFFSETS = (("dq_low", -0.020), ("dq", 0.0), ("dq_high", 0.020))

# The dq_rx delay fit holds for edges no slower than the slowest of its deck, so Tslew_ac is
# the time that edge takes across the window of Vinl_ac to Vinh_ac.
SLOWEST_EDGE = min(abs(after - before) / ramp for before, after, ramp, _ in blocks.RX_EDGES)   # V/ps
TSLEW_AC = 2 * OFFSET_ALLOWANCE / SLOWEST_EDGE * 1e-12                                         # s

# AMI receive model of the DQ pins, named relative to the folder of the IBIS file
PLATFORM = "Linux_gcc_64"
AMI_LIBRARY = "dasher_rx.so"
AMI_PARAMETERS = "dasher_rx.ami"

# Strobe crossing slope after the channel stand-in of the dqs_rx duty bench
STROBE_SLOPE = 2.8e9        # V/s

# C_comp from the pin admittance
AC_HZ = 4e9                 # Nyquist of 8 Gb/s
BIAS_SHARES = (0.0, 0.25, 0.5)      # of vddq, low level, mid-level and high level of the pin


class IbisError(RuntimeError):
    pass


def log(text):
    print(f"ibis: {text}", file=sys.stderr, flush=True)


# Pin circuits

def pin_circuit(name, kind, pad, other, vdd, enable, odt="odt_en"):
    """Lines of one pin as it sits in the lane: its term cell and its receiver inputs with rx_bias.

    other is the receivers' second input (Vref for DQ, the other strobe pin for DQS). A strobe pin
    carries both receivers of the pair, rx_rise with DQS_t and rx_fall with DQS_c on the true
    input, so kind dqs (DQS_t) and kind dqs_c (DQS_c) each hold one true and one inverting input.
    """
    if kind not in KINDS:
        raise IbisError(f"unknown pin kind {kind!r}")
    lines = [f"Xterm_{name} {pad} {odt} 0 term", f"Xbias_{name} {enable} vbn_{name} vbp_{name} {vdd} 0 rx_bias"]
    if kind == "dq":
        receivers = [(f"Xrx_{name}", f"{pad} {other}", f"out_{name}", "dq_rx")]
    else:
        true, complement = (pad, other) if kind == "dqs" else (other, pad)
        receivers = [(f"Xrx_{name}_rise", f"{true} {complement}", f"out_{name}_rise", "dqs_rx"),
                     (f"Xrx_{name}_fall", f"{complement} {true}", f"out_{name}_fall", "dqs_rx")]
    for instance, inputs, out, receiver in receivers:
        lines += [f"{instance} {inputs} {out} vbn_{name} vbp_{name} {vdd} 0 {receiver}",
                  f"C{out} {out} 0 {{0.6f*cscale}}"]
    return lines


def outputs(name, kind):
    """Receiver output nodes of a pin circuit."""
    if kind not in KINDS:
        raise IbisError(f"unknown pin kind {kind!r}")
    return [f"out_{name}"] if kind == "dq" else [f"out_{name}_rise", f"out_{name}_fall"]


def switching(x, levels, vdd, name):
    """(lower, upper) pad voltages at which the pin's receivers switch in a sweep.

    A DQ pin has one receiver, so both are its switching point. A strobe pin
    has two, and the pair holds its state between their switching points.
    """
    found = sorted(crossing(x, level, vdd / 2, f"{name} receiver") for level in levels)
    if len(found) not in (1, 2):
        raise IbisError(f"{name}: {len(found)} receiver outputs, expected one or two")
    return found[0], found[-1]


def pin_voltages(start, stop, step):
    count = int(round((stop - start) / step))
    return start + step * np.arange(count + 1)


# Running decks

def run_deck(folder, name, lines):
    """Run one deck in folder and return its log; any error line fails it."""
    deck = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    try:
        text, code, cpu = ngspice.run_counted(folder, name, lines)
    except ngspice.SimulationError as error:
        raise IbisError(str(error)) from None
    log(f"deck {name}: {cpu:.1f} s CPU")
    if code != 0:
        raise IbisError(f"ngspice exited with {code} on {deck}, see {log_path}")
    cleaned = ngspice.IGNORED.sub("", text)
    failure = ngspice.FAILURE.search(cleaned)
    if failure:
        line = cleaned[cleaned.rfind("\n", 0, failure.start()) + 1:cleaned.find("\n", failure.end())]
        raise IbisError(f"ngspice reported '{line.strip()}' on {deck}, see {log_path}")
    return text


def read_vectors(path, names):
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise IbisError(str(error)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise IbisError(f"{path} lacks {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise IbisError(f"{name} in {path} is not finite")
    return vectors


# Sweeps of one corner

@dataclass
class PinData:
    gnd_clamp: np.ndarray       # A into the pin at the table voltages, ground referenced
    power_clamp: np.ndarray     # A into the pin at the table voltages, vdd referenced
    c_comp: float
    c_points: list
    vinl: float
    vinh: float
    threshold: float            # upper switching point
    threshold_low: float        # lower switching point, the same as threshold for DQ
    vref_points: tuple = ()     # (Vref, switching point) pairs of DQ, V
    sensitivity: float = float("nan")   # dVth/dVref of DQ


@dataclass
class CornerData:
    name: str
    vdd: float
    temp: float
    vddq: float
    pins: dict


def trained_vref(corner_name):
    if corner_name not in TRAINED_VREF_CODE:
        raise IbisError(f"no trained Vref code for corner {corner_name!r}")
    return TRAINED_VREF_CODE[corner_name] * VREF_STEP


def sweep_deck(header, netlist, corner):
    """DC sweeps of the pins with bias on and off, receiver thresholds and the pin admittance."""
    vddq = corner.vddq
    mid = 0.25 * vddq
    vref = trained_vref(corner.name)
    lines = ["* IBIS sweeps of the DQ and DQS pins", f".include {header}", f".include {netlist}",
             ".option rshunt=1e11", "Vodt odt_en 0 {vdd}", "Von bias_on 0 {vdd}", "Voff bias_off 0 0",
             f"Vref_dc vref 0 {vref:.6f}", f"Vmid mid 0 {mid:.6f}"]

    # Sweep each pin with bias on and off, each copy on its own supply
    lines.append("Vpin pin 0 0")
    for label, kind, odt in SWEPT:
        other = "vref" if kind == "dq" else "mid"
        for state in ("on", "off"):
            name = f"{label}_{state}"
            lines += [f"Vsense_{name} pin pad_{name} 0", f"Vdd_{name} vdd_{name} 0 {{vdd}}"]
            lines += pin_circuit(name, kind, f"pad_{name}", other, f"vdd_{name}", f"bias_{state}", odt)

    # Find each receiver's threshold against its second input
    lines += ["Vthreshold thr 0 0", "Vdd_thr vdd_thr 0 {vdd}"]
    lines += pin_circuit("dq_thr", "dq", "thr", "vref", "vdd_thr", "bias_on")
    lines += pin_circuit("dqs_thr", "dqs", "thr", "mid", "vdd_thr", "bias_on")
    lines += pin_circuit("dqs_c_thr", "dqs_c", "thr", "mid", "vdd_thr", "bias_on")

    # Measure the admittance at three levels of the swing
    for label, kind, odt in SWEPT:
        other = "vref" if kind == "dq" else "mid"
        for index, share in enumerate(BIAS_SHARES):
            name = f"{label}_ac{index}"
            lines += [f"Vac_{name} pad_{name} 0 dc {share * vddq:.6f} ac 1", f"Vdd_{name} vdd_{name} 0 {{vdd}}"]
            lines += pin_circuit(name, kind, f"pad_{name}", other, f"vdd_{name}", "bias_on", odt)

    start, stop, step = SWEEP
    low, high, fine = THRESHOLD_SPAN
    lines += [".control", f"dc Vpin {start} {stop} {step}", "write sweep.raw",
              f"dc Vthreshold {low} {high} {fine}", "write threshold.raw",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write admittance.raw", ".endc", ".end"]
    return lines


def threshold_deck(header, netlist, corner):
    """DC sweep of each receiver input with its other input where the lane holds it, and of
    the DQ receiver with Vref moved either side of the trained level."""
    low, high, step = THRESHOLD_SPAN
    vref = trained_vref(corner.name)
    lines = ["* Receiver switching points of the transistor pads", f".include {header}", f".include {netlist}",
             ".option rshunt=1e11", "Vsupply vdd 0 {vdd}", "Vodt odt_en 0 {vdd}",
             f"Vmid mid 0 {0.25 * corner.vddq:.6f}", "Vthreshold thr 0 0"]
    for name, offset in VREF_OFFSETS:
        lines.append(f"Vref_{name} vref_{name} 0 {vref + offset:.6f}")
        lines += pin_circuit(name, "dq", "thr", f"vref_{name}", "vdd", "vdd")
    for kind in ("dqs", "dqs_c"):
        lines += pin_circuit(kind, kind, "thr", "mid", "vdd", "vdd")
    lines += [".control", f"dc Vthreshold {low} {high} {step}", "write ibis_threshold.raw", ".endc", ".end"]
    return lines


def vref_switching(vectors, vdd, corner_name):
    """(Vref, switching point) of the DQ receiver at each Vref of the threshold deck, V."""
    vref = trained_vref(corner_name)
    points = []
    for name, offset in VREF_OFFSETS:
        key = f"v(out_{name})"
        if "v(thr)" not in vectors or key not in vectors:
            raise IbisError(f"the threshold sweep lacks {key if 'v(thr)' in vectors else 'v(thr)'}")
        point, _ = switching(vectors["v(thr)"], [vectors[key]], vdd, name)
        points.append((vref + offset, point))
    return points


def sensitivity(points):
    """Least-squares slope of the switching point against Vref from (Vref, point) pairs."""
    try:
        data = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise IbisError(f"switching points are garbled: {points!r}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise IbisError(f"need two or more (Vref, switching point) pairs, got {points!r}")
    if not np.all(np.isfinite(data)):
        raise IbisError("a Vref or switching point is not finite")
    vrefs, switching_points = data[:, 0], data[:, 1]
    if np.ptp(vrefs) < 1e-3:
        raise IbisError("the Vref values lie within 1 mV, too close for a slope")
    return float(np.polyfit(vrefs, switching_points, 1)[0])


def measure_corner(folder, header, netlist, corner):
    folder = Path(folder)
    run_deck(folder, "sweep", sweep_deck(header, netlist, corner))

    # Move Vref either side of the trained level
    run_deck(folder, "ibis_threshold", threshold_deck(header, netlist, corner))
    vref_points = vref_switching(read_vectors(folder / "ibis_threshold.raw", ["v(thr)"]), corner.vdd, corner.name)
    slope = sensitivity(vref_points)
    log(f"{corner.name} dq: switching at " + ", ".join(f"{point * 1e3:.2f}" for _, point in vref_points) +
        " mV with Vref at " + ", ".join(f"{vref * 1e3:.1f}" for vref, _ in vref_points) +
        f" mV, dVth/dVref {slope:.4f}")

    labels = [label for label, _, _ in SWEPT]
    currents = [f"i(vsense_{label}_{state})" for label in labels for state in ("on", "off")]
    sweep = read_vectors(folder / "sweep.raw", ["v(pin)"] + currents + [f"i(vdd_{label}_off)" for label in labels])
    threshold = read_vectors(folder / "threshold.raw", ["v(thr)"] + [f"v({out})" for kind in KINDS
                                                                     for out in outputs(f"{kind}_thr", kind)])
    admittance = read_vectors(folder / "admittance.raw", ["frequency"] + [f"i(vac_{label}_ac{index})"
                                                                           for label in labels
                                                                           for index in range(len(BIAS_SHARES))])
    pins = {}
    for label, kind, _ in SWEPT:
        gnd_clamp, power_clamp = split_clamps(sweep["v(pin)"], sweep[f"i(vsense_{label}_on)"],
                                              sweep[f"i(vdd_{label}_off)"], corner.vdd)
        points = [pin_capacitance(admittance[f"i(vac_{label}_ac{index})"][0], admittance["frequency"][0])
                  for index in range(len(BIAS_SHARES))]

        # The receiver is swept on its own, so the DQ switching point holds with ODT off too
        lower, upper = switching(threshold["v(thr)"], [threshold[f"v({out})"] for out in outputs(f"{kind}_thr", kind)],
                                 corner.vdd, kind)
        pins[label] = PinData(gnd_clamp, power_clamp, float(np.mean(points)), points,
                              lower - OFFSET_ALLOWANCE, upper + OFFSET_ALLOWANCE, upper, lower)
        if kind == "dq":
            pins[label].vref_points, pins[label].sensitivity = tuple(vref_points), slope
        at_mid = np.interp(0.125, table_voltages(), gnd_clamp)
        log(f"{corner.name} {label}: C_comp {np.mean(points) * 1e15:.1f} fF (" +
            ", ".join(f"{c * 1e15:.1f}" for c in points) + " fF at " +
            ", ".join(f"{share * corner.vddq * 1e3:.0f}" for share in BIAS_SHARES) + " mV), switching at "
            f"{lower * 1e3:.1f} and {upper * 1e3:.1f} mV, pin current {at_mid * 1e3:.3f} mA at 0.125 V")
    return CornerData(corner.name, corner.vdd, corner.temp, corner.vddq, pins)


# Tables

def table_voltages():
    return pin_voltages(*TABLE)


def split_clamps(pin, total, supply_off, vdd):
    """Ground- and vdd-referenced tables from the sweeps, currents into the pin.

    total is the pin current with the bias on. The copy with its bias off draws from vdd only what
    flows out of its pin, so its supply current, taken from its value with the pin at vdd, is the
    power clamp. The ground clamp is the rest, so the two tables sum to the pin current. A share
    below POWER_FLOOR at every voltage stays in the ground clamp.
    """
    pin, total, supply_off = (np.asarray(x, dtype=float) for x in (pin, total, supply_off))
    if not (len(pin) == len(total) == len(supply_off)) or len(pin) < 2:
        raise IbisError("sweep vectors are empty or of unequal length")
    if np.any(np.diff(pin) <= 0):
        raise IbisError("sweep voltages do not rise")
    grid = table_voltages()
    if pin[0] > min(grid[0], vdd - grid[-1]) + 1e-9 or pin[-1] < max(grid[-1], vdd - grid[0]) - 1e-9:
        raise IbisError(f"sweep {pin[0]:g} to {pin[-1]:g} V does not cover the tables at vdd {vdd:g} V")

    # ngspice gives a source current from its plus node through the source, and vdd supplies a negative one
    drawn = supply_off - np.interp(vdd, pin, supply_off)
    if np.max(np.abs(drawn)) < POWER_FLOOR:
        drawn = np.zeros_like(drawn)
    gnd_clamp = np.interp(grid, pin, total - drawn)
    power_clamp = np.interp(vdd - grid, pin, drawn)
    return gnd_clamp, power_clamp


def pin_capacitance(current, frequency):
    """Capacitance of the pin from the source current of a 1 V AC drive."""
    frequency = complex(frequency).real
    if not frequency > 0:
        raise IbisError(f"AC frequency {frequency!r} is not positive")
    admittance = -complex(current)
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise IbisError(f"pin capacitance {capacitance:g} F is not positive")
    return capacitance


def crossing(x, y, level, name):
    """First x where y crosses level, linear between samples."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = y > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise IbisError(f"{name} output never crosses {level:g} V")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# Writing the file

def current_text(value):
    return f"{value:.5e}"


def table_lines(keyword, grid, columns):
    lines = [f"[{keyword}]", "| voltage     I(typ)        I(min)        I(max)"]
    for row, voltage in enumerate(grid):
        lines.append(f"{voltage:8.3f}  " + "  ".join(current_text(column[row]) for column in columns))
    return lines


def relative_threshold_lines(data):
    """[Receiver Thresholds] of DQ against the trained Vref of typ, and [External Reference]."""
    typ = data["tt"].pins["dq"]
    if not np.isfinite(typ.sensitivity):
        raise IbisError("no Threshold_sensitivity measured for DQ at tt")
    offset = OFFSET_ALLOWANCE
    return ["[Receiver Thresholds]",
            f"Vth = {typ.threshold:.4f}",
            f"Vinh_ac = {offset:+.4f}", f"Vinh_dc = {offset:+.4f}",
            f"Vinl_ac = {-offset:+.4f}", f"Vinl_dc = {-offset:+.4f}",
            f"Tslew_ac = {TSLEW_AC * 1e12:.0f}ps",
            f"Threshold_sensitivity = {typ.sensitivity:.4f}",
            "Reference_supply Ext_ref",
            "[External Reference] " + " ".join(f"{trained_vref(corner):.4f}" for corner in COLUMNS)]


def algorithmic_model_lines():
    return ["[Algorithmic Model]", f"Executable {PLATFORM} {AMI_LIBRARY} {AMI_PARAMETERS}",
            "[End Algorithmic Model]"]


def model_lines(name, kind, data, note):
    typ, slow, fast = (data[corner].pins[kind] for corner in COLUMNS)
    capacitances = [pin.c_comp for pin in (typ, slow, fast)]

    # Put the smallest C_comp under min and the largest under max, as IBIS tools expect
    lines = [f"[Model] {name}", "Model_type Input", f"Vinl = {typ.vinl:.4f}", f"Vinh = {typ.vinh:.4f}",
             f"C_comp {capacitances[0]:.4e} {min(capacitances):.4e} {max(capacitances):.4e}",
             "[Model Spec]", "| subparameter typ min max",
             f"Vinl {typ.vinl:.4f} {slow.vinl:.4f} {fast.vinl:.4f}",
             f"Vinh {typ.vinh:.4f} {slow.vinh:.4f} {fast.vinh:.4f}",
             "[Temperature Range] " + " ".join(f"{data[corner].temp:g}" for corner in COLUMNS),
             "[Voltage Range] " + " ".join(f"{data[corner].vdd:.4f}" for corner in COLUMNS)]
    if kind in ("dq", "dq_off"):
        lines += relative_threshold_lines(data) + algorithmic_model_lines()
    grid = table_voltages()
    lines += table_lines("GND Clamp", grid, [pin.gnd_clamp for pin in (typ, slow, fast)])
    lines += table_lines("POWER Clamp", grid, [pin.power_clamp for pin in (typ, slow, fast)])
    return [f"| {note}"] + lines + [""]


def strobe_offsets(data):
    """Differential switching points of the strobe pair, DQS_t less DQS_c, at each corner.

    Each corner gives (high with DQS_t swept, high with DQS_c swept, low with DQS_t swept, low with
    DQS_c swept): the strobe goes high above the first two and low below the last two. The sweeps
    differ by a few millivolts because the common mode moves with the swept pin.
    """
    offsets = {}
    for corner in COLUMNS:
        mid = 0.25 * data[corner].vddq
        true, complement = data[corner].pins["dqs"], data[corner].pins["dqs_c"]
        offsets[corner] = (true.threshold - mid, mid - complement.threshold_low,
                           true.threshold_low - mid, mid - complement.threshold)
    return offsets


def ibis_text(data):
    """The IBIS file for corners tt, ss and ff."""
    missing = [corner for corner in COLUMNS if corner not in data]
    if missing:
        raise IbisError(f"no sweeps at {', '.join(missing)}")
    offsets = strobe_offsets(data)
    vrefs = " ".join(f"{trained_vref(corner) * 1e3:.1f}" for corner in COLUMNS)
    slopes = " ".join(f"{data[corner].pins['dq'].sensitivity:.3f}" for corner in COLUMNS)
    switching = [" ".join(f"{offsets[corner][side] * 1e3:+.1f}" for corner in COLUMNS) for side in range(4)]
    every = [abs(value) for values in offsets.values() for value in values]
    shift = max(every) / STROBE_SLOPE
    high = max(every) + OFFSET_ALLOWANCE
    lines = [f"| Generated by {COMMAND}",
             "| from ngspice sweeps of the schematic pin circuits at tt, ss and ff.",
             "| Do not edit by hand.",
             f"[IBIS Ver] {IBIS_VERSION}",
             f"[File Name] {VIEW.name}",
             "[File Rev] 1.0",
             "[Source] ngspice DC and AC sweeps of the ASAP7 schematic cells term,",
             "rx_bias, dq_rx and dqs_rx, pre-layout, with estimated wire loads.",
             "typ is tt, min is ss and max is ff.",
             "[Notes] Receive pins of the Dasher-strobe read slice with the 40 ohm",
             "on-die termination on. The clamp tables hold the termination leg, the",
             "strobe pull-ups and pull-downs and the receiver inputs. The controller",
             "package is not modelled, so the package values are zero. The DQ pins",
             f"take their model from [Model Selector] {DQ_SELECTOR}: {DQ_MODEL} by default, as every",
             f"read has it, or {DQ_OFF_MODEL}, the same pin with the termination off.",
             "DQ: Vref is trained. [Receiver Thresholds] gives Vth with Vref at the",
             "typ value of [External Reference] and moves it by Threshold_sensitivity",
             "times any change of the reference, so set the reference to the Vref",
             f"that your controller trains. dVth/dVref is {slopes}",
             "(typ, min, max) over 40 mV of Vref. Vinl and Vinh in [Model Spec] are",
             "absolute and lie 25 mV either side of the switching point with Vref at",
             f"the trained level of each corner ({vrefs} mV). Tslew_ac is",
             "the slowest edge at which the receiver delay was characterised.",
             f"Both DQ models carry the AMI receive model {AMI_LIBRARY} with",
             f"{AMI_PARAMETERS}, both in the folder of this file.",
             "DQS: each pin carries the true input of one dqs_rx and the inverting",
             "input of another. The strobe goes high when DQS_t - DQS_c rises above",
             f"{switching[0]} mV (typ, min, max) with DQS_c at vddq/4 and",
             f"{switching[1]} mV with DQS_t at vddq/4, goes low when it falls below",
             f"{switching[2]} mV and {switching[3]} mV, and holds its",
             "state in between, so an idle pair keeps the low state that the",
             "postamble left. vdiff covers both switching points with 25 mV for",
             f"mismatch. At {STROBE_SLOPE * 1e-9:.1f} mV/ps each strobe edge follows its 0 V",
             f"crossing by up to {shift * 1e12:.1f} ps, rising and falling edges alike. Vinl",
             "and Vinh of DQS_t and DQS_c lie 25 mV outside the two switching points",
             "and hold with the other pin at vddq/4.",
             "C_comp: pair the min tables (ss) with the max C_comp and the max tables",
             "(ff) with the min C_comp.",
             "[Component] Dasher-strobe",
             "[Manufacturer] Dasher-strobe",
             "[Package]",
             "| variable typ min max",
             "R_pkg 0 NA NA",
             "L_pkg 0 NA NA",
             "C_pkg 0 NA NA",
             "[Pin] signal_name model_name"]
    numbers = {}
    for number, (signal, model) in enumerate(PINS + SUPPLY_PINS, start=1):
        numbers[signal] = number
        lines.append(f"{number:<4} {signal:<8} {model}")
    lines += ["[Diff Pin] inv_pin vdiff tdelay_typ tdelay_min tdelay_max",
              f"{numbers['DQS_t']:<4} {numbers['DQS_c']:<4} {high:.4f} 0 NA NA", ""]
    lines += [f"[Model Selector] {DQ_SELECTOR}", f"{DQ_MODEL:<12} ODT on, 40 ohm to vss, for every read",
              f"{DQ_OFF_MODEL:<12} ODT off", ""]
    lines += model_lines(DQ_MODEL, "dq", data, "DQ bit against the trained Vref of each corner")
    lines += model_lines(DQ_OFF_MODEL, "dq_off", data, "DQ bit with odt_en low, the receiver as in DQ_ODT40")
    lines += model_lines(DQS_MODEL, "dqs", data, "DQS_t with DQS_c at vddq/4")
    lines += model_lines(DQS_C_MODEL, "dqs_c", data, "DQS_c with DQS_t at vddq/4")
    lines.append("[End]")
    return "\n".join(lines) + "\n"


def generate(folder, output, corner_names=COLUMNS):
    data = {}
    for name in corner_names:
        header, netlist, corner = blocks.hand_setup(name, Path(folder) / name, cells=CELLS)
        log(f"corner {name}: vdd {corner.vdd:g} V, {corner.temp:g} C, vddq {corner.vddq:g} V, "
            f"rscale {corner.rscale:g}, cscale {corner.cscale:g}")
        data[name] = measure_corner(Path(folder) / name, header, netlist, corner)
    text = ibis_text(data)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    log(f"wrote {output}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sweep the DQ and DQS pins at tt, ss and ff and write the IBIS file.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ibis"), help="run folder")
    parser.add_argument("--output", default=str(VIEW), help="IBIS file to write")
    args = parser.parse_args(argv)
    try:
        generate(args.folder, args.output)
    except (IbisError, blocks.BlockError, OSError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
