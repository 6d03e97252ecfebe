dqs_gate
========

The strobe gate passes the received strobe ``dqs`` to the DQS delay line as
``dqs_g`` during a read and blocks it at all other times. It opens on the rising
edge of ``gate_en``, counts the falling edges of the gated strobe, and closes
itself on the last falling edge of the programmed bursts. The release of the strobe after
the postamble therefore never reaches the samplers, even though ``gate_en`` stays
high until the end of its 1 ns step. The output stage stretches every high
phase by about the width that ``dqs_rx`` takes from it. The gate is built from
200 FinFETs (rvt, with lvt devices on the close path and in the stretch delay)
and the wire capacitors of its nets, and it needs no bias.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``dqs``
     - in
     - received strobe from ``dqs_rx``, full swing, high while DQS_t is above DQS_c
   * - ``gate_en``
     - in
     - request from the logic, the rising edge opens, the low level closes and clears
   * - ``bursts0`` to ``bursts2``
     - in
     - static burst code b, the gate passes b+1 bursts of 8 strobe cycles
   * - ``dqs_g``
     - out
     - gated strobe, same polarity as ``dqs``, to the DQS ``delay_line``
   * - ``open``
     - out
     - high exactly while the gate is open, to ``word_timer`` and both ``demux``
   * - ``vdd``, ``vss``
     - supply
     - 0.665 to 0.735 V

Operation
---------

Opening
~~~~~~~

``gate_en`` drives an enable latch that is transparent while ``dqs`` is low. The
latch output ``pass`` and ``dqs`` meet in a NAND (``strobe_b``), and a second
NAND drives ``dqs_g`` (see Stretching the high phase). This is the usual
clock-gating structure, so a ``gate_en`` edge that arrives while ``dqs`` is high
waits for the next low level and never shortens a high pulse. ``open`` is a buffered copy of the latch and rises with ``pass``. The
logic raises ``gate_en`` in idle or in the preamble, where the fail-safe receiver
holds ``dqs`` low, so the gate is open well before the first rising edge.

No flop is clocked by ``gate_en``. The counters are held clear while ``gate_en``
is low and are released as it rises, so the opening cannot race the clearing.
The request reaches the enable latch through its own small inverter, whose low
threshold opens the gate early on the slow edge of the 50 um net, while a
separate inverter drives the reset inputs.

Stretching the high phase
~~~~~~~~~~~~~~~~~~~~~~~~~

``dqs_rx`` shortens every high phase of the strobe by 18 to 24 ps because of
its built-in offset, and the first high phase after the static preamble reaches
the gate only 76 ps wide at ss. Fully loaded ``dl_cell`` wear a pulse of that
width down by 4 to 5 ps a cell, so at high strobe and trim codes the first even
and odd clock edges of a read were lost. The output stage therefore stretches
the high phase back to about half the period.

``dqs_g`` is the NAND of ``strobe_b`` and ``delayed_b``, which is ``strobe_b``
through four minimum inverters. ``dqs_g`` rises with ``strobe_b`` through its
own P device, so the rising edge keeps its timing. It falls only when
``delayed_b`` has risen as well, so the falling edge comes later by the delay of
the four inverters. In idle ``strobe_b`` and ``delayed_b`` are both high, and
``dqs_g`` rests low as before.

The delay is sized to the receiver's duty loss at tt. It stretches a 125 ps high
phase by 21.7 ps at tt, and in the lane at tt the high phase at ``dqs_g`` is
128.8 ps (median). The last two inverters are lvt, because with four rvt stages
the stretch grew to 38 ps at ss, where the high phase must stay near 140 ps so
that the low phase does not become the narrow one. In the lane at ss the high
phase at ``dqs_g`` is 140.7 to 141.6 ps and the narrowest low phase 108.8 ps.

The counter, the close decision and ``pass`` still take ``strobe_b``, so the
gate counts and closes as before. ``open`` falls one latch delay after the last
falling edge of ``dqs``, which is now ahead of the last falling edge of
``dqs_g``, by 12.9 ps at tt and 20.6 ps at ss. The back end acts only on the
rising edge of ``open``, so the earlier fall changes nothing downstream.

The odd clock is timed by the falling edge of ``dqs_g``, so it carries the
stretch, and training takes it out with the odd trim. In the lane the trained
trims (even, odd) moved from 8 and 24 to 14 and 18 at tt, and from 9 and 23 to
16 and 16 at ss.

Counting
~~~~~~~~

The counter clock is taken from ``strobe_b`` and rises on every falling edge
of the gated strobe, ahead of the falling edge of ``dqs_g`` by the stretch. A
six-bit ripple counter counts these edges. Bits 0 to 2 count the cycles of a
burst and bits 3 to 5 the bursts. Each stage is a toggle flop
of two transmission-gate latches with clocked keepers, and it is clocked by the
falling edge of the stage before it, so only bit 0 runs at the full strobe
rate. The counter is static, so a gate held open through a long idle keeps its
count.

Transmission-gate XNORs compare bits 3 to 5 with the code, and they have seven
strobe cycles to settle. The signal ``last`` is high while bits 0 to 2 are all
high and bits 3 to 5 equal the code, which is the count 8(b+1)-1, the last
strobe cycle of the last burst. Bit 0 changes first on every count, and every
count that leaves bits 0 to 2 at 111 moves bit 0 alone, so ``last`` never
glitches high during a ripple.

Closing
~~~~~~~

A latch that is transparent while the gated strobe is high (``strobe_b`` low)
takes ``last`` during the high phase of the last cycle and pulls the enable low.
The enable latch is closed during that phase and serves as the second half of a
flop. On the final falling edge of ``dqs`` it opens, and ``pass`` falls one latch
delay later while ``dqs`` is low. ``strobe_b`` has risen by then, so the last
falling edge of ``dqs_g`` follows in full, one stretch later. The closed gate
stops its own counter clock, which holds the decision and keeps the gate closed
until ``gate_en`` goes low and high again. Because the decision is made half a strobe cycle ahead, the
close delay is that of the enable latch alone.

The decision latch opens through its lvt P device, whose gate is ``strobe_b``,
two stages ahead of the counter clock, because the rising decision has
to cross the latch, its output gate and the enable gate within the high phase.
The margin that is left, from ``enable`` falling to the final falling edge of
``dqs``, is printed as ``close_setup_ps``. It is 49.5 ps at ss with doubled wire
loads.

Should the decision ever arrive after the final falling edge, the gate still
closes cleanly, only later, because the enable latch is then transparent and
``dqs`` is low.

Clearing
~~~~~~~~

A low ``gate_en`` clears the counter and the decision latch asynchronously and
drops the enable. A clear holds every stage clock high, so one P device on each
master, stronger than its keeper, sets the count to zero. With ``dqs`` low the
gate closes at once. With ``dqs`` high it closes on the next falling edge, which
passes in full.

Late opening
~~~~~~~~~~~~

If ``gate_en`` rises after the first falling edge of a read, fewer than 8(b+1)
falling edges are counted and the gate stays open through the postamble and the
release until ``gate_en`` drops. A false edge from the release then reaches the
delay line. Gate training must therefore place ``gate_en`` in the preamble.

Interface timing
----------------

The figures come from the schematic (transistor-level, pre-layout) simulation of
``bench/dqs_gate.sp`` at the corner named in each column. The last column is the
slow corner with every wire load doubled (``--at wirescale=2``). Delays are taken
at half of vdd.

.. list-table::
   :header-rows: 1

   * - Quantity (ps)
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - ``dqs`` to ``dqs_g``, rising edge
     - 14.5
     - 19.4
     - 11.6
     - 22.9
   * - ``dqs`` to ``dqs_g``, falling edge
     - 36.2
     - 52.9
     - 26.6
     - 73.7
   * - stretch of a 125 ps high phase (``high_out_ps`` less ``high_in_ps``)
     - 21.7
     - 33.5
     - 15.0
     - 50.8
   * - ``dqs_g`` rise time, 10 to 90 %
     - 9.0
     - 12.7
     - 7.3
     - 13.8
   * - ``gate_en`` rising to ``open`` rising
     - 32.5
     - 48.6
     - 23.0
     - 69.1
   * - last falling edge of ``dqs_g`` to ``open`` falling (negative, ``open`` falls first)
     - -12.9
     - -20.6
     - -8.8
     - -31.7
   * - close decision ahead of the last falling edge of ``dqs`` (``close_setup_ps``)
     - 87.5
     - 71.2
     - 97.0
     - 49.5
   * - ``gate_en`` falling to ``open`` falling, ``dqs`` low
     - 47.4
     - 69.4
     - 34.5
     - 99.5

The inputs load their drivers with these gate fins, in addition to the wire:

.. list-table::
   :header-rows: 1

   * - Input
     - Gate load
   * - ``dqs``
     - 10 fins (about 0.45 fF)
   * - ``gate_en``
     - 5 fins (about 0.23 fF)
   * - each ``bursts`` bit
     - 4 fins (about 0.18 fF)

``gate_en`` must rise at least the opening delay above (69 ps at ss with doubled
wires) ahead of the first rising edge of ``dqs``. A ``gate_en`` edge that reaches
the enable latch as ``dqs`` rises can leave the latch undecided for tens of
picoseconds, and ``open`` can then show a partial pulse while ``dqs_g`` stays low.

The supply power during eight seamless bursts is 13.6 uW at tt (12.5 uW at ss,
15.4 uW at ff), a small part of the 1.8 mW shared with the strobe delay line,
``clk_buf`` and ``word_timer``.

Verification
------------

``bench/dqs_gate.sp`` drives ``dqs`` from a PWL source with 20 ps edges through an
inverter sized like the output stage of ``dqs_rx``, and ``gate_en`` from a PWL
source with 30 ps edges on a 1 ns grid through an inverter into the 10 fF of its
50 um net. ``dqs_g`` is loaded with the input inverter of ``dl_cell`` and ``open``
with 12 fins of gate. Every read has 8 UI of preamble and 1 UI of postamble. Four
cases run in one simulation:

1. A one-burst read (b=0). A false high pulse of 50 ps starts on ``dqs`` 130 ps
   after the last falling edge.
2. Two late-opened one-burst reads. ``gate_en`` rises in the low phase after the
   first falling edge in the first read, and in the high phase after it in the
   second, so the gate opens on the second falling edge. Each read is followed by
   ``gate_en`` going low.
3. A one-burst read with a false pulse, after 1 ns of ``gate_en`` low. Its
   first high pulse is cut to 76 ps (the first rise 25 ps late, the first fall
   24 ps early), the width with which the first pulse after the static preamble
   reaches the gate in the lane at ss with doubled wire loads.
4. An eight-burst seamless read (b=7) with a false pulse.

Run it at a corner with::

    python3 -m dasher.sim bench/dqs_gate.sp --corner ss --folder build/work/dqs_gate/ss

It takes 171 to 179 s of ngspice CPU at each of the four columns below.

Edges are counted at half of vdd on a 1 ps grid. A runt is a crossing of 10 %
without a crossing of 90 % (or the reverse), or a stay between 10 % and 90 % of
vdd longer than 20 ps. The bench counts runts on ``dqs_g`` (``runts``) and on
``open`` (``open_runts``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Expected
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - ``normal_edges``
     - 8
     - 8
     - 8
     - 8
     - 8
   * - ``late_low_edges``
     - 7
     - 7
     - 7
     - 7
     - 7
   * - ``late_high_edges``
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``late_then_normal_edges``
     - 8
     - 8
     - 8
     - 8
     - 8
   * - ``seamless_edges``
     - 64
     - 64
     - 64
     - 64
     - 64
   * - ``total_edges``
     - 93
     - 93
     - 93
     - 93
     - 93
   * - ``false_edges``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``open_edges``
     - 5
     - 5
     - 5
     - 5
     - 5
   * - ``runts``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``open_runts``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``late_open_level`` (share of vdd)
     - 1
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - ``first_pulse_in_ps``, the cut pulse at ``dqs``
     - 76
     - 76.5
     - 76.8
     - 76.4
     - 76.9
   * - ``first_pulse_out_ps``, the same pulse at ``dqs_g``
     - ``first_pulse_in_ps`` plus the stretch
     - 98.2
     - 110.3
     - 91.4
     - 127.7
   * - ``high_in_ps``, a high phase of the first read at ``dqs``
     - 125
     - 125.5
     - 125.8
     - 125.4
     - 125.9
   * - ``high_out_ps``, the same phase at ``dqs_g``
     - ``high_in_ps`` plus the stretch
     - 147.2
     - 159.3
     - 140.4
     - 176.7
   * - ``close_setup_ps``
     - above 0
     - 87.5
     - 71.2
     - 97.0
     - 49.5

The close delay is the same after one burst, after the late reads and after
eight seamless bursts. ``late_low_lead`` and ``late_high_lead`` give the time from
the falling and the rising ``dqs`` edge to ``gate_en`` in the late reads, and
confirm that each edge arrived in the intended phase at every corner.

The falling delay is measured on the first falling edge of ``dqs_g`` after
3.65 ns, 100 ps later than the window of the other delays. At ss with doubled
wire loads the stretched high phase before it is still high at 3.55 ns, and the
earlier window measured -176 ps.

The figures come from ``python3 -m dasher.sim bench/dqs_gate.sp --corner
CORNER``, with ``--at wirescale=2`` for the last column, on the netlist with the
stretch. The edge counts, runts and ``late_open_level`` are the same as before
the stretch at all four columns.

Operating point at 0 C
----------------------

At the fast corner (0 C) the nodes between two off devices in series leak only
picoamperes, and ngspice does not find the operating point of a deck that holds
the gate. The bench therefore ties every node to ground through 100 Gohm
(``.option rshunt=1e11``) at every corner. A shunt of 1 Tohm was not enough. A
deck that includes the gate at ff needs the same option.

Not covered
-----------

- No mismatch run was made. The gate is static CMOS with full-swing inputs and
  has no analog threshold of its own.
- The window in which a ``gate_en`` edge meets a rising ``dqs`` edge was not
  swept, so the resolution time of the enable latch is not characterised.
- The idle strobe with noise or a shorted pair is judged by the ``idle_strobe``
  bench together with the receiver, not here.
- At ss with doubled wire loads the stretch grows to 51 ps, because its minimum
  inverters see the doubled 0.15 fF of their nets. With the 94 ps high phases
  of an older lane waveform at ``dqs``, the low phase at ``dqs_g`` then narrows to
  about 102 ps, and a replay of that waveform through the strobe line and
  ``clk_buf`` gave 91 ps as the narrowest phase at ``clk_odd`` (code 127, trims 31).
  It passes, but with doubled wire the low phase is the narrow one. The lane
  at ss with doubled wire loads does not train on the model with this stretch
  (:doc:`../wire`).
- A gate held open through a long idle was not simulated here. Its counter and
  both latches are static, and the ``idle_strobe`` bench holds it open through
  60 ns of idle with ``bursts`` at 7.
