"""DRAM-side stimulus of the lane bench: reads, strobe, data and gate_en."""

from dataclasses import dataclass

from .prbs import prbs7

UI = 125e-12
STEP = 1e-9            # controller clock period, the gate_en grid
PREAMBLE = 8 * UI
EDGE = 25e-12          # DRAM driver edges
LOGIC_EDGE = 30e-12    # gate_en and bursts edges
BURST_BITS = 16

# Skews against DQS at the DRAM.
SKEW = {"dq": 30e-12, "agg1": -30e-12, "agg2": 0.0}
# PRBS7 phase at which every read of a DQ line restarts. The victim is bit 3 of
# the byte, agg1 bit 2 and agg2 bit 4. Each phase starts with 1, 0, so bits 0
# and 1 of a read carry transitions after the low preamble.
PHASE = {"dq": 62, "agg1": 42, "agg2": 86}


@dataclass
class Read:
    first_edge: float   # first rising strobe edge at the DRAM, s
    bursts: int         # 1 to 8

    @property
    def bits(self):
        return BURST_BITS * self.bursts

    @property
    def last_fall(self):
        return self.first_edge + (self.bits - 1) * UI

    @property
    def release(self):
        # last bit, then one UI of postamble
        return self.first_edge + (self.bits + 1) * UI

    @property
    def preamble(self):
        return self.first_edge - PREAMBLE


LEAD_MAX = 2            # largest gate_en lead, in steps
TRAIL = 2               # steps that gate_en stays high after a read's nominal end


def spacing(bursts):
    """Least time between the first strobe edges of two reads, the first of bursts bursts.

    gate_en leads the first edge by up to LEAD_MAX steps and stays high TRAIL
    steps after the burst's nominal end. It must then stay low for one step,
    because the gate reopens only on a rising gate_en, and the next read must
    not open the gate into this read's release ringing.
    """
    return (2 * bursts + TRAIL + 1 + LEAD_MAX) * STEP


def plan(first_edge=2.5e-9, bursts=(8, 1)):
    reads, start = [], first_edge
    for count in bursts:
        reads.append(Read(start, count))
        start += spacing(count)
    return reads


def gate_window(read, lead):
    """gate_en rise and fall for a read, on the controller's 1 ns grid."""
    return read.first_edge - lead * STEP, read.first_edge + (2 * read.bursts + TRAIL) * STEP


def stream(line, count):
    """count bits of a line's PRBS7 stream from its phase, as one read sends them."""
    phase = PHASE[line]
    return prbs7(count + phase)[phase:]


HOLD = 1e-6             # end of every stimulus, far past any bench


def pwl(changes, initial, edge):
    """PWL points for a level that steps to each (time, level) in changes.

    The points end with the last level held to HOLD, because a pwl() of a B
    source carries the slope of its last segment on past its last point.
    """
    points, level = [(0.0, initial)], initial
    for time, new in sorted(changes):
        if new == level:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"stimulus edges overlap at {time * 1e12:.1f} ps")
        if time + edge / 2 >= HOLD:
            raise ValueError(f"stimulus edge at {time * 1e12:.1f} ps lies past the end of the stimulus")
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return points + [(HOLD, level)]


def format_pwl(name, node, points, per_line=6):
    """A source that follows points.

    It is a B source of pwl(time), not a PWL voltage source, because each PWL
    corner is a breakpoint, and the thousand corners of a read cut the time
    step a thousand times.
    """
    pairs = [f"{t * 1e12:.3f}p, {v:g}" for t, v in points]
    text = [f"B{name} {node} 0 V = pwl(time,"]
    for k in range(0, len(pairs), per_line):
        last = k + per_line >= len(pairs)
        text.append("+ " + ", ".join(pairs[k:k + per_line]) + (")" if last else ","))
    return "\n".join(text)


def strobe_changes(reads):
    """Data and enable changes of DQS_t; DQS_c is its complement while driven."""
    data, enable = [], []
    for read in reads:
        enable += [(read.preamble, 1), (read.release, 0)]
        data.append((read.preamble, 0))
        for cycle in range(read.bursts * 8):
            data += [(read.first_edge + 2 * cycle * UI, 1), (read.first_edge + (2 * cycle + 1) * UI, 0)]
    return data, enable


def dq_changes(reads, line):
    """Data and enable changes of a DQ line, and the bits it sends in each read.

    Every read restarts the line's stream at its phase.
    """
    skew = SKEW[line]
    data, enable, sent = [], [], []
    for read in reads:
        own = stream(line, read.bits)
        sent.append(own)
        enable += [(read.preamble + skew, 1), (read.release + skew, 0)]
        for index, bit in enumerate(own):
            data.append((read.first_edge + index * UI + skew, bit))
        data.append((read.first_edge + read.bits * UI + skew, 0))
    return data, enable, sent
