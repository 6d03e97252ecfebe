"""Reach estimate: bathtub, interpolation, channel family and trace."""

import math

import numpy as np
import pytest

from dasher import blocks, prbs, reach
from dasher.corners import ROOT

UI = reach.UI


def q_inverse(rate):
    """Q^-1 by bisection on math.erfc, independent of reach.q_function."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def cluster(phases, reads=4):
    """Crossing times at the given phases in every unit interval of a few reads."""
    return np.array([read * 200 * UI + slot * UI + phase for read in range(reads) for slot in range(3, 60, 2)
                     for phase in phases])


# Gaussian tail

@pytest.mark.parametrize("x", [-3.0, -0.5, 0.0, 0.7, 2.0, 5.0, 7.0345, 9.0, 12.0])
def test_q_function_follows_erfc_into_the_far_tail(x):
    exact = 0.5 * math.erfc(x / math.sqrt(2))
    assert reach.q_function(x) == pytest.approx(exact, rel=2e-7)


def test_q_inverse_of_1e_12_is_7_03():
    assert q_inverse(1e-12) == pytest.approx(7.0345, abs=1e-3)


# Bathtub

def test_a_single_cluster_closes_by_7_03_sigma_on_each_side():
    print("bathtub of one cluster at 1.5 ps")
    eye, opening = reach.bathtub_eye(cluster([30.0]), 1.5)
    assert opening == pytest.approx(UI)
    assert eye == pytest.approx(UI - 2 * q_inverse(1e-12) * 1.5, abs=0.01)


def test_twice_the_sigma_closes_twice_as_much():
    narrow, _ = reach.bathtub_eye(cluster([30.0]), 1.5)
    wide, _ = reach.bathtub_eye(cluster([30.0]), 3.0)
    assert UI - wide == pytest.approx(2 * (UI - narrow), abs=0.02)
    assert narrow - wide == pytest.approx(2 * q_inverse(1e-12) * 1.5, abs=0.02)


def test_a_known_deterministic_spread_adds_to_the_gaussian_closure():
    print("bathtub of a 20 ps spread at 1.5 ps")
    eye, opening = reach.bathtub_eye(cluster(np.linspace(10.0, 30.0, 41)), 1.5)
    assert opening == pytest.approx(UI - 20.0)
    assert eye == pytest.approx(UI - 20.0 - 2 * q_inverse(1e-12) * 1.5, abs=0.01)


def test_a_cluster_across_the_end_of_the_unit_interval_is_folded_whole():
    eye, opening = reach.bathtub_eye(cluster([120.0, 124.0, 1.0, 5.0]), 1.0)
    assert opening == pytest.approx(UI - 10.0)
    assert eye == pytest.approx(UI - 10.0 - 2 * q_inverse(1e-12), abs=0.01)


def test_each_crossing_takes_its_own_sigma():
    # the early edge of the cluster is 4 ps wide, the late edge 1 ps
    times = cluster([10.0, 30.0])
    sigmas = np.where(np.isclose(np.mod(times, UI), 10.0), 4.0, 1.0)
    q = q_inverse(1e-12)
    eye, _ = reach.bathtub_eye(times, sigmas)
    assert eye == pytest.approx(min(135.0 - 4.0 * q, 155.0 - q) - max(10.0 + 4.0 * q, 30.0 + q), abs=0.01)
    swapped, _ = reach.bathtub_eye(times, 5.0 - sigmas)
    assert swapped == pytest.approx(min(135.0 - q, 155.0 - 4.0 * q) - max(10.0 + q, 30.0 + 4.0 * q), abs=0.01)
    assert eye != pytest.approx(reach.bathtub_eye(times, 1.0)[0], abs=1.0)


def test_an_eye_that_the_gaussian_terms_close_is_zero():
    eye, opening = reach.bathtub_eye(cluster(np.linspace(0.0, 100.0, 11)), 2.0)
    assert opening == pytest.approx(25.0)
    assert eye == 0.0


def test_a_lower_error_rate_closes_more():
    loose, _ = reach.bathtub_eye(cluster([30.0]), 1.5, ber=1e-6)
    assert loose == pytest.approx(UI - 2 * q_inverse(1e-6) * 1.5, abs=0.01)
    assert loose > reach.bathtub_eye(cluster([30.0]), 1.5)[0]


@pytest.mark.parametrize("times, sigmas, message", [
    ([10.0], 1.5, "at least two crossings"),
    ([10.0, float("nan")], 1.5, "finite"),
    ([10.0, 135.0], 0.0, "positive"),
    ([10.0, 135.0], [1.5, -1.0], "positive"),
    ([10.0, 135.0], [1.5, float("inf")], "positive"),
])
def test_the_bathtub_refuses_missing_or_garbled_crossings(times, sigmas, message):
    with pytest.raises(reach.ReachError, match=message):
        reach.bathtub_eye(times, sigmas)


def test_the_curve_has_its_floor_at_the_eye_centre():
    phases, rates = reach.bathtub_curve(cluster([30.0]), 1.5)
    inside = phases[rates <= 1e-12]
    assert (inside[0] + inside[-1]) / 2 == pytest.approx(0.0, abs=0.01)
    assert (inside[-1] - inside[0]) * UI == pytest.approx(UI - 2 * q_inverse(1e-12) * 1.5, abs=0.5)
    assert rates[0] > 0.1 and rates[-1] > 0.1


# Noise turned into time

def test_receiver_noise_turns_into_time_at_the_pad_slope():
    sigmas = reach.crossing_sigmas([0.002, -0.001], 1.5, 2.0)
    assert sigmas == pytest.approx([math.hypot(1.5, 1.0), math.hypot(1.5, 2.0)])


@pytest.mark.parametrize("slopes, jitter, noise", [([0.0], 1.5, 0.5), ([float("nan")], 1.5, 0.5),
                                                   ([0.002], -1.5, 0.5), ([0.002], 1.5, -0.5)])
def test_crossing_sigmas_refuse_a_flat_or_garbled_input(slopes, jitter, noise):
    with pytest.raises(reach.ReachError):
        reach.crossing_sigmas(slopes, jitter, noise)


# Reach over the family

def test_the_reach_is_interpolated_between_the_members_around_the_target():
    print("reach of a family with its answer at 10 dB")
    found = reach.interpolate_reach([7.0, 9.0, 11.0], [0.5, 0.4, 0.2])
    assert found.status == "bracketed"
    assert found.loss_db == pytest.approx(10.0)


def test_the_losses_may_come_in_either_order():
    forward = reach.interpolate_reach([7.0, 8.0, 12.0], [0.52, 0.36, 0.12])
    backward = reach.interpolate_reach([12.0, 8.0, 7.0], [0.12, 0.36, 0.52])
    assert forward.loss_db == pytest.approx(backward.loss_db)
    assert forward.loss_db == pytest.approx(8.0 + 4.0 * 0.06 / 0.24)


def test_the_first_fall_below_the_target_counts_and_a_reopening_is_named():
    found = reach.interpolate_reach([7.0, 9.0, 11.0, 13.0], [0.5, 0.2, 0.35, 0.1])
    assert found.loss_db == pytest.approx(7.0 + 2.0 * 0.2 / 0.3)
    assert "opens again" in found.message


def test_a_family_that_keeps_the_target_gives_its_largest_loss_as_a_lower_bound():
    found = reach.interpolate_reach([9.0, 7.0, 11.0], [0.45, 0.5, 0.31])
    assert found.status == "above"
    assert found.loss_db == 11.0
    assert "at least" in found.message and "not an extrapolation" in found.message


def test_a_family_that_never_keeps_the_target_gives_zero():
    found = reach.interpolate_reach([7.0, 9.0], [0.29, 0.1])
    assert found.status == "below"
    assert found.loss_db == 0.0
    assert "below 7.00 dB" in found.message


@pytest.mark.parametrize("losses, eyes, message", [
    ([7.0], [0.5], "at least two"),
    ([7.0, 9.0], [0.5], "one eye for every loss"),
    ([7.0, 7.0], [0.5, 0.2], "same loss"),
    ([7.0, float("nan")], [0.5, 0.2], "finite"),
    ([7.0, 9.0], [0.5, float("inf")], "finite"),
])
def test_the_reach_refuses_a_missing_or_garbled_family(losses, eyes, message):
    with pytest.raises(reach.ReachError, match=message):
        reach.interpolate_reach(losses, eyes)


# Channels of the family

def test_the_twelve_section_channel_copies_the_project_channel():
    name, lines = reach.channel_subckt(12)
    assert name == "channel_12"
    assert sum(line.endswith(" channel_section") for line in lines) == 12
    delays = [line for line in lines if line.startswith("T")]
    assert len(delays) == 5 and all("td=404p" in line for line in delays)
    own = (ROOT / "bench" / "channel.sp").read_text()
    instances = [line for line in own.splitlines() if line.startswith("X") and line.endswith(" channel_section")]
    assert "td=404p" in own and len(instances) == 12


def test_a_longer_channel_scales_its_delay_with_its_loss():
    _, lines = reach.channel_subckt(18)
    assert sum(line.endswith(" channel_section") for line in lines) == 18
    assert all("td=606p" in line for line in lines if line.startswith("T"))
    assert "X18 s17_1 s17_2 s17_3 s17_4 s17_5 s18_1 s18_2 s18_3 s18_4 s18_5 channel_section" in lines
    assert "T2 s18_2 0 ctl_dq 0 z0=40 td=606p rel=10" in lines


@pytest.mark.parametrize("sections", [0, -3, 12.5, "12"])
def test_a_channel_needs_a_whole_positive_number_of_sections(sections):
    with pytest.raises(reach.ReachError):
        reach.channel_subckt(sections)


def test_the_loss_is_read_from_the_voltages_of_each_fixture():
    frequency = np.array([3.5e9, 4.0e9, 4.5e9])
    source = np.ones(3, dtype=complex)
    vectors = {"frequency": frequency.astype(complex),
               "v(source_a)": source, "v(a_ctl_dq)": source * 10 ** (-7.0 / 20) / 2,
               "v(source_b)": source, "v(b_ctl_dq)": source * np.array([0.2, 10 ** (-14.0 / 20), 0.1]) / 2}
    losses = reach.read_losses(vectors, ["a", "b"])
    assert losses["a"] == pytest.approx(7.0)
    assert losses["b"] == pytest.approx(14.0)
    with pytest.raises(reach.ReachError, match="v\\(c_ctl_dq\\)"):
        reach.read_losses(vectors, ["c"])


def test_a_member_keeps_every_record_of_the_corner_but_the_victim_responses(tmp_path):
    base = blocks.read_params(ROOT / "tests" / "cases" / "typical.params")
    responses = {"dq_self_step": [0.0, 0.2, 0.4], "dq_agg1_step": [0.0, -0.01], "dq_agg2_step": [0.0, -0.02],
                 "dq_idle_v": [0.001]}
    path = tmp_path / "member.params"
    reach.member_params(base, responses, path, 18, "typical.params")
    written = blocks.read_params(path)
    for name, values in written.items():
        expected = responses.get(name, base[name])
        assert np.allclose(values, expected), name


# Trace of the testbench

PATTERN = prbs.prbs7(127)


def synthetic_trace(path, early=-4.0, late=4.0, slope=0.002, phases=(62, 103), drop=None, extra=None, flip=None):
    """A trace of reads whose d edges sit at known offsets from the bit grid.

    Rising edges land late and falling edges early by the given amounts, and
    the pad crosses at every edge with the given slope. drop, extra and flip
    name an edge as (read, count from the rise of bit 0) to leave out, to
    follow with a runt, or to give the wrong direction.
    """
    lines = ["vref 0 47"]
    pad_delay, d_delay = 1000.0, 1600.0
    for read, phase in enumerate(phases):
        start = 2000.0 + read * 21000.0
        lines.append(f"read {read} {start:.3f} 0 {phase} 0")
        bits = [PATTERN[(phase + k) % 127] for k in range(reach.BITS)] + [0]
        level, count = 0, 0
        for slot, bit in enumerate(bits):
            if bit == level:
                continue
            level = bit
            at = start + slot * UI + d_delay + (late if bit else early)
            lines.append(f"pad 0 {start + slot * UI + pad_delay:.3f} {slope if bit else -slope:.6e}")
            if (read, count) != drop:
                lines.append(f"d 0 {at:.3f} {1 - bit if (read, count) == flip else bit}")
            if (read, count) == extra:
                lines.append(f"d 0 {at + 20.0:.3f} {1 - bit}")
                lines.append(f"d 0 {at + 40.0:.3f} {bit}")
            count += 1
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_trace_with_known_offsets_gives_a_known_eye(tmp_path):
    print("eye of a synthetic trace with rises 4 ps late and falls 4 ps early")
    trace = reach.parse_trace(synthetic_trace(tmp_path / "trace.txt"))
    result = reach.evaluate_chain(trace, 0, 1.5, 2.0)
    sigma = math.hypot(1.5, 1.0)
    assert result.code == 47
    assert result.open_ui * UI == pytest.approx(UI - 8.0, abs=1e-3)
    assert result.eye_ui * UI == pytest.approx(UI - 8.0 - 2 * q_inverse(1e-12) * sigma, abs=0.02)
    transitions = sum(reach.transitions([PATTERN[(phase + k) % 127] for k in range(reach.BITS)]) for phase in (62, 103))
    assert result.crossings == transitions


def test_a_slower_pad_slope_closes_the_eye_further(tmp_path):
    fast = reach.evaluate_chain(reach.parse_trace(synthetic_trace(tmp_path / "fast.txt", slope=0.002)), 0, 1.5, 2.0)
    slow = reach.evaluate_chain(reach.parse_trace(synthetic_trace(tmp_path / "slow.txt", slope=0.001)), 0, 1.5, 2.0)
    assert (fast.eye_ui - slow.eye_ui) * UI == pytest.approx(
        2 * q_inverse(1e-12) * (math.hypot(1.5, 2.0) - math.hypot(1.5, 1.0)), abs=0.02)


@pytest.mark.parametrize("case, note", [
    ({"drop": (1, 20)}, "no d edge"),
    ({"extra": (0, 30)}, "do not call for"),
    ({"flip": (1, 17)}, "do not call for"),
    ({"drop": (0, 0)}, "first crossing is not the rise"),
])
def test_a_lost_pulse_a_runt_or_a_swapped_edge_closes_the_eye(tmp_path, case, note):
    trace = reach.parse_trace(synthetic_trace(tmp_path / "trace.txt", **case))
    result = reach.evaluate_chain(trace, 0, 1.5, 0.5)
    assert result.eye_ui == 0.0 and result.open_ui == 0.0
    assert note in result.note


def test_the_best_code_has_the_widest_eye_in_either_order():
    results = [reach.ChainResult(46, 0.40, 0.55, 10), reach.ChainResult(47, 0.45, 0.60, 10),
               reach.ChainResult(48, 0.42, 0.61, 10)]
    assert reach.best_chain(results).code == 47
    assert reach.best_chain(results[::-1]).code == 47


@pytest.mark.parametrize("line, message", [
    ("pad 0 12.5", "not a trace line"),
    ("d 0 12.5 2", "not a trace line"),
    ("d 0 twelve 1", "not a trace line"),
    ("noise 0 1", "not a trace line"),
    ("read 5 2000.0 1 2 3", "out of order"),
    ("d 3 12.5 1", "no vref line"),
])
def test_a_garbled_trace_fails(tmp_path, line, message):
    path = synthetic_trace(tmp_path / "trace.txt")
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(reach.ReachError, match=message):
        reach.parse_trace(path)


def test_a_missing_or_empty_trace_fails(tmp_path):
    with pytest.raises(reach.ReachError, match="cannot read"):
        reach.parse_trace(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(reach.ReachError, match="lacks"):
        reach.parse_trace(tmp_path / "empty.txt")


def test_a_read_that_does_not_start_with_a_one_fails(tmp_path):
    zero = next(phase for phase in range(127) if PATTERN[phase] == 0)
    path = synthetic_trace(tmp_path / "trace.txt", phases=(62,))
    path.write_text(path.read_text().replace("read 0 2000.000 0 62 0", f"read 0 2000.000 0 {zero} 0"))
    with pytest.raises(reach.ReachError, match="first bit is not a one"):
        reach.evaluate_chain(reach.parse_trace(path), 0, 1.5, 0.5)


def test_the_reach_command_fails_on_an_unknown_corner(tmp_path):
    assert reach.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1


# Vref sweep of a member

def fake_sweeps(monkeypatch, eye_of_code):
    """Replace the testbench by a table of eyes against the Vref code; return the sweeps asked for."""
    asked = []

    def sweep(binary, folder, name, params, first, deskew_code, jitter_ps, noise_mv, reads):
        asked.append(first)
        return [reach.ChainResult(code, eye_of_code(code), eye_of_code(code) + 0.1 if eye_of_code(code) else 0.0, 10)
                for code in range(first, first + reach.CHAINS)]

    monkeypatch.setattr(reach, "sweep", sweep)
    return asked


def test_the_sweep_moves_until_the_best_code_lies_inside(monkeypatch, tmp_path):
    asked = fake_sweeps(monkeypatch, lambda code: max(0.0, 0.6 - 0.02 * abs(code - 37)))
    best, _ = reach.run_member(None, tmp_path, "m", "p", 47, 0, 1.5, 0.5)
    assert best.code == 37
    assert asked[0] == 43 and asked[-1] <= 37 - 1


def test_a_closed_sweep_looks_below_and_above_before_it_calls_the_member_closed(monkeypatch, tmp_path):
    asked = fake_sweeps(monkeypatch, lambda code: 0.0)
    best, _ = reach.run_member(None, tmp_path, "m", "p", 47, 0, 1.5, 0.5)
    assert best.eye_ui == 0.0 and asked == [43, 34, 52]
    assert "closed at every Vref code from 34 to 60" in best.note
    asked = fake_sweeps(monkeypatch, lambda code: 0.3 if code == 36 else 0.0)
    best, _ = reach.run_member(None, tmp_path, "m", "p", 47, 0, 1.5, 0.5)
    assert best.code == 36 and best.eye_ui == 0.3
