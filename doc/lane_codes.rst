Lane codes
==========

Until the byte-lane logic trains the lane, the lane testbench takes its Vref
code, strobe code, deskew code, clock trims and gate lead from
``bench/lane_codes.toml``. The codes at each corner come from a sweep over a
lane run at that corner, which ``python3 -m dasher.codes`` performs on the run's
waveforms.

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

The first lane run used strobe 40, deskew 50, both trims 16 and Vref 50, and
compared 41 of its 144 bits wrong, because the first ``clk_even`` edge of a
read fell past the end of bit 0. The sweep over that run (deskew changes of
-60 to +60, trim changes of -12 to +12 within the code ranges) found no bit
error for deskew changes of +20 to +52 with the even trim 2 codes lower and
the odd trim 10 codes higher, and the widest worst margin, 33.2 ps, at a
deskew change of +37. Those codes, strobe 40, deskew 87, trim_even 14 and
trim_odd 26, are the tt codes of ``bench/lane_codes.toml``. The odd trim lies
12 codes, about 24 ps, above the even trim, which removes the shortened high
phase that ``dqs_rx`` gives the strobe. Vref stays at code 50 (125 mV), the
middle of the 0 to 0.25 V swing at tt, because the sweep does not move the
threshold.

The same sweep on the lane run at the chosen codes gives the table below, with
the trims at the sweep's best point (even trim 2 codes lower). The chosen codes
lie within two codes of that point, and the lane is free of errors over 28
deskew codes (about 53 ps) around them.

.. list-table:: Confirmation sweep on the lane run at the chosen codes (tt, even change -2, odd change 0)
   :header-rows: 1

   * - deskew change
     - worst margin (ps)
     - bits in error
   * - -24
     - 0.0
     - 3
   * - -20
     - 0.3
     - 1
   * - -16
     - 5.9
     - 0
   * - -12
     - 13.5
     - 0
   * - -8
     - 21.0
     - 0
   * - -4
     - 28.6
     - 0
   * - +0
     - 28.6
     - 0
   * - +4
     - 21.0
     - 0
   * - +8
     - 13.5
     - 0
   * - +12
     - 5.9
     - 0
   * - +16
     - 1.6
     - 1
   * - +20
     - 1.0
     - 4

Reproduce the sweep from a lane run with::

    python3 -m dasher.lane --corner tt --folder build/lane/tt
    python3 -m dasher.codes build/lane/tt/lane.raw --deskew 87 --trim-even 14 --trim-odd 26


Result
------

The lane run at the tt codes (bench ``lane`` at tt, transistors, 144 bits in a
read of eight seamless bursts and a one-burst read) compared every bit right:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bits in error
     - 0 of 144
   * - eye width at the sampler input
     - 0.517 UI
   * - energy, one DQ bit with its DQS path
     - 0.257 pJ/bit
   * - worst setup or hold margin at the sampler input
     - 31.8 ps (32.3 ps at the sweep's best point)

Slow and fast corners
---------------------

The first ss and ff runs used codes carried over from tt by the block figures
(strobe 40, deskew 106 and 73, even trim 14, odd trim 24 and 28, Vref 51 and
45). At ss one bit of 144 was wrong. The receiver output carried all 64
transitions of read 1, but its narrowest pulse, 80 ps, did not reach the
sampler input through the deskew line at code 106, so no deskew or trim change
could remove the error. The ss codes therefore keep the difference between the
deskew and strobe codes and move both down by 40 codes, where the lines carry
fewer loads and sharper edges, with the sweep's best change of +7 deskew codes
and +3 and +4 trim codes on top: strobe 0, deskew 73, even trim 17, odd trim 28.
The sweep of the first ff run (read 1 and the start of read 2, since that run
stopped at 27.1 ns, see :doc:`failures`) gives strobe 40, deskew 67, even trim 12
and odd trim 28 with 37.9 ps of worst margin.

Vref stays at the middle of the swing with the termination of each corner,
code 51 (127.5 mV) at ss and 45 (112.5 mV) at ff.

.. list-table:: Lane runs at the committed codes (bench ``lane`` in ``signoff run``, transistors, 144 bits each)
   :header-rows: 1

   * - Corner
     - Bits in error
     - Eye at the sampler input (UI)
     - Energy (pJ/bit)
     - CPU (s)
   * - tt
     - 0
     - 0.517
     - 0.257
     - 1008
   * - ss
     - 0
     - 0.471
     - 0.203
     - 991
   * - ff
     - 0
     - 0.608
     - 0.348
     - 1008

The eye at ss misses the specification's 0.5 UI (see ``signoff/pending``).
