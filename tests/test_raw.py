"""ngspice raw files and runs."""

import numpy as np
import pytest

from dasher import ngspice, raw


def write_binary(path, names, table, flags="real", cut=0):
    header = (
        "Title: test\nDate: none\nPlotname: Transient Analysis\n"
        f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
        + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
        + "Binary:\n")
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def test_binary_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(out)"], [[0.0, 0.1], [1e-12, 0.3], [2e-12, -0.2]])
    vectors = raw.read(path)
    assert list(vectors) == ["time", "v(out)"]
    assert vectors["v(out)"] == pytest.approx([0.1, 0.3, -0.2])
    assert vectors["time"][1] == pytest.approx(1e-12)


def test_complex_raw(tmp_path):
    path = tmp_path / "c.raw"
    write_binary(path, ["frequency", "v(out)"], [[1e9, 0, 0.5, -0.25]], flags="complex")
    vectors = raw.read(path)
    assert vectors["v(out)"][0] == pytest.approx(0.5 - 0.25j)


def test_raw_failures(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "missing.raw")
    path = tmp_path / "t.raw"
    write_binary(path, ["time", "v(out)"], [[0.0, 0.1], [1e-12, 0.3]], cut=4)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError, match="header"):
        raw.read(path)
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: two\nNo. Points: 1\nVariables:\n")
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)
    path.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(path)


def test_ngspice_run_measures_a_divider(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.op\n.control\nrun\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path)
    assert ngspice.measures(log)["vb"] == pytest.approx(0.25)


def test_ngspice_run_fails_on_error(tmp_path):
    deck = "broken\nV1 a 0 1\nX1 a b nosuch\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)
