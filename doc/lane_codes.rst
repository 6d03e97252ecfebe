Lane codes
==========

Until the byte-lane logic trains the lane, the lane testbench takes its Vref
code, strobe code, deskew code, clock trims and gate lead from
``bench/lane_codes.toml``. The codes at tt come from a sweep over one lane run,
which ``python3 -m dasher.codes`` performs on the run's waveforms. The codes at
ss and ff are not swept yet and are placeholders, so the lane is not expected
to be error-free at those corners (see ``signoff/pending``).

How the sweep works
-------------------

A lane run at known codes gives every rising edge of ``clk_even`` and
``clk_odd`` and every zero crossing of ``v(d) - v(db)`` at the sampler input.
A change of the deskew code moves the data crossings later by the code change
times the mean step of the delay line, and a change of a trim code moves the
edges of its clock phase later by the mean step of the trim. The sweep applies
each candidate's shifts to the crossing times, pairs every edge again with the
nearest crossings before and after it, and records the worst setup or hold
margin over all 144 sampling edges. It also reads the sign of the shifted data
at every edge and compares it with the bits sent, bit 0 of a read on the first
``clk_even`` edge of that read, so a candidate that samples the wrong bit
counts its errors. The chosen codes give no error and the widest worst margin.

The steps used at tt are 1.885 ps a deskew code (the mean of the rising and
falling steps of ``bench/delay_line.sp``) and 1.97 ps a trim code (61 ps over 31
codes in ``bench/clk_buf.sp``). The sweep predicts timing from the clock
crossings at half the supply, not from the sampler's decision, so its choice
is then checked by a full lane run.

Sweep at tt
-----------

SWEEP_TABLE

Result
------

RESULT_TEXT
