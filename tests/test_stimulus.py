"""DRAM-side stimulus of the lane bench."""

import pytest

from dasher import stimulus
from dasher.prbs import prbs7


def test_plan_spaces_reads_by_the_read_gap():
    first, second = stimulus.plan(first_edge=2.5e-9, bursts=(8, 1))
    assert (first.bits, second.bits) == (128, 16)
    assert second.first_edge - first.first_edge == pytest.approx(21e-9)
    assert first.last_fall == pytest.approx(2.5e-9 + 127 * 125e-12)
    assert first.release == pytest.approx(first.last_fall + 250e-12)
    assert first.preamble == pytest.approx(1.5e-9)


def test_gate_window_leads_and_trails_on_the_grid():
    read = stimulus.plan(first_edge=2.5e-9, bursts=(1,))[0]
    rise, fall = stimulus.gate_window(read, lead=1)
    assert rise == pytest.approx(1.5e-9)
    assert fall == pytest.approx(2.5e-9 + 4e-9)
    assert fall > read.release


def test_gate_en_is_low_a_step_between_reads_at_the_largest_lead():
    first, second = stimulus.plan(bursts=(8, 1))
    _, fall = stimulus.gate_window(first, lead=stimulus.LEAD_MAX)
    rise, _ = stimulus.gate_window(second, lead=stimulus.LEAD_MAX)
    assert rise - fall == pytest.approx(stimulus.STEP)


def test_pwl_steps_and_rejects_overlap():
    points = stimulus.pwl([(100e-12, 1), (200e-12, 1), (300e-12, 0)], 0, 20e-12)
    assert [t for t, _ in points] == pytest.approx([0, 90e-12, 110e-12, 290e-12, 310e-12, stimulus.HOLD])
    assert [level for _, level in points] == [0, 0, 1, 1, 0, 0]
    with pytest.raises(ValueError, match="overlap"):
        stimulus.pwl([(100e-12, 1), (110e-12, 0)], 0, 20e-12)


def test_pwl_holds_its_last_level_whatever_its_last_edge():
    for changes, initial, final in (([(100e-12, 1)], 0, 1), ([(100e-12, 0)], 1, 0), ([], 1, 1)):
        points = stimulus.pwl(changes, initial, 20e-12)
        (before, level_before), (end, level_end) = points[-2:]
        assert end == stimulus.HOLD
        assert level_before == level_end == final


def test_format_pwl_keeps_every_point():
    points = [(k * 1e-12, k % 2) for k in range(14)]
    text = stimulus.format_pwl("data", "node", points)
    assert text.startswith("Bdata node 0 V = pwl(time,")
    body = text.split("(time,", 1)[1].replace("+", " ").replace(")", "")
    values = [float(item.strip().rstrip("p")) for item in body.split(",")]
    assert values[0::2] == pytest.approx([k for k in range(14)])
    assert values[1::2] == [k % 2 for k in range(14)]


def test_strobe_toggles_eight_cycles_a_burst():
    reads = stimulus.plan(bursts=(2, 1))
    data, enable = stimulus.strobe_changes(reads)
    rises = [t for t, level in data if level == 1]
    assert len(rises) == 8 * 3
    assert rises[0] == pytest.approx(reads[0].first_edge)
    assert rises[16] == pytest.approx(reads[1].first_edge)
    assert enable == [(reads[0].preamble, 1), (reads[0].release, 0),
                      (reads[1].preamble, 1), (reads[1].release, 0)]


def test_dq_lines_carry_their_phase_and_skew():
    reads = stimulus.plan(bursts=(1, 1))
    data, enable, sent = stimulus.dq_changes(reads, "dq")
    assert sent[0] == sent[1] == prbs7(16 + 62)[62:]
    assert data[0] == (pytest.approx(reads[0].first_edge + 30e-12), sent[0][0])
    _, _, aggressor = stimulus.dq_changes(reads, "agg1")
    assert aggressor[0] == aggressor[1] == prbs7(16 + 42)[42:]
    _, _, aggressor = stimulus.dq_changes(reads, "agg2")
    assert aggressor[1] == prbs7(16 + 86)[86:]
    data, _, _ = stimulus.dq_changes(reads, "agg1")
    assert data[1][0] == pytest.approx(reads[0].first_edge + 125e-12 - 30e-12)


def test_every_read_restarts_its_stream():
    reads = stimulus.plan(bursts=(8, 1))
    for line, phase in (("dq", 62), ("agg1", 42), ("agg2", 86)):
        _, _, sent = stimulus.dq_changes(reads, line)
        assert [len(own) for own in sent] == [128, 16]
        assert sent[0] == prbs7(128 + phase)[phase:]
        assert sent[1] == sent[0][:16]


def test_bits_0_and_1_of_every_read_carry_transitions():
    reads = stimulus.plan(bursts=(8, 1))
    for line in ("dq", "agg1", "agg2"):
        data, enable, sent = stimulus.dq_changes(reads, line)
        print(f"{line}: reads start with {[own[:2] for own in sent]}")
        skew = stimulus.SKEW[line]
        for read, own in zip(reads, sent):
            # the preamble holds the line low, so bit 0 rises and bit 1 falls
            assert own[:2] == [1, 0]
            points = stimulus.pwl(data, 0, stimulus.EDGE)
            bit0 = read.first_edge + skew + stimulus.UI / 2
            assert level_at(points, read.preamble + skew + stimulus.UI) == 0
            assert level_at(points, bit0) == 1
            assert level_at(points, bit0 + stimulus.UI) == 0


def level_at(points, time):
    """Level of a pwl at a time between its edges."""
    before = [level for when, level in points if when <= time]
    after = [level for when, level in points if when >= time]
    assert before[-1] == after[0], "time falls on an edge"
    return before[-1]
