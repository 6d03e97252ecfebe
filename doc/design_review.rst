Design review
=============

The plan of the read slice was reviewed three times by reading and arithmetic.
The first review found the seven serious faults R1 to R7, and the plan was
changed for each before any circuit was drawn. A second review of the plan
added the gate cases S1 and S2. When the lane was built, its changes to the plan
(the self-closing gate, the replica word timer, the slot-latch demultiplexers
and the read spacing rule, see :doc:`lane`) were reviewed again in the same way
from the specification and the changed plan, which gave C1 to C8. No finding
below was found by simulation. The figures in the failing cases are the
reviewers' arithmetic on the schematic figures of the block documents. The table gives the case that fails, the fix in
the design, and the test or run that shows the case, and says whether that test
is built. A pending test is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The last word of a read needs strobe edges that never come, so at most
       112 of 128 bits arrive and a divider reset by the closing gate loses
       the edges still in the delay line.
     - serious
     - Each bit is written into its demultiplexer slot by the edge that
       sampled it. ``word_timer`` fires a self-timed ``load`` pulse after each
       fourth ``clk_odd`` edge, and it is reset when the gate opens.
     - Built: lane bench at tt, ss and ff, rows prbs_tt, prbs_bits_tt, prbs
       and prbs_bits, with a one-burst read after an eight-burst read.
   * - R2
     - The gate is still open when the DRAM releases DQS, and the release
       undershoot at ff passes a false edge.
     - serious
     - ``dqs_gate`` counts falling edges and closes itself on the last edge
       of the programmed bursts, inside the postamble.
     - Built: ``bench/dqs_gate.sp`` (seamless read and release, tt, ss, ff)
       and the lane bench at tt. Pending: idle_strobe.
   * - R3
     - A noise-free idle bench cannot see a lost fail-safe, because a gate
       latch that follows ``gate_en`` only while the strobe is low stays shut.
     - serious
     - Idle bench with a released burst first, seeded noise, counts at the
       receiver output and at the gated strobe, the nearest mismatch seeds,
       and a fault that removes the mirror skew.
     - Pending: idle_strobe, idle_strobe_burst and the skew fault are not
       built.
   * - R4
     - With a strobe path more than half a UI longer than the DQ path, bit 0
       is lost and a self-aligning checker does not see it.
     - serious
     - The DQ and DQS paths contain the same delay line. Bits are compared at
       a fixed alignment, bit 0 of a read against bit 0 of its first word.
     - Built: ``measure.compare`` with its tests, and prbs_bits_tt in the lane
       bench. Pending: read_centre in the logic and its training case.
   * - R5
     - A switched net with its own wire load makes the step window miss the
       range at ff and the step limit with doubled wire.
     - serious
     - The unit load is a MOS gate switched through its source and drain, so
       no switched net carries wire.
     - Built: ``bench/delay_line.sp`` in signoff (dqs_step, dqs_monotonic,
       dqs_range at every corner) and its wirescale 2 run in
       :doc:`blocks/delay`. Pending: deskew_range under its own bench name.
   * - R6
     - Each millivolt of threshold error costs about 1 ps of eye, and a fixed
       Vref code is several millivolts off mid-swing at ss.
     - serious
     - Vref is trained with the strobe. ``dq_rx`` is sized for an offset sigma
       of at most 4 mV (1.9 mV at tt).
     - Built: ``bench/rx_offset.sp``. Pending: offset and offset_seeds under
       the specification's figure names, eye_slow, model_training.
   * - R7
     - No built-in strobe offset gives both a safe idle and a duty error
       under 12 ps.
     - serious
     - ``dqs_rx`` has a built-in offset above 6 sigma, and even and odd trims
       in ``clk_buf`` remove the duty distortion it leaves.
     - Built: ``bench/rx_fail_safe.sp``, ``bench/clk_buf.sp``, and the lane
       at tt with unequal trims. Pending: idle_strobe on the mismatch seeds,
       and the built-in offset above 0.25 V of common mode.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A gate opened after the first falling edge of a one-burst read counts
       only seven edges, stays open, and closes on the first edge of the next
       read, so that read is lost.
     - serious
     - The rising edge of ``gate_en`` opens the gate once with cleared
       counters, and its low level closes and clears the gate. The logic
       drops ``gate_en`` two cycles after the nominal end of the read.
     - Built: the late-open read followed by a normal read in
       ``bench/dqs_gate.sp`` at tt, ss and ff. Pending: the logic bench case.
   * - S2
     - With reads close together, the gate opens into the release ringing of
       the previous read, passes a false edge and shifts the data by two bits.
     - serious
     - The first strobe edges of two reads, the first b+1 bursts long, lie at
       least 2(b+1) + 5 controller cycles apart (:doc:`lane`).
     - Built: the lane bench runs its two reads at exactly that spacing at
       tt, ss and ff. Pending: the logic that enforces the spacing.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At the first spacing rule, 2(b+1) + 4 cycles, and a lead of two
       cycles, ``gate_en`` of the second read rises as that of the first
       falls, so the gate never sees a low level and the second read is lost.
     - serious
     - One more cycle in the rule, 2(b+1) + 5.
     - Built: ``stimulus.spacing`` and its test at the largest lead.
   * - C2
     - The first lane codes (deskew 10 codes above the strobe, equal trims)
       put the first ``clk_even`` edge into bit 1 at ss and past the bit
       boundary at tt.
     - serious
     - Codes from the sweep in :doc:`lane_codes`, with the odd trim above the
       even trim by the strobe's duty loss.
     - Built: the lane bench at tt, ss and ff (prbs, prbs_bits).
   * - C3
     - The sampler takes ``d`` and ``db`` from the two last stages of the
       deskew line, one inverter apart, so its undecided window is the
       aperture plus 11 ps at tt and 16 ps at ss.
     - serious
     - Drive ``d`` and ``db`` with equal delay, for example through the phase
       splitter at the head of ``clk_buf``.
     - Pending: sampler bench with the skewed inputs, and eye_slow.
   * - C4
     - The lane bench cannot fit its CPU budget of 8 minutes a corner.
     - serious
     - A leaner back end, see ``signoff/pending``.
     - Built: the lane bench reports its CPU time, 1008 s at tt in the recorded run. The budget
       is not met and stands in ``signoff/pending``.
   * - C5
     - The gate's enable latch is the one R3 warns about, and nothing yet
       detects a lost fail-safe.
     - serious
     - As R3.
     - Pending, as R3.
   * - C6
     - The gate's close decision has 10.6 ps left at ss with doubled wire,
       and a late ``last`` leaves the gate open into the release.
     - minor
     - Measure the setup of ``last`` at the final latch, and decode it one
       state earlier if the margin is short.
     - Pending: dqs_gate bench at ss with wirescale 2 and the new measure.
   * - C7
     - The thermometer bits are ideal sources in every bench, while a logic
       cell over 10 to 20 um of wire would let them dip on each edge and shrink
       the step by 10 to 25 %.
     - minor
     - Drive the bit lines from a cell-sized inverter through the wire
       estimate in the delay line bench.
     - Pending.
   * - C8
     - Vref carries the kickback of one receiver in the lane instead of eight,
       about 2 to 3 ps of eye.
     - minor
     - Hang seven more ``dq_rx`` input pairs on ``vref`` in the lane, or add
       decoupling.
     - Pending.
