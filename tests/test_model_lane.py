"""The byte model in the open-loop lane testbench: reads, eye dump, pads and bench settings."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "typical.params"
PACKAGES = ["model/model_params.sv", "model/model_random.sv", "model/receiver_filter.sv"]

# Codes of a transistor lane run at tt with 0 errors and about 37 ps of margin on
# both sides of every sampling edge
CODES = {"vref_code": 48, "strobe_code": 45, "deskew_code": 0, "trim_even": 13, "trim_odd": 28, "gate_lead": 1}

UI = 125.0
READS = [(2500.0, 8), (23500.0, 1)]
VICTIM, AGG1, AGG2 = (62, 30.0), (42, -30.0), (86, 0.0)


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


PATTERN = prbs7(127)


def sent(phase):
    return [[PATTERN[(phase + k) % 127] for k in range(16 * bursts)] for _, bursts in READS]


def records(path):
    tokens = [token for line in Path(path).read_text().splitlines() if not line.startswith("#")
              for token in line.split()]
    found, position = {}, 2
    while position < len(tokens):
        name, count = tokens[position], int(tokens[position + 1])
        found[name] = np.array([float(value) for value in tokens[position + 2:position + 2 + count]])
        position += 2 + count
    return found


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    from dasher import verilate
    others = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv")
                    if str(path.relative_to(ROOT)) not in PACKAGES)
    folder = tmp_path_factory.mktemp("model_lane")
    print(f"building the model lane testbench in {folder}")
    return verilate.build(folder, ["model/model.vlt", *PACKAGES, *others, "bench/model_lane_tb.sv"], "model_lane_tb",
                          options=["--no-sched-zero-delay"])


def run(binary, tmp_path, *extra, codes=CODES, files=("trace",)):
    paths = {name: tmp_path / f"{name}.txt" for name in files}
    arguments = [str(binary), f"+params={PARAMS}"] + [f"+{key}={value}" for key, value in codes.items()]
    arguments += [f"+{name}={path}" for name, path in paths.items()] + [f"+{item}" for item in extra]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {match[0]: int(match[1]) for match in re.findall(r"^(\w+) = (-?\d+)$", output, re.MULTILINE)}
    return result.returncode, output, figures, paths


def parse_trace(path):
    trace = {"d": [], "clk_even": [], "clk_odd": [], "word": []}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[0] == "d":
            assert len(fields) == 3 and fields[2] in ("0", "1"), line
            trace["d"].append((float(fields[1]), int(fields[2])))
        elif fields[0] in ("clk_even", "clk_odd"):
            assert len(fields) == 2, line
            trace[fields[0]].append(float(fields[1]))
        elif fields[0] == "word":
            assert len(fields) == 10 and all(bit in ("0", "1") for bit in fields[2:]), line
            trace["word"].append((float(fields[1]), [int(bit) for bit in fields[2:]]))
        else:
            raise AssertionError(f"unknown trace line {line!r}")
    return trace


def test_lane_reads_every_bit(binary, tmp_path):
    status, output, figures, paths = run(binary, tmp_path)
    assert status == 0, output
    assert figures["errors"] == 0 and figures["bits"] == 144, output

    # the dump holds every sampling edge, every word and every edge of d
    trace = parse_trace(paths["trace"])
    assert len(trace["clk_even"]) == len(trace["clk_odd"]) == 8 * (8 + 1)
    assert len(trace["word"]) == 2 * (8 + 1)
    transitions = sum(sum(a != b for a, b in zip([0] + bits, bits + [0])) for bits in sent(VICTIM[0]))
    assert len(trace["d"]) == transitions
    assert [bit for _, word in trace["word"] for bit in word] == [bit for read in sent(VICTIM[0]) for bit in read]


def test_no_strobe_gives_no_word(binary, tmp_path):
    status, output, figures, paths = run(binary, tmp_path, "no_strobe")
    assert status == 0, output
    assert figures["bits"] == 0 and figures["errors"] == 144
    trace = parse_trace(paths["trace"])
    assert not trace["clk_even"] and not trace["word"]


def test_stuck_bit_reads_as_zeros(binary, tmp_path):
    status, output, figures, _ = run(binary, tmp_path, "stuck_bit=3")
    assert status == 0, output
    assert figures["errors"] == sum(sum(read) for read in sent(VICTIM[0]))


def test_seeded_noise_and_jitter_repeat(binary, tmp_path):
    traces = []
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        folder = tmp_path / name
        folder.mkdir()
        status, output, _, paths = run(binary, folder, "noise_mv=2", "jitter_ps=3", f"seed={seed}")
        assert status == 0, output
        traces.append(paths["trace"].read_text())
    assert traces[0] == traces[1]
    assert traces[0] != traces[2]


def test_missing_code_stops(binary, tmp_path):
    codes = dict(CODES)
    del codes["strobe_code"]
    status, output, _, _ = run(binary, tmp_path, codes=codes)
    assert status != 0
    assert "+strobe_code" in output


def source_changes(phase, skew, vddq):
    level, changes = 0.0, []
    for start, bursts in READS:
        bits = 16 * bursts
        for slot in range(bits + 1):
            new = vddq * PATTERN[(phase + slot) % 127] if slot < bits else 0.0
            if new != level:
                changes.append((start + slot * UI + skew, new - level))
                level = new
    return changes


def strobe_changes(vddq):
    true_level, complement, found = 0.0, 0.0, []
    for start, bursts in READS:
        found.append((start - 8 * UI, 0.0, vddq - complement))
        complement = vddq
        for slot in range(16 * bursts):
            new_true, new_complement = (vddq, 0.0) if slot % 2 == 0 else (0.0, vddq)
            found.append((start + slot * UI, new_true - true_level, new_complement - complement))
            true_level, complement = new_true, new_complement
        found.append((start + (16 * bursts + 1) * UI, -true_level, -complement))
        true_level = complement = 0.0
    return found


def convolve(changes, response, times):
    total = np.zeros_like(times)
    for at, delta in changes:
        age = times - at
        inside = age >= 0
        total[inside] += delta * np.interp(age[inside], np.arange(response.size), response, right=response[-1])
    return total


def test_pads_follow_the_step_responses(binary, tmp_path):
    status, output, _, paths = run(binary, tmp_path, files=("trace", "waves"))
    assert status == 0, output
    waves = np.loadtxt(paths["waves"])
    times = waves[:, 0]
    params = records(PARAMS)
    vddq = params["corner_vddq"][0]

    # victim with its own edges, bit 2 through agg1 and bit 4 through agg2
    victim = params["dq_idle_v"][0] + convolve(source_changes(*VICTIM, vddq), params["dq_self_step"], times)
    victim += convolve(source_changes(*AGG1, vddq), params["dq_agg1_step"], times)
    victim += convolve(source_changes(*AGG2, vddq), params["dq_agg2_step"], times)
    strobe = strobe_changes(vddq)
    idle_true, idle_complement = params["dqs_idle_v"]
    difference = idle_true - idle_complement + convolve([(at, t - c) for at, t, c in strobe], params["dqs_diff_step"], times)
    common = (idle_true + idle_complement) / 2 + convolve([(at, (t + c) / 2) for at, t, c in strobe],
                                                           params["dqs_cm_step"], times)

    assert np.ptp(victim) > 0.2 and np.ptp(difference) > 0.2
    assert np.abs(waves[:, 1] - victim).max() < 20e-6
    assert np.abs(waves[:, 3] - (common + difference / 2)).max() < 20e-6
    assert np.abs(waves[:, 4] - (common - difference / 2)).max() < 20e-6


@pytest.mark.parametrize("setting", ["noise_mv=abc", "seed=-1", "stuck_bit=three"])
def test_garbled_setting_stops(binary, tmp_path, setting):
    status, output, _, _ = run(binary, tmp_path, setting)
    assert status != 0
    assert f"+{setting} is not a" in output
