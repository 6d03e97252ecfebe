dqs_gate
========

The strobe gate passes the received strobe ``dqs`` to the DQS delay line as
``dqs_g`` during a read and blocks it at all other times. It opens on the rising
edge of ``gate_en``, counts the falling edges of its own output, and closes itself
on the last falling edge of the programmed bursts. The release of the strobe after
the postamble therefore never reaches the samplers, even though ``gate_en`` stays
high until the end of its 1 ns step. The gate is built from 220 rvt FinFETs and
the wire capacitors of its nets, and it needs no bias.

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
latch output ``pass`` and ``dqs`` meet in a NAND, and an inverter drives
``dqs_g``. This is the usual clock-gating structure, so a ``gate_en`` edge that
arrives while ``dqs`` is high waits for the next low level and never shortens a
high pulse. ``open`` is a buffered copy of the latch and rises with ``pass``. The
logic raises ``gate_en`` in idle or in the preamble, where the fail-safe receiver
holds ``dqs`` low, so the gate is open well before the first rising edge.

No flop is clocked by ``gate_en``. The counters are held clear while ``gate_en``
is low and are released as it rises, so the opening cannot race the clearing.
The request reaches the enable latch through its own small inverter, whose low
threshold opens the gate early on the slow edge of the 50 um net, while a
separate inverter drives the reset inputs.

Counting
~~~~~~~~

The counter clock is taken from the NAND output and rises on every falling edge
of ``dqs_g``. A four-stage ring counter (eight states) counts the falling edges
within a burst, and a three-bit ripple counter, clocked when the ring wraps,
counts bursts. Transmission-gate XNORs compare the burst count with the code.
The comparison has seven strobe cycles to settle, so only the ring counter runs
at the full strobe rate. The signal ``last`` is high while the count stands at
8(b+1)-1, which is the last strobe cycle of the last burst.

Closing
~~~~~~~

A latch that is transparent while ``dqs_g`` is high takes ``last`` during the
high phase of the last cycle and pulls the enable low. The enable latch is closed
during that phase and serves as the second half of a flop. On the final falling
edge it opens, so ``dqs_g`` falls in full through the NAND and ``pass`` falls one
latch delay later while ``dqs`` is low. The closed gate stops its own counter
clock, which holds the decision and keeps the gate closed until ``gate_en`` goes
low and high again. Because the decision is made half a strobe cycle ahead, the
close delay is that of the enable latch alone.

Should the decision ever arrive after the final falling edge, the gate still
closes cleanly, only later, because the enable latch is then transparent and
``dqs`` is low.

Clearing
~~~~~~~~

A low ``gate_en`` clears both counters and the decision latch asynchronously and
drops the enable. With ``dqs`` low the gate closes at once. With ``dqs`` high it
closes on the next falling edge, which passes in full.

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
     - 11.8
     - 16.1
     - 9.3
     - 20.1
   * - ``dqs`` to ``dqs_g``, falling edge
     - 11.6
     - 16.2
     - 8.9
     - 20.3
   * - ``dqs_g`` rise time, 10 to 90 %
     - 7.5
     - 10.9
     - 5.8
     - 13.4
   * - ``gate_en`` rising to ``open`` rising
     - 33.4
     - 50.2
     - 23.5
     - 72.0
   * - last falling edge of ``dqs_g`` to ``open`` falling
     - 13.0
     - 18.2
     - 9.8
     - 25.3
   * - close decision ahead of the last falling edge of ``dqs``
     - 66.6
     - 40.1
     - 82.2
     - 10.6
   * - ``gate_en`` falling to ``open`` falling, ``dqs`` low
     - 48.3
     - 70.9
     - 35.0
     - 102.4

The inputs load their drivers with these gate fins, in addition to the wire:

.. list-table::
   :header-rows: 1

   * - Input
     - Gate load
   * - ``dqs``
     - 10 fins (about 0.45 fF)
   * - ``gate_en``
     - 11 fins (about 0.50 fF)
   * - each ``bursts`` bit
     - 4 fins (about 0.18 fF)

``gate_en`` must rise at least the opening delay above (72 ps at ss with doubled
wires) ahead of the first rising edge of ``dqs``. A ``gate_en`` edge that reaches
the enable latch as ``dqs`` rises can leave the latch undecided for tens of
picoseconds, and ``open`` can then show a partial pulse while ``dqs_g`` stays low.

The supply power during eight seamless bursts is 9.9 uW at tt (8.8 uW at ss,
11.5 uW at ff), a small part of the 1.8 mW shared with the strobe delay line,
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
3. A one-burst read with a false pulse, after 1 ns of ``gate_en`` low.
4. An eight-burst seamless read (b=7) with a false pulse.

Run it at a corner with::

    python3 -m dasher.sim bench/dqs_gate.sp --corner ss --folder build/work/dqs_gate/ss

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

The close delay is the same after one burst, after the late reads and after
eight seamless bursts. ``late_low_lead`` and ``late_high_lead`` give the time from
the falling and the rising ``dqs`` edge to ``gate_en`` in the late reads, and
confirm that each edge arrived in the intended phase at every corner.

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
