Design review
=============

The plan of the read slice was reviewed by reading and arithmetic each time the
architecture changed. The first review found the seven serious faults R1 to R7,
and the plan was changed for each before any circuit was drawn. A second review
of the plan added the gate cases S1 and S2. When the lane was built, its changes
to the plan (the self-closing gate, the replica word timer, the slot-latch
demultiplexers and the read spacing rule, see :doc:`lane`) were reviewed again
in the same way from the specification and the changed plan, which gave C1 to
C8. The first transistor lane was then read from its netlists, decks and
waveforms, which gave L1 to L7. When the logic, the model and the repaired data
path were built, the changed plan was reviewed once more from the
specification and the documents alone, which gave V1 to V8, and the margin
work the same way, which gave W1 to W6, and the views and the logic's flow,
which gave X1 to X15. The trained lane and its views were then read from their
waveforms and loaded from outside the project, which gave T1 to T8, and the
strobe pair and read centring that answer T1 were reviewed from the changed
plan, which gave D1 to D6. The findings of the
reviews came from arithmetic on the figures of the documents, and the L and T
findings from waveforms of the schematic lane. The table gives the case that
fails, the fix in the design, and the test or run that shows the case, and says
whether that test is built. A pending test is listed in ``signoff/pending``.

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
     - Built: ``bench/dqs_gate.sp`` (seamless read and release, tt, ss, ff),
       the lane bench at tt, and the released burst of bench ``idle_strobe``
       at every corner.
   * - R3
     - A noise-free idle bench cannot see a lost fail-safe, because a gate
       latch that follows ``gate_en`` only while the strobe is low stays shut.
     - serious
     - Idle bench with a released burst first, seeded noise, counts at the
       receiver output and at the gated strobe, the nearest mismatch seeds,
       and a fault that removes the mirror skew.
     - Built: bench ``idle_strobe`` (rows idle_strobe and idle_strobe_burst)
       at every corner on the nominal part and the two nearest of 30 seeds,
       and the fault fail_safe_skew, which removes the skew and fails
       idle_strobe at tt, ss and ff.
   * - R4
     - With a strobe path more than half a UI longer than the DQ path, bit 0
       is lost and a self-aligning checker does not see it.
     - serious
     - The DQ and DQS paths contain the same delay line. Bits are compared at
       a fixed alignment, bit 0 of a read against bit 0 of its first word.
     - Built: ``measure.compare`` with its tests, prbs_bits in the lane
       bench at every corner, and read_centre, which accepts only windows
       compared at a fixed alignment (logic bench, case train).
   * - R5
     - A switched net with its own wire load makes the step window miss the
       range at ff and the step limit with doubled wire.
     - serious
     - The unit load is a MOS gate switched through its source and drain, so
       no switched net carries wire.
     - Built: ``bench/delay_line.sp`` in signoff (dqs_step, dqs_monotonic,
       dqs_range at every corner), bench ``deskew`` (deskew_range at every
       corner), and ``make wire`` (:doc:`wire`).
   * - R6
     - Each millivolt of threshold error costs about 1 ps of eye, and a fixed
       Vref code is several millivolts off mid-swing at ss.
     - serious
     - Vref is trained with the strobe. ``dq_rx`` is sized for an offset sigma
       of at most 4 mV (1.9 mV at tt).
     - Built: read_centre trains Vref with the strobe (model_training at
       every corner), eye_slow on the trained codes, and bench ``offset``
       (offset and offset_seeds, 30 seeds through ``dq_rx``, ``dq_split`` and
       the sampler).
   * - R7
     - No built-in strobe offset gives both a safe idle and a duty error
       under 12 ps.
     - serious
     - ``dqs_rx`` has a built-in offset above 6 sigma, and even and odd trims
       in ``clk_buf`` remove the duty distortion it leaves.
     - Built: ``bench/rx_fail_safe.sp``, ``bench/clk_buf.sp``, and the lane
       at tt with unequal trims, and bench ``idle_strobe`` on the two
       mismatch seeds nearest the threshold. The built-in offset fell below
       6 sigma above 0.45 V of common mode, so pull-downs now hold open pins at
       a third of vdd (:doc:`blocks/receivers`).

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
       ``bench/dqs_gate.sp`` at tt, ss and ff, and the logic bench case
       late_gate.
   * - S2
     - With reads close together, the gate opens into the release ringing of
       the previous read, passes a false edge and shifts the data by two bits.
     - serious
     - The first strobe edges of two reads, the first b+1 bursts long, lie at
       least 2(b+1) + 5 controller cycles apart (:doc:`lane`).
     - Built: the lane bench runs its two reads at exactly that spacing at
       tt, ss and ff, and read_issue holds it (logic bench case spacing).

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
     - ``dq_split`` ends in a copy of the phase splitter at the head of
       ``clk_buf``, which gives ``d`` and ``db`` within 1.1 ps at every
       corner.
     - Built: ``bench/dq_split.sp`` (:doc:`blocks/split`), and eye_slow on
       the lane.
   * - C4
     - The lane bench cannot fit its CPU budget of 8 minutes a corner.
     - serious
     - A leaner back end, see ``signoff/pending``.
     - Built: the lane bench reports its CPU time, 1008 s at tt in the recorded run then,
       380 s at tt in the CI run after the leaner back end. ff (488 s) stands in ``signoff/pending``.
   * - C5
     - The gate's enable latch is the one R3 warns about, and nothing yet
       detects a lost fail-safe.
     - serious
     - As R3.
     - Built: as R3.
   * - C6
     - The gate's close decision has 10.6 ps left at ss with doubled wire,
       and a late ``last`` leaves the gate open into the release.
     - minor
     - Measure the setup of ``last`` at the final latch, and decode it one
       state earlier if the margin is short.
     - Built: ``bench/dqs_gate.sp`` prints ``close_setup_ps``, 71.2 ps at ss
       and 49.5 ps at ss with wirescale 2 on the leaner gate with the
       high-phase stretch (72.7 and 51.0 ps before the stretch), whose decision
       latch opens from the inverted strobe. No earlier decode was needed.
   * - C7
     - The thermometer bits are ideal sources in every bench, while a logic
       cell over 10 to 20 um of wire would let them dip on each edge and shrink
       the step by 10 to 25 %.
     - minor
     - Drive the bit lines from a cell-sized inverter through the wire
       estimate in the delay line bench.
     - Built: ``bench/delay_line.sp`` drives the 127 bits from INVx1-sized
       inverters through 4 fF of wire. The largest step at ss went from 2.75
       to 2.66 ps and the range from 299.6 to 281.5 ps (:doc:`blocks/delay`).
   * - C8
     - Vref carries the kickback of one receiver in the lane instead of eight,
       about 2 to 3 ps of eye.
     - minor
     - Hang seven more ``dq_rx`` input pairs on ``vref`` in the lane, or add
       decoupling.
     - Built: ``bench/vref_pins.sp`` hangs the input pairs of seven
       receivers on ``vref`` in the lane, in two groups that follow the
       aggressor pads (:doc:`lane`).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Vref set by hand sits 5 to 7.5 mV above the pad's best threshold and
       costs 6 to 11.5 ps of eye.
     - serious
     - read_centre trains Vref with the DQS code on the model, whose pad
       waveform carries the undershoot and crosstalk.
     - Built: model_training at every corner, and eye_slow, prbs and
       prbs_bits on the trained codes. The lane bench logs the pad eye at the
       trained Vref and at the best threshold.
   * - L2
     - The deskew line makes up the strobe path's insertion at codes 67 to
       87, and its loaded stage nodes close 8.6 to 22 ps at ss.
     - serious
     - ``dq_split`` copies the insertion beyond the line, and training gives
       the latest bit the lowest deskew code.
     - Built: ``bench/dq_split.sp``, the stage eyes in the lane bench's log,
       eye_slow, and the model bench's check of the trained codes against
       the windows (latest bit at most 16, every bit at most 60, DQS code 16
       to 111).
   * - L3
     - The first strobe edges after the static preamble are displaced, and
       no read tests them, because both reads start in a run of zeros.
     - serious
     - Every read starts each DQ bit at a PRBS7 phase that begins 1, 0. The
       model's strobe runs through idle, preamble, bursts, postamble and
       release.
     - Built: prbs and prbs_bits at every corner on the new phases,
       model_eye, and the first-edge margins in the lane bench's log.
   * - L4
     - The slow-corner sampling budget does not add up.
     - serious
     - Budget rebuilt from the measured closures.
     - Built: eye_slow, and the stage eyes in the lane bench's log.
   * - L5
     - The lane bench cannot fit 8 CPU minutes.
     - serious
     - A leaner back end.
     - Built: the lane logs its CPU time. With the leaner back end (873 to
       462 devices) and a 3 ps step it took 380 s at tt, 381 s at ss and 488 s
       at ff, where a 2 ps step is still needed (:doc:`lane`). The CI run of
       commit ``4e5b466`` gave 304 to 370 s at every corner.
   * - L6
     - A late gate in training delivers one word short, and the 8:16 stage
       pairs halves of two bursts for every later read.
     - serious
     - read_fifo marks the first word of every read, and word_8to16 and
       prbs_check realign on the mark.
     - Built: logic bench case late_gate.
   * - L7
     - A shorter deskew line would leave the strobe line's extra cells out
       of the match.
     - serious
     - One delay_line of 16 cells serves both, and ``dq_split`` copies only
       the insertion beyond it.
     - Built: the trained codes printed by the model bench at every corner,
       and at ss with wirescale 2 in :doc:`wire`.
   * - L8
     - One Vref step costs up to 3.8 ps at tt, not 3.5.
     - minor
     - The budget says 3.8.
     - Budget only.
   * - L9
     - One dl_cell gives a trim of only 13.6 ps at ff.
     - minor
     - ``clk_buf`` keeps four cells a trim.
     - Built: ``bench/clk_buf.sp``.
   * - L10
     - The release ringing at ff exceeds the built-in offset.
     - minor
     - The idle bench holds the gate open from 3 ns after the release.
     - Built: idle_strobe at every corner.
   * - L11
     - The codes for the transistor lane must come from a model with the
       victim's offset at zero.
     - minor
     - Training runs with bit 3's offset at zero and the others' at the
       measured sigma.
     - Built: model bench and lane bench.
   * - L12
     - Odd deskew codes give rise and fall delays that differ by up to a step.
     - minor
     - None in the line. The per-edge margins show it.
     - Built: the lane bench's setup and hold log.

Review of the trained lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Read centring trained Vref 40 at tt, 15 mV below the sampler's best
       threshold, because the narrowest window belongs to the first even edge,
       which arrives late and widens as Vref falls.
     - serious
     - Vref is scored by the sum of the sixteen windows on reads of eight
       bursts, with every deskew code at 24 (:doc:`logic`). Training picked
       Vref 46 at tt and 48 at ss then, and picks 47 at tt and 50 at ss in the
       CI run of the margin work, 0.5 to 2.0 mV below the pad's best threshold.
     - Built: model_training, eye_slow and model_eye on the trained codes.
   * - V2
     - At ss with doubled wire loads the strobe path swallows the first
       strobe pulse after the preamble (76 ps wide at the gate), and the
       model, which has one delay a code and edge, passes it.
     - serious
     - A row for the narrowest pulse that the strobe path passes at ss with
       doubled wire, a strobe path that restores the pulse width, and the
       pulse-width dependence in the model.
     - Built (T1 below): the stretch is gone, and the strobe is rebuilt by
       a pair of receivers and a latch, which loses no duty to the
       receivers' offset. Bench ``first_pulse`` holds the first pulse at
       both clocks, and every read row named _wire is held at ss with
       wirescale 2. The model still has no pulse-width dependence, which
       the first_pulse goals stand in for.
   * - V3
     - A read that delivers no word flips the first-word toggle with no
       write, and the next read's words then carry no mark, so a healthy read
       after a gate two steps late is lost.
     - serious
     - Each opening of the gate sets the mark against the last word's copy,
       so it stays raised over reads without words.
     - Built: logic bench case late_gate, which now reads one and then zero
       words before the normal read. The old toggle fails it with 128 errors.
   * - V4
     - The CPU budgets of the plan are not met: the transistor lane takes
       850 to 875 s a corner against 480 s.
     - serious
     - A leaner back end.
     - Built: 380 s at tt and 381 s at ss in the CI run, 488 s at ff, and 304 to 370 s at every corner in the CI run of commit ``4e5b466``.
   * - V5
     - A window cut off at either end of the sweep gives a wrong centre, and
       the code range flag could never fire. The trims were clamped silently.
     - minor
     - read_centre flags a code range failure for a window that touches code
       0 or 127 in the final sweep, and for a trim outside 0 to 31.
     - Built in read_centre. No bench case drives a window off the end.
   * - V6
     - The recorded training run was made before the sweep was changed.
     - minor
     - The run was made again with the sweep as built (:doc:`logic`).
     - Built: logic bench, case train.
   * - V7
     - The model's Vref is ideal, while every receiver kicks it on the same
       first edges.
     - minor
     - None. The kickback costs the transistor pad eye about 2 ps
       (:doc:`model`).
     - model_eye at tt.
   * - V8
     - Fixed read phases repeat the same byte pattern on every read, so long
       model runs cover at most 127 values of a pattern of eight or more bits.
     - minor
     - The reach estimate's testbench (``bench/reach_tb.sv``) starts every
       read of DQ bits 2, 3 and 4 at a new PRBS7 phase, 127 reads of 128 bits
       for each channel of the family. The training and PRBS check of the
       model bench keep the DRAM model's fixed phases.
     - Built: the reach step of bench ``model`` (reach_db, a model estimate).
       Six other sets of phase steps gave 8.77 to 8.81 dB at tt.

Review of the margin work
-------------------------

When the offset, deskew and idle strobe benches, the doubled-wire runs, the
pull-downs of ``dqs_rx`` and the leaner back end were added, the specification
and the changed documents were reviewed once more by reading and arithmetic,
with no simulation, which gave W1 to W6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Gate training from reset runs at strobe code 64 and trims 16, which
       put ten fully loaded ``dl_cell`` on each clock path. At ss the first
       strobe pulse after the preamble (76 ps at ``dqs_g``) leaves eight full
       cells about 40 ps wide and dies in the trim, so every read returns a
       word short and gate training finds no gate. The model cannot see it.
     - serious
     - ``dqs_gate`` stretches the high phase of ``dqs_g`` by about the
       receiver's duty loss (21.7 ps at tt, 33.5 ps at ss), so the first
       pulse leaves the gate 91 to 110 ps wide, and ``dq_split`` copies the
       new rising insertion (:doc:`blocks/dqs_gate`).
     - Built: ``first_pulse_out_ps`` and ``high_out_ps`` in
       ``bench/dqs_gate.sp``, and the lane at tt and ss on trained codes. A
       replay of the lane's strobe through the line and ``clk_buf`` at ss
       brought the first pulse to both clocks about 100 ps wide at code 64
       with trims 16 and at code 127 with trims 31 (120 ps with wirescale 2).
       Pending (strobe.first_pulse): no bench holds the first pulse at the
       clocks at the highest codes.
   * - W2
     - At the trained ss codes a ``dqs_rx`` part 2.9 sigma high in built-in
       offset shortens the first pulse by 6 ps more, and it is lost in the
       six or seven full cells of the clock paths.
     - serious
     - As W1.
     - The replay of W1 with the first pulse cut by 6 ps reached the clocks
       95 to 97 ps wide at ss. Pending as W1: no lane or strobe bench runs a
       mismatch seed of ``dqs_rx``.
   * - W3
     - The ff lane keeps a 2 ps step and takes 488 to 510 s, over 480 s.
     - minor
     - None yet.
     - The CI run of commit ``4e5b466`` gave 370 s at ff.
   * - W4
     - A stopped idle run is simulated again at 1 ps over its whole 72 ns,
       which cannot fit the bench's 300 s.
     - minor
     - None. The retry is only made for a run that stopped before it counted
       an edge, and a second stop without an edge is an error.
     - The bench's 15-minute time-out under signoff, which fails the run.
   * - W5
     - The deskew bench measured its eye closure at Vref 0.235 of vddq,
       12.5 mV below the pad's best threshold at ss, so its closures and a
       swallowed isolated bit came from the bench.
     - minor
     - The eye decks take Vref at the code of the pad's widest eye.
     - Built: bench ``deskew`` logs the threshold (125.0 mV at ss) and its
       closure against code (:doc:`blocks/delay`).
   * - W6
     - Two figures for the lowest built-in offset of ``dqs_rx`` disagree.
     - minor
     - The row of the fail-safe bench now names the five common modes it
       covers, which leave out 0.45 V.
     - :doc:`blocks/receivers`.

The same reading found what each new bench cannot see. The offset bench
divides the sampler's own offset by the gain of ``dq_rx`` (about 5000), so a
sampler offset shows only in the lane's timing. The deskew range is measured
with a 2 UI pulse. The idle strobe transient reaches 85 to 141 mV at tt in its
open window, below the open level of a third of vdd, so the offset there is
covered by the bench's DC search alone. The delay line bench times settled
phases and does not see a narrow first pulse.

Review of the views and the logic's implementation
--------------------------------------------------

When the IBIS view, the AMI model, the reach estimate and the logic's flow were
added, and the logic was pipelined and moved to a synchronous reset for the
flow, the specification and the changed documents were reviewed once more by
reading and arithmetic, with no simulation, which gave X1 to X15.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The DQ thresholds of the IBIS min and max columns sat around the
       untrained Vref, 13.3 mV below the trained Vref at ss and 16.2 mV above
       it at ff, about 20 to 24 ps of eye.
     - serious
     - Each column's Vinl and Vinh sit 25 mV either side of the receiver's
       switching point at the trained Vref of that corner (117.5, 125.0 and
       107.5 mV), and :doc:`ibis` says that Vref is trained.
     - Bench ``ibis`` checks every threshold window against the
       transistor pad's switching point (within 1 mV). A copy with the old ss
       column fails it by 13.2 mV.
   * - X2
     - ``[Diff Pin]`` gives a symmetric switching threshold, while ``dqs_rx``
       switches at its built-in offset of about +28 mV, about 10 ps a strobe
       edge, and DQS_c carried the thresholds of DQS_t.
     - serious
     - DQS_c has its own model on the inverting input, vdiff is the largest
       switching point plus 25 mV, and :doc:`ibis` gives the 10.1 to 12.0 ps
       that a board team must move each strobe edge, which the format cannot
       carry.
     - Bench ``ibis`` (threshold check of every pin). The edge shift
       itself is open.
   * - X3
     - The 5 % pin comparison passes a ``C_comp`` 30 % off and a missing strobe
       pull-up (0.46 % of the swing), and both sides come from the same pin
       circuits.
     - minor
     - Written in :doc:`ibis` with the bench's figures for a wrong column and
       a doubled ``C_comp``. The limit is the specification's.
     - Bench ``ibis`` by hand (:doc:`ibis`).
   * - X4
     - A tool that pairs the min tables with the smallest ``C_comp`` sees
       about 6.9 % at ss.
     - minor
     - The column convention and its error are written in :doc:`ibis`.
     - :doc:`ibis`.
   * - X5
     - The AMI model took Vref off only in ``AMI_GetWave``, so a board flow
       that passes a waveform with no DC level closed the eye, and its two
       modes sliced at different levels.
     - serious
     - The model is one linear filter in both entry points with unity gain
       at DC and no Vref, and the bench slices its output at the lane's
       trained Vref as the lane's own stage eyes are sliced.
     - ``tests/test_ami.py`` (the DC level passes through ``AMI_GetWave``
       unchanged, and Vref is refused as a parameter).
   * - X6
     - The 20 % eye comparison cannot tell the AMI model from no receiver (a
       zero time constant gave 4.5 %).
     - serious
     - The lane bench logs, beside the figure, the eye with no receiver
       (0.7906 UI) and with the time constant doubled (0.6411 UI), against
       0.7434 UI fitted, and :doc:`ami` says what the 20 % figure cannot
       show.
     - ``tests/test_ami.py`` holds the three eyes on the typical
       parameter file within 0.002 UI.
   * - X7
     - The AMI model has no strobe path and no clock times, and only tt.
     - minor
     - Written in :doc:`ami`.
     - None.
   * - X8
     - The reach family lengthens the strobe pair too, and its first pulse
       after the preamble falls below the receiver's offset from about 15 to
       17 sections, before the data eye closes.
     - minor
     - Written in :doc:`model` (Reach) and in the missed reach limit of
       :doc:`failures`. The estimate still judges the data eye alone.
     - Open. A strobe replay at 14 to 16 sections would show it.
   * - X9
     - The reach run covers 87 and 89 of the 127 neighbour phases, and the
       sampled deterministic spread falls about 5.6 ps short of 1e-12, with
       offset and aperture left out.
     - minor
     - Written in :doc:`model` (Reach).
     - Open.
   * - X10
     - With ``prdata`` registered in the APB setup phase, a read of
       ``PRBS_CONTROL`` straight after the start read the run as finished, a
       read straight after a clear returned the old count, and a waiting
       controller read could be issued ahead of a run.
     - serious
     - ``prdata`` is combinational again, and ``request_ready`` stays low
       while a run start is pending.
     - Bench ``logic`` (same cases, codes and trace). No case makes
       back-to-back APB transfers yet.
   * - X11
     - With the synchronous reset the outputs are unknown until the first
       ``clk`` edge in reset.
     - minor
     - :doc:`logic` asks for ``clk`` to run in reset.
     - ``reset_unknowns`` of bench ``logic``, which samples after four edges.
   * - X12
     - Two whole flows (the bench and its fault) ran 40 to 45 minutes each on
       four threads, more than the whole CI budget.
     - serious
     - The clock-tree and route repairs now take seconds, a lower density and cell
       padding shortened pin access, and the bench runs on every core. A
       whole flow still takes about 90 CPU minutes, 21 minutes of wall time
       of it in detailed route on four threads (:doc:`flow`).
     - Open: CI takes longer than 30 minutes with the bench and its fault.
   * - X13
     - Hold at the fast corner came out within a few picoseconds of zero, so
       dropping the fast corner from the repair might change nothing.
     - serious
     - The inputs' hold is now timed with no delay after the clock
       (X14). The patched copy then printed hold slack -1.6 ps at fast and is
       caught, by a small margin (:doc:`flow`).
     - Fault ``flow_fast_corner``.
   * - X14
     - The inputs' minimum delay equalled the 200 ps budget, so no input hold
       check could fail.
     - minor
     - The inputs on ``clk`` are timed for hold with no delay after the
       clock (:doc:`flow`).
     - Bench ``flow``.
   * - X15
     - The kit's Liberty stops at 100 C and has no cold slow corner, against
       the IP's ss corner at 105 C.
     - minor
     - Written in :doc:`flow`. The slow Liberty's 0.63 V lies below the IP's
       0.665 V.
     - None.

Review of the trained lane and its views
----------------------------------------

The trained lane, its IBIS file and its AMI model were read at tt, ss and ff
from the CI run of the views work (netlists, lane logs and the waveforms at
the receiver outputs, the gated strobe and the sampler clocks), and the two
views were loaded from outside the project. That reading gave T1 to T8. T1,
T2 and T7 are answered by the strobe pair, the fifth fault and the flow work
below, T3 and T4 by the IBIS link and the hardened AMI library, T5 by the
larger Vref decoupling, and T6 by the demultiplexer's idle bench.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - ``dqs_rx`` gave up about 25 ps of every high phase to its built-in
       offset and 47 ps of the first one after the preamble, and the gate's
       stretch, made of minimum inverters loaded mostly by their wires, grew
       from 33.5 to 51 ps at ss with doubled wire, where training on the
       model found no window and the lane did not run.
     - serious
     - Two ``dqs_rx`` with swapped inputs set and clear a latch in
       ``dqs_gate``, so the strobe loses no duty to the offset. The stretch
       is gone. The gate drives the strobe line inverted, because loaded cells
       wear a narrow high pulse down faster than a low one. The latch's clear
       lags its set by about 5 ps on purpose, and the trims take that duty
       error out. ``dq_split`` copies the new insertion (:doc:`blocks/dqs_gate`).
     - Built: every read row named _wire (lane, model, delay line, deskew,
       receiver and idle strobe at ss with wirescale 2), and bench
       ``first_pulse`` with the goals ``spec.first_pulse`` and
       ``spec.first_pulse_wire`` (at least 75 ps). Narrowest first pulse
       96.7 / 89.6 / 97.7 ps at tt / ss / ff and 85.6 ps at ss with wirescale
       2, schematic, ``signoff sim signoff/dasher.toml first_pulse``, and the
       same in the CI run of commit ``f0285d6``, which met every read row
       named _wire.
   * - T2
     - No circuit fault moved a model row: ``rx_bias_reference`` is absorbed
       by Vref training and fails only ``rx_delay_spread``, and
       ``fail_safe_skew`` fails only ``idle_strobe``.
     - serious
     - Fault ``dl_cell_unit_fins`` (``tests/faults/dl_cell_unit_fins.patch``)
       draws the unit loads of ``dl_cell`` with one fin in place of eleven, a
       dropped digit. The block measurement carries the shrunken step into the
       model, and read centring finds no window.
     - Built: the fault's entry fails ``model_training``, and in the CI run
       of commit ``f0285d6`` it was caught with 2 failed cases at tt, ss and
       ff.
   * - T3
     - The IBIS file does not reach the AMI model, and the AMI model can end
       its caller (a second ``AMI_Close``, an absurd sample interval, a NaN
       in the impulse).
     - serious
     - Both DQ models carry ``[Algorithmic Model]`` with the row
       ``Executable Linux_gcc_64 dasher_rx.so dasher_rx.ami`` (``[IBIS Ver]``
       7.0), and ``make ami`` builds the library beside the file. Every entry
       point of the library catches every exception and reports it in its
       message. Handles are serial numbers in a table, so a second or unknown
       ``AMI_Close`` and ``AMI_GetWave`` after close are refused. NaN or
       infinite samples, sample intervals under 0.01 ps or over 1e7 samples a
       UI, bad bit times and empty rows are refused before any allocation
       (:doc:`ami`, Refused calls).
     - Built: bench ``ibis`` reads the row through pyibis-ami, builds the
       library in its run folder, loads it and the ``.ami`` file through the
       row and runs ``AMI_Init`` on a unit impulse (DC gain 1.00000 at tt, ss
       and ff by hand and in the CI run of commit ``18e8c7b``), and fails on a missing section, platform row or file
       (``tests/test_ibis_bench.py``). ``tests/test_ami_calls.py`` runs each
       bad call in a child process (33 cases); the unmended library failed
       29 of them, three by SIGABRT. Good calls give the same bytes as
       before on 45 fixed sequences and on the tt lane run's channel.
   * - T4
     - The DQ thresholds hold only at the project's own trained Vref.
     - moderate
     - ``[Receiver Thresholds]`` gives Vth at the typ Vref of
       ``[External Reference]``, the measured ``Threshold_sensitivity``
       (0.9992 at tt, 0.9978 at ss, 0.9915 at ff, ``make ibis``, schematic) with ``Reference_supply
       Ext_ref``, and the ac and dc windows as offsets from Vth, beside the
       absolute Vinl and Vinh (:doc:`ibis`).
     - Built: bench ``ibis`` checks the relative thresholds against the
       pad's switching point at the trained Vref and 20 mV either side, within
       1 mV, at every corner (by hand, -0.38 to +0.26 mV).
   * - T5
     - Vref carries 4.5 to 6.7 mV of ripple from the receivers' kick, and at
       ff the trained Vref lies 3.2 mV below the pad's best threshold.
     - moderate
     - Measured on the waveforms of the CI run of commit ``f0285d6``: every
       receiver's input stage moves about 0.3 fC into Vref on each edge of its
       own pad, and behind 2 kohm and 1 pF the kicks pile up into a slow
       wander (62 to 77 % of its power below 250 MHz). ``Cvref`` is now 6 pF,
       sized so that a whole byte switching together moves Vref by about a
       fifth of a code step (:doc:`lane`, Vref ripple). The block benches
       (``rx``, ``offset``, ``deskew``, ``ibis``) keep 1 pF on Vref, which is
       the harder case for them. Read centring still waits 32 cycles after a
       Vref step, 2.1 time constants at ss with 6 pF, so about 0.3 mV of a
       one-code step is left when its strobe sweep starts. The model's Vref
       is ideal, so no bench shows this.
     - Built: bench ``lane`` prints ``vref_mv``, ``vref_ripple_mv``,
       ``pad_eye_ui`` and ``pad_best_eye_ui`` at every corner. By hand with
       6 pF the ripple fell to 1.32 / 0.99 / 1.81 mV at tt / ss / ff and the
       pad eye at Vref rose to 0.793 / 0.786 / 0.781 UI (best threshold
       0.803 / 0.805 / 0.798 UI), schematic, ``signoff sim
       signoff/dasher.toml lane``, and the same figures in the CI run of
       commit ``18e8c7b``. Most of what is left is the lane's start from
       ``uic``, which kicks Vref by 2.5 to 4.6 mV.
   * - T6
     - The demultiplexer's dynamic shift chain has no measurement after the
       strobe stops.
     - moderate
     - Measured with ``python3 -m dasher.demux_idle`` (both samplers, the
       word timer and both demultiplexers on their own supply, four data
       patterns). The current 1 us after the last edge is 2.84 uA at ss and
       3.66 uA at ff, 0.665 V, 105 C, under the 10 uA bar, but chain nodes
       drift to 43 and 49 % of vdd and 20 and 13 of 56 flip
       (:doc:`blocks/backend`, Idle current of the demultiplexers). Clocked
       keepers on every chain latch held every node at its rail (38 and
       71 nA), but at ss with doubled wire the back end then ended with a
       wrong held word, because the output register there closes 6.4 to
       6.7 ps after the slot reopens, so they were removed.
     - Built: ``make demux-idle`` (outside CI), runs in
       ``build/demux_idle/before/ss`` and ``fast_hot_low_supply``,
       schematic. Open: the idle drift (``demux.idle_nodes`` in
       ``signoff/pending``), and the odd sampler's own idle behaviour, which
       the bench leaves out by holding DQ at its last bit because ngspice
       stops where the sampler's latch begins to flip
       (``sampler.idle_hold``).
   * - T7
     - CI runs two whole flows of the logic, the bench ``flow`` and the fault
       ``flow_fast_corner``, one after the other, and took about an hour and
       more against its 30-minute aim.
     - moderate
     - Thermometers decoded from registered codes (4,242 to 2,629
       flip-flops), global routing capacity moved off M2, the bench stopped
       at the final report with no GDS, and the flow on eight threads, which
       repeats the four-thread figures. A fault copy that stops after global
       route cannot tell the fault from the clean block. No flow setting that
       a row reads was eased.
     - Open: CI took 4,904 s on a fresh clone of commit ``f0285d6`` and
       4,574 s on one of commit ``18e8c7b``, with the flow on eight threads,
       and 2,191 s on one of commit ``4e5b466``, whose locked rows start the
       flow first (``ci.time`` in ``signoff/pending``). The
       attempts are in :doc:`failures` (Logic flow run time).
   * - T8
     - The sampler's aperture exceeds its budget line, the AMI model holds
       only the tt fit, and the IBIS file has no package or ODT selector.
     - minor
     - The aperture is listed in ``signoff/pending`` (``sampler.aperture``).
       The IBIS file now has ``[Model Selector] DQ`` with ``DQ_ODT40`` and
       ``DQ_ODT_OFF``, the second swept with ``odt_en`` low. The package
       section and the AMI model's corner fits, offset, aperture, noise and
       clock times are not built.
     - ``DQ_ODT_OFF`` is held by ``pin_error_pct`` of bench ``ibis`` against
       an unterminated transistor pad (0.19 / 0.14 / 0.25 % at tt / ss / ff
       by hand). The rest is open.
   * - T9
     - An opening with ``armed`` still set fired a stale ``load``; first read 17 words at ss.
     - serious
     - ``reset_b`` cuts the fire stack and holds ``fire_b`` high.
     - Built: rows word_timer_*, and the lane starting armed.

Review of the strobe pair, read centring and the fifth fault
-------------------------------------------------------------

When the strobe was rebuilt from a pair of receivers and a latch, read
centring was given two final sweeps, the thermometers were decoded from
registered codes and the fifth fault was chosen, the specification and the
changed plan were reviewed once more by reading and arithmetic, with no
simulation, which gave D1 to D6.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The model had one receiver and no latch, so it timed the strobe's fall
       about 25 ps earlier than the transistors, and trims trained on it would
       put every odd sample about 25 ps late.
     - serious
     - The model has both receivers with their own offsets and delays, the
       latch, and the strobe line and ``clk_buf`` inverted as the circuit
       has them, with parameters from the block measurement at each corner
       (:doc:`model`).
     - Built: ``model_eye`` at tt (1.75 %), and the model's clock edges
       against the transistor lane's at tt, within 1.4 ps on average and
       2.5 ps at worst over 72 edges of each clock (:doc:`lane`).
   * - D2
     - A ring after the release at ff could set the latch and leave the
       strobe high, so the gate would never open in a held-open idle window.
     - moderate
     - None in the circuit: the release's ring peaks at +13.4 mV at ff,
       where ``rx_rise`` stays low (:doc:`blocks/receivers`). A clear on a
       low ``gate_en`` was not added, because it would race the enable
       latch.
     - Built: bench ``idle_strobe`` requires ``open`` high through every
       held-open window, at tt, ss and ff and at ss with wirescale 2.
   * - D3
     - ``first_pulse`` ran the two seeds nearest the threshold, not the pair
       that narrows the first pulse most, and had no numeric bound.
     - moderate
     - The bench runs the pair of seeds with the largest and the smallest
       built-in offset on ``rx_rise`` and ``rx_fall``, besides the nominal
       part, and the goals hold the width to at least 75 ps.
     - Built: bench ``first_pulse`` and its two goals.
   * - D4
     - Read centring took the trims from the centres of windows that the
       sweep cut at code 0 or 127, which left up to 14 ps of duty error.
     - moderate
     - ``read_centre`` sweeps twice more with the trims applied and flags a
       window that touches either end only on the last sweep.
     - Built: the duty cases of bench ``logic`` (``duty_train``,
       ``duty_trims``, ``duty_prbs`` and ``duty_beyond``, from
       ``tests/cases/duty_trim.params`` and ``duty_beyond.params``).
   * - D5
     - The flow change had no time target, and by arithmetic CI needs at
       least 46 minutes on 8 cores with two whole flows in it.
     - moderate
     - As T7.
     - Open, as T7.
   * - D6
     - The plan gave the trim step as about 1 ps a code at ss, where one
       ``dl_cell`` gives about 1.7 ps a code at ff and more at ss.
     - minor
     - ``read_centre`` works in codes and never converts through a step. The
       measured step is 1.9 ps a code at tt and 2.4 ps at ss (even trim
       range 61.1 and 76.7 ps over codes 0 to 32, schematic,
       ``bench/clk_buf.sp``, :doc:`blocks/delay`), and the logic's range is
       0 to 31.
     - Built: the duty cases of bench ``logic``.
