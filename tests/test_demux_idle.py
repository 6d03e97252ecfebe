"""Demultiplexer idle measurement"""

import numpy as np
import pytest

from dasher import demux_idle, measure, raw

VDD = 0.665
LAST = 3e-9


def write_binary(path, vectors, cut=0):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = ("Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n")
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def idle_run(bits="1" * 16, current=(-2e-9, -50e-9), drift=None, last=LAST, stop=LAST + 1.02e-6):
    """A run whose clocks stop at last, with the chain at its expected levels.

    i(vdemux) ramps from current[0] at the last edge to current[1] at 1 us
    after it. drift maps a (demux, latch) to its voltage at 1 us.
    """
    t = np.concatenate([np.arange(0.0, last + 5e-9, 1e-12), np.linspace(last + 5e-9, stop, 2000)])
    even = np.zeros(t.shape)
    for cycle in range(8):
        rise = last - 125e-12 - cycle * 250e-12
        even += VDD * (np.clip((t - rise) / 10e-12 + 0.5, 0, 1) - np.clip((t - rise - 125e-12) / 10e-12 + 0.5, 0, 1))
    odd = VDD - even
    vectors = {"time": t, "v(clk_even)": even, "v(clk_odd)": odd,
               "i(vdemux)": np.interp(t, [0, last, last + 1e-6, stop], [current[0], current[0], current[1], current[1]])}
    for key, level in demux_idle.chain_levels(bits).items():
        late = (drift or {}).get(key, level * VDD)
        vectors[demux_idle.node_name(*key)] = np.interp(t, [0, last + 2e-9, last + 1e-6, stop],
                                                        [level * VDD, level * VDD, late, late])
    return vectors


# expected chain

def test_chain_levels_of_ones():
    levels = demux_idle.chain_levels("1" * 16)
    print("ones: each latch inverts, so the chain alternates from a low a")
    assert [levels[("even", latch)] for latch in "abcdefg"] == [0, 1, 0, 1, 0, 1, 0]
    assert [levels[("odd", latch)] for latch in "abcdefg"] == [0, 1, 0, 1, 0, 1, 0]
    assert all(1 - value == demux_idle.chain_levels("0" * 16)[key] for key, value in levels.items())


def test_chain_levels_follow_the_bit_order():
    # even bits 0, 2, ... 14 and odd bits 1, 3, ... 15, newest last
    bits = "0000000000000110"
    levels = demux_idle.chain_levels(bits)
    print("only bit 13 and bit 14 are 1: the even chain's a and b hold bit 14, the odd chain's b and c bit 13")
    assert [levels[("even", latch)] for latch in "abcdefg"] == [0, 1, 1, 0, 1, 0, 1]
    assert [levels[("odd", latch)] for latch in "abcdefg"] == [1, 1, 0, 0, 1, 0, 1]


def test_paired_pattern_faces_every_opaque_latch_with_the_other_level():
    levels = demux_idle.chain_levels(demux_idle.PATTERNS["pairs"])
    print("pairs: every opaque latch holds the level its input would drive away")
    order = "abcdefg"
    for demux, opaque in demux_idle.OPAQUE.items():
        for latch in opaque:
            if latch == "a":
                continue
            feeding = order[order.index(latch) - 1]
            assert levels[(demux, latch)] == levels[(demux, feeding)]


def test_a_garbled_burst_fails():
    for bits in ("1" * 15, "1" * 6, "1" * 15 + "2"):
        with pytest.raises(measure.MeasureError, match="burst"):
            demux_idle.chain_levels(bits)


# read the idle state

def test_idle_current_and_nodes_of_a_known_run():
    key = ("even", "c")
    vectors = idle_run(current=(-2e-9, -50e-9), drift={key: 0.2})
    state = demux_idle.idle_state(vectors, VDD, "1" * 16)
    print(f"last edge {state['last_edge'] * 1e9:.4f} ns, current {state['current'] * 1e9:.2f} nA")
    assert state["last_edge"] == pytest.approx(LAST, abs=1e-12)
    assert state["current"] == pytest.approx(50e-9, rel=1e-3)
    assert state["settled_current"] == pytest.approx(2e-9 + 48e-9 * 1e-9 / 1e-6, rel=1e-3)
    level, early, late = state["nodes"][key]
    assert (level, early, late) == (0, pytest.approx(0.0, abs=1e-9), pytest.approx(0.2, abs=1e-4))
    assert state["nodes"][("odd", "b")][2] == pytest.approx(VDD, abs=1e-9)


def test_the_current_is_read_at_the_microsecond_not_at_the_end():
    vectors = idle_run(current=(-1e-9, -20e-9))
    vectors["i(vdemux)"] = np.where(vectors["time"] > LAST + 1.01e-6, -80e-9, vectors["i(vdemux)"])
    state = demux_idle.idle_state(vectors, VDD, "1" * 16)
    assert state["current"] == pytest.approx(20e-9, rel=1e-3)


def test_last_edge_takes_the_later_clock_in_either_order():
    t = np.linspace(0, 10e-9, 10001)
    early = np.where(t > 2e-9, VDD, 0.0)
    late = np.where(t > 5e-9, VDD, 0.0)
    print("edges at 2 and 5 ns: the last is at 5 ns whichever clock holds it")
    assert demux_idle.last_edge(t, {"a": early, "b": late}, VDD) == pytest.approx(5e-9, abs=2e-12)
    assert demux_idle.last_edge(t, {"a": late, "b": early}, VDD) == pytest.approx(5e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError, match="never cross"):
        demux_idle.last_edge(t, {"a": np.zeros(t.shape)}, VDD)


def test_a_chain_off_its_level_once_settled_fails():
    vectors = idle_run()
    vectors["v(xdemux_odd.shift_d)"] = np.zeros(vectors["time"].shape)
    with pytest.raises(measure.MeasureError, match="shift_d"):
        demux_idle.idle_state(vectors, VDD, "1" * 16)


def test_a_run_too_short_or_without_a_probe_fails():
    with pytest.raises(measure.MeasureError, match="before the idle reading"):
        demux_idle.idle_state(idle_run(stop=LAST + 0.5e-6), VDD, "1" * 16)
    vectors = idle_run()
    del vectors["i(vdemux)"]
    with pytest.raises(measure.MeasureError, match="lacks i\\(vdemux\\)"):
        demux_idle.idle_state(vectors, VDD, "1" * 16)


# judge

def test_worst_node_in_either_order():
    a, b, c = ("even", "a"), ("odd", "f"), ("even", "c")
    first = {a: (0, 0.0, 0.10), b: (1, VDD, VDD - 0.30), c: (0, 0.0, VDD)}
    second = {c: (0, 0.0, VDD), b: (1, VDD, VDD - 0.30), a: (0, 0.0, 0.10)}
    print("a node 0.30 V below vdd is nearer mid-rail than one 0.10 V above ground or one flipped to vdd")
    for nodes in (first, second):
        key, share = demux_idle.worst_node(nodes, VDD)
        assert key == b
        assert share == pytest.approx(0.30 / VDD)
        assert demux_idle.flipped(nodes, VDD) == [c]
    with pytest.raises(measure.MeasureError):
        demux_idle.worst_node({}, VDD)


def test_rail_distance_from_either_rail():
    assert demux_idle.rail_distance(0.1, VDD) == pytest.approx(0.1 / VDD)
    assert demux_idle.rail_distance(VDD - 0.1, VDD) == pytest.approx(0.1 / VDD)
    assert demux_idle.rail_distance(VDD / 2, VDD) == pytest.approx(0.5)
    assert demux_idle.rail_distance(-0.01, VDD) == 0.0


def test_verdict_at_the_limits():
    assert not demux_idle.verdict(9.9e-6, 0.09)
    assert demux_idle.verdict(10.1e-6, 0.0)
    assert demux_idle.verdict(0.0, 0.11)
    with pytest.raises(measure.MeasureError):
        demux_idle.verdict(float("nan"), 0.0)


# raw files

def test_a_known_raw_file(tmp_path):
    path = tmp_path / "idle.raw"
    write_binary(path, idle_run(current=(-1e-9, -3e-6)))
    state = demux_idle.evaluate(path, VDD, "1" * 16)
    assert state["current"] == pytest.approx(3e-6, rel=1e-3)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        demux_idle.evaluate(tmp_path / "none.raw", VDD, "1" * 16)
    path = tmp_path / "cut.raw"
    write_binary(path, idle_run(), cut=16)
    with pytest.raises(raw.RawError, match="truncated"):
        demux_idle.evaluate(path, VDD, "1" * 16)


# deck

def test_deck_stops_the_clocks_in_the_idle_state():
    text = demux_idle.deck("header.spice", "cells.spice", VDD, demux_idle.PATTERNS["pairs"])
    even = demux_idle.clock_points(VDD, 8, True)
    odd = demux_idle.clock_points(VDD, 8, False)
    print("clk_even ends low and clk_odd high, as the gate leaves them")
    assert even[-1][1] == 0.0 and odd[-1][1] == VDD
    assert even[-1][0] == pytest.approx(demux_idle.FIRST_EDGE + 15 * demux_idle.HALF + demux_idle.EDGE / 2)
    assert "vdd_demux 0 demux" in text and text.count("vdd_demux") == 3
    assert text.splitlines()[0] == "demultiplexer idle current after a burst"


def test_an_unknown_crossing_or_pattern_fails():
    for argv in (["--crossing", "nokit"], ["--crossing", "fast_hot_low_supply", "--corner", "ss"],
                 ["--patterns", "ones,nokit"]):
        with pytest.raises(SystemExit):
            demux_idle.main(argv)
