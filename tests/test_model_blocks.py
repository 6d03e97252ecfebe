"""Blocks of the real-number model and its parameter reader, on known inputs in Verilator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "typical.params"
BENCH = ROOT / "bench" / "model_blocks_tb.sv"
SOURCES = ["model/model.vlt", "model/model_params.sv", "model/model_random.sv", "model/receiver_filter.sv",
           "model/edge_queue.sv", "model/delay_line.sv", "model/sampler.sv", "model/dq_rx.sv", str(BENCH)]


def records(text):
    """Records of a parameter file, read here independently of the model's reader."""
    tokens = [token for line in text.splitlines() if not line.startswith("#") for token in line.split()]
    found, position = {}, 2
    while position < len(tokens):
        name, count = tokens[position], int(tokens[position + 1])
        found[name] = [float(value) for value in tokens[position + 2:position + 2 + count]]
        position += 2 + count
    return found


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    from dasher import verilate
    folder = tmp_path_factory.mktemp("model_blocks")
    print(f"building the block testbench in {folder}")
    return verilate.build(folder, SOURCES, "model_blocks_tb", options=["--no-sched-zero-delay"])


@pytest.fixture(scope="module")
def params():
    return records(PARAMS.read_text())


def run(binary, *plusargs, params=PARAMS):
    arguments = [str(binary)] + ([f"+params={params}"] if params else []) + [f"+{item}" for item in plusargs]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=binary.parent)
    output = result.stdout + result.stderr
    figures = {match[0]: float(match[1]) for match in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE)}
    return result.returncode, output, figures


def interpolate(grid, values, x):
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    for k in range(1, len(grid)):
        if x <= grid[k]:
            return values[k - 1] + (values[k] - values[k - 1]) * (x - grid[k - 1]) / (grid[k] - grid[k - 1])


# blocks

@pytest.mark.parametrize("code", [0, 1, 64, 127])
def test_delay_line_takes_each_edge_from_its_table(binary, params, code):
    status, output, figures = run(binary, "case=line", f"code={code}")
    assert status == 0, output
    assert figures["rise_delay"] == pytest.approx(params["strobe_line_rise_ps"][code], abs=2e-3)
    assert figures["fall_delay"] == pytest.approx(params["strobe_line_fall_ps"][code], abs=2e-3)


def test_delay_line_stops_on_a_broken_thermometer_code(binary):
    status, output, _ = run(binary, "case=bad_code")
    assert status != 0
    assert "not a thermometer code" in output
    assert "no stop" not in output


@pytest.mark.parametrize("side, level", [(-1, 1), (1, 0)])
def test_sampler_takes_the_level_at_its_instant(binary, params, side, level):
    margin = params["sampler_aperture_ps"][0] / 2 + 1.0
    status, output, figures = run(binary, "case=sampler", f"data_ps={side * margin}")
    assert status == 0, output
    assert figures["q"] == level
    assert figures["undecided"] == 0
    if level:
        assert figures["q_delay"] == pytest.approx(params["sampler_clk_q_ps"][0], abs=2e-3)


def test_sampler_counts_a_crossing_inside_the_aperture(binary):
    status, output, figures = run(binary, "case=sampler", "data_ps=0")
    assert status == 0, output
    assert figures["undecided"] == 1


@pytest.mark.parametrize("falling", [False, True])
def test_receiver_lags_a_ramp_by_its_poles_and_its_edge_delay(binary, params, falling):
    slope = 1e-3 * (-1 if falling else 1)
    status, output, figures = run(binary, "case=receiver", *(["falling"] if falling else []))
    assert status == 0, output
    lag = params["dq_rx_poles"][0] * params["dq_rx_tau_ps"][0]
    cm = 0.125 + slope * lag / 2
    table = params["dq_rx_fall_ps" if falling else "dq_rx_rise_ps"]
    assert figures["crossing_delay"] == pytest.approx(lag + interpolate(params["dq_rx_cm_v"], table, cm), abs=0.02)
    assert figures["level"] == (0 if falling else 1)


# parameter reader

def layout():
    """The typical file as its comment lines, magic tokens and an ordered list of [name, values]."""
    lines = PARAMS.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    tokens = [token for line in lines if not line.startswith("#") for token in line.split()]
    entries, position = [], 2
    while position < len(tokens):
        name, count = tokens[position], int(tokens[position + 1])
        entries.append([name, tokens[position + 2:position + 2 + count]])
        position += 2 + count
    return comments, tokens[:2], entries


def write(path, comments, magic, entries, tail=""):
    body = [name if values is None else f"{name} {len(values)} {' '.join(values)}".rstrip() for name, values in entries]
    path.write_text("\n".join(comments + [" ".join(magic)] + body) + "\n" + tail)
    return path


def entry(entries, name):
    for item in entries:
        if item[0] == name:
            return item
    raise AssertionError(f"{PARAMS} has no record {name}")


def drop(name):
    def change(comments, magic, entries):
        entries.remove(entry(entries, name))
    return change


def values(name, new):
    def change(comments, magic, entries):
        entry(entries, name)[1] = new(entry(entries, name)[1])
    return change


def written(name, text):
    """Change one record's line as written, count included."""
    def change(comments, magic, entries):
        item = entry(entries, name)
        item[0], item[1] = text, None
    return change


def test_reader_accepts_the_typical_file(binary, tmp_path):
    comments, magic, entries = layout()
    status, output, _ = run(binary, "case=line", "code=3", params=write(tmp_path / "same.params", comments, magic,
                                                                         entries))
    assert status == 0, output


def test_reader_stops_without_a_file(binary, tmp_path):
    missing = tmp_path / "missing.params"
    status, output, _ = run(binary, "case=line", params=missing)
    assert status != 0
    assert str(missing) in output and "cannot be opened" in output


def test_reader_stops_without_the_plusarg(binary):
    status, output, _ = run(binary, "case=line", params=None)
    assert status != 0
    assert "no +params" in output


CASES = {
    "missing_record": (drop("gate_fall_ps"), "record gate_fall_ps: missing"),
    "short_table": (values("strobe_line_rise_ps", lambda old: old[1:]), "record strobe_line_rise_ps: has 127 values"),
    "grid_count": (values("dq_rx_rise_ps", lambda old: old[1:]), "record dq_rx_rise_ps"),
    "garbled_value": (values("gate_rise_ps", lambda old: ["1.2.3"]), "record gate_rise_ps: value 0 '1.2.3'"),
    "word_value": (values("split_fall_ps", lambda old: ["fast"]), "record split_fall_ps: value 0 'fast'"),
    "count_too_large": (written("demux_q_ps", "demux_q_ps 2 60.0"), "record demux_q_ps: value 1"),
    "garbled_count": (written("load_width_ps", "load_width_ps one 300"), "record load_width_ps: count one"),
    "no_end": (drop("end"), "record end: missing"),
    "magic": (lambda comments, magic, entries: magic.__setitem__(1, "2"), "record (magic)"),
    "unknown_record": (lambda comments, magic, entries: entries.insert(-1, ["pad_nf", ["0.2"]]),
                       "record pad_nf: is not a record the model knows"),
    "twice": (lambda comments, magic, entries: entries.insert(-1, list(entry(entries, "odt_ohm"))),
              "record odt_ohm: appears twice"),
    "late_comment": (lambda comments, magic, entries: entries.insert(-1, ["# a late note", None]), "record #"),
    "sample_step": (values("sample_ps", lambda old: ["2"]), "record sample_ps"),
    "poles": (values("dq_rx_poles", lambda old: ["4"]), "record dq_rx_poles: must be 1, 2 or 3"),
    "grid_order": (values("dqs_rx_cm_v", lambda old: [old[1], old[0]] + old[2:]),
                   "record dqs_rx_cm_v: must be ascending"),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_reader_stops_on_a_broken_file(binary, tmp_path, name):
    change, message = CASES[name]
    comments, magic, entries = layout()
    change(comments, magic, entries)
    path = write(tmp_path / f"{name}.params", comments, magic, entries)
    status, output, _ = run(binary, "case=line", params=path)
    assert status != 0, f"{name}: the model ran on a broken file"
    assert str(path) in output, output
    assert message in output, output


def test_reader_stops_on_tokens_after_end(binary, tmp_path):
    comments, magic, entries = layout()
    path = write(tmp_path / "after_end.params", comments, magic, entries, tail="bias_ua 1 90\n")
    status, output, _ = run(binary, "case=line", params=path)
    assert status != 0
    assert "record end: is followed by more tokens" in output, output
