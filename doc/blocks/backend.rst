Samplers, demultiplexers and word timer
=======================================

Each DQ bit ends in two samplers and two demultiplexers. The even sampler
evaluates on the rising edge of ``clk_even`` and the odd sampler on the rising
edge of ``clk_odd``, so between them they take every bit of the 8 Gb/s stream.
Each sampler feeds a demultiplexer on the same clock, which shifts the bits
along a chain of latches and moves the last four into an output register when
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

``demux`` is a chain of seven clocked inverters and a four-bit output register.

The chain latches alternate between the two phases of ``clk``. The first,
``shift_a``, is transparent while ``clk`` is high and follows the sampler. The
second is transparent while ``clk`` is low, and so on, so each bit moves two
latches a cycle. After every fourth rising edge the four latches that are
transparent while ``clk`` is high (``shift_a``, ``shift_c``, ``shift_e`` and
``shift_g``) hold the last four bits, inverted, with the newest in ``shift_a``.
This holds while ``clk`` is high after the fourth edge, which is when ``load``
reaches the odd demultiplexer, and while ``clk`` is low after it, which is when
``load`` reaches the even one. The same cell therefore serves both phases. Each
latch holds for half a strobe cycle during a read, so the chain needs no keepers.

The output register takes the four taps on the rising edge of ``load``. Its
master is a clocked inverter, transparent while ``load`` is low, that holds its
bit on its own node for the length of the ``load`` pulse. Its slave is a
clocked inverter with a clocked keeper, so the word is static and is held until
the next ``load``, 1 ns later within a read and at the first word of the next
read after the last word of a read.

The chain needs no pointer and no reset. The word timer resets its own count on
the rising edge of ``open`` and fires ``load`` after every fourth edge from
there, so ``load`` alone sets the word boundary. The ``open`` pin is kept for
the port list and is not connected inside the cell.

The data path to the register is the sampler and ``shift_a``, built from lvt
devices, which is what the word timer replicates. The other latches take single
rvt fins, because each has half a cycle to settle.

.. list-table:: demux ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``din``
     - input
     - ``q`` of the sampler on the same clock, 4 fins of lvt gate
   * - ``clk``
     - input
     - the sampler clock, 12 fins of gate (2 N lvt, 5 N and 5 P rvt), about 0.55 fF
   * - ``open``
     - input
     - not connected inside the cell
   * - ``load``
     - input
     - rising edge registers the four taps, 4 fins of rvt gate
   * - ``q0`` to ``q3``
     - output
     - the bits of rising edges 0 to 3 of the word, from 2-fin inverters
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Word timer
----------

``word_timer`` contains a replica sampler, a two-bit counter, the logic that
starts ``load`` once for every fourth ``clk_odd`` edge, an RC delay that ends the
pulse, and two drivers.

The replica copies the front end of the sampler with ``d`` tied high and ``db``
tied low, so it resolves the same way on every rising edge of ``clk_odd``. It is
followed by the two stages of the slower falling-q path of the SR latch, the
second with the NAND's stacked N devices, and by an inverter that stands for
``shift_a`` of the demultiplexer. Its output ``resolved`` therefore rises when
a bit sampled on that edge has reached the register, and its delay follows the
odd sampler over corners.

The counter is a twisted ring of four clocked inverters and one inverter, a
two-bit Johnson counter, clocked by ``clk_odd``. While ``clk_odd`` is high after
the fourth edge and every fourth edge after it, ``count_b`` and ``count_d`` are
both high. A pulse made from the rising edge of ``open`` through an RC delay
(110 ps at tt, 163 ps at ss and 71 ps at ff) puts the ring in that state.
The ring nodes move about 10 ps after each rising edge, ahead of ``resolved``
(``count_b`` falls 10, 14 and 7.7 ps ahead of it at tt, ss and ff on the first
edge after reset, the one edge where a late fall would start a false pulse).

``fire_b`` falls when ``resolved``, ``count_b``, ``count_d`` and ``armed`` are
all high, and sets the pulse latch made of ``start`` and ``hold_b``. ``start``
drives ``load`` and ``word_clk`` through two inverters. The state after reset
and the state after every fourth edge are the same, and a read ends with
``clk_odd`` high, so ``resolved`` stays high in idle. The flag ``armed`` tells
these apart. It is cleared by reset and by ``start``, and set again in the
first low phase of ``clk_odd`` after the pulse has ended. Each fourth edge
therefore gives exactly one pulse, the last word of a read needs no further
strobe edge, and no pulse starts in idle.

``armed`` can still be set when the gate opens. Its latch may come up set at
power-up, and a read that has a low phase of ``clk_odd`` after its last load
pulse leaves it set, as every read of one to three edges does, and a read of
4k+2 or 4k+3 edges does at some corners. The reset sets ``count_b`` and
``count_d`` through one device each but clears ``armed`` only through
``armed_b``, so ``reset_b`` also cuts the stack of the fire gate and holds
``fire_b`` high for as long as the reset lasts. The 16-fin device that cuts the
stack is on between resets and adds about 1 ps to ``load``.

The pulse ends when ``stop_b`` falls. ``stop_b`` is discharged through a
resistor into a capacitor when ``start`` rises and is recharged through a P
device when ``start`` falls, so it is back within a few tens of picoseconds.
The RC carries the passive spread, which moves the width with the device
corners: about 260 ps at ff and 560 ps at ss. Any width from 200 ps to about
900 ps works, because ``armed`` needs one low phase of ``clk_odd`` after the
pulse and before the eighth edge.

``load`` is driven by a 64-fin slvt inverter into the strobe distribution of
eight bits. ``word_clk`` is the same pulse from an 8-fin inverter. ``clk_even``
is only loaded, with 12 N and 8 P fins, as ``clk_odd`` is, so that the two
strobe phases see the same load.

.. list-table:: word_timer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_even``
     - input
     - load only, 20 fins of gate matched to ``clk_odd``
   * - ``clk_odd``
     - input
     - counted, 20 fins of gate (replica tail and precharge 10, clock inverter 4, ring 6)
   * - ``open``
     - input
     - rising edge resets the counter and ``armed``, 3 fins of rvt gate behind 20 kohm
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
one more bit: the tail and precharge devices of two samplers, the clock
inverters and shift-latch clock devices of two demultiplexers, and the ``load``
buffers of both. Each device is the kit device that the pin drives, with
parallel devices merged and their other terminals on ``vdd_aux`` or ``vss``.
The lane instantiates it once with ``bits`` set to 7, which scales every fin
count. The gate charge then comes from ``clk_buf`` and the word timer, while
the energy of the other bits stays off the lane supply. Note that the model
leaves out the Miller charge of the gates whose drains switch.

.. list-table:: clock_pins ports
   :header-rows: 1

   * - Port
     - Function
   * - ``clk_even``
     - 22 fins of gate, as one bit presents
   * - ``clk_odd``
     - 22 fins of gate, as one bit presents
   * - ``load``
     - 8 fins of gate, the ``load`` pins of two demultiplexers
   * - ``open``
     - no load, kept for the port list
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
     - 22 fins
     - 22 fins
     - 22 fins
   * - load on each clock from the word timer
     - 20 fins
     - 20 fins
     - 20 fins
   * - sampler clock to q, q rising and falling (ps)
     - 15.9, 21.9
     - 21.7, 29.7
     - 12.1, 17.0
   * - sampler aperture (ps)
     - 4.08
     - 5.70
     - 3.20
   * - ``load`` after the fourth ``clk_odd`` edge (ps)
     - 52.5
     - 73.6
     - 40.8
   * - word output after ``load`` (ps)
     - 61.5
     - 99.2
     - 40.6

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
     - 52.5
     - 73.6
     - 40.8
     - 100.1
     - 45 to 60 at tt
   * - ``load`` width, shortest and longest (ps)
     - 402, 402
     - 555, 574
     - 258, 258
     - 560, 582
     - at least 200, ends before the next load
   * - ``word_clk`` width, shortest (ps)
     - 402
     - 555
     - 258
     - 559
     -
   * - setup margin, odd bit 3 settled at its tap to register clocked (ps)
     - 38.1
     - 54.5
     - 29.2
     - 75.3
     - above half a clock to q
   * - hold margin, register clocked to the next ``clk_even`` edge at the pins (ps)
     - 56.7
     - 28.5
     - 72.7
     - -8.0
     - see below
   * - word output after ``load`` (ps)
     - 61.5
     - 99.2
     - 40.6
     - 167.9
     -
   * - samplers and demultiplexers of one bit (uW)
     - 22.6
     - 21.6
     - 24.7
     - 33.9
     - 500 at tt
   * - word timer, with the ``load`` distribution (uW)
     - 33.7
     - 33.5
     - 36.7
     - 50.0
     -
   * - clock edge at the pins, 20 to 80 % (ps)
     - 20.5
     - 33.9
     - 13.5
     - 58.1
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
     - 23.9
     -

The setup margin is taken on a word in which the last odd bit is a falling
``q``, the slower output. The hold margin runs to the mid-supply crossing of
``clk_even`` at the pins, which is when the even taps start to move, one clocked
inverter later. With doubled wire the bench clock drivers give edges of 58 ps
at ss, about twice those of ``clk_buf``, so the register is clocked 8.0 ps after
that crossing, and the run still reads every bit right. The old slot-latch
demultiplexer measured 21 ps to its slot enable, which lies two gate delays
after the same crossing, so the two designs have the same margin there. Power
is the average over the 3 ns of the first read. The charge of the clock pins
comes from the clock drivers and is not in the sampler and demultiplexer
figure. The table comes from ``python3 -m dasher.sim bench/backend.sp`` at each
corner, with ``--at wirescale=2`` for the last column, on the word timer whose
reset cuts its fire gate (run folders ``build/sim/backend-tt``, ``-ss``, ``-ff``
and ``-ss-wire``).

Reset with ``armed`` set
~~~~~~~~~~~~~~~~~~~~~~~~

``bench/word_timer.sp`` opens the gate on a word timer that is already armed.
Both samplers, both demultiplexers and the word timer sit behind ``clk_buf``
with both trims at code 16, and a ``dl_cell`` drives ``clk_buf`` from the strobe
as the strobe line's last cell does. ``open`` is driven by copies of the gate's
``hold_b`` and ``open`` inverters into 30 fF of wire, and ``load``, the clocks
and the word outputs carry the lane's wire loads and the pins of seven more
bits. The run starts with ``armed`` set and the ring one edge past a word, a
state that the latches can take at power-up. It then opens the gate for a read
of four ``clk_odd`` edges, and after reads of one, two and three edges, each of
which leaves ``armed`` set with the ring that many edges past a word, for a read
of four edges again. Each opening comes 500 ps ahead of the first strobe edge.
The short reads send zeros and the others ones, so a stale load also shows in
the first word, which the bench reads at the first falling edge of
``word_clk`` after the opening, as the logic takes it.

The rows ``word_timer_stale_loads``, ``word_timer_errors``, ``word_timer_bits``
and ``word_timer_armed`` hold the bench at tt, ss and ff, and the first three
again at ss with doubled wire. A stale load is a load that rises before the
fourth edge of a read of four edges, or any load in a short read.

.. list-table:: Word timer reset, bench/word_timer.sp (schematic, ``signoff sim signoff/dasher.toml word_timer``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Limit
   * - stale loads
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bit errors in the first words
     - 0
     - 0
     - 0
     - 0
     - 0
   * - word bits compared
     - 32
     - 32
     - 32
     - 32
     - at least 32
   * - openings with ``armed`` set
     - 4
     - 4
     - 4
     - 4
     - 4
   * - lowest ``fire_b`` at an opening (% of vdd)
     - 87.7
     - 82.2
     - 88.6
     - 80.3
     -
   * - highest ``start`` at an opening (% of vdd)
     - 0.5
     - 1.1
     - 0.4
     - 1.2
     -
   * - ``load`` after the fourth ``clk_odd`` edge (ps)
     - 50.4
     - 69.8
     - 40.0
     - 93.7
     -

The bench takes about 50 s of ngspice CPU a corner. Its ``load`` delay is a
little shorter than the back-end bench's, because ``clk_buf`` gives sharper
clock edges than the bench drivers there.

Idle current of the demultiplexers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Between reads the gate stops the strobe with ``clk_even`` low and ``clk_odd``
high, so the even chain holds ``shift_a``, ``shift_c``, ``shift_e`` and
``shift_g`` on their own nodes and the odd chain holds ``shift_b``, ``shift_d``
and ``shift_f``. ``python3 -m dasher.demux_idle`` measures what the chain does
then. Its deck holds both samplers, the word timer and both demultiplexers as
in the lane, with the same wire loads, the clock pins of seven more bits and
clocks from PWL sources behind two inverters onto 30 fF. ``open`` rises at
0.4 ns, one burst of 16 bits runs at 4 GHz, ``open`` falls 125 ps before the
last ``clk_odd`` edge, and the clocks stop in the idle state. DQ holds its last
bit. The demultiplexers have a supply of their own (``vdemux``), and the bench
reads its current and every chain node 1 ns and 1 us after the last clock edge.
It fails the run if a chain node is not at the level the burst left it at 1 ns.
The step is held near 2 ps until 2.5 ns after the last edge and may grow to
200 ps after that. Four bursts are run: all ones and all zeros, which leave
each opaque latch with an input that drives it the way it already is, and
``1100`` and ``0011`` repeated, which leave every opaque latch facing an input
that would drive it the other way.

The chain has no keepers, so the opaque nodes drift and the chain draws a
crowbar current. At ss with all ones, ``shift_a`` of the even chain rose from
ground at about 1.7 mV/ns at first. After about 400 ns, at 0.34 V, it had
taken ``shift_b`` to mid-rail, and from there each latch in turn pushed the
next opaque one off its rail. The current was 4.0 uA at 700 ns. Keepers were
tried and removed again (below). The table gives the current of each burst at 1 us, the highest
current 1 ns after the last edge, the node farthest from either rail over the
four bursts, and the nodes that ended nearer the other rail than the one the
burst left them at.

.. list-table:: Demultiplexer supply and chain nodes 1 us after the last clock edge (schematic)
   :header-rows: 1

   * - Figure
     - ss, no keepers
     - ss, keepers (tried)
     - ff, 0.665 V, 105 C, no keepers
     - ff, 0.665 V, 105 C, keepers (tried)
     - Limit
   * - current, all ones (nA)
     - 2844
     - 34
     - 334
     - 65
     - at most 10000
   * - current, all zeros (nA)
     - 408
     - 34
     - 332
     - 66
     - at most 10000
   * - current, ``1100`` repeated (nA)
     - 34
     - 33
     - 2821
     - 65
     - at most 10000
   * - current, ``0011`` repeated (nA)
     - 1509
     - 38
     - 3657
     - 71
     - at most 10000
   * - current 1 ns after the last edge, highest (nA)
     - 146
     - 180
     - 105
     - 139
     -
   * - node farthest from a rail (% of vdd)
     - 43.0 (even ``shift_g``)
     - 0.008 (even ``shift_a``)
     - 49.1 (odd ``shift_b``)
     - 0.009 (odd ``shift_a``)
     - at most 10
   * - nodes that ended on the other rail, of 56
     - 20
     - 0
     - 13
     - 0
     -

The no-keeper columns are the cell as it is (folders
``build/demux_idle/before/ss`` and
``build/demux_idle/before/fast_hot_low_supply``, the two commands of ``make
demux-idle``). The ff columns are the crossed corner ``fast_hot_low_supply``.
The current stays below 10 uA at both corners, but chain nodes sit near
mid-rail, 43 and 49 % of vdd, and the bench prints ``keepers_needed = 1``
because a node lies more than 10 % of vdd from either rail. A flipped node
costs nothing in the next read, because its first four edges rewrite the
chain, so what the drift costs is idle current, about 3.7 uA a bit and
30 uA a byte at the crossed corner.

The keeper columns come from a trial cell in which every chain latch had its
own inverter and a clocked feedback inverter, on only while the latch is
opaque, one rvt fin a device (runs ``build/demux_idle/after/ss`` and
``build/demux_idle/after/fast_hot_low_supply``). They held every node within
0.01 % of its rail at 34 to 71 nA, and ``bench/backend.sp`` read all 32 bits
right at tt, ss and ff (setup margin 36.1, 51.8 and 27.6 ps against 37.4,
53.7 and 28.6 ps, and 27.8, 26.6 and 30.4 uW a bit against 22.6, 21.6 and
24.7 uW). At ss with doubled wire, though, the back end ended with a wrong
held word (the model's block measurement stopped on ``q2`` at 0.664 V for a
sent 0, CI run of commit ``175539c``, and ``python3 -m dasher.sim
bench/backend.sp --corner ss --at wirescale=2`` gave one held error). That
bench gives a hold margin of -6.7 ps there with the keepers and -6.4 ps
without them, so the output register already closes after the slot reopens,
and the cell without keepers holds its word only because the slot node
changes slowly. The keepers were removed, and the idle drift is listed as
``demux.idle_nodes`` in ``signoff/pending``. A keeper needs that hold margin
made positive first.

With DQ released to the ODT level after a burst whose last odd bit is a one,
the odd sampler, whose clock stops high, loses its decision. At ss the low
sense node rose from 0.07 to 0.32 V over the first 60 ns and the latch then
began to regenerate the other way, where ngspice stopped with a time step too
small at every largest step tried from 20 ps to 2 ns. The bench holds DQ at its last bit to avoid that, so the
sampler's own idle behaviour is not covered here.

Running the benches
-------------------

Run the benches from the project root, for example::

    python3 -m dasher.sim bench/sampler.sp --corner ss
    python3 -m dasher.sim bench/backend.sp --corner ss --at wirescale=2
    signoff sim signoff/dasher.toml word_timer --corner ss
    make demux-idle

The sampler bench takes about 2.5 minutes of CPU a corner and the back-end bench
about one minute. Each prints its figures as ``name = value`` lines. The back-end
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
The word timer bench and the lane start instead from ``.ic`` levels with the
supplies up, and both start the word timer armed with its ring one edge past a
word, so that the first opening of the gate tests its reset.

In idle ``clk_even`` is low and ``clk_odd`` is high, and the chain latches hold
whatever they last took. Their nodes may leak to any level in a long idle,
which costs only leakage current, because the first four edges of the next read
write every tap before the first ``load``. The reset of the word timer lasts
163 ps at ss, so ``open`` must rise at least that long before the first strobe
edge reaches the samplers. The preamble alone is 1 ns.

``open`` falling has no effect, so the strobe edges still in the delay line are
counted and the last word of a read is loaded. If the gate opens in the middle
of a burst, as it may while gate training sweeps ``gate_en``, the word counter
starts at whatever edge comes first and the words are shifted. No bench here
covers that case.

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
* The word timer bench opens the gate 500 ps before the first strobe edge
  reaches ``clk_buf``. Openings closer to the strobe were not run.
