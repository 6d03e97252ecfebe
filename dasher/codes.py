"""Lane code sweep: sampling margins of a lane run against deskew, strobe and trim codes.

A run at known codes gives every sampling edge and every data crossing at the
sampler input. A change of the deskew code moves the data crossings by the
code change times the delay line's mean step, and a change of a trim code
moves the clock edges of its phase by the trim's mean step. The strobe code
moves both clock phases by the same line's step, so the sweep moves the data
against the clocks and gives the move to the deskew code down to 0 and to the
strobe code beyond. The sweep applies those shifts to the crossing times of
one simulated run, pairs each edge again with its nearest crossings, and
reports the worst setup and hold margin for each candidate.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from dasher import lane, measure, raw, stimulus

# mean steps from bench/delay_line.sp (rising and falling) and bench/clk_buf.sp
# (range over 31 steps), ps
STEP_PS = {"tt": 1.885, "ss": 2.375, "ff": 1.715}
TRIM_STEP_PS = {"tt": 1.97, "ss": 2.48, "ff": 1.81}


edge_margins = lane.edge_margins


def split_move(deskew, strobe, change):
    """(deskew, strobe) codes after moving the data later by change codes.

    The deskew code takes the move while it stays at or above 0, and the
    strobe code takes the rest the other way. None when the strobe code would
    leave 0 to 127, or the deskew code past 127.
    """
    moved = deskew + change
    if moved > 127:
        return None
    if moved >= 0:
        return moved, strobe
    strobe -= moved
    return (0, strobe) if strobe <= 127 else None


def worst(edges, data_crossings, ui, shift):
    """Worst setup or hold margin with the data crossings moved later by shift."""
    setup, hold = edge_margins(edges, np.asarray(data_crossings, dtype=float) + shift, ui)
    values = np.concatenate([setup[np.isfinite(setup)], hold[np.isfinite(hold)]])
    if values.size == 0:
        raise measure.MeasureError("margins: no edge has a data crossing within one UI")
    return float(values.min())


def sampled_errors(t, data, reads, parity, shift):
    """Bits of one clock phase read wrong when the data comes later by shift.

    reads holds (even edges, odd edges, sent bits) for each read. Even edge k
    of a read samples bit 2k and odd edge k bit 2k+1 (parity 0 and 1), at a
    fixed alignment, so bit 0 must fall to the first even edge. A missing edge
    counts its bit as an error.
    """
    errors = 0
    for read in reads:
        edges, sent = read[parity], read[2]
        wanted = np.asarray(sent[parity::2])
        count = min(len(wanted), len(edges))
        seen = np.interp(np.asarray(edges[:count]) - shift, t, data) > 0
        errors += int(np.sum(seen != (wanted[:count] == 1))) + len(wanted) - count
    return errors


def sweep(t, data, reads, ui, step, trim_step, deskew_range, even_range, odd_range):
    """Best (deskew change, even trim change, odd trim change, margin, errors) and the table.

    A deskew change moves the data later by its steps, a trim change moves the
    edges of its phase later. Rows with bit errors rank below every row
    without, so the best row keeps bit 0 on the first even edge.
    """
    crossings = measure.crossings(t, data, 0.0, name="sampler input")
    even = np.concatenate([read[0] for read in reads])
    odd = np.concatenate([read[1] for read in reads])
    table = []
    for deskew in deskew_range:
        shifts = {"even": {trim: deskew * step - trim * trim_step for trim in even_range},
                  "odd": {trim: deskew * step - trim * trim_step for trim in odd_range}}
        margins = {"even": {trim: worst(even, crossings, ui, shift) for trim, shift in shifts["even"].items()},
                   "odd": {trim: worst(odd, crossings, ui, shift) for trim, shift in shifts["odd"].items()}}
        errors = {"even": {trim: sampled_errors(t, data, reads, 0, shift) for trim, shift in shifts["even"].items()},
                  "odd": {trim: sampled_errors(t, data, reads, 1, shift) for trim, shift in shifts["odd"].items()}}
        for trim_even in even_range:
            for trim_odd in odd_range:
                margin = min(margins["even"][trim_even], margins["odd"][trim_odd])
                bit_errors = errors["even"][trim_even] + errors["odd"][trim_odd]
                table.append((deskew, trim_even, trim_odd, margin, bit_errors))
    if not table:
        raise measure.MeasureError("sweep: empty code range")
    best = max(table, key=lambda row: (row[4] == 0, round(row[3] * 1e14),
                                       -abs(row[0]) - abs(row[1]) - abs(row[2])))
    return best, table


def run_reads(vectors, reads, sent, lead, vdd):
    """Time, sampler input and (even edges, odd edges, sent bits) of each read."""
    data = vectors["v(xlane.d)"] - vectors["v(xlane.db)"]
    edges = lane.read_edges(vectors, reads, lead, vdd)
    return vectors["time"], data, [(even, odd, own) for (_, _, even, odd), own in zip(edges, sent)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lead", type=int, default=1)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--deskew", type=int, required=True, help="deskew code of the run")
    parser.add_argument("--strobe", type=int, required=True, help="strobe code of the run")
    parser.add_argument("--trim-even", type=int, required=True)
    parser.add_argument("--trim-odd", type=int, required=True)
    args = parser.parse_args(argv)
    path = Path(args.raw)
    try:
        vectors = raw.read(path)
        for name in ("time", "v(xlane.d)", "v(xlane.db)", "v(clk_even)", "v(clk_odd)"):
            if name not in vectors:
                raise measure.MeasureError(f"{path} lacks {name}")
        plan = stimulus.plan()
        sent = stimulus.dq_changes(plan, "dq")[2]
        t, data, reads = run_reads(vectors, plan, sent, args.lead, args.vdd)
        step = STEP_PS[args.corner] * 1e-12
        trim_step = TRIM_STEP_PS[args.corner] * 1e-12
        deskew_range = [change for change in range(-60, 61) if split_move(args.deskew, args.strobe, change)]
        even_range = range(max(-12, -args.trim_even), min(12, 31 - args.trim_even) + 1)
        odd_range = range(max(-12, -args.trim_odd), min(12, 31 - args.trim_odd) + 1)
        best, table = sweep(t, data, reads, stimulus.UI, step, trim_step, deskew_range, even_range, odd_range)
        if "v(pad_dq)" in vectors:
            gates = [(start, end) for start, end, _, _ in lane.read_edges(vectors, plan, args.lead, args.vdd)]
            threshold, pad_eye = lane.best_threshold(vectors["time"], vectors["v(pad_dq)"], gates, sent)
        else:
            threshold = None
    except (raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"codes: failed: {error}", file=sys.stderr)
        return 1
    edges = sum(len(even) + len(odd) for even, odd, _ in reads)
    print(f"codes: {len(reads)} reads, {edges} sampling edges, run codes deskew {args.deskew}, "
          f"strobe {args.strobe}, trim_even {args.trim_even}, trim_odd {args.trim_odd}")
    print("deskew_change even_change odd_change worst_margin_ps bit_errors")
    for deskew, trim_even, trim_odd, margin, errors in table:
        if trim_even == best[1] and trim_odd == best[2] and deskew % 4 == 0:
            print(f"{deskew:+d} {trim_even:+d} {trim_odd:+d} {margin * 1e12:.1f} {errors}")
    print(f"best: deskew {best[0]:+d}, trim_even {best[1]:+d}, trim_odd {best[2]:+d}, "
          f"worst margin {best[3] * 1e12:.1f} ps, {best[4]} bit errors")
    deskew, strobe = split_move(args.deskew, args.strobe, best[0])
    print(f"codes: deskew {deskew}, strobe {strobe}, trim_even {args.trim_even + best[1]}, "
          f"trim_odd {args.trim_odd + best[2]}")
    if threshold is None:
        print("codes: the raw file has no pad waveform, so no Vref code is given")
    else:
        print(f"codes: best pad threshold {threshold * 1e3:.1f} mV ({pad_eye:.3f} UI), "
              f"vref {round(threshold / 2.5e-3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
