"""Parameter file, bench output and reset report of the logic bench."""

import pytest

from dasher import logic_bench
from dasher.logic_bench import BenchError

NAMES = ("train", "prbs", "late_gate")


def parameter_text(skip=None, replace=None, tail="end 0\n"):
    """A parameter file with every record, one left out or replaced."""
    lines = ["# written by the test", "dasher_model_parameters 1"]
    for name, count in logic_bench.RECORDS.items():
        if name == skip:
            continue
        values = " ".join(["0.5"] * (count or 4))
        lines.append(replace if replace and replace.startswith(name + " ") else f"{name} {count or 4} {values}")
    return "\n".join(lines) + "\n" + tail


def write(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    return path


def test_every_record_is_read(tmp_path):
    records = logic_bench.read_parameters(write(tmp_path, parameter_text()))
    assert set(records) == set(logic_bench.RECORDS)
    assert records["strobe_line_rise_ps"] == [0.5] * 128


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic_bench.read_parameters(tmp_path / "none.params")


def test_a_missing_record_is_named(tmp_path):
    with pytest.raises(BenchError, match="record gate_open_ps is missing"):
        logic_bench.read_parameters(write(tmp_path, parameter_text(skip="gate_open_ps")))


def test_a_garbled_value_is_named(tmp_path):
    text = parameter_text(replace="sampler_offset_ps 1 1.2.3")
    with pytest.raises(BenchError, match="sampler_offset_ps has a garbled value"):
        logic_bench.read_parameters(write(tmp_path, text))


def test_a_garbled_count_is_named(tmp_path):
    text = parameter_text(replace="demux_q_ps x 3")
    with pytest.raises(BenchError, match="demux_q_ps has the count 'x'"):
        logic_bench.read_parameters(write(tmp_path, text))


def test_a_short_table_fails(tmp_path):
    values = " ".join(["1"] * 127)
    text = parameter_text(replace=f"clk_even_ps 127 {values}")
    with pytest.raises(BenchError, match="clk_even_ps has 127 values, not 32"):
        logic_bench.read_parameters(write(tmp_path, text))


def test_a_grid_and_its_table_must_agree(tmp_path):
    text = parameter_text(replace="dq_rx_fall_ps 3 1 2 3")
    with pytest.raises(BenchError, match="dq_rx_fall_ps has 3 values against 4 of dq_rx_cm_v"):
        logic_bench.read_parameters(write(tmp_path, text))


def test_the_magic_line_is_required(tmp_path):
    text = parameter_text().replace("dasher_model_parameters 1", "dasher_model_parameters 2")
    with pytest.raises(BenchError, match="does not begin"):
        logic_bench.read_parameters(write(tmp_path, text))


def test_the_end_record_is_required(tmp_path):
    with pytest.raises(BenchError, match="without the record 'end 0'"):
        logic_bench.read_parameters(write(tmp_path, parameter_text(tail="")))


def test_nothing_may_follow_the_end(tmp_path):
    with pytest.raises(BenchError, match="follows the record 'end 0'"):
        logic_bench.read_parameters(write(tmp_path, parameter_text(tail="end 0\nbias_ua 1 2\n")))


def run_text(verdicts, failures=None, cases=None):
    lines = ["model: parameters x", "gate_delay = 11"]
    lines += [f"case {name}: {'pass' if ok else 'FAIL'} after 10 cycles, ok" for name, ok in verdicts.items()]
    lines.append(f"failures = {sum(not ok for ok in verdicts.values()) if failures is None else failures}")
    lines.append(f"cases = {len(verdicts) if cases is None else cases}")
    return "\n".join(lines) + "\n"


def test_a_run_gives_its_figures_and_verdicts():
    figures, verdicts = logic_bench.parse_run(run_text({"train": True, "prbs": False, "late_gate": True}), NAMES)
    assert figures["gate_delay"] == "11"
    assert verdicts == {"train": True, "prbs": False, "late_gate": True}


def test_a_run_without_a_count_line_fails():
    text = run_text({"train": True, "prbs": True, "late_gate": True}).replace("cases = 3\n", "")
    with pytest.raises(BenchError, match="no 'cases = ' line"):
        logic_bench.parse_run(text, NAMES)


def test_a_garbled_count_fails():
    text = run_text({"train": True, "prbs": True, "late_gate": True}, failures="x1")
    with pytest.raises(BenchError, match="'failures = x1'"):
        logic_bench.parse_run(text, NAMES)


def test_a_missing_verdict_fails():
    with pytest.raises(BenchError, match="no verdict for late_gate"):
        logic_bench.parse_run(run_text({"train": True, "prbs": True}, cases=3), NAMES)


def test_counts_must_match_the_verdicts():
    with pytest.raises(BenchError, match="counted 0 failures in 3 cases against 1 in 3"):
        logic_bench.parse_run(run_text({"train": True, "prbs": False, "late_gate": True}, failures=0), NAMES)


@pytest.mark.parametrize("order", [0, 1])
def test_a_broken_run_counts_its_cases_as_failed_in_either_order(order):
    runs = [(("train", "prbs"), {"train": True, "prbs": True}), (("no_strobe",), None)]
    if order:
        runs.reverse()
    assert logic_bench.tally(runs) == (1, 3)


@pytest.mark.parametrize("order", [0, 1])
def test_failures_add_over_runs_in_either_order(order):
    runs = [(("train", "prbs"), {"train": False, "prbs": True}), (("stuck_bit",), {"stuck_bit": False})]
    if order:
        runs.reverse()
    assert logic_bench.tally(runs) == (2, 3)


def test_the_reset_count_is_read():
    assert logic_bench.parse_reset("sampled 1411 output bits\nreset_unknowns = 12\n") == 12


@pytest.mark.parametrize("text", ["sampled 1411 output bits\n", "reset_unknowns = none\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_a_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset(text)


def test_trace_lines_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("search 2 1\ngate 9 2 1\n48 70 3 1 0\n")
    gate, centring = logic_bench.read_trace(path)
    assert gate == [(9, 2, 1)]
    assert centring == [(48, 70, 3, 1, 0)]
    path.write_text("gate 9 2\n")
    with pytest.raises(BenchError, match="not a trace line"):
        logic_bench.read_trace(path)


def test_a_missing_tool_is_named(monkeypatch, tmp_path):
    from dasher import verilate
    monkeypatch.setattr(verilate.shutil, "which", lambda name: None)
    with pytest.raises(verilate.VerilateError, match="verilator is not on PATH"):
        verilate.build(tmp_path, ["rtl/thermo.sv"], "thermo")


def test_a_missing_source_is_named(tmp_path):
    from dasher import verilate
    if verilate.shutil.which("verilator") is None or verilate.shutil.which("make") is None:
        pytest.fail("verilator and make must be on PATH")
    with pytest.raises(verilate.VerilateError, match="missing source"):
        verilate.build(tmp_path, ["rtl/nokit.sv"], "nokit")


def test_a_missing_binary_fails(tmp_path):
    from dasher import verilate
    with pytest.raises(verilate.VerilateError, match="no binary"):
        verilate.run(tmp_path / "lane_tb", ["params=x"])


def test_a_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "MODEL", tmp_path)
    with pytest.raises(BenchError, match="byte_model.sv is missing"):
        logic_bench.model_sources()


def test_model_configuration_and_packages_come_first(monkeypatch, tmp_path):
    (tmp_path / "byte_model.sv").write_text("module byte_model; endmodule\n")
    (tmp_path / "a_block.sv").write_text("module a_block; endmodule\n")
    (tmp_path / "z_params.sv").write_text("package z_params;\nendpackage\n")
    (tmp_path / "model.vlt").write_text("`verilator_config\n")
    monkeypatch.setattr(logic_bench, "MODEL", tmp_path)
    names = [path.name for path in logic_bench.model_sources()]
    assert names == ["model.vlt", "z_params.sv", "a_block.sv", "byte_model.sv"]
