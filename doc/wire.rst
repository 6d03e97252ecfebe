Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so no net carries an extracted wire. Every
net carries an estimate instead: 0.15 fF on a local net, and 0.2 fF/um on the
long nets (strobe distribution and Vref 150 um, ``gate_en`` 50 um, code bit
lines and word outputs 20 um), each times ``wirescale*cscale``. Running a
margin again with ``wirescale`` at 2 doubles every one of these loads and shows
how far the margin moves before any layout exists.

Rows that hold doubled wire
---------------------------

The specification's rows named _wire hold the read lane at ss with wirescale
2 in every sign-off run: ``prbs_wire``, ``prbs_bits_wire`` and
``eye_slow_wire`` (bench ``lane``), ``model_training_wire`` (bench
``model``), ``dqs_step_wire``, ``dqs_monotonic_wire`` and ``dqs_range_wire``
(bench ``delay_line``), ``deskew_range_wire`` (bench ``deskew``),
``rx_delay_spread_wire`` (bench ``rx``), and ``idle_strobe_wire`` and
``idle_strobe_burst_wire`` (bench ``idle_strobe``). The project's own row
``first_pulse_wire`` holds the first strobe pulse after the preamble at the
clocks, with its goal of at least 75 ps. The datasheet (:doc:`datasheet`,
Results) gives each of these figures beside its wirescale 1 figure, from the
run that made it. This document keeps what the rows do not hold.

What make wire adds
-------------------

``make wire`` runs ``python3 -m dasher.wire``, which reruns with ``--at
wirescale=2``:

1. the DQS delay line at ss (bench ``delay_line``, as its rows),
2. the deskew path at tt, ss and ff with its eye closure (bench ``deskew``
   with the closure switched on),
3. the gate's close decision at ss (``bench/dqs_gate.sp``),
4. the idle strobe at tt, ss and ff (bench ``idle_strobe``),
5. the lane at ss (bench ``lane``, as its rows).

The deskew range and the idle strobe at tt and ff, the eye closure and the
gate's close decision are not held by any row. Each step has a run folder in
``build/wire/NAME``, and its output is kept beside it in
``build/wire/NAME.out`` and ``NAME.err``. The script prints every figure as
``STEP.NAME = VALUE`` and writes the same list for the steps it ran to
``build/wire/summary.txt``. It runs every step even after a failure and exits
non-zero if any step failed or printed no figure. Run a single step with, for
example::

    python3 -m dasher.wire --only deskew-ss

The steps took about an hour on one or two cores of a shared machine, a third
of it in the lane, so the target is not part of CI.

Results
-------

Every figure comes from schematic (transistor-level, pre-layout) simulation in
ngspice with the ASAP7 models.

.. list-table:: Margins that no row holds, at wirescale 1 and 2
   :header-rows: 1

   * - Margin
     - Corner
     - Wirescale 1
     - Wirescale 2
     - Netlists
   * - DQ deskew range (ps)
     - tt, ff
     - 240.5, 218.9
     - 241.0, 219.1
     - ``make wire`` before the strobe pair (one ``dqs_rx`` and the
       gate's stretch, the ``dq_split`` of that gate)
   * - worst eye closure of the line and ``dq_split``, codes 0 to 60 (ps)
     - ss
     - 7.4 at code 60
     - 12.8 at code 60
     - the same
   * - setup of the gate's close decision (``close_setup_ps``)
     - ss
     - 76.2
     - 52.9
     - the strobe pair and latch (:doc:`blocks/dqs_gate`)
   * - idle strobe, edges in idle and rising edges in the burst
     - tt, ff
     - 0 and 8, 0 and 8
     - 0 and 8, 0 and 8
     - ``make wire`` with the gate before its stretch; not run again with
       wirescale 2 at tt and ff on the strobe pair

The wirescale 1 runs are:

* Deskew range: ``signoff sim signoff/dasher.toml deskew --corner CORNER``.
* Eye closure: ``python3 -m dasher.deskew_bench --corner ss --eye-codes
  0,8,16,32,48,60,96,127``.
* Gate close decision: ``python3 -m dasher.sim bench/dqs_gate.sp --corner ss``.
* Idle strobe: ``signoff sim signoff/dasher.toml idle_strobe --corner CORNER``.

The deskew range moves by less than 1 ps at every corner, since it is measured
with a 2 UI pulse. The idle strobe's margin is a DC one, and its counts do not
move. The eye closure of the deskew line and the gate's close decision are
the figures that move with the wire load. The eye closure and the deskew
range at tt and ff with wirescale 2 were not run again after the strobe pair
changed ``dq_split``.

.. list-table:: Eye closure of the line and dq_split at ss, 127 bits a code, Vref 125.0 mV
   :header-rows: 1

   * - Deskew code
     - Closure, wirescale 1 (ps)
     - Eye at ``d - db``, wirescale 1 (ps)
     - Closure, wirescale 2 (ps)
     - Eye at ``d - db``, wirescale 2 (ps)
   * - 0
     - 2.9
     - 91.0
     - 5.2
     - 88.3
   * - 8
     - 4.7
     - 89.1
     - 7.2
     - 86.3
   * - 16
     - 5.2
     - 88.7
     - 8.0
     - 85.4
   * - 32
     - 6.2
     - 87.8
     - 9.8
     - 83.7
   * - 48
     - 7.1
     - 86.8
     - 11.8
     - 81.6
   * - 60
     - 7.4
     - 86.5
     - 12.8
     - 80.6
   * - 96
     - 10.7
     - 83.2
     - 20.1
     - 73.3
   * - 127
     - 13.5
     - 80.4
     - 29.2
     - 64.3

The closure is the eye at the ``dq_rx`` output less the smaller of the eyes at
``d`` and ``db`` (:doc:`blocks/delay`). Both columns come from ``python3 -m
dasher.deskew_bench --corner ss --eye-codes 0,8,16,32,48,60,96,127``, with
``--at wirescale=2`` for the second, 127 bits at each code. The bench finds the
pad's best threshold at 125.0 mV at both wirescales (pad eye 100.4 ps), and the
eye at the ``dq_rx`` output is 93.5 ps with wirescale 1 and 92.9 ps with
wirescale 2. The eye stays open at every code. Doubling the wire loads adds
2.3 ps of closure at code 0, 5.4 ps at code 60 and 15.7 ps at code 127, and
with codes kept at or below 60 the eye at the samplers is at least 80.6 ps. The
deskew range of the same runs is 303.5 and 304.0 ps.

Failures
--------

Deskew eye closed at a Vref below the best threshold
   An earlier version of the deskew bench played the pad waveform into
   ``dq_rx`` with Vref fixed at 0.235 of vddq (112.5 mV at ss), 12.5 mV below
   the pad's best threshold. The isolated bit of the read then left ``dq_rx``
   74 to 75 ps wide and was lost in the loaded line, so the eye closed at code
   127 with wirescale 1 and at codes 60 and above with wirescale 2. This was a
   failure of the bench's Vref. At the best threshold, where training puts
   Vref, the eye stays open at every code at both wirescales (Results).

Idle strobe counted a gate still opening
   A first run with wirescale 2, on the idle bench and ``dqs_rx`` as they
   stood before their last change, counted ``idle_edges`` 1 at tt and ss
   without any edge at the receiver output or the gated strobe. The 1 was the
   bench's check that the held-open gate is open at the start of the first
   idle window. ``gate_en`` rose 0.5 ns before that window, and with the
   doubled 150 um of wire on ``open`` the gate reached half supply only 13 ps
   into the window at ss (0.32 V at its start). The bench and receiver as run
   in the table no longer count it.

First strobe pulse lost in the lane
   The lane at ss with wirescale 2 counted 73 bits in error with 136 bits
   compared, when ``dqs_gate`` still drove ``dqs_g`` through an inverter. The
   first strobe pulse of each read never reached ``clk_even`` or ``clk_odd``.
   That pulse is 76 ps wide at ``dqs_g``, because the first rise after the
   static preamble arrives late at the receiver and ``dqs_rx`` shortens every
   high phase. Every fully loaded cell of the strobe line and the trims narrows
   a pulse under about 75 ps, and the narrower the pulse the more it loses. A
   chain of fully loaded cells (eight loads each) at ss, driven through two
   inverters of 3 fins with 20 ps edges, shows how fast a pulse erodes. The
   chains were run by hand as plain decks, which are not kept in the
   repository:

   .. list-table:: Full cells passed at ss, and the width left after eight
      :header-rows: 1

      * - Pulse in (ps)
        - Wirescale 1
        - Wirescale 2
      * - 60
        - 2
        - 2
      * - 65
        - 3
        - 2
      * - 70
        - 5
        - 4
      * - 75
        - 8, 40 ps left
        - 5
      * - 80
        - 8, 64 ps left
        - 8, 41 ps left
      * - 90
        - 8, 80 ps left
        - 8, 77 ps left

   The gate now stretches every high phase by about the receiver's duty loss
   (:doc:`blocks/dqs_gate`). To check the repair, the ``dqs_g`` waveform of a
   lane at ss with wirescale 1 and the earlier gate (first pulse 76 ps, later
   high phases about 94 ps) was played as ``dqs`` into the stretched gate,
   the strobe line, ``clk_buf`` with 30 fF of wire on each clock, and the
   clock pins of eight bits, at ss for one read. The same input waveform was
   used at both wirescales. This replay was run by hand and is not a project
   bench.

   .. list-table:: First strobe pulse at ss in the replay, width of its first phase (ps)
      :header-rows: 1

      * - Gate, strobe code, trims, wirescale
        - ``dqs_g``
        - strobe line, after the eighth cell
        - ``clk_even``, first high phase
        - ``clk_odd``, first low phase
      * - stretched, 64, 16 and 16, 1
        - 108.3
        - 99.8
        - 103.4
        - 110.1
      * - stretched, 127, 31 and 31, 1
        - 108.3
        - 99.7
        - 103.2
        - 109.9
      * - stretched, 64, 16 and 16, 2
        - 126.1
        - 118.3
        - 120.3
        - 130.5
      * - stretched, 127, 31 and 31, 2
        - 126.1
        - 118.2
        - 121.2
        - 131.1
      * - earlier, 64, 16 and 16, 1
        - 74.8
        - 20.8 (runt)
        - lost
        - lost

   With the stretched gate the first pulse reaches both clocks at both codes
   and both wirescales, about 100 ps wide with wirescale 1 and 120 ps with
   wirescale 2. A replay with the first falling edge of ``dqs`` moved 6 ps
   earlier, as for a receiver at 2.9 sigma of built-in offset, gave 102.3 ps at
   ``dqs_g`` and at least 95.3 ps at the clocks. With wirescale 2 the stretch
   grows to about 51 ps, so the low phases narrow instead, and the narrowest
   phase at ``clk_odd`` was 90.8 ps (a strobe low phase, code 127, trims 31).

   The lane on the stretched gate passes at ss with wirescale 1 (0 errors in
   144 bits, trims 16 and 16, 0.729 UI at the sampler input). At ss with
   wirescale 2 (``signoff sim signoff/dasher.toml lane --corner ss --at
   wirescale=2``) it did not reach the transistor lane. The blocks were
   measured on the new cells (the gate's rising delay 22.8 ps, its falling
   delay 74.0 ps), but training on the model stopped after 69132 cycles with
   status ``no_window``, so the bench exited with 1 before any transistor
   simulation of the lane. No bits were compared, and signoff records every
   row of the lane as not measured. Read from the training trace, the 51 ps
   stretch puts the odd clock about 30 ps behind the even one at the equal
   trims with which read centring works, so no common window is found. Before
   the stretch the same lane trained and then failed on the transistors. The
   stretch grew with wire load (50.8 ps with wirescale 2 against 33.5 ps with
   wirescale 1 at ss). It is gone: two receivers with swapped inputs and a
   latch now rebuild the strobe with no duty loss, and read centring takes
   the remaining duty error out with the trims (:doc:`blocks/dqs_gate`,
   :doc:`failures`, Strobe path at doubled wire).

What was not run
----------------

* The lane with wirescale 2 runs at ss only, as its rows ask. On the strobe
  pair it reads every bit at ss with wirescale 2 (the datasheet gives the
  run), and the stretched gate that failed there is gone.
* The idle strobe with wirescale 2 was not run again at tt and ff on the
  strobe pair, and the deskew range at tt and ff with wirescale 2 not on the
  ``dq_split`` that copies the pair's insertion.
* The eye closure of the deskew line was measured at ss only, and not again
  after ``dq_split`` changed.
