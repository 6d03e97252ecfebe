"""Block measurement for the real-number model."""

import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, ngspice, prbs, raw
from . import measure as waveform

ROOT = corners.ROOT
LEAVES = ["term", "rx_bias", "dq_rx", "dqs_rx", "dqs_gate", "dl_cell", "clk_buf", "word_timer",
          "sampler", "demux", "dq_split"]
PARENTS = {"delay_line": "spice/delay_line.sp"}
BENCH_MODELS = {"channel": "bench/channel.sp", "dram": "bench/dram.sp", "clock_pins": "bench/clock_pins.sp"}
PARAMS_NAME = "model.params"
MAGIC = ("dasher_model_parameters", "1")
WORKERS = 2

UI = 125.0                  # ps
BURST_BITS = 16
EDGE = 25.0                 # DRAM driver edge, ps
CELLS = 16                  # dl_cell in a delay line
LOADS = 8                   # unit loads in a dl_cell
TRIM_CELLS = 4              # dl_cell in a clk_buf trim
TRIM_CODES = 32
LINE_CODES = 128
TRAN = "1p {stop:.0f}p 0 2p"     # the lane's own time step
OPTIONS = ".option rshunt=1e11 trtol=1"

# channel
AC_STEP_HZ = 25e6
AC_TOP_HZ = 60e9
RESPONSE_MAX = 12000        # samples of a step response, 1 ps each
RESPONSE_TOLERANCE = 1e-3   # V per V left to settle after the last sample
VREF_SHARE = 0.235          # Vref over vddq in the decks, near the pad's best threshold

# receivers
DQ_CM = [0.05, 0.10, 0.15, 0.20, 0.25]
DQS_CM = [0.0, 0.0625, 0.125, 0.1875, 0.25]
# The strobe never crosses near 0 V common mode, where the deck's edges stalled
# a fast-corner run, so the delays there are those of the next grid point.
DQS_DELAY_CM = DQS_CM[1:]
BUILTIN_GUESS = 0.030       # centres the dqs_rx delay edges before the DC run gives the real value
# Each edge: level before and after (V, from the threshold), ramp and time to the next edge (ps).
RX_EDGES = [(-0.100, 0.010, 25, 200), (0.010, -0.100, 25, 200), (-0.100, 0.020, 25, 200),
            (0.020, -0.020, 25, 200), (-0.020, 0.050, 25, 200), (0.050, -0.050, 25, 200),
            (-0.050, 0.100, 100, 200), (0.100, -0.100, 100, 200), (-0.100, 0.100, 25, 200),
            (0.100, -0.100, 200, 250)]
STROBE_EDGES = [(-0.250, 0.020, 80, 200), (0.020, -0.110, 35, 200), (-0.110, 0.040, 45, 200),
                (0.040, -0.110, 35, 200)]
POLES = (1, 2, 3)
TAU_GRID = np.arange(1.0, 30.01, 1.0)
OFFSET_SEEDS = 30
MISMATCH_MV = 10.0          # threshold sigma of one fin
OFFSET_SPAN = 0.016         # V either side of zero in the offset sweep
OFFSET_STEP = 0.25e-3
BUILTIN_SPAN = (-0.010, 0.150)
BUILTIN_STEP = 0.5e-3
NOISE_BAND = (1e6, 100e9)

# delay lines
CHAIN_STATES = [[LOADS] * 4 + [r] + [0] * 3 for r in range(LOADS)]
CHAIN_MEASURED = range(2, 7)
CHAIN_HALF = 400.0          # ps between the chain's edges, past eight cells at the slowest corner
HEAD_HALF = 300.0
CLOCK_HALF = 250.0          # ps between the edges into clk_buf and dq_split
CHECK_MARGIN = 1.15         # stop of a whole-line check past its composed delay
CLOCK_TAIL = 450.0          # ps after the falling input for the slowest trim at the slowest corner
# Whole strobe lines run at two codes with clk_buf at trim codes that are
# anchors of the trim tables, and whole deskew lines at the two ends.
STROBE_CHECKS = [(37, 8, 24), (64, 24, 8)]
DESKEW_CHECKS = [(0,), (127,)]
TRIM_ANCHORS = [(0, 31), (16, 16), (31, 0)]
SETTLE = 150.0              # ps before the first stimulus edge in decks started with uic

# sampler and back end
SAMPLER_BRACKET = (-25.0, 25.0)
SAMPLER_STEPS = 7
SAMPLER_ALLOWANCE = 1.1     # clock to q against the centred-data value, the 10 % criterion
SAMPLER_HOLD = 0.1          # share of vdd the holding output may move
SAMPLER_TEST = 330.0        # ps, the clock edge that samples the data under test
SAMPLER_TAIL = 110.0
GATE_OPEN = 100.0           # ps, gate_en rises
GATE_FIRST = 350.0          # ps, first rising strobe edge at the gate
GATE_TAIL = 500.0           # ps after the last strobe edge, past the closing of open at the slowest corner
BACKEND_RAMP = 100.0        # ps, supply ramp
BACKEND_OPEN = 200.0
BACKEND_FIRST = 450.0       # ps, first rising strobe edge at the clocks
BACKEND_TAIL = 800.0        # ps after the fourth clk_odd edge, past the load pulse at the slowest corner
BACKEND_WORD = [1, 1, 0, 1]


class BlockError(RuntimeError):
    pass


def log(text):
    print(f"blocks: {text}", flush=True)


# Running decks

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vddq: float
    rscale: float
    cscale: float
    wirescale: float

    @classmethod
    def from_values(cls, name, values):
        return cls(name, float(values["vdd"]), float(values["temp"]), float(values["vddq"]),
                   float(values["rscale"]), float(values["cscale"]), float(values["wirescale"]))


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    corner: Corner
    cpu: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        text = Path(self.netlist).read_text()
        missing = [name for name in ("dl_cell", "dq_rx", "dqs_rx", "rx_bias", "term", "dqs_gate", "clk_buf",
                                     "sampler", "word_timer", "demux")
                   if f".subckt {name} " not in text.lower()]
        if missing:
            raise BlockError(f"netlist {self.netlist} lacks {', '.join(missing)}")
        # dq_split is new; a netlist that predates it gets the block from spice/.
        self.split = [] if ".subckt dq_split " in text.lower() else [str(ROOT / "spice" / "dq_split.sp")]
        if self.split and not Path(self.split[0]).exists():
            raise BlockError("no dq_split in the netlist and no spice/dq_split.sp")
        self.vdd = self.corner.vdd

    def prelude(self, title, parents=(), bench=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in self.split]
        lines += [f".include {ROOT / PARENTS[name]}" for name in parents]
        lines += [f".include {ROOT / BENCH_MODELS[name]}" for name in bench]
        lines += [OPTIONS, "Vsupply vdd 0 {vdd}", "Vlogic vdd_logic 0 {vdd}"]
        return lines

    def run(self, name, lines):
        """Run one deck; return its log. The CPU time of the ngspice process is kept by name."""
        text = "\n".join(lines) + "\n"
        init = Path(os.environ["SPICE_USERINIT_DIR"]) if "SPICE_USERINIT_DIR" in os.environ else self.folder
        if init == self.folder:
            spiceinit = self.folder / ".spiceinit"
            with self.lock:
                if not spiceinit.exists():
                    spiceinit.write_text(ngspice.SPICEINIT)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log_path = self.folder / f"{name}.log"
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
        try:
            with open(log_path, "w") as output:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                           stdout=output, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        except FileNotFoundError:
            raise BlockError("ngspice is not on PATH") from None
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[name] = cpu
        log(f"deck {name}: {cpu:.1f} s CPU")
        text = log_path.read_text(errors="replace")
        if process.returncode != 0:
            raise BlockError(f"ngspice exited with {process.returncode} on {deck}, see {log_path}")
        cleaned = ngspice.IGNORED.sub("", text)
        failure = ngspice.FAILURE.search(cleaned)
        if failure:
            line = cleaned[cleaned.rfind("\n", 0, failure.start()) + 1:cleaned.find("\n", failure.end())]
            raise BlockError(f"ngspice reported '{line.strip()}' on {deck}, see {log_path}")
        return text

    def vectors(self, name):
        try:
            return raw.read(self.folder / name)
        except raw.RawError as error:
            raise BlockError(str(error)) from None


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BlockError(f"raw file lacks {', '.join(missing)}")
    return [vectors[name] for name in names]


# Deck text

def ps(value):
    return f"{value:.3f}p"


def pwl_source(name, node, points, per_line=None):
    pairs = [f"{ps(t)} {v:.6g}" for t, v in points]
    if per_line is None:
        return f"V{name} {node} 0 pwl({' '.join(pairs)})"
    rows = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return f"V{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def ramps(levels, edges):
    """PWL points of a level that ramps between levels, each ramp (time of its start, ramp ps)."""
    points = [(0.0, levels[0])]
    for (begin, ramp), before, after in zip(edges, levels, levels[1:]):
        points += [(begin, before), (begin + ramp, after)]
    return points


def pulse_points(vdd, rise, fall, edge=20.0, high_first=False):
    """A full-swing input that rises at rise and falls at fall (midpoints), or the reverse."""
    low, high = (vdd, 0.0) if high_first else (0.0, vdd)
    return [(0.0, low), (rise - edge / 2, low), (rise + edge / 2, high),
            (fall - edge / 2, high), (fall + edge / 2, low)]


def bits(code, count=LOADS):
    """Thermometer bit nodes: the first code of count high."""
    return ["vdd_logic" if index < code else "0" for index in range(count)]


def line_states(code, cells=CELLS):
    """Loads in each dl_cell of a delay line at a code; the last cell holds at most seven."""
    states = [min(max(code - LOADS * cell, 0), LOADS) for cell in range(cells)]
    if code < 0 or code >= LOADS * cells:
        raise BlockError(f"code {code} lies outside the line")
    return states


def chain(prefix, states, source):
    """dl_cell chain from node source; returns the lines and the node names from input to output."""
    nodes = [source] + [f"{prefix}n{k + 1}" for k in range(len(states))]
    lines = []
    for k, state in enumerate(states):
        lines.append(f"X{prefix}c{k} {nodes[k]} {nodes[k + 1]} {prefix}b{k} {' '.join(bits(state))} vdd 0 dl_cell")
    return lines, nodes


def chain_levels(prefix, states, high=False):
    """.ic levels of a chain at rest with its input low, or high."""
    low, high = ("{vdd}", "0") if high else ("0", "{vdd}")
    levels = []
    for k in range(len(states)):
        levels += [f"v({prefix}n{k + 1})={low}", f"v({prefix}b{k})={high}"]
    return levels


def ic_lines(levels, per_line=6):
    return [".ic " + " ".join(levels[k:k + per_line]) for k in range(0, len(levels), per_line)]


def inverter(name, node_out, node_in, n_fins, p_fins, flavour="rvt", supply="vdd"):
    return [f"N{name}_n {node_out} {node_in} 0 0 nmos_{flavour} l=20n nfin={n_fins}",
            f"N{name}_p {node_out} {node_in} {supply} {supply} pmos_{flavour} l=20n nfin={p_fins}"]


def wire(name, node, farad="0.15f"):
    return f"Cwire_{name} {node} 0 {{{farad}*wirescale*cscale}}"


def continued(items, per_line=16):
    return ["+ " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def line_instance(name, source, out, outb, code):
    return [f"X{name} {source} {out} {outb} vdd 0"] + continued(bits(code, LINE_CODES - 1)) + \
        ["+ delay_line"]


def line_levels(name, high=False):
    """.ic levels of the stage nodes inside a delay line at rest with its input low, or high."""
    low, high = ("{vdd}", "0") if high else ("0", "{vdd}")
    levels = []
    for stage in range(1, CELLS):
        levels += [f"v({name}.stage{stage})={low}", f"v({name}.stage{stage}_b)={high}"]
    return levels


def clk_buf_instance(name, source, even, odd, even_code, odd_code):
    return [f"X{name} {source}"] + continued(bits(even_code, TRIM_CODES)) + \
        continued(bits(odd_code, TRIM_CODES)) + [f"+ {even} {odd} vdd 0 clk_buf"]


def clock_load(prefix, even, odd):
    """Lane clock load: 30 fF of wire on each clock and the clock pins of eight bits."""
    return [wire(f"{prefix}_even", even, "30f"), wire(f"{prefix}_odd", odd, "30f"),
            f"X{prefix}_pins {even} {odd} {prefix}_load_pin {prefix}_open_pin vdd 0 clock_pins bits=8",
            f"R{prefix}_load_pin {prefix}_load_pin 0 1k", f"R{prefix}_open_pin {prefix}_open_pin 0 1k"]


def gate_input_load(name, node, side="rise"):
    """The rise or fall pin of dqs_gate: the latch's set inverter or its transmission gate, each into its stacks.

    Each stage drives the gates that it drives in the latch, as devices with
    drain and source on a rail.
    """
    if side == "rise":
        lines = inverter(name, f"{name}_out", node, 3, 3)
        n_fins, p_fins = 4, 5
    elif side == "fall":
        lines = [f"N{name}_n {node} vdd {name}_out 0 nmos_rvt l=20n nfin=2",
                 f"N{name}_p {node} 0 {name}_out vdd pmos_rvt l=20n nfin=2"]
        n_fins, p_fins = 3, 6
    else:
        raise BlockError(f"no gate input {side!r}")
    return lines + [f"N{name}_load_n 0 {name}_out 0 0 nmos_rvt l=20n nfin={n_fins}",
                    f"N{name}_load_p vdd {name}_out vdd vdd pmos_rvt l=20n nfin={p_fins}", wire(name, f"{name}_out")]


# Waveform measures

def crossing(t, v, level, direction, after=0.0, name="signal"):
    """The first crossing of level in direction after time after."""
    times = waveform.crossings(t, v, level, direction=direction, name=name)
    times = times[times > after]
    if times.size == 0:
        kind = "rising" if direction > 0 else "falling"
        raise BlockError(f"{name} has no {kind} crossing of {level:.4g} V after {after * 1e12:.0f} ps")
    return float(times[0])


def edge_delays(t, source, target, level, after=0.0, names=("input", "output")):
    """Rising and falling delays from source to target, at their first edges after after, in ps."""
    delays = []
    for direction in (1, -1):
        start = crossing(t, source, level, direction, after, names[0])
        stop = crossing(t, target, level, direction, start, names[1])
        delays.append((stop - start) * 1e12)
    return tuple(delays)


def transition_time(t, v, vdd, direction, after=0.0, name="signal"):
    """20 to 80 % time of the first edge after after, in ps."""
    low, high = (0.2 * vdd, 0.8 * vdd) if direction > 0 else (0.8 * vdd, 0.2 * vdd)
    start = crossing(t, v, low, direction, after, name)
    return (crossing(t, v, high, direction, start, name) - start) * 1e12


# Channel

LINES = ("agg1", "dq", "agg2", "dqs_t", "dqs_c")
# DQ bits 2, 3 and 4 of the byte: PRBS7 phase and skew against DQS at the DRAM (ps)
CHECK_LINES = {"agg1": (42, -30.0), "dq": (62, 30.0), "agg2": (86, 0.0)}


def channel_circuit(sources, vref):
    """Channel from five sources behind 40 ohm into the lane's pads and receivers.

    sources maps each line to the node of its open-circuit voltage; the line
    gets its own 40 ohm unless the node is a dram_driver pin already.
    """
    lines = []
    for line in LINES:
        node = sources[line]
        if node != f"dram_{line}":
            lines.append(f"Rsource_{line} {node} dram_{line} 40")
    lines += ["Xchannel dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c "
              "pad_agg1 pad_dq pad_agg2 pad_dqs_t pad_dqs_c channel"]
    lines += [f"Xterm_{line} pad_{line} vdd_logic 0 term" for line in LINES]
    lines += [f"Vvref vref_set 0 {vref:.6g}", "Rvref vref_set vref 2k", "Cvref vref 0 {1p*cscale}",
              wire("vref", "vref", "30f"),
              "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
              "Xdq_rx pad_dq vref dq_rx_out vbn vbp vdd 0 dq_rx",
              "Xdqs_rx_rise pad_dqs_t pad_dqs_c dqs_rise vbn vbp vdd 0 dqs_rx",
              "Xdqs_rx_fall pad_dqs_c pad_dqs_t dqs_fall vbn vbp vdd 0 dqs_rx",
              f"Xdeskew dq_rx_out deskew1 deskew1_b {' '.join(bits(0))} vdd 0 dl_cell"]
    lines += gate_input_load("rise_pin", "dqs_rise", "rise") + gate_input_load("fall_pin", "dqs_fall", "fall")
    return lines


def vref_level(corner):
    return round(VREF_SHARE * corner.vddq / 2.5e-3) * 2.5e-3


def channel_ac_deck(bench):
    """Idle levels, then each response by .ac about a mid-swing operating point."""
    corner = bench.corner
    lines = bench.prelude("channel responses into the lane's pads", bench=["channel"])
    lines += [f"Vs_{line} s_{line} 0 dc 0 ac 0" for line in LINES]
    lines += channel_circuit({line: f"s_{line}" for line in LINES}, vref_level(corner))
    points = int(round(AC_TOP_HZ / AC_STEP_HZ)) + 1
    sweep = f"ac lin {points} 0 {AC_TOP_HZ:.6g}"
    middle = corner.vddq / 2
    control = [".control", "op", "write channel_idle.raw v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)"]
    control += [f"alter @vs_{line}[dc] = {middle:.6g}" for line in ("agg1", "dq", "agg2")]
    control += [f"alter @vs_dqs_c[dc] = {corner.vddq:.6g}"]
    cases = {"self": {"dq": 1}, "agg1": {"agg1": 1}, "agg2": {"agg2": 1},
             "diff": {"dqs_t": 0.5, "dqs_c": -0.5}, "cm": {"dqs_t": 1, "dqs_c": 1}}
    for case, drive in cases.items():
        for line in LINES:
            control.append(f"alter @vs_{line}[acmag] = {abs(drive.get(line, 0))}")
            control.append(f"alter @vs_{line}[acphase] = {180 if drive.get(line, 0) < 0 else 0}")
        control += [sweep, f"write channel_{case}.raw v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)"]
    control += [".endc", ".end"]
    return lines + control, list(cases)


def step_from_ac(freq, response, edge=EDGE, sample=1.0):
    """Step response sampled every sample ps, t = 0 at the midpoint of a linear edge of edge ps.

    The derivative of the edge is a rectangle of unit area, so the response to
    it is the inverse transform of response x sinc, and its running sum is the
    step response. The sweep must start at 0 Hz with a uniform step.
    """
    freq = np.real(np.asarray(freq, dtype=complex)).astype(float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 3 or freq[0] != 0.0:
        raise BlockError("the .ac sweep must start at 0 Hz")
    step_hz = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step_hz, rtol=1e-6):
        raise BlockError("the .ac sweep is not uniform")
    count = int(round(1.0 / (step_hz * sample * 1e-12)))
    if count // 2 + 1 < freq.size:
        raise BlockError("the .ac sweep reaches past the sampling rate")
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:freq.size] = response * np.sinc(freq * edge * 1e-12)
    slope = np.fft.irfft(spectrum, count)
    # the first half of the edge lies before t = 0, at the end of the period
    before = slope[count - int(np.ceil(edge / 2 / sample)):].sum()
    return before + np.cumsum(slope)


def settled_length(step, tolerance=RESPONSE_TOLERANCE, longest=RESPONSE_MAX):
    """Samples to keep so that what follows stays within tolerance of the last one kept."""
    step = np.asarray(step, dtype=float)
    if step.size < longest:
        raise BlockError(f"step response has {step.size} samples, fewer than {longest}")
    tail = np.abs(step[:longest] - step[longest - 1]) > tolerance
    moving = np.nonzero(tail)[0]
    return int(moving[-1]) + 2 if moving.size else 1


def channel_responses(bench, cases):
    idle = bench.vectors("channel_idle.raw")
    dq_idle, t_idle, c_idle = (float(np.real(v[0])) for v in need(idle, "v(pad_dq)", "v(pad_dqs_t)", "v(pad_dqs_c)"))
    records = {"dq_idle_v": [dq_idle], "dqs_idle_v": [t_idle, c_idle]}
    names = {"self": "dq_self_step", "agg1": "dq_agg1_step", "agg2": "dq_agg2_step",
             "diff": "dqs_diff_step", "cm": "dqs_cm_step"}
    for case in cases:
        vectors = bench.vectors(f"channel_{case}.raw")
        freq, dq, dqs_t, dqs_c = need(vectors, "frequency", "v(pad_dq)", "v(pad_dqs_t)", "v(pad_dqs_c)")
        if case == "diff":
            response = dqs_t - dqs_c
        elif case == "cm":
            response = (dqs_t + dqs_c) / 2
        else:
            response = dq
        step = step_from_ac(freq, response)
        length = settled_length(step)
        settled = float(np.real(response[0]))
        records[names[case]] = list(step[:length])
        log(f"channel {case}: {length} samples, peak {np.abs(step[:length]).max():.4f} V/V, "
            f"held {step[length - 1]:.4f} V/V against {settled:.4f} V/V at DC")
    log(f"channel idle: dq {dq_idle * 1e3:.2f} mV, dqs_t {t_idle * 1e3:.2f} mV, dqs_c {c_idle * 1e3:.2f} mV")
    return records


@dataclass
class Drive:
    data: list          # (midpoint ps, level 0 or 1)
    enable: list        # (midpoint ps, level 0 or 1)
    initial: int = 0    # data level before the first change


def check_pattern(first_edge=1100.0, bursts=1):
    """One read of the lane's lines: DQ bits 2, 3 and 4 and the strobe, as the DRAM sends them."""
    drives = {}
    count = BURST_BITS * bursts
    preamble = first_edge - 8 * UI
    release = first_edge + (count + 1) * UI
    for line, (phase, skew) in CHECK_LINES.items():
        stream = prbs.prbs7(phase + count)[phase:]
        data = [(first_edge + k * UI + skew, bit) for k, bit in enumerate(stream)]
        data.append((first_edge + count * UI + skew, 0))
        drives[line] = Drive(data, [(preamble + skew, 1), (release + skew, 0)])
    strobe = []
    for cycle in range(count // 2):
        strobe += [(first_edge + 2 * cycle * UI, 1), (first_edge + (2 * cycle + 1) * UI, 0)]
    drives["dqs_t"] = Drive(strobe, [(preamble, 1), (release, 0)])
    drives["dqs_c"] = Drive([(when, 1 - level) for when, level in strobe], [(preamble, 1), (release, 0)], 1)
    return drives, release


def levels_points(changes, initial, edge=EDGE):
    points, level = [(0.0, initial)], initial
    for when, new in sorted(changes):
        if new == level:
            continue
        points += [(when - edge / 2, level), (when + edge / 2, new)]
        level = new
    return points


def source_steps(drive, vddq):
    """Steps of the open-circuit source (vddq x data while enabled, 0 when released): (ps, volts)."""
    events = sorted([(t, "data", v) for t, v in drive.data] + [(t, "enable", v) for t, v in drive.enable])
    data, enable = drive.initial, 0
    level, steps = 0.0, []
    for when, kind, value in events:
        if kind == "data":
            data = value
        else:
            enable = value
        new = vddq * data * enable
        if new != level:
            steps.append((when, new - level))
            level = new
    return steps


def superpose(steps, response, times):
    """Sum of responses to source steps, each response held at its last sample."""
    response = np.asarray(response, dtype=float)
    total = np.zeros_like(times, dtype=float)
    for when, size in steps:
        age = times - when
        index = np.clip(age, 0, response.size - 1)
        total += size * np.where(age < 0, 0.0, np.interp(index, np.arange(response.size), response))
    return total


def channel_check_deck(bench):
    corner = bench.corner
    drives, release = check_pattern()
    stop = release + 1000.0
    lines = bench.prelude("channel and pads, one read against the superposed steps", bench=["channel", "dram"])
    lines.append(f"Vddq vddq 0 {corner.vddq:.6g}")
    for line in LINES:
        drive = drives[line]
        lines.append(pwl_source(f"data_{line}", f"data_{line}", levels_points(drive.data, drive.initial)))
        lines.append(pwl_source(f"en_{line}", f"en_{line}", levels_points(drive.enable, 0)))
        lines.append(f"Xdriver_{line} dram_{line} data_{line} en_{line} vddq dram_driver")
    lines += channel_circuit({line: f"dram_{line}" for line in LINES}, vref_level(corner))
    lines += [".save v(pad_dq) v(pad_dqs_t) v(pad_dqs_c) v(vref) v(dq_rx_out) v(dqs_rise) v(dqs_fall)",
              f".tran {TRAN.format(stop=stop)}", ".control", "run", "write channel_check.raw", ".endc", ".end"]
    return lines, drives, stop


def channel_check(bench, records, drives, stop):
    """Largest and rms difference between the check transient and the superposed steps."""
    vectors = bench.vectors("channel_check.raw")
    t, dq, dqs_t, dqs_c = need(vectors, "time", "v(pad_dq)", "v(pad_dqs_t)", "v(pad_dqs_c)")
    times = np.arange(0.0, stop, 1.0)
    simulated = {"dq": np.interp(times, t * 1e12, dq),
                 "diff": np.interp(times, t * 1e12, dqs_t - dqs_c),
                 "cm": np.interp(times, t * 1e12, (dqs_t + dqs_c) / 2)}
    vddq = bench.corner.vddq
    steps = {line: source_steps(drives[line], vddq) for line in LINES}
    predicted = {"dq": records["dq_idle_v"][0] + superpose(steps["dq"], records["dq_self_step"], times)
                 + superpose(steps["agg1"], records["dq_agg1_step"], times)
                 + superpose(steps["agg2"], records["dq_agg2_step"], times)}
    idle_t, idle_c = records["dqs_idle_v"]
    diff_steps = [(when, size) for when, size in steps["dqs_t"]] + [(when, -size) for when, size in steps["dqs_c"]]
    cm_steps = [(when, size / 2) for when, size in steps["dqs_t"] + steps["dqs_c"]]
    predicted["diff"] = idle_t - idle_c + superpose(diff_steps, records["dqs_diff_step"], times)
    predicted["cm"] = (idle_t + idle_c) / 2 + superpose(cm_steps, records["dqs_cm_step"], times)
    # The pads see the DRAM about 500 ps late, so this window holds the data
    # and leaves out the enable ramp of the preamble and the release.
    first = min(when for when, _ in drives["dqs_t"].data)
    release = max(when for when, _ in drives["dqs_t"].enable)
    driven = (times >= first) & (times <= release)
    errors = {}
    for name in ("dq", "diff", "cm"):
        error = (simulated[name] - predicted[name]) * 1e3
        errors[name] = (float(np.abs(error).max()), float(np.sqrt(np.mean(error[driven] ** 2))),
                        float(np.abs(error[driven]).max()))
        log(f"channel check {name}: superposition error {errors[name][2]:.2f} mV largest while driven "
            f"({errors[name][1]:.2f} mV rms), {errors[name][0]:.2f} mV largest with the release")
    return errors


# Receivers

@dataclass
class Trace:
    """Input and output of one receiver: times in ps, x and cm in V, output crossings in ps after start."""
    t: np.ndarray
    x: np.ndarray
    cm: np.ndarray
    rises: np.ndarray
    falls: np.ndarray
    start: float
    weight: float = 1.0


def rx_delay_deck(bench, kind):
    """Receiver copies at each common mode, driven through a fixed set of edges."""
    dq = kind == "dq"
    grid = DQ_CM if dq else DQS_DELAY_CM
    edges = RX_EDGES + ([] if dq else STROBE_EDGES)
    levels = [edges[0][0]] + [edge[1] for edge in edges]
    starts = 100.0 + np.concatenate([[0.0], np.cumsum([edge[3] for edge in edges])])
    timing = [(start, edge[2]) for start, edge in zip(starts, edges)]
    stop = starts[-1] + 200.0
    lines = bench.prelude(f"{kind}_rx delay against overdrive, slope and common mode")
    saves = []
    for k, cm in enumerate(grid):
        if dq:
            points = [(t, cm + level) for t, level in ramps(levels, timing)]
            lines += [pwl_source(f"inp{k}", f"inp{k}", points), f"Vvref{k} vref_set{k} 0 {cm:.6g}",
                      f"Rvref{k} vref_set{k} inn{k} 2k", f"Cvref{k} inn{k} 0 {{1p*cscale}}",
                      f"Xbias{k} vdd_logic vbn{k} vbp{k} vdd 0 rx_bias",
                      f"Xrx{k} inp{k} inn{k} out{k} vbn{k} vbp{k} vdd 0 dq_rx",
                      f"Xload{k} out{k} load{k} load{k}_b {' '.join(bits(0))} vdd 0 dl_cell"]
            lines += inverter(f"next{k}", f"next{k}", f"load{k}", 2, 4) + [wire(f"next{k}", f"next{k}")]
            saves.append(f"v(load{k})")
        else:
            swing = [(t, BUILTIN_GUESS + level) for t, level in ramps(levels, timing)]
            lines += [pwl_source(f"inp{k}", f"inp{k}", [(t, cm + d / 2) for t, d in swing]),
                      pwl_source(f"inn{k}", f"inn{k}", [(t, cm - d / 2) for t, d in swing]),
                      f"Xbias{k} vdd_logic vbn{k} vbp{k} vdd 0 rx_bias",
                      f"Xrx{k} inp{k} inn{k} out{k} vbn{k} vbp{k} vdd 0 dqs_rx"]
            lines += gate_input_load(f"load{k}", f"out{k}", "rise")
        saves += [f"v(inp{k})", f"v(inn{k})", f"v(out{k})"]
    lines += [".save " + " ".join(saves), f".tran {TRAN.format(stop=stop)}", ".control", "run",
              f"write {kind}_rx_delay.raw", ".endc", ".end"]
    return lines


def rx_trace(t, positive, negative, out, vdd, after, builtin=None):
    """A receiver trace on a 1 ps grid from raw vectors in s and V, edges after after (s).

    builtin is (grid, mV) for dqs_rx.
    """
    t = np.asarray(t, dtype=float) * 1e12
    after = after * 1e12
    grid_t = np.arange(np.ceil(t[0]), np.floor(t[-1]) + 1.0, 1.0)
    positive = np.interp(grid_t, t, positive)
    negative = np.interp(grid_t, t, negative)
    cm = (positive + negative) / 2
    x = positive - negative
    if builtin is not None:
        x = x - np.interp(cm, builtin[0], np.asarray(builtin[1]) * 1e-3)
    rises = waveform.crossings(t, out, vdd / 2, direction=1, name="receiver output")
    falls = waveform.crossings(t, out, vdd / 2, direction=-1, name="receiver output")
    return Trace(grid_t, x, cm, rises[rises > after], falls[falls > after], after)


def lowpass(x, taus, poles, step=1.0):
    """poles identical first-order sections of each time constant in taus (ps).

    Each section is updated exactly over a sample interval with its input
    taken as linear between samples, and starts settled at the first sample.
    Returns one row per time constant.
    """
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    if np.any(taus <= 0):
        raise BlockError("filter time constants must be positive")
    decay = np.exp(-step / taus)
    late = 1.0 - taus / step * (1.0 - decay)
    early = (1.0 - decay) - late
    signal = np.tile(np.asarray(x, dtype=float), (taus.size, 1))
    for _ in range(poles):
        out = np.empty_like(signal)
        out[:, 0] = signal[:, 0]
        for k in range(1, signal.shape[1]):
            out[:, k] = decay * out[:, k - 1] + early * signal[:, k - 1] + late * signal[:, k]
        signal = out
    return signal


def zero_crossings(t, y, direction):
    """Times at which y crosses zero in direction, interpolated linearly between samples."""
    return waveform.crossings(t, y, 0.0, direction=direction, name="filter output")


def pair_edges(filtered, measured):
    """Index of the latest filter crossing before each measured output crossing.

    None when the counts differ or two measured crossings would share one
    filter crossing, because then the filter does not follow the receiver.
    """
    filtered = np.asarray(filtered, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if filtered.size != measured.size:
        return None
    indices = np.searchsorted(filtered, measured) - 1
    if np.any(indices < 0) or np.any(np.diff(indices) != 1):
        return None
    return indices


def interpolation_weights(values, grid):
    """Rows of weights that interpolate a table on grid linearly at values, held at the ends."""
    grid = np.asarray(grid, dtype=float)
    weights = np.zeros((len(values), grid.size))
    for row, value in enumerate(values):
        if value <= grid[0]:
            weights[row, 0] = 1.0
        elif value >= grid[-1]:
            weights[row, -1] = 1.0
        else:
            upper = int(np.searchsorted(grid, value))
            share = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            weights[row, upper - 1], weights[row, upper] = 1.0 - share, share
    return weights


@dataclass
class ReceiverFit:
    poles: int
    tau: float
    grid: list
    rise: np.ndarray
    fall: np.ndarray
    rms: float
    largest: float
    edges: int
    weighted: float = 0.0


def fixed_delays(traces, filtered_rows, grid):
    """Weighted least-squares fixed delays at each grid point for one filter.

    Returns the rising and falling tables, the residual and the weight of
    every edge, or None when the filter does not pair the edges.
    """
    rows = {1: [], -1: []}
    delays = {1: [], -1: []}
    weights = {1: [], -1: []}
    for trace, filtered in zip(traces, filtered_rows):
        for direction, measured in ((1, trace.rises), (-1, trace.falls)):
            found = zero_crossings(trace.t, filtered, direction)
            found = found[found > trace.start - 100.0]
            indices = pair_edges(found, measured)
            if indices is None:
                return None
            when = found[indices]
            rows[direction].append(interpolation_weights(np.interp(when, trace.t, trace.cm), grid))
            delays[direction].append(measured - when)
            weights[direction].append(np.full(when.size, trace.weight))
    tables, residuals, edge_weights = {}, [], []
    for direction in (1, -1):
        matrix = np.vstack(rows[direction])
        target = np.concatenate(delays[direction])
        weight = np.concatenate(weights[direction])
        if target.size == 0:
            return None
        used = matrix.sum(axis=0) > 0
        scale = np.sqrt(weight)[:, None]
        table = np.full(len(grid), np.nan)
        table[used] = np.linalg.lstsq(matrix[:, used] * scale, target * scale[:, 0], rcond=None)[0]
        # fill grid points that no edge reached from their nearest neighbour
        known = np.nonzero(used)[0]
        for index in np.nonzero(~used)[0]:
            table[index] = table[known[np.argmin(np.abs(known - index))]]
        tables[direction] = table
        residuals.append(target - matrix @ table)
        edge_weights.append(weight)
    return tables[1], tables[-1], np.concatenate(residuals), np.concatenate(edge_weights)


def evaluate_filters(traces, grid, count, candidates):
    """The best fit among candidate time constants for one pole count, or None."""
    filtered = [lowpass(trace.x, candidates, count) for trace in traces]
    best, best_score = None, np.inf
    for index, tau in enumerate(candidates):
        result = fixed_delays(traces, [rows[index] for rows in filtered], grid)
        if result is None:
            continue
        rise, fall, residual, weight = result
        if np.any(rise < 0) or np.any(fall < 0):
            continue
        score = float(np.sum(weight * residual ** 2) / np.sum(weight))
        if score < best_score:
            best_score = score
            best = ReceiverFit(count, float(tau), list(grid), rise, fall, float(np.sqrt(np.mean(residual ** 2))),
                               float(np.abs(residual).max()), residual.size, np.sqrt(score))
    return best


def fit_receiver(traces, grid, poles=POLES, taus=TAU_GRID):
    """Choose the poles and time constant whose fixed delays leave the smallest weighted rms residual.

    A coarse grid of time constants is tried for each pole count, then a
    0.1 ps grid around the best of each.
    """
    if not traces or not any(trace.rises.size and trace.falls.size for trace in traces):
        raise BlockError("receiver fit: no output edges")
    fits = []
    for count in poles:
        coarse = evaluate_filters(traces, grid, count, np.asarray(taus, dtype=float))
        if coarse is None:
            continue
        fine = evaluate_filters(traces, grid, count, np.clip(coarse.tau + np.arange(-1.0, 1.01, 0.1), 0.1, None))
        fits.append(fine if fine is not None and fine.weighted <= coarse.weighted else coarse)
    if not fits:
        raise BlockError("receiver fit: no filter pairs every output edge with a positive delay")
    return min(fits, key=lambda fit: fit.weighted)


def fit_residuals(fit, traces):
    """Residuals of other traces against a fit, for a check on edges the fit did not see."""
    residuals = []
    for trace in traces:
        filtered = lowpass(trace.x, [fit.tau], fit.poles)[0]
        for direction, measured, table in ((1, trace.rises, fit.rise), (-1, trace.falls, fit.fall)):
            found = zero_crossings(trace.t, filtered, direction)
            found = found[found > trace.start - 100.0]
            indices = pair_edges(found, measured)
            if indices is None:
                raise BlockError("receiver check: the fitted filter does not pair the check edges")
            when = found[indices]
            weights = interpolation_weights(np.interp(when, trace.t, trace.cm), fit.grid)
            residuals.append(measured - when - weights @ table)
    return np.concatenate(residuals)


def subckt_devices(netlist, name):
    """(device, fins) of every FinFET in a subcircuit of the netlist, lower case."""
    lines, inside, devices = [], False, []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("n"):
            fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
            if not fins:
                raise BlockError(f"{netlist}: device {words[0]} of {name} has no nfin")
            devices.append((head, float(fins[0])))
    if not devices:
        raise BlockError(f"{netlist}: no devices found in subcircuit {name}")
    return devices


def mismatch(devices, seed, sigma_mv=MISMATCH_MV):
    """delvtrand of each device for one seed: sigma_mv over the square root of its fins, in V."""
    generator = np.random.default_rng(seed)
    return {name: float(generator.standard_normal() * sigma_mv * 1e-3 / np.sqrt(fins)) for name, fins in devices}


def offset_deck(bench):
    """dq_rx swept across its threshold at 0.125 V common mode, nominal and then once a seed.

    One receiver is swept at a time, because a sweep of every seed side by
    side stepped gmin at each flip of a copy and cost five times as much.
    """
    devices = subckt_devices(bench.netlist, "dq_rx")
    lines = bench.prelude("dq_rx offset over fixed mismatch seeds")
    lines += ["Vdifference difference 0 0", "Epositive positive 0 vol='0.125 + v(difference)/2'",
              "Enegative negative 0 vol='0.125 - v(difference)/2'", "Xbias vdd_logic vbn vbp vdd 0 rx_bias",
              "Xrx positive negative out vbn vbp vdd 0 dq_rx"]
    sweep = f"dc Vdifference {-OFFSET_SPAN:.6g} {OFFSET_SPAN:.6g} {OFFSET_STEP:.6g}"
    control = [".control", sweep, "write dq_offset0.raw v(out)"]
    for seed in range(1, OFFSET_SEEDS + 1):
        control += [f"alter @n.xrx.{name}[delvtrand] = {shift:.6e}" for name, shift in mismatch(devices, seed).items()]
        control += [sweep, f"write dq_offset{seed}.raw v(out)"]
    return lines + control + [".endc", ".end"]


def thresholds(sweep, outputs, vdd, names):
    """Input at which each output first rises through vdd/2 in a DC sweep, in V."""
    found = []
    for name, out in zip(names, outputs):
        times = waveform.crossings(sweep, out, vdd / 2, direction=1, name=name)
        if times.size == 0:
            raise BlockError(f"{name}: the output never rises through vdd/2 over the sweep")
        found.append(float(times[0]))
    return np.array(found)


def builtin_deck(bench):
    """dqs_rx threshold at each common mode of the grid, all copies on one differential sweep."""
    low, high = BUILTIN_SPAN
    lines = bench.prelude("dqs_rx built-in offset over the strobe's common modes")
    lines += ["Vdifference difference 0 0", "Xbias vdd_logic vbn vbp vdd 0 rx_bias"]
    for k, cm in enumerate(DQS_CM):
        lines += [f"Epositive{k} positive{k} 0 vol='{cm:.6g} + v(difference)/2'",
                  f"Enegative{k} negative{k} 0 vol='{cm:.6g} - v(difference)/2'",
                  f"Xrx{k} positive{k} negative{k} out{k} vbn vbp vdd 0 dqs_rx"]
    lines += [".control", f"dc Vdifference {low:.6g} {high:.6g} {BUILTIN_STEP:.6g}",
              "write dqs_builtin.raw " + " ".join(f"v(out{k})" for k in range(len(DQS_CM))), ".endc", ".end"]
    return lines


def noise_deck(bench):
    """Records at the operating point, then the input-referred noise of dq_rx at its threshold.

    The noise is taken at the receiver's stage node, whose gain stays finite
    at the threshold, and referred to the input by the gain at the lowest
    frequency.
    """
    low, high = NOISE_BAND
    # Ask for Sparse by name, because KLU breaks .noise.
    lines = bench.prelude("dq_rx noise and the record values") + [".option sparse"]
    lines += ["Vdifference difference 0 dc 0 ac 1", "Epositive positive 0 vol='0.125 + v(difference)/2'",
              "Enegative negative 0 vol='0.125 - v(difference)/2'",
              "Vbias_supply vdd_bias 0 {vdd}", "Xbias vdd_logic vbn vbp vdd_bias 0 rx_bias",
              "Xrx positive negative out vbn vbp vdd 0 dq_rx",
              "Vpad_on pad_on 0 dc 0.125", "Xterm_on pad_on vdd_logic 0 term",
              "Vpad_off pad_off 0 dc 0.125 ac 1", "Xterm_off pad_off 0 0 term"]
    lines += [".control", "op", "write records_op.raw i(vpad_on) i(vbias_supply)",
              "ac lin 1 1g 1g", "write records_ac.raw i(vpad_off)",
              f"dc Vdifference {-OFFSET_SPAN:.6g} {OFFSET_SPAN:.6g} {OFFSET_STEP:.6g}",
              "let half = v(vdd)[0] / 2",
              "meas dc noise_threshold find v(difference) when v(out)=$&half rise=1",
              "alter @vdifference[dc] = $&noise_threshold",
              f"noise v(xrx.stage) Vdifference dec 20 {low:.6g} {high:.6g}",
              "setplot noise1", "write dq_noise.raw", ".endc", ".end"]
    return lines


def integrated_noise(freq, output, inputs):
    """Input-referred rms noise: the output noise integrated over the band, over the gain at the lowest frequency."""
    freq = np.real(np.asarray(freq)).astype(float)
    output = np.abs(np.asarray(output))
    inputs = np.abs(np.asarray(inputs))
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise BlockError("noise: the frequency vector is not increasing")
    if inputs[0] <= 0:
        raise BlockError("noise: no input-referred density at the lowest frequency")
    gain = output[0] / inputs[0]
    power = float(np.sum((output[1:] ** 2 + output[:-1] ** 2) / 2 * np.diff(freq)))
    return np.sqrt(power) / gain


# Delay lines

def stage_delays(t, nodes, vdd, after):
    """Rising and falling delay of each stage between consecutive nodes, in ps."""
    return [edge_delays(t, nodes[k], nodes[k + 1], vdd / 2, after, (f"node {k}", f"node {k + 1}"))
            for k in range(len(nodes) - 1)]


def chains_deck(bench):
    """Chains of dl_cell in every load state next to each neighbour state."""
    rise, fall = 30.0, 30.0 + CHAIN_HALF
    lines = bench.prelude("dl_cell chains in every load and neighbour state")
    lines.append(pwl_source("stim", "stim", pulse_points(bench.vdd, rise, fall, high_first=True)))
    levels, saves = [], []
    for index, states in enumerate(CHAIN_STATES):
        prefix = f"c{index}"
        lines += inverter(f"{prefix}drive", f"{prefix}n0", "stim", 2, 4)
        cells, nodes = chain(prefix, states, f"{prefix}n0")
        lines += cells + inverter(f"{prefix}end", f"{prefix}end", nodes[-1], 2, 4) + [wire(f"{prefix}end", f"{prefix}end")]
        levels += [f"v({prefix}n0)=0", f"v({prefix}end)={{vdd}}"] + chain_levels(prefix, states)
        saves += [f"v({node})" for node in nodes]
    lines += ic_lines(levels) + [".save " + " ".join(saves), f".tran {TRAN.format(stop=fall + CHAIN_HALF)} uic",
                                 ".control", "run", "write chains.raw", ".endc", ".end"]
    return lines


def generic_table(bench):
    """Mean rising and falling delay of a cell for each (previous, own, next) load state."""
    vectors = bench.vectors("chains.raw")
    t = need(vectors, "time")[0]
    found = {}
    for index, states in enumerate(CHAIN_STATES):
        nodes = need(vectors, *[f"v(c{index}n{k})" for k in range(len(states) + 1)])
        delays = stage_delays(t, nodes, bench.vdd, 10e-12)
        for k in CHAIN_MEASURED:
            key = (states[k - 1], states[k], states[k + 1])
            found.setdefault(key, []).append(delays[k])
    table = {key: tuple(np.mean(values, axis=0)) for key, values in found.items()}
    spread = max(np.ptp(values, axis=0).max() for values in found.values())
    log(f"dl_cell: {len(table)} neighbour states, full cell {table[(LOADS, LOADS, LOADS)][0]:.2f} ps rising, "
        f"empty cell {table[(0, 0, 0)][0]:.2f} ps rising, spread of repeated states {spread:.3f} ps")
    return table


def receiver_stage(name, node, source):
    """The two output inverters of dq_rx and dqs_rx, as the blocks after them see them."""
    return inverter(f"{name}_mid", f"{name}_mid", source, 2, 2, "slvt") + inverter(f"{name}_out", node, f"{name}_mid", 4, 6, "slvt") + \
        [wire(f"{name}_mid", f"{name}_mid"), wire(f"{name}_out", node)]


def strobe_driver(name, node, source):
    """The output NAND of dqs_gate with its enable on, as the strobe line sees it; node is the strobe inverted."""
    return [f"N{name}_nand_p1 {node} {source} vdd vdd pmos_rvt l=20n nfin=3",
            f"N{name}_nand_p2 {node} vdd_logic vdd vdd pmos_rvt l=20n nfin=3",
            f"N{name}_nand_n1 {node} {source} {name}_stack 0 nmos_rvt l=20n nfin=4",
            f"N{name}_nand_n2 {name}_stack vdd_logic 0 0 nmos_rvt l=20n nfin=4",
            wire(f"{name}_stack", f"{name}_stack"), wire(f"{name}_out", node)]


def heads_deck(bench):
    """First cells of both lines behind copies of their drivers, full and empty.

    The strobe line's driver is a copy of the gate's pass stage behind a copy
    of the receiver's output stage, the deskew line's a copy of that output
    stage alone. The gate deck and the dq_rx deck tie these copies to the
    blocks themselves.
    """
    rise, fall = 30.0, 30.0 + HEAD_HALF
    lines = bench.prelude("delay line heads behind their drivers")
    lines.append(pwl_source("stim", "stim", pulse_points(bench.vdd, rise, fall)))
    levels, saves = [], []
    for state in (LOADS, 0):
        states = [state] * 3
        lines += receiver_stage(f"dqs{state}", f"dqs{state}", "stim") + strobe_driver(f"sd{state}", f"s{state}n0", f"dqs{state}")
        lines += receiver_stage(f"dq{state}", f"d{state}n0", "stim")
        for line in ("s", "d"):
            cells, nodes = chain(f"{line}{state}", states, f"{line}{state}n0")
            lines += cells
            levels += chain_levels(f"{line}{state}", states, high=line == "s")
            saves += [f"v({node})" for node in nodes[:2]]
        levels += [f"v(dqs{state})=0", f"v(dqs{state}_mid)={{vdd}}", f"v(s{state}n0)={{vdd}}",
                   f"v(d{state}n0)=0", f"v(dq{state}_mid)={{vdd}}"]
    lines += ic_lines(levels) + [".save " + " ".join(saves), f".tran {TRAN.format(stop=fall + HEAD_HALF)} uic",
                                 ".control", "run", "write heads.raw", ".endc", ".end"]
    return lines


def head_delays(bench):
    """Delay of the first cell, full and empty, behind each driver: {line: {state: (rise, fall)}}."""
    vectors = bench.vectors("heads.raw")
    t = need(vectors, "time")[0]
    heads = {}
    for line in ("s", "d"):
        heads[line] = {}
        for state in (LOADS, 0):
            source, out = need(vectors, f"v({line}{state}n0)", f"v({line}{state}n1)")
            heads[line][state] = edge_delays(t, source, out, bench.vdd / 2, 20e-12, (f"{line}{state} input", f"{line}{state}n1"))
    return heads


def head_corrections(generic, full, empty):
    """Change of the first cell's delay behind a driver against behind a full cell, for each own state.

    full and empty are the first cell's (rise, fall) behind the driver, full
    and empty; partial states are interpolated by their load count.
    """
    at_full = np.subtract(full, generic[(LOADS, LOADS, LOADS)])
    at_empty = np.subtract(empty, generic[(LOADS, 0, 0)])
    return {state: tuple(at_empty + (at_full - at_empty) * state / LOADS) for state in range(LOADS + 1)}


def compose_line(generic, head, tail, code):
    """(rise, fall) delay of a delay line at code from the cell table and its head and tail corrections."""
    states = line_states(code)
    total = np.zeros(2)
    for k, state in enumerate(states):
        previous = states[k - 1] if k else LOADS
        following = states[k + 1] if k + 1 < len(states) else 0
        key = (previous, state, following)
        if key not in generic:
            raise BlockError(f"no cell delay measured for neighbour states {key}")
        total += generic[key]
        if k == 0:
            total += head[state]
        if k == len(states) - 1:
            total += tail
    return tuple(total)


def line_table(generic, head, tail):
    rises, falls = zip(*(compose_line(generic, head, tail, code) for code in range(LINE_CODES)))
    return np.array(rises), np.array(falls)


def clk_buf_deck(bench):
    """clk_buf at pairs of trim codes, each behind the last three empty cells of a line."""
    rise, fall = SETTLE + 20.0, SETTLE + 20.0 + CLOCK_HALF
    stop = fall + 3 * 40.0 + CLOCK_TAIL
    lines = bench.prelude("clk_buf trims with the lane's clock load", bench=["clock_pins"])
    lines.append(pwl_source("stim", "stim", pulse_points(bench.vdd, rise, fall, high_first=True)))
    levels, saves = [], []
    for index, (even, odd) in enumerate(TRIM_ANCHORS):
        prefix = f"k{index}"
        states = [0, 0, 0]
        lines += inverter(f"{prefix}drive", f"{prefix}n0", "stim", 2, 4)
        cells, nodes = chain(prefix, states, f"{prefix}n0")
        lines += cells + clk_buf_instance(f"{prefix}buf", nodes[-1], f"{prefix}even", f"{prefix}odd", even, odd)
        lines += clock_load(prefix, f"{prefix}even", f"{prefix}odd")
        levels += [f"v({prefix}n0)=0"] + chain_levels(prefix, states)
        saves += [f"v({node})" for node in nodes] + [f"v({prefix}even)", f"v({prefix}odd)"]
    lines += ic_lines(levels) + [".save " + " ".join(saves), f".tran {TRAN.format(stop=stop)} uic", ".control", "run",
                                 "write clk_buf.raw", ".endc", ".end"]
    return lines


def clk_buf_anchors(bench, generic):
    """clk_buf delays at the anchor codes, the strobe line's tail correction and the clock edges."""
    vectors = bench.vectors("clk_buf.raw")
    t = need(vectors, "time")[0]
    even, odd, tails, edges = {}, {}, [], []
    after = SETTLE * 1e-12
    for index, (even_code, odd_code) in enumerate(TRIM_ANCHORS):
        prefix = f"k{index}"
        n2, n3, clk_even, clk_odd = need(vectors, f"v({prefix}n2)", f"v({prefix}n3)", f"v({prefix}even)",
                                         f"v({prefix}odd)")
        tails.append(edge_delays(t, n2, n3, bench.vdd / 2, after, (f"{prefix}n2", f"{prefix}n3")))
        start = crossing(t, n3, bench.vdd / 2, 1, after, f"{prefix}n3")
        even[even_code] = (crossing(t, clk_even, bench.vdd / 2, 1, start, f"{prefix}even") - start) * 1e12
        start = crossing(t, n3, bench.vdd / 2, -1, after, f"{prefix}n3")
        odd[odd_code] = (crossing(t, clk_odd, bench.vdd / 2, 1, start, f"{prefix}odd") - start) * 1e12
        edges.append(transition_time(t, clk_even, bench.vdd, 1, after, f"{prefix}even"))
    tail = np.subtract(np.mean(tails, axis=0), generic[(0, 0, 0)])
    return even, odd, tail, float(np.mean(edges))


def trim_table(generic, anchors, codes=TRIM_CODES):
    """clk_buf delay at every trim code from the anchor codes and the cells' partial-fill steps.

    Between two anchors the change of the trim cells' delay comes from the
    cell table, and what the anchors show beyond it is spread linearly.
    """
    def cells(code):
        states = line_states(code, TRIM_CELLS)
        total = 0.0
        for k, state in enumerate(states):
            previous = states[k - 1] if k else LOADS
            following = states[k + 1] if k + 1 < len(states) else 0
            total += generic[(previous, state, following)][0]
        return total

    known = sorted(anchors)
    if known[0] != 0 or known[-1] != codes - 1:
        raise BlockError(f"trim anchors must include 0 and {codes - 1}, have {known}")
    table = np.zeros(codes)
    for low, high in zip(known, known[1:]):
        excess = anchors[high] - anchors[low] - (cells(high) - cells(low))
        for code in range(low, high + 1):
            table[code] = anchors[low] + cells(code) - cells(low) + excess * (code - low) / (high - low)
    return table


def split_deck(bench):
    """dq_split behind the last three empty cells of a line, into both samplers with their clocks low."""
    rise, fall = SETTLE + 20.0, SETTLE + 20.0 + CLOCK_HALF
    stop = fall + 3 * 40.0 + CLOCK_TAIL
    states = [0, 0, 0]
    lines = bench.prelude("dq_split into the sampler inputs")
    lines.append(pwl_source("stim", "stim", pulse_points(bench.vdd, rise, fall, high_first=True)))
    lines += inverter("drive", "n0", "stim", 2, 4)
    cells, nodes = chain("", states, "n0")
    lines += cells + [f"Xsplit {nodes[-1]} d db vdd 0 dq_split", "Xsampler_even d db 0 q_even qb_even vdd 0 sampler",
                      "Xsampler_odd d db 0 q_odd qb_odd vdd 0 sampler"]
    lines += ic_lines(["v(n0)=0"] + chain_levels("", states))
    lines += [".save " + " ".join(f"v({node})" for node in nodes) + " v(d) v(db)",
              f".tran {TRAN.format(stop=stop)} uic", ".control", "run", "write split.raw", ".endc", ".end"]
    return lines


def split_delays(bench, generic):
    vectors = bench.vectors("split.raw")
    t, n2, n3, d, db = need(vectors, "time", "v(n2)", "v(n3)", "v(d)", "v(db)")
    after = SETTLE * 1e-12
    tail = np.subtract(edge_delays(t, n2, n3, bench.vdd / 2, after, ("n2", "n3")), generic[(0, 0, 0)])
    delays = []
    for direction in (1, -1):
        start = crossing(t, n3, bench.vdd / 2, direction, after, "n3")
        delays.append((crossing(t, d - db, 0.0, direction, start, "d - db") - start) * 1e12)
    edge = max(transition_time(t, d, bench.vdd, 1, after, "d"), transition_time(t, db, bench.vdd, 1, after, "db"))
    skew = abs(crossing(t, d, bench.vdd / 2, 1, after, "d") - crossing(t, db, bench.vdd / 2, -1, after, "db")) * 1e12
    return tuple(delays), tail, edge, skew


def line_check_deck(bench, kind, checks, expected, beyond=0.0):
    """Whole delay lines behind their drivers and into their loads, one a code, to check the composition.

    expected is the composed delay of each code and beyond the slowest delay
    after the line; the run stops once the last falling edge has passed both.
    """
    rise, fall = SETTLE + 20.0, SETTLE + 20.0 + CLOCK_HALF
    stop = fall + CHECK_MARGIN * (max(max(delays) for delays in expected.values()) + beyond)
    lines = bench.prelude(f"whole {kind} lines against their composition", parents=["delay_line"],
                          bench=["clock_pins"] if kind == "strobe" else [])
    lines.append(pwl_source("stim", "stim", pulse_points(bench.vdd, rise, fall)))
    levels, saves = [], []
    for index, check in enumerate(checks):
        code = check[0]
        prefix = f"w{index}"
        if kind == "strobe":
            lines += receiver_stage(f"{prefix}rx", f"{prefix}rx", "stim")
            lines += strobe_driver(f"{prefix}drive", f"{prefix}in", f"{prefix}rx")
            levels += [f"v({prefix}rx)=0", f"v({prefix}rx_mid)={{vdd}}", f"v({prefix}in)={{vdd}}"]
        else:
            lines += receiver_stage(f"{prefix}rx", f"{prefix}in", "stim")
            levels += [f"v({prefix}in)=0", f"v({prefix}rx_mid)={{vdd}}"]
        lines += line_instance(f"{prefix}line", f"{prefix}in", f"{prefix}out", f"{prefix}outb", code)
        if kind == "strobe":
            _, even, odd = check
            lines += clk_buf_instance(f"{prefix}buf", f"{prefix}out", f"{prefix}even", f"{prefix}odd", even, odd)
            lines += clock_load(prefix, f"{prefix}even", f"{prefix}odd")
            saves += [f"v({prefix}even)", f"v({prefix}odd)"]
        else:
            lines += [f"X{prefix}split {prefix}out {prefix}d {prefix}db vdd 0 dq_split",
                      f"X{prefix}even {prefix}d {prefix}db 0 {prefix}q_even {prefix}qb_even vdd 0 sampler",
                      f"X{prefix}odd {prefix}d {prefix}db 0 {prefix}q_odd {prefix}qb_odd vdd 0 sampler"]
        rest = kind == "strobe"
        levels += line_levels(f"x{prefix}line", rest) + [f"v({prefix}out)={'{vdd}' if rest else 0}",
                                                           f"v({prefix}outb)={0 if rest else '{vdd}'}"]
        saves += [f"v({prefix}in)", f"v({prefix}out)"]
    lines += ic_lines(levels)
    lines += [".save " + " ".join(saves), f".tran {TRAN.format(stop=stop)} uic", ".control", "run",
              f"write {kind}_lines.raw", ".endc", ".end"]
    return lines


def line_check(bench, kind, checks, expected):
    """Whole-line delays against the composition: (largest error, errors by code)."""
    vectors = bench.vectors(f"{kind}_lines.raw")
    t = need(vectors, "time")[0]
    errors, whole, trims = {}, {}, {"even": {}, "odd": {}}
    after = SETTLE * 1e-12
    for index, check in enumerate(checks):
        code = check[0]
        source, out = need(vectors, f"v(w{index}in)", f"v(w{index}out)")
        whole[code] = edge_delays(t, source, out, bench.vdd / 2, after, (f"{kind} line input", f"{kind} line output"))
        errors[code] = tuple(np.subtract(expected[code], whole[code]))
        if kind == "strobe":
            _, even, odd = check
            clk_even, clk_odd = need(vectors, f"v(w{index}even)", f"v(w{index}odd)")
            start = crossing(t, out, bench.vdd / 2, 1, after, "strobe line output")
            trims["even"][even] = (crossing(t, clk_even, bench.vdd / 2, 1, start, "clk_even") - start) * 1e12
            start = crossing(t, out, bench.vdd / 2, -1, after, "strobe line output")
            trims["odd"][odd] = (crossing(t, clk_odd, bench.vdd / 2, 1, start, "clk_odd") - start) * 1e12
        log(f"{kind} line code {code}: whole line {whole[code][0]:.2f} / {whole[code][1]:.2f} ps, composed "
            f"{expected[code][0]:.2f} / {expected[code][1]:.2f} ps (rising / falling)")
    largest = max(abs(value) for pair in errors.values() for value in pair)
    return largest, errors, trims


# Strobe gate

def gate_deck(bench):
    """dqs_gate for a one-burst read, behind copies of both receivers' output stages and into the strobe line.

    rise is high for 100 ps from each rising strobe edge and fall for 100 ps
    from each falling one, and fall is high through the preamble. The deck
    starts with uic, gate_en low and the latch clear, because the operating
    point of the gate with the line's cells stepped gmin and cost more than
    the transient.
    """
    corner = bench.corner
    lines = bench.prelude("dqs_gate opening, pass stage and closing")
    rises = [GATE_FIRST + 2 * UI * k for k in range(LOADS)]
    width = UI - 25.0
    rise = [(0.0, 0.0)]
    fall = [(0.0, corner.vdd), (rises[0] - 35.0, corner.vdd), (rises[0] - 15.0, 0.0)]
    for start in rises:
        rise += [(start - 10.0, 0.0), (start + 10.0, corner.vdd), (start + width - 10.0, corner.vdd),
                 (start + width + 10.0, 0.0)]
        fall += [(start + UI - 10.0, 0.0), (start + UI + 10.0, corner.vdd), (start + UI + width - 10.0, corner.vdd),
                 (start + UI + width + 10.0, 0.0)]
    lines += [pwl_source("rise_source", "rise_source", rise), pwl_source("fall_source", "fall_source", fall)]
    lines += receiver_stage("rise", "rise", "rise_source") + receiver_stage("fall", "fall", "fall_source")
    lines += [pwl_source("gate_set", "gate_set", [(0.0, 0.0), (GATE_OPEN - 15.0, 0.0), (GATE_OPEN + 15.0, corner.vdd)]),
              "Rgate_en gate_set gate_en 500", wire("gate_en", "gate_en", "10f"),
              "Xgate rise fall gate_en 0 0 0 dqs_g open vdd 0 dqs_gate", wire("open", "open", "30f")]
    # open drives the reset inputs of the byte's sixteen demultiplexers and the word timer
    lines += inverter("open_pins", "open_pins", "open", 17, 17) + [wire("open_pins", "open_pins")]
    cells, nodes = chain("g", [LOADS] * 3, "dqs_g")
    lines += cells
    levels = ["v(rise)=0", "v(rise_mid)={vdd}", "v(fall)={vdd}", "v(fall_mid)=0", "v(xgate.dqs)=0",
              "v(xgate.dqs_b)={vdd}", "v(xgate.set_b)={vdd}", "v(xgate.reset)={vdd}", "v(dqs_g)={vdd}", "v(open)=0",
              "v(open_pins)={vdd}", "v(gate_en)=0"]
    levels += chain_levels("g", [LOADS] * 3, high=True)
    stop = rises[-1] + 2 * UI + GATE_TAIL
    lines += ic_lines(levels) + [".save v(rise) v(fall) v(gate_en) v(dqs_g) v(open) v(xgate.pass) v(gn1)",
                                 f".tran {TRAN.format(stop=stop)} uic", ".control", "run", "write gate.raw", ".endc", ".end"]
    return lines


def gate_timing(bench):
    """Pass, opening and closing delays of the gate and the first strobe cell's delay behind it.

    dqs_g carries the strobe inverted, so gate_rise_ps runs from a rising
    edge of rise to the falling edge of dqs_g, and gate_fall_ps from a
    rising edge of fall to the rising edge of dqs_g. The first cell's delay
    is given for its own rising and falling edges.
    """
    vectors = bench.vectors("gate.raw")
    t, rise, fall, gate_en, dqs_g, open_, passing, cell = need(
        vectors, "time", "v(rise)", "v(fall)", "v(gate_en)", "v(dqs_g)", "v(open)", "v(xgate.pass)", "v(gn1)")
    half = bench.vdd / 2
    request = crossing(t, gate_en, half, 1, 0.0, "gate_en")
    figures = {"gate_open_ps": (crossing(t, passing, half, 1, request, "gate pass") - request) * 1e12,
               "open_rise_ps": (crossing(t, open_, half, 1, request, "open") - request) * 1e12}
    settled = (GATE_OPEN / 2) * 1e-12

    def edges(v, direction, name):
        times = waveform.crossings(t, v, half, direction=direction, name=name)
        return times[times > settled]

    strobe_rises, strobe_falls = edges(rise, 1, "rise"), edges(fall, 1, "fall")
    gated_rises, gated_falls = edges(dqs_g, 1, "dqs_g"), edges(dqs_g, -1, "dqs_g")
    if not (strobe_rises.size == strobe_falls.size == gated_rises.size == gated_falls.size == LOADS):
        raise BlockError(f"gate deck: {strobe_rises.size} rise and {strobe_falls.size} fall pulses, {gated_rises.size} "
                         f"and {gated_falls.size} edges of dqs_g, expected {LOADS} each")
    # take the pass delays away from the first edges after the preamble
    middle = slice(1, LOADS - 1)
    figures["gate_rise_ps"] = float(np.median(gated_falls[middle] - strobe_rises[middle])) * 1e12
    figures["gate_fall_ps"] = float(np.median(gated_rises[middle] - strobe_falls[middle])) * 1e12
    closing = strobe_falls[-1]
    figures["open_fall_ps"] = (crossing(t, open_, half, -1, closing, "open") - closing) * 1e12
    cell_rises, cell_falls = edges(cell, 1, "first cell"), edges(cell, -1, "first cell")
    if cell_rises.size != LOADS or cell_falls.size != LOADS:
        raise BlockError("gate deck: the first cell of the strobe line missed edges")
    head = (float(np.median(cell_rises[middle] - gated_rises[middle])) * 1e12,
            float(np.median(cell_falls[middle] - gated_falls[middle])) * 1e12)
    return figures, head


# Sampler

@dataclass
class SamplerCase:
    direction: int      # 1 when the data edge rises
    position: float     # data crossing after the clock crossing, ps


def sampler_deck(bench, name, cases, clock_edge, data_edge):
    """Pairs of samplers, one that last took the old bit and one that last took the new bit.

    The clock samples once to set the latches, then again at TEST; each
    pair's data crosses at its position from the test edge.
    """
    vdd = bench.vdd
    clock_ramp = clock_edge / 0.6
    data_ramp = data_edge / 0.6
    first = SAMPLER_TEST - 2 * UI
    lines = bench.prelude("sampler aperture, one data position a pair")
    lines.append(pwl_source("clock", "clk", [(0.0, 0.0), (first - clock_ramp / 2, 0.0), (first + clock_ramp / 2, vdd),
                                             (first + UI - clock_ramp / 2, vdd), (first + UI + clock_ramp / 2, 0.0),
                                             (SAMPLER_TEST - clock_ramp / 2, 0.0), (SAMPLER_TEST + clock_ramp / 2, vdd)]))
    saves = []
    for index, case in enumerate(cases):
        old = 0.0 if case.direction > 0 else vdd
        new = vdd - old
        edge = SAMPLER_TEST + case.position
        for previous, prefix in ((old, f"a{index}"), (new, f"b{index}")):
            points = [(0.0, previous)]
            if previous != old:
                points += [(first + UI - data_ramp / 2, previous), (first + UI + data_ramp / 2, old)]
            points += [(edge - data_ramp / 2, old), (edge + data_ramp / 2, new)]
            lines.append(pwl_source(f"{prefix}d", f"{prefix}d", points))
            lines.append(pwl_source(f"{prefix}db", f"{prefix}db", [(when, vdd - level) for when, level in points]))
            lines += [f"X{prefix} {prefix}d {prefix}db clk {prefix}q {prefix}qb vdd 0 sampler",
                      f"C{prefix}q {prefix}q 0 {{0.6f*cscale}}", f"C{prefix}qb {prefix}qb 0 {{0.6f*cscale}}"]
            saves.append(f"v({prefix}q)")
    lines += [".save v(clk) " + " ".join(saves), f".tran {TRAN.format(stop=SAMPLER_TEST + SAMPLER_TAIL)} uic",
              ".control", "run", f"write {name}.raw", ".endc", ".end"]
    return lines


def sampler_outcomes(bench, name, cases):
    """For each pair: both final bits, the clock-to-q of each output that moved, and the largest move of each."""
    vectors = bench.vectors(f"{name}.raw")
    t, clock = need(vectors, "time", "v(clk)")
    half = bench.vdd / 2
    edge = crossing(t, clock, half, 1, (SAMPLER_TEST - UI) * 1e-12, "clk")
    outcomes = []
    for index, case in enumerate(cases):
        result = {}
        for prefix in ("a", "b"):
            q = need(vectors, f"v({prefix}{index}q)")[0]
            after = t > edge
            final = float(q[-1])
            bit = int(final > half)
            moves = waveform.crossings(t, q, half, direction=1 if bit else -1, name=f"{prefix}{index}q")
            moves = moves[moves > edge]
            delay = (moves[0] - edge) * 1e12 if moves.size else np.inf
            swing = float(np.abs(q[after] - final).max()) if after.any() else np.inf
            result[prefix] = (bit, delay, swing)
        outcomes.append(result)
    return outcomes


def classify(outcome, direction, reference, vdd):
    """'new', 'old' or None (undecided) for one pair, by the criteria of the sampler bench.

    reference holds the clock to q with centred data of the sampler that
    moves to the new bit ('a') and of the one that moves to the old bit ('b').
    """
    new = 1 if direction > 0 else 0
    a_bit, a_delay, a_swing = outcome["a"]
    b_bit, b_delay, b_swing = outcome["b"]
    if a_bit == b_bit == new and a_delay <= SAMPLER_ALLOWANCE * reference["a"] and b_swing < SAMPLER_HOLD * vdd:
        return "new"
    if a_bit == b_bit == 1 - new and b_delay <= SAMPLER_ALLOWANCE * reference["b"] and a_swing < SAMPLER_HOLD * vdd:
        return "old"
    return None


def sampler_window(bench, clock_edge, data_edge):
    """Window edges and clock to q, by bisecting both edges of the window in both directions.

    The first deck takes clock to q with centred data and checks that the
    ends of the bracket are decided; then each deck halves all four brackets.
    """
    low, high = SAMPLER_BRACKET
    first = [SamplerCase(direction, position) for direction in (1, -1) for position in (-UI / 2, UI / 2, low, high)]
    bench.run("sampler0", sampler_deck(bench, "sampler0", first, clock_edge, data_edge))
    outcomes = sampler_outcomes(bench, "sampler0", first)
    references, clock_to_q = {}, {}
    for direction in (1, -1):
        early, late, before, after = outcomes[(0 if direction > 0 else 4):][:4]
        references[direction] = {"a": early["a"][1], "b": late["b"][1]}
        if not all(np.isfinite(value) for value in references[direction].values()):
            raise BlockError("sampler: an output did not move with centred data")
        # q rises when the new bit is 1
        clock_to_q["rise" if direction > 0 else "fall"] = early["a"][1]
        clock_to_q["fall" if direction > 0 else "rise"] = late["b"][1]
        if classify(before, direction, references[direction], bench.vdd) != "new":
            raise BlockError(f"sampler: data {low:g} ps from the clock edge is not taken as the new bit")
        if classify(after, direction, references[direction], bench.vdd) != "old":
            raise BlockError(f"sampler: data {high:g} ps from the clock edge is not taken as the old bit")
    brackets = {(direction, boundary): [low, high] for direction in (1, -1) for boundary in ("opens", "closes")}
    for step in range(1, SAMPLER_STEPS + 1):
        keys = list(brackets)
        cases = [SamplerCase(key[0], sum(brackets[key]) / 2) for key in keys]
        name = f"sampler{step}"
        bench.run(name, sampler_deck(bench, name, cases, clock_edge, data_edge))
        for key, case, outcome in zip(keys, cases, sampler_outcomes(bench, name, cases)):
            verdict = classify(outcome, key[0], references[key[0]], bench.vdd)
            bracket = brackets[key]
            if key[1] == "opens":
                bracket[0 if verdict == "new" else 1] = case.position
            else:
                bracket[1 if verdict == "old" else 0] = case.position
    return window_edges(brackets), clock_to_q


def window_edges(brackets):
    """(opens, closes) of the undecided window over both directions from the final brackets."""
    opens = min(sum(bracket) / 2 for (direction, boundary), bracket in brackets.items() if boundary == "opens")
    closes = max(sum(bracket) / 2 for (direction, boundary), bracket in brackets.items() if boundary == "closes")
    if closes < opens:
        raise BlockError(f"sampler: the window closes at {closes:.2f} ps before it opens at {opens:.2f} ps")
    return opens, closes


# Word timer and demultiplexer

def backend_deck(bench, clock_edge, clock_to_q):
    """Word timer and the odd demultiplexer through one word, with ideal clocks of the measured edge.

    The supplies ramp from zero with uic, because the operating point of the
    back end's latches does not converge, and open resets both blocks. The
    output register comes up low from that start, so the word loaded is
    mostly ones and its bits show the register's delay.
    """
    vdd = bench.vdd
    ramp = clock_edge / 0.6
    rises = [BACKEND_FIRST + 2 * UI * k for k in range(4)]
    lines = bench.prelude("word timer and demultiplexer, load delay, width and word outputs", bench=["clock_pins"])
    lines.append(f"Vramp vdd_ramp 0 pwl(0 0 {ps(BACKEND_RAMP)} {{vdd}})")
    even = [(0.0, 0.0)]
    odd = [(0.0, 0.0), (BACKEND_RAMP, vdd)]
    for rise in rises:
        even += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + UI - ramp / 2, vdd), (rise + UI + ramp / 2, 0.0)]
        odd += [(rise - ramp / 2, vdd), (rise + ramp / 2, 0.0), (rise + UI - ramp / 2, 0.0), (rise + UI + ramp / 2, vdd)]
    data = [(0.0, 0.0)]
    for index, bit in enumerate(BACKEND_WORD):
        when = rises[index] + UI + clock_to_q
        data += [(when - 5.0, data[-1][1]), (when + 5.0, bit * vdd)]
    lines += [pwl_source("clk_even", "clk_even", even), pwl_source("clk_odd", "clk_odd", odd),
              pwl_source("din", "din", data),
              pwl_source("open", "open", [(0.0, 0.0), (BACKEND_OPEN - 10.0, 0.0), (BACKEND_OPEN + 10.0, vdd)]),
              "Xtimer clk_even clk_odd open load word_clk vdd_ramp 0 word_timer",
              "Xdemux din clk_odd open load q0 q1 q2 q3 vdd_ramp 0 demux",
              wire("load", "load", "30f"), wire("word_clk", "word_clk", "4f"), "Cpin_word_clk word_clk 0 0.5f",
              # the load pins of seven more bits and the even demultiplexer of this one
              "Xpins clk_even clk_odd load open vdd_ramp 0 clock_pins bits=7.5"]
    for bit in range(4):
        lines += [wire(f"q{bit}", f"q{bit}", "4f"), f"Cpin_q{bit} q{bit} 0 0.5f"]
    stop = rises[-1] + UI + BACKEND_TAIL
    lines += [".save v(clk_odd) v(load) v(q0) v(q1) v(q2) v(q3)", f".tran {TRAN.format(stop=stop)} uic",
              ".control", "run", "write backend.raw", ".endc", ".end"]
    return lines


def backend_timing(bench):
    vectors = bench.vectors("backend.raw")
    t, clock, load = need(vectors, "time", "v(clk_odd)", "v(load)")
    half = bench.vdd / 2
    start = (BACKEND_FIRST - UI) * 1e-12
    edges = waveform.crossings(t, clock, half, direction=1, name="clk_odd")
    edges = edges[edges > start]
    rises = waveform.crossings(t, load, half, direction=1, name="load")
    falls = waveform.crossings(t, load, half, direction=-1, name="load")
    rises, falls = rises[rises > start], falls[falls > start]
    if edges.size != 4 or rises.size != 1 or falls.size != 1:
        raise BlockError(f"back end: {edges.size} clk_odd edges and {rises.size} load pulses ending "
                         f"{falls.size} times, expected 4 and one")
    outputs = []
    for bit, sent in enumerate(BACKEND_WORD):
        q = need(vectors, f"v(q{bit})")[0]
        before, after = np.interp([rises[0] - 1e-12, t[-1]], t, q)
        if (after > half) != bool(sent) or min(after, bench.vdd - after) > 0.1 * bench.vdd:
            raise BlockError(f"back end: q{bit} ends at {after:.3f} V, the word sent {sent}")
        if (before > half) != bool(sent):
            outputs.append((crossing(t, q, half, 1 if sent else -1, rises[0], f"q{bit}") - rises[0]) * 1e12)
    if not outputs:
        raise BlockError("back end: no word output changed at the load")
    return {"load_delay_ps": (rises[0] - edges[3]) * 1e12, "load_width_ps": (falls[0] - rises[0]) * 1e12,
            "demux_q_ps": max(outputs)}


# Parameter file

RECORDS = [
    ("corner_vdd", 1), ("corner_vddq", 1), ("corner_temp", 1), ("sample_ps", 1),
    ("dq_self_step", None), ("dq_agg1_step", None), ("dq_agg2_step", None), ("dq_idle_v", 1),
    ("dqs_diff_step", None), ("dqs_cm_step", None), ("dqs_idle_v", 2),
    ("dq_rx_poles", 1), ("dq_rx_tau_ps", 1), ("dq_rx_cm_v", "dq_rx"), ("dq_rx_rise_ps", "dq_rx"),
    ("dq_rx_fall_ps", "dq_rx"), ("dq_rx_offset_mean_mv", 1), ("dq_rx_offset_sigma_mv", 1), ("dq_rx_noise_mv", 1),
    ("dq_rx_fit_ps", 2),
    ("dqs_rx_poles", 1), ("dqs_rx_tau_ps", 1), ("dqs_rx_cm_v", "dqs_rx"), ("dqs_rx_builtin_mv", "dqs_rx"),
    ("dqs_rx_rise_ps", "dqs_rx"), ("dqs_rx_fall_ps", "dqs_rx"), ("dqs_rx_fit_ps", 2),
    ("gate_rise_ps", 1), ("gate_fall_ps", 1), ("gate_open_ps", 1), ("open_rise_ps", 1), ("open_fall_ps", 1),
    ("strobe_line_rise_ps", LINE_CODES), ("strobe_line_fall_ps", LINE_CODES),
    ("deskew_line_rise_ps", LINE_CODES), ("deskew_line_fall_ps", LINE_CODES),
    ("clk_even_ps", TRIM_CODES), ("clk_odd_ps", TRIM_CODES), ("split_rise_ps", 1), ("split_fall_ps", 1),
    ("sampler_offset_ps", 1), ("sampler_aperture_ps", 1), ("sampler_clk_q_ps", 1),
    ("load_delay_ps", 1), ("load_width_ps", 1), ("demux_q_ps", 1), ("odt_ohm", 1), ("pad_ff", 1), ("bias_ua", 1),
]


class ParamsError(ValueError):
    pass


def format_value(value):
    return f"{float(value):.9g}"


def write_params(path, records, comments, per_line=10):
    """Write the records in the model's order, with comment lines at the top."""
    check_records(records, str(path))
    lines = [f"# {comment}" for comment in comments] + [" ".join(MAGIC)]
    for name, _ in RECORDS:
        values = [format_value(value) for value in records[name]]
        lines.append(f"{name} {len(values)}")
        lines += ["  " + " ".join(values[k:k + per_line]) for k in range(0, len(values), per_line)]
    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


def check_records(records, source):
    """Every record present with its count and finite values, and no record the file does not define."""
    known = {name for name, _ in RECORDS}
    unknown = sorted(set(records) - known)
    if unknown:
        raise ParamsError(f"{source}: unknown record {unknown[0]}")
    for name, count in RECORDS:
        if name not in records:
            raise ParamsError(f"{source}: record {name} is missing")
        values = np.asarray(records[name], dtype=float)
        if isinstance(count, int) and values.size != count:
            raise ParamsError(f"{source}: record {name} has {values.size} values, expected {count}")
        if isinstance(count, str) and values.size != len(records[f"{count}_cm_v"]):
            raise ParamsError(f"{source}: record {name} has {values.size} values, its grid {len(records[f'{count}_cm_v'])}")
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ParamsError(f"{source}: record {name} is empty or holds a value that is not finite")
    for kind in ("dq_rx", "dqs_rx"):
        if np.any(np.diff(records[f"{kind}_cm_v"]) <= 0):
            raise ParamsError(f"{source}: record {kind}_cm_v is not ascending")
        if records[f"{kind}_poles"][0] not in (1, 2, 3):
            raise ParamsError(f"{source}: record {kind}_poles must be 1, 2 or 3")


def read_params(path):
    """The records of a parameter file as {name: array}; ParamsError names the file and the record."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"{path}: cannot read: {error.strerror}") from None
    lines = text.splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    tokens = " ".join(lines).split()
    if tuple(tokens[:2]) != MAGIC:
        raise ParamsError(f"{path}: does not start with '{' '.join(MAGIC)}'")
    records, position = {}, 2
    while True:
        if position >= len(tokens):
            raise ParamsError(f"{path}: ends without the record end")
        name = tokens[position]
        try:
            count = int(tokens[position + 1])
        except (IndexError, ValueError):
            raise ParamsError(f"{path}: record {name} has no count") from None
        if name == "end":
            if count != 0 or position + 2 != len(tokens):
                raise ParamsError(f"{path}: something follows the record end")
            break
        if name in records:
            raise ParamsError(f"{path}: record {name} appears twice")
        values = tokens[position + 2:position + 2 + count]
        if count < 0 or len(values) != count:
            raise ParamsError(f"{path}: record {name} is cut short")
        try:
            records[name] = np.array([float(value) for value in values])
        except ValueError:
            raise ParamsError(f"{path}: record {name} holds a garbled value") from None
        position += 2 + count
    check_records(records, str(path))
    return records


# Jobs

@dataclass
class Job:
    name: str
    work: object        # function(bench, results) -> result
    needs: tuple = ()


def schedule(bench, jobs, workers=WORKERS):
    """Run jobs on up to workers threads as their inputs become ready; every failure is collected."""
    results, failed, errors = {}, set(), []
    pending, running = list(jobs), {}
    with ThreadPoolExecutor(workers) as pool:
        while pending or running:
            for job in list(pending):
                blocked = [need for need in job.needs if need in failed]
                if blocked:
                    pending.remove(job)
                    failed.add(job.name)
                    errors.append(f"{job.name}: not run, because {', '.join(blocked)} failed")
                elif len(running) < workers and all(need in results for need in job.needs):
                    pending.remove(job)
                    running[pool.submit(job.work, bench, results)] = job
            if not running:
                break
            done = next(iter(wait(running, return_when=FIRST_COMPLETED)[0]))
            job = running.pop(done)
            try:
                results[job.name] = done.result()
            except (BlockError, waveform.MeasureError, raw.RawError, ParamsError) as error:
                failed.add(job.name)
                errors.append(f"{job.name}: {error}")
                log(f"{job.name} failed: {error}")
    for job in pending:
        errors.append(f"{job.name}: not run")
    if errors:
        raise BlockError("; ".join(errors))
    return results


def job_channel(bench, results):
    lines, cases = channel_ac_deck(bench)
    bench.run("channel_ac", lines)
    return channel_responses(bench, cases)


def job_channel_check(bench, results):
    lines, drives, stop = channel_check_deck(bench)
    bench.run("channel_check", lines)
    errors = channel_check(bench, results["channel"], drives, stop)
    vectors = bench.vectors("channel_check.raw")
    t = need(vectors, "time")[0]
    start = min(when for when, _ in drives["dqs_t"].enable) * 1e-12
    dq = rx_trace(t, *need(vectors, "v(pad_dq)", "v(vref)", "v(dq_rx_out)"), bench.vdd, start)
    return errors, dq, (t, *need(vectors, "v(pad_dqs_t)", "v(pad_dqs_c)", "v(dqs_rise)", "v(dqs_fall)"), start)


def rx_traces(bench, kind, builtin=None):
    vectors = bench.vectors(f"{kind}_rx_delay.raw")
    t = need(vectors, "time")[0]
    grid = DQ_CM if kind == "dq" else DQS_DELAY_CM
    return [rx_trace(t, *need(vectors, f"v(inp{k})", f"v(inn{k})", f"v(out{k})"), bench.vdd, 80e-12, builtin)
            for k in range(len(grid))]


def job_dq_rx(bench, results):
    bench.run("dq_rx_delay", rx_delay_deck(bench, "dq"))
    traces = rx_traces(bench, "dq")
    # the first deskew cell behind the receiver itself, at the common mode nearest Vref
    vectors = bench.vectors("dq_rx_delay.raw")
    t = need(vectors, "time")[0]
    k = int(np.argmin(np.abs(np.array(DQ_CM) - vref_level(bench.corner))))
    out, cell = need(vectors, f"v(out{k})", f"v(load{k})")
    half = bench.vdd / 2
    head = []
    for direction in (1, -1):
        starts = waveform.crossings(t, out, half, direction=direction, name="dq_rx out")
        stops = waveform.crossings(t, cell, half, direction=direction, name="deskew cell")
        starts, stops = starts[starts > 80e-12], stops[stops > 80e-12]
        if starts.size != stops.size or starts.size == 0:
            raise BlockError("dq_rx deck: the deskew cell missed edges of the receiver")
        head.append(float(np.median(stops - starts)) * 1e12)
    return traces, tuple(head)


def fit_with_read(kind, traces, reads):
    """Fit a receiver on its deck's edges and the channel read's, the reads weighted as much as the deck.

    The deck spans overdrive, slope and common mode; the reads are the
    waveforms the receiver meets in the lane (both strobe receivers for
    dqs_rx), so together they get the same total weight.
    """
    reads = list(reads)
    deck_edges = sum(trace.rises.size + trace.falls.size for trace in traces)
    read_edges = sum(read.rises.size + read.falls.size for read in reads)
    if not reads or any(read.rises.size + read.falls.size == 0 for read in reads):
        raise BlockError(f"{kind}: the channel read gave a receiver no edges")
    for read in reads:
        read.weight = deck_edges / read_edges
    grid = DQ_CM if kind == "dq_rx" else DQS_CM
    fit = fit_receiver(traces + reads, grid)
    own = fit_residuals(fit, reads)
    log(f"{kind}: {fit.poles} pole(s) of {fit.tau:.1f} ps, fixed delays {np.round(fit.rise, 2)} ps rising and "
        f"{np.round(fit.fall, 2)} ps falling at {grid} V; residual {fit.rms:.2f} ps rms and {fit.largest:.2f} ps "
        f"largest over {fit.edges} edges, {np.sqrt(np.mean(own ** 2)):.2f} ps rms and {own.mean():+.2f} ps mean "
        f"over the {read_edges} edges of the channel read")
    return fit


def job_builtin(bench, results):
    bench.run("dqs_builtin", builtin_deck(bench))
    vectors = bench.vectors("dqs_builtin.raw")
    sweep = need(vectors, "v(v-sweep)")[0]
    values = thresholds(sweep, need(vectors, *[f"v(out{k})" for k in range(len(DQS_CM))]), bench.vdd,
                        [f"dqs_rx at {cm:g} V" for cm in DQS_CM]) * 1e3
    log(f"dqs_rx built-in offset {np.round(values, 2)} mV at {DQS_CM} V common mode")
    return values


def job_dqs_rx(bench, results):
    bench.run("dqs_rx_delay", rx_delay_deck(bench, "dqs"))
    return rx_traces(bench, "dqs", (DQS_CM, results["builtin"]))


def job_offset(bench, results):
    bench.run("dq_offset", offset_deck(bench))
    values = []
    for seed in range(OFFSET_SEEDS + 1):
        vectors = bench.vectors(f"dq_offset{seed}.raw")
        sweep, out = need(vectors, "v(v-sweep)", "v(out)")
        values.append(thresholds(sweep, [out], bench.vdd, [f"dq_rx seed {seed}"])[0] * 1e3)
    seeds = np.array(values[1:])
    mean, sigma = float(seeds.mean()), float(seeds.std(ddof=1))
    log(f"dq_rx offset: nominal {values[0]:.2f} mV, {OFFSET_SEEDS} seeds mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
        f"worst {np.abs(seeds).max():.2f} mV")
    return mean, sigma


def job_noise(bench, results):
    bench.run("dq_noise", noise_deck(bench))
    vectors = bench.vectors("dq_noise.raw")
    noise = integrated_noise(*need(vectors, "frequency", "onoise_spectrum", "inoise_spectrum")) * 1e3
    operating = bench.vectors("records_op.raw")
    termination, bias = (float(np.real(value[0])) for value in need(operating, "i(vpad_on)", "i(vbias_supply)"))
    pin = bench.vectors("records_ac.raw")
    freq, current = need(pin, "frequency", "i(vpad_off)")
    records = {"dq_rx_noise_mv": noise, "odt_ohm": 0.125 / -termination,
               "pad_ff": float(np.abs(np.imag(current[0]))) / (2 * np.pi * float(np.real(freq[0]))) * 1e15,
               "bias_ua": -bias * 1e6}
    log(f"dq_rx noise {noise:.3f} mV rms at the input ({NOISE_BAND[0]:.0e} to {NOISE_BAND[1]:.0e} Hz); "
        f"ODT {records['odt_ohm']:.2f} ohm, pin {records['pad_ff']:.1f} fF with ODT off, rx_bias {records['bias_ua']:.1f} uA")
    return records


def job_chains(bench, results):
    bench.run("chains", chains_deck(bench))
    return generic_table(bench)


def job_heads(bench, results):
    bench.run("heads", heads_deck(bench))
    return head_delays(bench)


def job_gate(bench, results):
    bench.run("gate", gate_deck(bench))
    figures, head = gate_timing(bench)
    log("dqs_gate: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    return figures, head


def job_clk_buf(bench, results):
    bench.run("clk_buf", clk_buf_deck(bench))
    return clk_buf_anchors(bench, results["chains"])


def job_split(bench, results):
    bench.run("split", split_deck(bench))
    delays, tail, edge, skew = split_delays(bench, results["chains"])
    log(f"dq_split: {delays[0]:.2f} ps rising, {delays[1]:.2f} ps falling to the d - db crossing, "
        f"d and db cross {skew:.2f} ps apart, slowest edge {edge:.1f} ps")
    return delays, tail, edge


def anchored(heads, line, real, state):
    """Replica head delays shifted so that the replica matches the real driver at state."""
    shift = np.subtract(real, heads[line][state])
    return {key: tuple(np.add(value, shift)) for key, value in heads[line].items()}, shift


def job_strobe_lines(bench, results):
    generic, heads = results["chains"], results["heads"]
    _, _, tail, _ = results["clk_buf"]
    head = head_corrections(generic, heads["s"][LOADS], heads["s"][0])
    expected = {check[0]: compose_line(generic, head, tail, check[0]) for check in STROBE_CHECKS}
    even, odd, _, _ = results["clk_buf"]
    beyond = max(list(even.values()) + list(odd.values()))
    bench.run("strobe_lines", line_check_deck(bench, "strobe", STROBE_CHECKS, expected, beyond))
    return line_check(bench, "strobe", STROBE_CHECKS, expected)


def job_deskew_lines(bench, results):
    generic, heads = results["chains"], results["heads"]
    _, tail, _ = results["split"]
    head = head_corrections(generic, heads["d"][LOADS], heads["d"][0])
    expected = {check[0]: compose_line(generic, head, tail, check[0]) for check in DESKEW_CHECKS}
    bench.run("deskew_lines", line_check_deck(bench, "deskew", DESKEW_CHECKS, expected))
    return line_check(bench, "deskew", DESKEW_CHECKS, expected)


def job_sampler(bench, results):
    _, _, _, clock_edge = results["clk_buf"]
    _, _, data_edge = results["split"]
    (opens, closes), clock_to_q = sampler_window(bench, clock_edge, data_edge)
    log(f"sampler: window from {opens:.2f} to {closes:.2f} ps about the clock edge, clock to q "
        f"{clock_to_q['rise']:.2f} ps rising and {clock_to_q['fall']:.2f} ps falling, clock edge {clock_edge:.1f} ps "
        f"and data edge {data_edge:.1f} ps (20 to 80 %)")
    return opens, closes, clock_to_q


def job_backend(bench, results):
    _, _, _, clock_edge = results["clk_buf"]
    clock_to_q = max(results["sampler"][2].values())
    bench.run("backend", backend_deck(bench, clock_edge, clock_to_q))
    figures = backend_timing(bench)
    log("word timer and demux: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    return figures


JOBS = [Job("channel", job_channel), Job("offset", job_offset), Job("chains", job_chains),
        Job("gate", job_gate), Job("dq_rx", job_dq_rx), Job("builtin", job_builtin), Job("noise", job_noise),
        Job("heads", job_heads), Job("channel_check", job_channel_check, ("channel",)),
        Job("dqs_rx", job_dqs_rx, ("builtin",)), Job("clk_buf", job_clk_buf, ("chains",)),
        Job("split", job_split, ("chains",)),
        Job("strobe_lines", job_strobe_lines, ("chains", "heads", "clk_buf")),
        Job("deskew_lines", job_deskew_lines, ("chains", "heads", "split")),
        Job("sampler", job_sampler, ("clk_buf", "split")), Job("backend", job_backend, ("clk_buf", "sampler"))]


# The parameter file from the results

def assemble(bench, results):
    """The model's records from the jobs' results, with the checks logged."""
    corner = bench.corner
    generic, heads = results["chains"], results["heads"]
    records = {"corner_vdd": [corner.vdd], "corner_vddq": [corner.vddq], "corner_temp": [corner.temp],
               "sample_ps": [1.0]}
    records.update(results["channel"])

    # receivers, fitted on their decks and the channel's read
    dq_traces, dq_head = results["dq_rx"]
    builtin = results["builtin"]
    channel_errors, dq_read, (t, dqs_t, dqs_c, dqs_rise, dqs_fall, start) = results["channel_check"]
    dq_fit = fit_with_read("dq_rx", dq_traces, [dq_read])
    dqs_reads = [rx_trace(t, dqs_t, dqs_c, dqs_rise, bench.vdd, start, (DQS_CM, builtin)),
                 rx_trace(t, dqs_c, dqs_t, dqs_fall, bench.vdd, start, (DQS_CM, builtin))]
    dqs_fit = fit_with_read("dqs_rx", results["dqs_rx"], dqs_reads)
    mean, sigma = results["offset"]
    records.update({"dq_rx_poles": [dq_fit.poles], "dq_rx_tau_ps": [dq_fit.tau], "dq_rx_cm_v": DQ_CM,
                    "dq_rx_rise_ps": dq_fit.rise, "dq_rx_fall_ps": dq_fit.fall, "dq_rx_offset_mean_mv": [mean],
                    "dq_rx_offset_sigma_mv": [sigma], "dq_rx_fit_ps": [dq_fit.rms, dq_fit.largest],
                    "dqs_rx_poles": [dqs_fit.poles], "dqs_rx_tau_ps": [dqs_fit.tau], "dqs_rx_cm_v": DQS_CM,
                    "dqs_rx_builtin_mv": builtin, "dqs_rx_rise_ps": dqs_fit.rise, "dqs_rx_fall_ps": dqs_fit.fall,
                    "dqs_rx_fit_ps": [dqs_fit.rms, dqs_fit.largest]})
    noise = results["noise"]
    records.update({name: [noise[name]] for name in ("dq_rx_noise_mv", "odt_ohm", "pad_ff", "bias_ua")})

    # gate
    figures, gate_head = results["gate"]
    records.update({name: [figures[name]] for name in ("gate_rise_ps", "gate_fall_ps", "gate_open_ps",
                                                       "open_rise_ps", "open_fall_ps")})

    # delay lines, with the copies of the drivers tied to the real blocks
    even, odd, strobe_tail, _ = results["clk_buf"]
    split, deskew_tail, _ = results["split"]
    strobe_heads, strobe_shift = anchored(heads, "s", gate_head, LOADS)
    deskew_heads, deskew_shift = anchored(heads, "d", dq_head, 0)
    log(f"strobe line head: the copy of the gate's output NAND differs from the gate by {strobe_shift[0]:+.2f} / "
        f"{strobe_shift[1]:+.2f} ps; deskew line head: the copy of dq_rx's output stage differs by "
        f"{deskew_shift[0]:+.2f} / {deskew_shift[1]:+.2f} ps (rising / falling)")
    for kind, head, tail in (("strobe", strobe_heads, strobe_tail), ("deskew", deskew_heads, deskew_tail)):
        rise, fall = line_table(generic, head_corrections(generic, head[LOADS], head[0]), tail)
        records[f"{kind}_line_rise_ps"], records[f"{kind}_line_fall_ps"] = rise, fall
        steps = np.concatenate([np.diff(rise), np.diff(fall)])
        log(f"{kind} line: {rise[0]:.2f} / {fall[0]:.2f} ps at code 0, {rise[-1]:.2f} / {fall[-1]:.2f} ps at code 127, "
            f"steps {steps.min():.2f} to {steps.max():.2f} ps")
    for kind in ("strobe", "deskew"):
        largest, errors, _ = results[f"{kind}_lines"]
        log(f"{kind} line composition against whole lines: largest error {largest:.2f} ps at codes "
            f"{sorted(errors)}")

    # trims: anchors from the clk_buf deck, checked and then joined by the whole strobe lines
    _, _, trims = results["strobe_lines"]
    for name, anchors, measured in (("clk_even", even, trims["even"]), ("clk_odd", odd, trims["odd"])):
        composed = trim_table(generic, anchors)
        for code, value in sorted(measured.items()):
            log(f"{name} at trim {code}: {value:.2f} ps behind a whole line, {composed[code]:.2f} ps composed "
                f"from the clk_buf deck")
        table = trim_table(generic, {**anchors, **measured})
        records[f"{name}_ps"] = table
        log(f"{name}: {table[0]:.2f} ps at trim 0, {table[-1]:.2f} ps at trim 31")
    records["split_rise_ps"], records["split_fall_ps"] = [split[0]], [split[1]]

    # sampler and back end
    opens, closes, clock_to_q = results["sampler"]
    records.update({"sampler_offset_ps": [(opens + closes) / 2], "sampler_aperture_ps": [closes - opens],
                    "sampler_clk_q_ps": [max(clock_to_q.values())]})
    records.update({name: [value] for name, value in results["backend"].items()})
    log("channel check: superposition error while driven " + ", ".join(
        f"{name} {errors[2]:.2f} mV" for name, errors in channel_errors.items()))
    return {name: np.asarray(values, dtype=float) for name, values in records.items()}


def corner_comments(corner):
    return [f"corner {corner.name}: vdd {corner.vdd:g} V, {corner.temp:g} C, vddq {corner.vddq:g} V, "
            f"rscale {corner.rscale:g}, cscale {corner.cscale:g}, wirescale {corner.wirescale:g}"]


def measure_blocks(folder, header, netlist, corner, generator, output=None):
    """Measure every block at the corner and write folder/model.params (or output); returns the records."""
    began = time.process_time()
    bench = Bench(folder, header, netlist, corner)
    log(corner_comments(corner)[0])
    results = schedule(bench, JOBS)
    records = assemble(bench, results)
    comments = [f"Model parameters of the read slice, generated by {generator}",
                "Measured on the transistor blocks (schematic, pre-layout, ASAP7 BSIM-CMG) in short ngspice decks",
                *corner_comments(corner),
                "Times in ps and voltages in V unless a name says mv; responses per volt of the DRAM source"]
    output = Path(output) if output else Path(folder) / PARAMS_NAME
    write_params(output, records, comments)
    spice = sum(bench.cpu.values())
    log(f"CPU: {spice:.1f} s in {len(bench.cpu)} ngspice decks, {time.process_time() - began:.1f} s in Python")
    log(f"parameters written to {output}")
    return records, spice


def measure(folder, header, netlist, corner_values, generator="dasher.blocks.measure"):
    """Measure inside a signoff command bench: corner_values as dasher.corners.from_environment gives them."""
    corner = Corner.from_values(corner_values["name"], corner_values)
    return measure_blocks(folder, header, netlist, corner, generator)[0]


def hand_setup(corner_name, folder, overrides=None, cells=LEAVES):
    """Header and cell files for a run outside signoff, as the lane bench writes them."""
    values = corners.load()
    if corner_name not in values:
        raise BlockError(f"unknown corner {corner_name!r}, known: {', '.join(values)}")
    values = dict(values[corner_name], **(overrides or {}))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner_name, overrides))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in cells
                               if (ROOT / "spice" / f"{name}.sp").exists()))
    return header, netlist, Corner.from_values(corner_name, values)


def command_arguments(parser):
    """The corner, run folder and overrides that a command bench takes by hand."""
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--at", default="", help="overrides such as wirescale=2, by hand only")


def command_setup(parser, args, bench, cells=LEAVES):
    """Run folder, header, cell file and corner of a command bench.

    Under signoff they are signoff's, and a corner or override from the command
    line is an error. By hand the files are written into the folder given, or
    build/BENCH/CORNER. Raises BlockError for an unknown corner or a garbled
    override.
    """
    environment = corners.from_environment()
    if environment:
        if args.corner or args.at:
            parser.error("signoff runs the bench at its own corner")
        return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), Corner.from_values(environment["name"], environment))
    name = args.corner or "tt"
    folder = Path(args.folder or ROOT / "build" / bench / name).resolve()
    header, netlist, corner = hand_setup(name, folder, overrides_of(args.at), cells)
    return folder, header, netlist, corner


def overrides_of(text):
    """Corner overrides such as 'wirescale=2,vdd=0.7' as a dict."""
    overrides = {}
    for item in filter(None, text.split(",")):
        key, _, value = item.partition("=")
        try:
            overrides[key.strip()] = float(value)
        except ValueError:
            raise BlockError(f"'{item}' is not a corner override of the form name=value") from None
    return overrides


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure every block of the lane at one corner and write "
                                                 "the model's parameter file.")
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--folder", help="run folder when run by hand")
    parser.add_argument("--output", help=f"parameter file to write, FOLDER/{PARAMS_NAME} unless given")
    parser.add_argument("--at", default="", help="corner overrides by hand, such as wirescale=2")
    args = parser.parse_args(argv)
    environment = corners.from_environment()
    try:
        if environment:
            if args.corner or args.folder or args.output or args.at:
                parser.error("signoff sets the corner and the folder")
            corner = Corner.from_values(environment["name"], environment)
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            generator = "python3 -m dasher.blocks under signoff"
        else:
            name = args.corner or "tt"
            folder = Path(args.folder or ROOT / "build" / "blocks" / name)
            header, cells, corner = hand_setup(name, folder, overrides_of(args.at))
            generator = f"python3 -m dasher.blocks --corner {name}" + "".join(
                f" --{key} {value}" for key, value in (("at", args.at), ("folder", args.folder), ("output", args.output))
                if value)
        measure_blocks(folder, header, cells, corner, generator, args.output)
    except (BlockError, ParamsError, waveform.MeasureError, raw.RawError, OSError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
