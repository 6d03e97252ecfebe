Samplers, demultiplexers and word timer
=======================================

Each DQ bit ends in two samplers and two demultiplexers. The even sampler
evaluates on the rising edge of ``clk_even`` and the odd sampler on the rising
edge of ``clk_odd``, so between them they take every bit of the 8 Gb/s stream.
Each sampler feeds a demultiplexer on the same clock, which writes the bits in
turn into four slot latches and moves all four into an output register when
``load`` rises. One word timer serves the byte lane. It counts ``clk_odd``
edges and fires ``load`` and ``word_clk`` after every fourth one, so every
nanosecond the eight bits of each DQ bit leave as one word.

In the lane, word bit 2k is ``qk`` of the even demultiplexer and word bit 2k+1
is ``qk`` of the odd one. The logic takes the word on the falling edge of
``word_clk``.

Sampler
-------

``sampler`` is a StrongARM sense amplifier with an SR latch. While ``clk`` is
low, four PMOS devices precharge both regeneration nodes and both drains of the
input pair, so no decision is carried into the next cycle. When ``clk`` rises,
the tail turns on, the pair steers its current and the cross-coupled pair
regenerates. ``sense_d`` falls when ``d`` is above ``db``, and the NAND latch
then sets ``q`` high. The latch holds ``q`` and ``qb`` while the sampler
precharges.

``d`` and ``db`` first pass an inverter each. Each inverter drives the input
device on the far side, so the polarity is kept. The delay line drives the
sampler with edges of 15 to 30 ps, and on the bare pair such an edge left the
pair partly switched near the sampling instant, which stretched the decision
time over a window of about 9 ps at tt and 14 ps at ss. The inverters turn that
into an edge of a few picoseconds and more than halve the aperture. Their delay
moves the sampling instant by a few picoseconds, which the strobe training
removes with the rest of the insertion delay.

A rising ``q`` takes one NAND stage after ``sense_d`` and a falling ``q`` takes
two, so a falling ``q`` is the slower output. The latch uses slvt devices for
that reason.

.. list-table:: sampler ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``d``, ``db``
     - input
     - complementary CMOS data, 4 fins of lvt gate each (2 N, 2 P)
   * - ``clk``
     - input
     - evaluates while high, 10 fins of gate (6 N lvt, 4 P rvt), about 0.45 fF
   * - ``q``
     - output
     - high when ``d`` was above ``db`` at the rising edge, held while ``clk`` is low
   * - ``qb``
     - output
     - complement of ``q``, unused in the lane
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Aperture
~~~~~~~~

The aperture is found by sweeping one data edge against the clock edge. Both
directions of the data edge are swept, and each from both previous states of the
latch, so that ``q`` moves for either decision. A data-edge position counts as
decided when all of the following hold:

* both previous states end on the same bit,
* the output that should hold moves by less than 10 % of vdd,
* the output that should move crosses mid-supply within 1.5 times the clock to
  q measured with data centred between the edges.

The aperture is the width of the window of data-edge positions that are not
decided, taken over both directions. Positions are measured from the crossing of
``d`` and ``db`` to the mid-supply crossing of ``clk``. The factor of 1.5
matches the back end, which gives the sampler at least half a clock to q of
slack at the output register at every corner (see the setup margin below). With
a 10 % allowance instead, as used for flip-flop setup and hold, the window is
about twice as wide, and the bench prints it as ``window_10pct_ps``.

Demultiplexer
-------------

``demux`` holds a slot pointer, four slot latches and a four-bit output
register.

The pointer is a two-bit Johnson counter made of four latches, a master and a
slave for each bit, clocked by a buffered copy of ``clk``. The slaves move on
the rising edge of ``clk``. The masters are transparent while ``clk`` is low and
hold still while it is high, one count ahead of the slaves. The slot enables
decode the masters and are gated by ``clk`` itself, so slot k is transparent
while ``clk`` is high after the k-th rising edge since reset (counting from 0),
modulo four. Because the masters change only after ``clk`` has fallen at the
enable gates, no enable glitches on either edge. Each step of a Johnson counter
moves one bit, so no slot is selected in passing.

The enable gates take ``clk`` straight from the pin. A slot therefore opens
before its sampler resolves, and the data path to the register is the sampler
and one slot latch, which is what the word timer replicates.

Each slot is a transmission-gate latch. It passes ``din`` while its slot is
selected and ``clk`` is high, and it holds the bit from the falling edge of
``clk`` until the same slot is opened four edges later. The output register is
a master-slave register on the rising edge of ``load``. It reads all four slots
at once and holds its word until the next rising edge of ``load``, which is 1 ns
later within a read and at the first word of the next read after the last word
of a read.

The pointer is reset by a pulse made from the rising edge of ``open``. A level
reset would lose the last word, because ``open`` falls when the gate closes
while the last strobe edges are still in the delay line. Every latch of the
counter is reset, so that a reset while ``clk`` is high, as ``clk_odd`` is in
idle, leaves masters and slaves in agreement. The pulse lasts about 140 ps at
tt, 190 ps at ss and 110 ps at ff. A pulse of a few gate delays did not flip the
opaque latches, so three stacked inverters stretch it.

.. list-table:: demux ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``din``
     - input
     - ``q`` of the sampler on the same clock, into four 2-fin transmission gates
   * - ``clk``
     - input
     - the sampler clock, 20 fins of gate (2 N and 2 P rvt, 8 N and 8 P lvt), about 0.9 fF
   * - ``open``
     - input
     - rising edge resets the pointer to slot 0, 2 fins of rvt gate
   * - ``load``
     - input
     - rising edge registers the four slots, 4 fins of rvt gate
   * - ``q0`` to ``q3``
     - output
     - the bits written by rising edges 0 to 3 after reset (modulo 4), from 2-fin inverters
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Word timer
----------

``word_timer`` contains a replica sampler, a counter like the pointer of the
demultiplexer, the logic that starts ``load`` once for every fourth
``clk_odd`` edge, a delay that ends the pulse, and two drivers.

The replica copies the front end of the sampler with ``d`` tied high and ``db``
tied low, so it resolves the same way on every rising edge of ``clk_odd``. It
is followed by the two NAND stages of the slower falling-q path of the SR latch
and by a copy of a slot latch with its gate held open. Its output ``resolved``
therefore rises when a bit sampled on that edge has passed its slot latch, and
its delay follows the odd sampler over corners.

The counter is reset by the same pulse as the demultiplexers and counts rising
edges of ``clk_odd``. Its masters read 00 while ``clk_odd`` is high after the
fourth edge of each word. They read 00 in idle as well, because ``clk_odd`` is
high there and the counter returns to its idle state after every fourth edge.
A flag, ``armed``, set on the first rising edge after reset, tells the two
apart.

``fire_b`` falls when ``resolved``, ``clk_odd`` and ``ready`` are all high,
where ``ready`` holds the counter state, ``armed`` and ``fresh``. ``clk_odd``
itself is an input of that gate, so the gate closes on the falling edge before
the counter moves on and no false pulse can start there. ``fire_b`` sets the
latch made of ``start`` and ``hold_b``, and ``start`` drives ``load`` and
``word_clk`` through two inverters. A read ends with ``clk_odd`` high, so
``fire_b`` would stay low after the last word. The flag ``fresh`` is cleared as
soon as the pulse latch has set and is set again while ``clk_odd`` is low, so
each fourth edge gives exactly one pulse and the last word of a read needs no
further strobe edge.

Four inverters delay ``start_b`` to ``stop_b``, which clears the pulse latch.
Each has a stack of three single-fin devices on one side and 20 fins of gate on
its output. The stacks slow only the edge that starts the count, so ``stop_b``
recovers within about 130 ps at ss, long before the next word. The heavy gate
loads keep the share of wire on each node small. With light loads the doubled
wire of the slow corner stretched the pulse into the next word. The first pulse
after an idle period is the widest, because the stacked nodes start from their
idle levels.

``load`` is driven by a 64-fin slvt inverter into the strobe distribution of
eight bits. ``word_clk`` is the same pulse from an 8-fin inverter.

``clk_even`` is only loaded. It drives the gates of devices that match what
``clk_odd`` drives in the word timer (22 fins), so that the two strobe phases
see the same load.

.. list-table:: word_timer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_even``
     - input
     - load only, 22 fins of gate matched to ``clk_odd``
   * - ``clk_odd``
     - input
     - counted, 22 fins of gate (replica tail and precharge 10, buffer 4, fire gate 8)
   * - ``open``
     - input
     - rising edge resets the counter and the pulse latch, 2 fins of rvt gate
   * - ``load``
     - output
     - pulse after every fourth ``clk_odd`` edge, to the ``load`` pins of sixteen demultiplexers
   * - ``word_clk``
     - output
     - the same pulse for the logic, which takes the word on its falling edge
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Clock pins of the other bits
----------------------------

``bench/clock_pins.sp`` holds the ``clk_even``, ``clk_odd`` and ``load`` pins of
one more bit: the tail and precharge devices of two samplers, the clock buffer
and enable gates of two demultiplexers, and the ``load`` buffers of both. Each
device is the kit device that the pin drives, with parallel devices merged and
their other terminals on ``vdd_aux`` or ``vss``. The lane instantiates it seven
times. The gate charge then comes from ``clk_buf`` and the word timer, while
the energy of the other bits stays off the lane supply. Note that the model
leaves out the Miller charge of the gates whose drains switch.

.. list-table:: clock_pins ports
   :header-rows: 1

   * - Port
     - Function
   * - ``clk_even``
     - 30 fins of gate, as one bit presents
   * - ``clk_odd``
     - 30 fins of gate, as one bit presents
   * - ``load``
     - 8 fins of gate, the ``load`` pins of two demultiplexers
   * - ``vdd_aux``
     - supply for the P devices, kept apart from the lane supply
   * - ``vss``
     - ground

Timing at the interfaces
------------------------

The table gives the figures that the neighbouring blocks need. Loads are gate
fins, at about 0.045 fF a fin. Delays are from mid-supply to mid-supply.

.. list-table:: Interface figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - load on ``d`` and on ``db`` from two samplers
     - 8 fins
     - 8 fins
     - 8 fins
   * - load on ``clk_even`` or ``clk_odd`` from one bit (sampler and demux)
     - 30 fins
     - 30 fins
     - 30 fins
   * - load on each clock from the word timer
     - 22 fins
     - 22 fins
     - 22 fins
   * - sampler clock to q, q rising and falling (ps)
     - 15.9, 21.9
     - 21.7, 29.7
     - 12.1, 17.0
   * - sampler aperture (ps)
     - 4.08
     - 5.70
     - 3.20
   * - ``load`` after the fourth ``clk_odd`` edge (ps)
     - 52.3
     - 71.6
     - 41.3
   * - word output after ``load`` (ps)
     - 58.9
     - 95.8
     - 38.5

Results
-------

Every figure below comes from schematic (transistor-level, pre-layout)
simulation in ngspice with the ASAP7 models, run with
``python3 -m dasher.sim DECK --corner CORNER``.

``bench/sampler.sp`` drives two samplers, one for each previous state, with a
clock from a PWL source behind two inverters onto 30 fF, and each sampler with
data from PWL sources behind 1-fin inverters with 1 fF. The clock load does not
scale with ``wirescale``, so the doubled-wire run moves only the wires inside
the sampler. The bench bisects each edge of the window in ten steps over 80 ps
(0.08 ps resolution).

.. list-table:: Sampler, bench/sampler.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Limit
   * - aperture (ps)
     - 4.08
     - 5.70
     - 3.20
     - 6.40
     - at most 8
   * - window opens, before the clock edge (ps)
     - 0.44
     - 1.96
     - 0.06
     - 0.74
     -
   * - window closes, after the clock edge (ps)
     - 3.64
     - 3.74
     - 3.14
     - 5.66
     -
   * - window with a 10 % allowance (ps)
     - 9.10
     - 12.82
     - 6.90
     - 15.90
     -
   * - clock to q, q rising (ps)
     - 15.9
     - 21.7
     - 12.1
     - 27.6
     -
   * - clock to q, q falling (ps)
     - 21.9
     - 29.7
     - 17.0
     - 37.8
     -
   * - clock edge, 20 to 80 % (ps)
     - 24.9
     - 44.5
     - 14.7
     - 44.5
     -
   * - data edge, 20 to 80 % (ps)
     - 23.3
     - 35.0
     - 17.0
     - 35.1
     -

``bench/backend.sp`` connects two samplers, two demultiplexers and the word
timer as in the lane. The clocks come from PWL sources behind two inverters onto
30 fF of distribution and the clock pins of seven more bits, and ``load`` drives
30 fF and the same pins. ``open`` rises at 0.4 ns, the first read sends 24 bits
of PRBS7 from 1 ns with the data centred between the clock edges, ``open``
falls about 125 ps before the last ``clk_odd`` edge, and a second read of 8 bits
follows after an idle gap of 1.6 ns. The bench reads all eight word bits at
each falling edge of ``word_clk`` and compares them with the bits sent, bit 0
of each read against bit 0 of its first word. It also checks that the last word
of the first read is still held just before the first ``load`` of the second
read, and that ``load`` stays low after reset, between words and through the
gap.

.. list-table:: Back end, bench/backend.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Limit
   * - word bits compared
     - 32
     - 32
     - 32
     - 32
     -
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - errors in the word held through the gap
     - 0
     - 0
     - 0
     - 0
     - 0
   * - stray ``load`` pulses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``load`` after the fourth ``clk_odd`` edge (ps)
     - 52.3
     - 71.6
     - 41.3
     - 104.1
     - 45 to 60 at tt
   * - ``load`` width, shortest and longest (ps)
     - 297, 324
     - 405, 449
     - 240, 256
     - 458, 541
     - at least 200, ends before the next load
   * - ``word_clk`` width, shortest (ps)
     - 297
     - 405
     - 240
     - 456
     -
   * - setup margin, odd slot 3 settled to register clocked (ps)
     - 32.6
     - 44.5
     - 26.0
     - 64.6
     - above half a clock to q
   * - hold margin, register clocked to even slot 0 reopened (ps)
     - 69.4
     - 50.0
     - 80.9
     - 21.0
     - above 0
   * - word output after ``load`` (ps)
     - 58.9
     - 95.8
     - 38.5
     - 163.6
     -
   * - samplers and demultiplexers of one bit (uW)
     - 34.7
     - 32.8
     - 38.5
     - 48.5
     - 500 at tt
   * - word timer, with the ``load`` distribution (uW)
     - 36.4
     - 35.5
     - 40.6
     - 53.7
     -
   * - clock edge at the pins, 20 to 80 % (ps)
     - 21.9
     - 35.9
     - 14.7
     - 60.2
     -
   * - data edge at the pins, 20 to 80 % (ps)
     - 14.6
     - 21.4
     - 11.2
     - 20.6
     -
   * - ``load`` edge, 20 to 80 % (ps)
     - 8.1
     - 13.3
     - 5.5
     - 24.0
     -

The setup margin is taken on a word in which the last odd bit is a falling
``q``, the slower output. With doubled wire the bench clock drivers give edges
of 60 ps at ss, about twice those of ``clk_buf``, so the ``load`` delay and the
hold margin in that column are pessimistic. Power is the average over the 3 ns of the first read.
The charge of the clock pins comes from the clock drivers and is not in the
sampler and demultiplexer figure.

Running the benches
-------------------

Run the benches from the project root, for example::

    python3 -m dasher.sim bench/sampler.sp --corner ss
    python3 -m dasher.sim bench/backend.sp --corner ss --at wirescale=2

The sampler bench takes about 2.5 minutes of CPU a corner and the back-end bench
4 to 7 minutes. Each prints its figures as ``name = value`` lines. The back-end
bench prints ``errors`` and ``bits``, and every measurement in it fails the run
if its event is missing, so a missing word fails rather than passing
unnoticed.

Start-up and special cases
--------------------------

The back-end bench skips the operating point. It ramps the supplies from zero
over 100 ps with ``uic``, and the reset on the rising edge of ``open`` sets the
counters. The operating point of this many latches did not converge on the back
end, with or without ``rshunt``. The demultiplexer and the word timer alone
converged in some input states and not in others. A lane that contains these
blocks needs the same start, or ``.ic`` values for every latch.

In idle ``clk_even`` is low and ``clk_odd`` is high. After reset the odd
demultiplexer therefore has slot 3 open and follows its sampler. That is
harmless, because slot 3 is written again on the fourth edge before the first
``load``. The reset lasts up to 190 ps at ss, so ``open`` must rise at least that
long before the first strobe edge reaches the samplers. The preamble alone is
1 ns.

``open`` falling has no effect, so the strobe edges still in the delay line are
counted and the last word of a read is loaded. If the gate opens in the middle
of a burst, as it may while gate training sweeps ``gate_en``, the counters start
at whatever edge comes first and the words are shifted. No bench here covers
that case.

What was not run
----------------

* The sampler offset is not measured here. It is part of the offset bench,
  referred to the DQ pin.
* The aperture was measured with the bench drivers above, not with the delay
  line and ``clk_buf``, whose clock edges are faster (about 10 ps at tt). The
  faster edges were not tried.
* ``word_clk`` was loaded with 5 fF, and ``open`` with 10 fF, both estimates.
* Only the PRBS stretch above was run through the back end, 32 bits at each
  corner.
