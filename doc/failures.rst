Design failures
===============

Each entry is a failure met while the lane was built, with its cause and the fix
that is now in the sources. Entries are grouped by block and appear in the order
they were met.
Every figure in these notes comes from a schematic (transistor) run of the lane
bench, or of the block bench that the note cites, at the corner that the note
names or at tt where it names none. Entries
marked stand-in were met on the lane with behavioural stand-ins.

Lane and bench
--------------

Supply node lost on long instance lines
   The first lane deck failed its operating point with a singular matrix at a
   node named ``{vdd}``. On an ``X`` line of more than about 100 nodes ngspice
   rewrites a node that shares its name with a parameter into that parameter,
   and every corner header defines ``vdd``. The supply ports of ``lane`` and
   ``delay_line`` now come ahead of the code buses, and the bench drives high
   code bits from a net named ``vdd_logic``.

Gate request raced its own reset (stand-in)
   The behavioural gate never opened, because gate_en clocked the request
   flop in the same instant as it released the flop's reset. The stand-in
   clocks the request from a delayed copy of gate_en. The transistor gate
   clears its counter on the low level of gate_en and opens on the rising
   edge, so the same race had to be ruled out there (see dqs_gate).

Odd demultiplexer one slot ahead (stand-in)
   The first stand-in demultiplexer stepped its slot pointer on the falling
   clock edge. clk_odd is high through the preamble, so the first strobe
   rising edge stepped the odd pointer before any odd bit was sampled, and
   every odd bit landed one slot late. The pointer now steps on the rising
   edge that samples the bit, and slot k is written while the pointer reads
   k+1.

Slot written in passing (stand-in)
   A ripple pointer passed through a third state for a few picoseconds on
   its 3-to-0 step, and the slot selected in passing took the previous bit.
   The pointer is a two-bit Johnson counter, which moves one bit a step.

Lane stalled where the clocks first switched
   A lane started from 0 V on every node stopped with a time step too small
   where the strobe first reached ``clk_buf``, and its operating point did not
   converge at all, because every latch of the back end starts balanced. The
   lane now starts with ``uic`` from ``.ic`` levels of the two delay lines and
   ``clk_buf`` with the strobe and DQ low (``initial_levels`` in
   ``dasher/lane.py``), with the supplies up at time zero.

Stimulus ran away after its last point
   In the second read of every lane run the supply current climbed by about
   70 mA a nanosecond and ``gate_en`` sagged by 0.2 V behind its 500 ohm
   source, and the ff lane stopped with a time step too small at 27.1 ns. A
   ``pwl(time, ...)`` of a B source carries the slope of its last segment on
   past its last point, and every stimulus ended on an edge. The burst-count
   inputs of the gate, whose last change came before the second read, were
   driven towards -100 V through 1 kohm. Every stimulus now ends with its last
   level held to 1 us, and a unit test checks the final segment of each.

Lane stalled at the first sampler evaluations
   The full transistor lane stopped with a time step too small at 3.7 to
   4.3 ns, where ``clk_even`` first rose and the samplers and the word timer's
   replica first evaluated. The node that ngspice named moved between runs
   (``clk_buf``, the receivers, the pads), and neither gmin, the shunt, the
   iteration limit, KLU, the thermal node nor capacitors in place of MOS loads
   moved the stop by more than a few hundred picoseconds. The step was cut by
   eight more than ten times in a row, so Newton failed at every step size,
   which points at a glitch in a device equation rather than at the circuit.
   Runs with a tight truncation tolerance and a short maximum step got
   further (trapezoidal with ``trtol=1`` and a 2 ps maximum step ran the whole
   28 ns). The lane deck uses these settings, at about twice the CPU time of
   the default.

Second read lost at the documented read spacing
   At the first spacing rule of 2(b+1) + 4 controller cycles and a gate lead
   of two cycles, ``gate_en`` of the second read rose exactly as that of the
   first fell, so the gate never saw a low level and would not reopen. The
   lane's stimulus generator also merged the two edges into none, which hid
   the cause. The rule is now 2(b+1) + 5 cycles, and a unit test checks one
   cycle of low ``gate_en`` at the largest lead.

First lane codes put bit 0 outside the first edge
   The first codes file held a deskew code only ten codes above the strobe
   code and equal trims. The first rising edge of ``clk_even`` landed past the
   end of bit 0 at tt, and 41 of 144 bits compared wrong. The codes now come
   from the sweep recorded in ``doc/lane_codes.rst``, which also sets the odd
   trim above the even trim by the strobe's duty loss.

MOS multiplier ignored
   The OSDI BSIM-CMG instances ignore the multiplier ``m``, so a load written
   as one instance with ``m=7`` is a single copy. The clock pins of the seven
   other bits are one ``clock_pins`` instance whose ``bits`` parameter scales
   the fin counts.

Breakpoints of the stimulus
   Piecewise-linear voltage sources for the PRBS streams put a breakpoint at
   every corner of five waveforms, which forced short steps through the whole
   read. The stimulus is now written as behavioural sources of ``pwl(time,
   ...)``, which set no breakpoints, and the edges are 25 ps long so that the
   truncation control finds them.

Blocks
------

These failures were met on the block benches. The block documents give the
runs in full.

Receiver decks stopped on a singular-matrix warning
   ngspice's gmin stepping printed a recoverable singular-matrix warning for
   the thermal node of an OSDI device, which the deck runner treats as a
   failure. The receiver decks set ``.option rshunt=1e12``
   (:doc:`blocks/receivers`).

Gate operating point at 0 C
   At ff the nodes between two off devices leak only picoamperes, and ngspice
   found no operating point for a deck that holds the gate. A shunt of
   1 Tohm was not enough, so every deck with the gate, the lane included, sets
   ``.option rshunt=1e11`` (:doc:`blocks/dqs_gate`).

Unloaded node stalled the strobe line at ff
   An inverter that switched into nothing but its own drains, placed after the
   ``clk_buf`` input stage as a load, stopped some fast-corner runs of the
   strobe line with a time step too small. The same deck with that node loaded
   ran every code at every corner (:doc:`blocks/delay`).

Sampler decision stretched by slow data edges
   On the bare input pair the 15 to 30 ps edges of the delay line left the
   pair partly switched near the sampling instant, which stretched the
   decision over about 9 ps at tt and 14 ps at ss. An inverter in front of
   each input device sharpens the edge (:doc:`blocks/backend`).

Reset pulse too short for the opaque latches
   A reset pulse of a few gate delays from the rising edge of ``open`` did not
   flip the opaque latches of the demultiplexer counters. Three stacked
   inverters stretch it to about 140 ps at tt (:doc:`blocks/backend`).

Load pulse stretched into the next word at ss
   With light loads on the word timer's delay stages, the doubled wire of the
   slow corner stretched the ``load`` pulse into the next word. Each stage now
   carries 20 fins of gate, which keeps the wire share of the node small
   (:doc:`blocks/backend`).

Back-end operating point
   The operating point of the back end's latches did not converge, with or
   without ``rshunt``. The back-end bench ramps the supplies from zero with
   ``uic`` and lets the reset on ``open`` set the counters
   (:doc:`blocks/backend`).

Channel bench declared a cell it does not simulate
   The channel bench first named ``term`` as its cell, and ``signoff run``
   refused its figures because the command never read the netlist. The
   channel rows measure the bench model alone with ideal 40 ohm ports, so the
   bench now names no cell.

Data path
---------

These failures were met while ``dq_split`` and the Vref load were added. The
figures come from ``bench/dq_split.sp`` and from lane runs at the
development codes of ``bench/lane_codes.toml`` (schematic).

First dq_split too fast
   The first ``dq_split`` ran 16 to 26 ps ahead of the strobe path's insertion,
   because its copies of the clock buffers ran at a fanout of one, where the
   real buffers run near three and the last drives 30 fF of wire and the pins
   of eight bits. A small replica wire instead tracked badly over the passive
   spread. The split now holds a copy of the buffers scaled to an eighth of
   their load, with an eighth of the clock load (:doc:`blocks/split`).

d and db apart
   With the head of ``clk_buf`` copied as it is, ``db`` (through the
   transmission gate) crossed 4 to 7 ps ahead of ``d``. A gate of 1 N and 2 P
   fins brings them within 1.1 ps at every corner.

Split stage unequal on its two edges
   A 3/3 split stage made the rising edge 1.4 to 1.6 ps later than the falling
   edge. A 5N/4P stage leaves 0.4 to 0.7 ps.

Strobe code at the bottom of its range
   With the trim copy at code 16, the strobe code that centres bit 0 at
   deskew 0 came out at 30 at ss, the bottom of the range training must hit.
   Four more unit loads in the trim copy raise it by four codes at every
   corner (45, 34 and 56 at tt, ss and ff).

Receivers kicked Vref at start-up
   Eight receivers starting from 0 V with ``uic`` moved Vref by 2.5 mV at the
   first strobe edge, because 2 kohm and 1 pF settle in 2 ns. The lane now
   starts from an operating point of the receivers, Vref and the Vref load.

Block bench timed the previous cycle at ss
   The insertion of ``dq_split`` at ss is about one strobe period, so the
   first crossing after an input edge belonged to the cycle before. The bench
   times the last cycle, which no later edge follows.

Lane evaluation stopped on a lost strobe edge
   A lane at ss with doubled wire lost the first strobe pulse, and the margin
   measurement raised an error before the errors were printed. The margins are
   now left out with a log line, and the errors and eyes are still reported.

Logic
-----

These failures were met on the logic bench (``python3 -m dasher.logic_bench``,
model, ``tests/cases/typical.params``) and the lint (``make lint``).

Vref trained 15 to 20 mV low
   Read centring first swept with every deskew code at 0 on reads of two
   bursts and scored a Vref by its narrowest window. It trained Vref 40 at tt,
   where the model's and the transistors' best threshold is near 48. Three
   causes were found in turn on the training trace. The windows of the
   earliest bits, 60 ps ahead of the latest, ran below DQS code 0 and were
   cut off there, so the sweep now runs with every deskew code at 24. Reads of
   two bursts carry only the first 32 bits of each phase, so the windows
   hardly moved with Vref, and the sweep now reads eight bursts. Bit 0 is a one
   after the low preamble and the first strobe rise arrives late, so windows
   that count bit 0 widen as Vref falls, and the Vref scan now leaves bits 0
   and 1 out and scores the sum of the sixteen windows. Training then picks
   46 at tt and 49 to 50 at ss.

First-word mark lost after a read without words
   The first-word mark was a toggle clocked by ``open``. A read whose gate
   opened two steps late delivered no word, so the toggle flipped with no
   write, and the next read flipped it back and carried no mark. That read was
   lost (128 errors in the extended late_gate case). Each opening now sets the
   mark against the last word's copy.

No window with a large duty error
   With the odd clock 45 ps late (``clk_odd_ps`` moved in a copy of
   ``tests/cases/typical.params``), centring at trims 16 ended with a code out
   of range, because the odd windows of bits 0, 2 and 7 ran into DQS code 0 and
   had no centre, and with it 80 ps late it found no window. Only a late odd
   clock of up to about 30 ps trained. Centring now measures the duty error
   from the bits whose windows are whole and sweeps again with the trims set.

Trimmed sweep cut by the moved clock mean
   The first trimmed sweep still ended with a code out of range for an odd
   clock 65 ps late, a trim step of 14 codes. The trims keep the mean of the
   two clocks where the duty error put it, half the error late, so the windows
   of the earliest bits ran into DQS code 0 in the trimmed sweep. That sweep
   now runs every deskew code lower by the trim step (higher for a late odd
   clock), and the 65 ps case trains with trims 30 and 2 and no PRBS error.
   A late odd clock of 75 ps or more cannot be trained or flagged as a trim
   out of range on the model, because the word timer then loads the even bits
   after the next even edge, and every even window vanishes (no window). The
   case beyond the trims' reach is therefore an odd clock 70 ps early.

Lint and synthesis
   Verilator found a latch on a compare variable of ``prbs_check`` that was not
   assigned on every path, Yosys warned of a missing asynchronous load value
   for variables declared in a reset loop of ``read_centre``, and Icarus
   rejected an enumeration set from a conditional and an unpacked array
   assignment. Each was rewritten. The logic bench caught the Icarus failure
   as a missing reset count while every Verilator case passed.

Model
-----

These failures were met while the real-number model was built and checked
against a direct convolution and the transistor lane.

Verilator build of the parameter reader
   The first build took more than five minutes and 217 MB of C++, because
   Verilator copied the package's reader functions into every call. The reader
   is a class with static members, and the build takes about 40 s.

Waits rounded to zero
   Waits shorter than half a femtosecond rounded to ``#0`` at the 1 fs
   precision, and the closed loop stopped at start-up. Every wait below that is
   now skipped and its edge delivered at once.

Static locals in processes
   Variables with initialisers inside ``always`` blocks were static, set once
   at time zero, so a captured time stayed 0. They are automatic.

Channel tail too coarse
   The first channel model wrote its response tails every 16 ps from 1 ns on,
   and missed the reflections at 1.28 and 2.1 ns by up to 150 uV. Each
   response now keeps 1 ps samples up to the age past which the coarse tail
   stays within 20 uV per volt.

Model too slow for training
   Ticking the channel and nine receivers every picosecond cost 27 ms a read,
   about 74 s for a training. The pads are now published in blocks of 64 ps,
   which the channel's 425 ps of delay allows, and a read costs under 10 ms.

Block measurement
-----------------

These failures were met in ``python3 -m dasher.blocks`` (schematic).

Offset sweep slowed by its neighbours
   Sweeping 31 mismatch copies side by side cost 15 s, because every flip of
   one copy made ngspice step gmin for the whole matrix. One receiver is swept
   once a seed, in 5 s.

One driver for two chains
   The delay-line head deck drove two chains from one driver copy, which made
   the first cell 0.3 to 0.4 ps slow against the whole line. Each chain has its
   own driver.

dqs_rx deck stopped at ff
   The copy at 0 V of common mode stopped with a time step too small at ff. Its
   output drove a single inverter. The receiver load has a second stage now, and
   the 0 V copy is gone, because the strobe never crosses there.

dqs_rx fitted on isolated edges alone
   Fitted on the deck's isolated edges alone, the receiver filter put the
   channel's strobe 4 to 5 ps late. The channel read's edges now enter the fit
   with the deck's total weight, and the strobe is within 1.3 ps.

Sampler window at the full bracket
   A bisection fault in the sampler search left the undecided window at the
   whole search bracket. It is bisected from both sides now.

Margin benches and back end
---------------------------

These failures were met while the offset, deskew and idle strobe benches, the
doubled-wire runs and the leaner back end were built. The figures come from the
benches named (schematic), run by hand or with ``signoff sim``.

Offset search over the whole path
   A DC sweep from the pin to the sampler did not converge. ``dq_rx`` has a
   gain of about 5000 at its threshold and the stages behind it add more, so
   Newton failed at each flip and gmin stepping ran for minutes. The sweep now
   covers ``dq_rx`` alone, whose load draws no DC current, and the path is
   solved only in short transients that start from nodesets.

Offset search with wrong start states
   At ss with resistors and capacitors at 0.8, 17 of 30 seeds failed at the
   first bisection point, because the path behind ``dq_rx`` was started in the
   state that ``dq_rx``'s output suggested, and the first ``dl_cell`` switches
   above half the supply. Each point now tries the guessed state without gmin
   stepping, then the other state, then the guess with stepping. A point that
   none solves ends the halving, and the worst figure adds half the bracket
   left.

Offset iteration limits
   ``itl1=500`` made each operating point spin before gmin stepping (3 to
   100 s a seed). The offset decks keep the default limits and a 1 Gohm shunt.

Deskew eye decks with the channel
   The channel in every eye deck cost 139 s of CPU a code at ss. One channel
   run is made and its pad waveform is played into each code, within 0.3 ps
   of the deck with the channel at code 60.

Deskew eyes at a fixed Vref
   The eye decks first used Vref at 0.235 of vddq. At ss with 0.8 passives the
   pad's middle fell to 97 mV against 112.5 mV of Vref, the receiver's duty
   flipped and the bench read a closed eye with every crossing present. The
   eye decks now take Vref at the code of the pad's widest eye.

DRAM enable in the deskew deck
   The DRAM driver's enable was tied to vddq, and the driver model takes its
   enable as a conductance share, so it drove with about 84 ohm. The enable
   is a 1 V source now.

Idle bench time step
   The idle deck stopped with a time step too small wherever the receiver
   switched with steps above 5 ps, with KLU and gear too. The step is held at
   5 ps around every switching event and 25 ps in idle. A run that stops is
   counted up to where it stopped, so it can show a failure but never a pass,
   and a second stop without an edge is an error.

Idle bench gate check at ss
   The check that the gate is open read ``open`` at 90 % of the supply at the
   start of each window. At ss ``open`` rises slowly behind its 150 um wire,
   so the first window counted one false shut gate. The gate is now taken as
   shut only when ``open`` is below half the supply after the first 0.5 ns of
   a window.

dqs_rx built-in offset at high common mode
   The DC threshold search of the idle bench found the built-in offset at its
   lowest near 0.45 V (15.2 mV at tt, 14.8 mV at ss) and 2.7 sigma at 0.55 V
   at ss, because the NMOS pair has no headroom there and the PMOS pair is
   off. Pull-ups alone take open pins through that range to vdd. A 5 kohm
   pull-down beside each pull-up now holds open or shorted pins at a third of
   vdd, where the offset is at least 8.7 sigma at every corner.

Gate counter with ratioed keepers
   The first ripple counter of the leaner gate held its latches with sram
   inverters. The counter never toggled, because sram devices are only about
   25 % weaker than rvt and the writer is an inverter behind a transmission
   gate. Clocked keepers replaced them (190 devices in the gate).

Word timer late and racing
   The first leaner word timer fired ``load`` 64.7 ps after the fourth edge
   (at most 60) and its ring output fell 4 ps after the fire gate opened.
   Two-fin lvt ring stages and a two-fin clock inverter give 51.9 ps and a
   10 ps lead at tt.

Load pulse width
   The NAND that ends the load pulse switches near a threshold voltage, not
   at half the supply, so the first pulse lasted about 1.3 RC (625 to 675 ps
   at tt). The capacitor is 14 fF now, for 402 ps at tt and 258 ps at ff.

Demultiplexer register clocked from the load pin
   Clocking the register's first latch straight from ``load`` reopened it
   before the second latch had closed at the end of the pulse, with 4 bit
   errors at ss with doubled wire. Both latches share the load buffers again.

First strobe pulse worn away in loaded cells
   The first strobe pulse after the static preamble reaches the gate 76 ps
   wide at ss, and fully loaded ``dl_cell`` wear such a pulse down by 4 to
   5 ps a cell and far more below about 70 ps. At the reset codes (strobe 64,
   trims 16, ten full cells on each clock path) it was lost before the
   clocks, found by reading the changed plan (design review W1). The gate now
   stretches the high phase of ``dqs_g`` by about the receiver's duty loss
   with a delayed copy of ``strobe_b`` (21.7 ps at tt), and ``dq_split``
   copies the new rising insertion. Four rvt stages stretched by 38 ps at ss,
   so the last two are lvt (33.5 ps). A two-fin last stage stopped the gate
   bench's operating point at tt, so every stage keeps one fin.

Stretch on doubled wire
   The stretch's minimum inverters are loaded mostly by their 0.15 fF wires,
   so with wirescale 2 the stretch grows to 51 ps at ss. Read centring on the
   model then finds no window with both trims at 16, and the lane at ss with
   wirescale 2 does not run. This is open (``signoff/pending``,
   lane.wire_first_pulse).

Lane time step at ff
   With the leaner back end, 2.5 and 3 ps maximum steps still stopped the ff
   lane at 3.79 ns (``pad_dq``, ``xdqs_rx.s2``), and 2 ps breakpoints over the
   first sampling edges moved the stop to 4.53 ns. The ff lane keeps 2 ps, and
   a 4 ps step stopped the tt lane at 3.73 ns as before.

Stale load when the gate opened on an armed word timer
   A lane started with ``armed`` set in the word timer, as its latch can come
   up at power-up and as every read of one to three strobe cycles leaves it,
   read 17 words in its first read at ss and at ss with wirescale 2, and 72 of
   144 bits were wrong (``signoff sim signoff/dasher.toml lane --corner ss``
   on commit ``13c6fae`` with the lane's new start). The reset sets
   ``count_b`` and ``count_d`` through one device each but clears ``armed``
   through ``armed_b`` and then ``armed``, so ``fire_b`` saw all four of its
   inputs high at the opening and the pulse latch caught it. Bench
   ``word_timer`` gave 2 stale loads and 6 errors at ss and 4 loads and 16
   errors with doubled wire, and at tt and ff ``fire_b`` fell to 0.42 and
   0.55 of vdd without a load. A first repair made the set of ``count_b`` and
   ``count_d`` wait for ``armed`` to fall, through a P device gated by
   ``armed`` in series with each set device. It kept the ``load`` delay, but
   ``fire_b`` still fell to 0.40 of vdd at ss and 3 stale loads remained with
   doubled wire, because the P device conducts while ``armed`` still holds
   the fire stack on. ``reset_b`` now cuts the fire stack through a 16-fin
   device and holds ``fire_b`` high through a P device, and the bench gives
   no stale load, with ``fire_b`` above 0.80 of vdd at every corner. An 8-fin
   device added 1.4 to 2.3 ps to ``load``, and the 16-fin one adds 0.8 to
   1.2 ps, which moves the back end's hold margin at ss with doubled wire from
   -6.4 to -8.0 ps (``bench/backend.sp``, every word still right). The lane
   now starts the word timer armed.

Word timer bench stopped on its own edges
   The first ``bench/word_timer.sp`` changed DQ about 100 ps after the last
   ``clk_odd`` edge of a short read at ss with wirescale 2, while the odd
   sampler was still resolving, and ngspice stopped with a time step too
   small. DQ now changes 250 ps before each opening. With the default
   truncation tolerance the run with the repaired word timer stopped again at
   an opening at ss with doubled wire, and ``trtol=1`` with a 2 ps largest
   step, as in the lane, ran every corner in about half the CPU time. With a
   stop at 16.8 ns the ss run then stopped at its last point with a step of
   2.5e-24 s, so the run now ends at 16.8005 ns.

Views
-----

These failures were met while the IBIS view, the AMI model and the reach
estimate were built.

Complex pin capacitance
   The IBIS generator first wrote a complex ``C_comp``, because ngspice writes
   the AC frequency vector as complex and the capacitance was divided by it.
   The generator takes the real part of the frequency, and a test holds it.

IBIS sweep cost
   The first pin sweeps took 52 s of CPU a corner at 2 mV steps. The tables
   sit on a 25 mV grid, so 5 mV steps serve, and a corner takes 16 to 21 s.

AMI status codes dropped
   pyibis-ami 10.1.0 discards the return values of ``AMI_Init`` and
   ``AMI_GetWave``, so a parameter that the model refused would have passed
   unseen. ``dasher/ami.py`` wraps both calls and checks the status after
   each, and it fails on any warning of the .ami parser, which only warns on a
   malformed parameter.

AMI delay smeared the impulse
   A delay by linear interpolation between samples smoothed a 2 ps impulse by
   14 % of its peak. The model now runs its filter to the last whole sample
   and takes a part step of the same exact update, which is exact for one
   pole.

Bathtub tail spread over every crossing
   The first reach estimate averaged the tail probability over all crossings
   of a side, which closed the eye by less than 7.03 sigma. The worst crossing
   of each side now carries the whole tail.

Reach window cut the first bit
   A read window copied from the lane's eye closed every eye from 18 sections
   up, because an isolated bit 0 after the preamble falls ahead of the window.
   Each crossing is now assigned to its bit slot. Pairing the pad and ``d``
   crossings by count also failed where crosstalk makes the pad cross Vref
   twice, so each slot takes the smallest slope of its pad crossings.

Too few reads for the reach
   With 4 reads a channel the eye came out 0.743 UI against 0.699 UI with 127
   reads, because the rare patterns that close it were missing. The estimate
   runs 127 reads.

AMI library trusted its caller
   The library deleted whatever handle ``AMI_Close`` was given, so a second
   close aborted the calling process with a double free, and it sized its
   delay line from the sample interval unchecked, so 1e-21 s threw
   ``std::bad_alloc`` through the C interface and aborted. A NaN in the
   impulse returned success with NaN outputs. Handles are now serial numbers
   in a table, the inputs are checked before any allocation, the delay line is
   capped at 1e7 samples, and every entry point catches every exception and
   reports it in its message. ``tests/test_ami_calls.py`` runs each bad call in
   a child process, capped at 2 GB, because the first run of the unmended
   library at 1e-21 s asked for about 24 GB.

IBIS platform name
   An ``Executable`` row for ``Linux_gcc_x86_64`` was refused by pyibis-ami's
   parser, because the platform field ends in 32 or 64. The row names
   ``Linux_gcc_64``, and ``[IBIS Ver]`` is 7.0 because the .ami file declares
   ``AMI_Version`` 7.0.

Logic implementation
--------------------

These failures were met in the first runs of the stock OpenROAD flow on the
byte-lane logic (``python3 -m dasher.flow_bench``, :doc:`flow`).

Training arithmetic in one cycle
   ``read_centre`` summed the sixteen window centres in one cycle, a path of
   1852 ps against the 1 GHz clock at the slow corner (setup -898 ps after
   placement, -921 ps after the post-tree repair, which made no progress on
   it), and the checker counted the wrong bits of a word, added them and
   accounted the read in one cycle (-583 ps). Centring now takes one bit a
   cycle through a pipeline of three stages, steps Vref into the plateau's
   middle one step a cycle and registers the deskew codes before it checks
   them. The checker counts the wrong bits a cycle later. The logic bench
   gives the same cases, codes and training trace, byte for byte.

Registered read data read a run as finished
   ``prdata`` was first registered in the APB setup phase to shorten the read
   path. A read of ``PRBS_CONTROL`` straight after the write that starts a run
   then returned the state before ``run_left`` loaded, so the run read as
   finished, and a read of ``ERRORS0`` straight after a clear returned the old
   count (found by reading the changed plan, design review X10). The logic
   bench missed both, because its APB tasks leave an idle cycle between
   transfers. ``prdata`` is combinational again, which meets timing once the
   adders are no longer ripple chains, and ``request_ready`` stays low while a
   run start is pending, so a waiting controller read cannot slip in ahead
   of the run.

Ripple adders from the platform's adder map
   The platform maps every adder and counter onto full and half adder cells in
   a ripple chain, about 50 ps a bit at the slow corner, so ``run_left == 0``
   became a 16-stage chain of half adders ahead of ``request_ready`` and the
   32-bit error totals a 23-stage carry chain. No repair shortens such a
   chain. The flow leaves adders to ABC with a 600 ps target, and with
   low-Vt cells beside the regular ones the clock-tree stage found no setup
   violation.

Tie cells on every flip-flop
   The kit's only flip-flop with a reset also has a set pin, so the 3741
   registers with an asynchronous reset each got a tie-high cell, and the
   detailed router spent 9 minutes on its first pass with 5535 violations,
   mostly end-of-line and spacing faults on M2. Every register on ``clk``
   outside the FIFO is now reset synchronously from a synchronised
   ``reset_n``, so it maps to a flip-flop without set or reset pins.

Missed limits
-------------

Each attempt at a limit that the lane missed is listed here with its result.

Eye width at the slow corner (at least 0.5 UI at ss)
   Attempt 1: the ss codes carried over from tt (strobe 40, deskew 106). The
   deskew line at code 106 swallowed the receiver's narrowest pulse, 80 ps,
   so read 1 had 62 of its 64 transitions at the sampler input, one bit in
   error and an eye of 0 UI. Attempt 2: both codes 40 lower (strobe 0,
   deskew 73) with swept trims. Every bit is right and the eye is 0.471 UI.
   Attempt 3: ``dq_split`` takes over the strobe path's insertion from the
   deskew line, drives ``d`` and ``db`` with equal delay, and Vref is trained
   with the strobe on the model. On the trained codes the eye is 0.730 UI at
   ss (bench ``lane``, schematic, 144 bits), and the limit is met.

Lane bench CPU time (8 CPU minutes a corner)
   Attempt 1: default tolerances with a 5 ps maximum step. The lane stopped
   with a time step too small at 3.7 to 4.3 ns (see above). Attempt 2:
   ``trtol=1`` and a 2 ps maximum step run every corner in 991 to 1008 s. The
   lane holds about 1500 BSIM-CMG instances, 870 of them in the gate, the word
   timer and the demultiplexers, so a leaner back end is the next attempt.
   With ``dq_split`` (98 instances) and the Vref load added, the lane
   subcircuit holds 1868 instances by a count of its netlists, and the lane
   takes 773 to 838 s of ngspice CPU a corner (bench ``lane``),
   and the bench takes 972 to 1040 s in all with block measurement and
   training. This is not an attempt of its own. Attempt 3: a leaner back end
   (gate 190, 200 with its later stretch, word timer 92 and each demultiplexer
   90 devices, 873 to 462 in the lane) with a 3 ps maximum step at tt and ss, 2
   ps at ff, and reltol 2e-3. In the CI run, with the gate's stretch in place,
   the lane took 380 s at tt, 381 s at ss and 488 s at ff, with 0 of 144 bits
   wrong and eyes of 0.757, 0.729 and 0.755 UI. The limit is met at tt and ss
   and missed at ff by the 2 ps step that the ff lane still needs.
   Later CI runs, with the strobe pair and the _wire rows, gave 509 to 694 s.
   In the CI run of commit ``4e5b466``, whose locked rows start the flow and
   the lanes first, the lane took 304, 304, 370 and 295 s at tt, ss, ff and ss
   with doubled wire, and the whole bench 456 to 530 s, so the budget is met
   there. No circuit or step setting of the lane changed for it, and the
   reason for the lower figures was not isolated, so they can rise again on a
   busier machine.

Reach (stretch, at least 10 dB at 4 GHz)
   Attempt 1: the model over channels of 12 to 20 ladder sections, with the
   receiver as built (no equalisation), 1.5 ps rms of clock jitter assumed and
   the measured receiver noise. The eye at 1e-12 falls to 0.3 UI at 8.79 dB at
   tt (8.46 at ss, 9.01 at ff), a model estimate from bench ``model``. The
   skin-effect tail and the far-end crosstalk grow with length, and the
   receiver has no equaliser. The estimate lengthens only the DQ lines. A
   reading of the strobe's responses scaled to the longer channels puts the
   first strobe pulse after the preamble at 40 ps above the receiver's built-in
   offset at 15 sections (about 8.8 dB) and below it at 17, so an equaliser on
   DQ alone would not reach 10 dB either. That reading is arithmetic on the
   measured responses, not a simulation, and the estimate does not print it.
   The row is a stretch row and gates nothing.

Fault that moves a model row
----------------------------

These failures were met while the fault ``dl_cell_unit_fins`` was planted
(see :doc:`model`, section "Fault in the delay cell").

Model bench stopped by a failed training
   On the first run of the patched copy, ``signoff sim signoff/dasher.toml
   model --corner tt`` (schematic blocks, model), training
   ended with ``no_window`` and the lane harness skipped the PRBS check, as it
   should. It then printed no ``prbs_bits``, ``prbs_errors`` or ``undecided``,
   and the model bench stopped with an error on the missing line, so signoff
   counted no value for ``model_training`` and the fault would not have been
   caught. The bench now accepts a run without these figures when both the
   training and the PRBS case are reported as failed, and counts the two
   failed cases. A passed PRBS case without its figures, or a passed training
   without them, still stops the bench.

Doubled-wire row run beside the plain one
   ``signoff sim signoff/dasher.toml model --corner tt`` also runs the row
   ``model_training_wire`` at tt, in parallel with the plain row even with
   ``-j 1``, so two block measurements ran side by side with two ngspice
   decks each. The later runs added ``--at wirescale=1``, which leaves one run
   of the bench a corner.

Vref ripple and idle chain
--------------------------

Vref ripple from the receivers' kick
   Every receiver's input stage moves about 0.3 fC into Vref on each edge of
   its own pad, and behind 2 kohm and 1 pF the kicks of eight receivers piled
   up into 4.4 to 6.7 mV of slow wander (CI run of commit ``f0285d6``). At ff
   this cost 0.030 UI of pad eye at Vref. ``Cvref`` is now 6 pF, and the
   ripple by hand is 1.32 / 0.99 / 1.81 mV at tt / ss / ff (:doc:`lane`, Vref
   ripple). Most of what is left is the lane's start from ``uic``, whose first
   time step and a short glitch at the victim's ``dq_rx`` output kick Vref by
   2.5 to 4.6 mV, which now decays over 10 to 15 ns. It is left, because the
   bench's 2 kohm must not change and a longer lead-in costs CPU.

Demultiplexer chain floated in idle
   With the strobe stopped, the opaque chain latches have no driver. At ss
   ``shift_a`` rose from ground at about 1.7 mV/ns and took ``shift_b`` to
   mid-rail after about 400 ns, and each latch then pushed the next one off
   its rail (4.0 uA at 700 ns). At ff, 0.665 V, 105 C nodes reached 49 % of
   vdd. The current stays under 10 uA. Each latch was given its own inverter
   and a clocked feedback inverter, on only while the latch is opaque, one rvt
   fin a device, with the demultiplexer's ``clk`` pin going from 12 to 19
   fins. That held every node at its rail, but in the CI run of commit
   ``175539c`` the model's block measurement at ss with doubled wire stopped
   on a wrong held word of the back end (``q2`` at 0.664 V for a sent 0), so
   the rows ``model_training_wire``, ``prbs_wire``, ``prbs_bits_wire`` and
   ``eye_slow_wire`` gave no value. The back end's hold margin there is
   -6.7 ps with the keepers and -6.4 ps without, and the cell without keepers
   holds its word only because the slot node changes slowly. The keepers were
   removed, and the drift stays open as ``demux.idle_nodes``.

Idle bench stopped on its time step
   The first idle runs stopped in ngspice with a time step too small wherever
   the step had grown past a few picoseconds before an event (the supply ramp,
   the reset pulse, the end of the last ``load``, a latch flip). A source with
   a corner every 2 ps holds the step through the burst, and the step may grow
   to 200 ps after it.

Odd sampler loses its decision in idle (open)
   With its clock stopped high, the odd sampler cannot hold a decision of 1
   once DQ falls to the ODT level after the read. At ss its low sense node
   rose from 0.07 to 0.32 V in about 60 ns, and ngspice stopped where the latch
   began to flip, at every maximum step from 20 ps to 2 ns. The idle bench
   therefore holds DQ at its last bit, and the sampler's idle behaviour is
   listed as ``sampler.idle_hold`` in ``signoff/pending``.

Strobe path at doubled wire
---------------------------

These entries were met while the strobe was rebuilt from two receivers with
swapped inputs and a set-reset latch in ``dqs_gate``. Every figure is from a
schematic run at ss with wirescale 2, with the strobe line at code 127 and both
trims at 31, unless the entry says otherwise.

First pulse worn away in the strobe line
   With set and clear matched and the gate driving the strobe line with the
   strobe as it is, the first high phase after the preamble left the latch
   92.6 ps wide (bench ``first_pulse`` by hand, nominal receivers), 68.5 ps
   after the strobe line and 44.4 ps at ``clk_even``. A single pulse of 92 ps
   through the same line and ``clk_buf`` behind a copy of the gate's output
   stage came out of the line at 62.4 ps as a high pulse and at 89.8 ps as a
   low pulse, and the high one did not reach ``clk_even`` at all. Loaded cells
   wear a narrow high pulse down far faster than a narrow low one. The gate now
   drives the line with the strobe inverted (its output is a NAND of the
   rebuilt strobe and ``pass``), ``clk_buf`` drives both trims with its input's
   polarity and inverts the odd clock once more in a three-stage buffer, and the
   lane wires ``clk_buf``'s even half to ``clk_odd`` and its odd half to
   ``clk_even``. The same run then gave 83.7 ps at ``clk_even`` and 89.9 ps at
   ``clk_odd``.

First pulse on the worst pair of receiver seeds
   With the line inverted and set and clear still matched, the pair of
   mismatch seeds that narrows the first high phase most (seed 17, the largest
   built-in offset of 30 at 0.125 V, on rx_rise and seed 26, the smallest, on
   rx_fall) gave 86.6 ps at the latch, 76.1 ps after the line and 67.2 ps at
   ``clk_even``. A pulse of that width is inside the range in which every
   loaded cell takes several picoseconds more. The clear path is now about
   5 ps slower than the set path (transmission gate of 2 and 2 fins, N stack
   of 3 and 3), and the same pair gave 92.4, 90.2 and 85.6 ps. The trims take
   out the duty error that the skew adds.

dq_split behind the strobe path by up to 32 ps
   With the latch's set path copied into ``dq_split`` and the copy of the clock
   buffer left at four stages, the data path came out 10.1 and 13.3 ps slower
   than the strobe path at tt, 15.9 and 20.0 ps at ss and 27.5 and 32.4 ps at
   ss with wirescale 2 (rising and falling, ``bench/dq_split.sp``), and data
   rose 3.3 to 5.6 ps faster than they fell. The copy now follows the
   three-stage buffer of ``clk_buf``'s odd half, and the set inverter of the
   copy and the P device of its split stage are each one fin up, because the
   trim copy carries the data inverted and passes a falling edge sooner.

Gate bench read its delays from a vector of its own
   The first run of ``bench/dqs_gate.sp`` on the latch gave a rising delay of
   1.4 ps, because its receiver nodes were named ``rise`` and ``fall`` and the
   control section's edge count creates a vector named ``rise``, which
   ``v(rise)`` then reads. The bench's receiver nodes are now ``rx_rise`` and
   ``rx_fall``.

Gate bench operating point at tt
   With the slower clear path the gate bench's operating point failed at tt
   with a time step too small, because both receivers rest low and the latch
   and its keeper have two stable states. The bench now sets the latch's four
   nodes to the state that a preamble leaves.

First pulse bench stopped short of the last clock pulse
   The first version of bench ``first_pulse`` ended the transient 1.5 ns after
   the last strobe edge at the DRAM. At code 127 and trims 31 with wirescale 2
   the eighth pulse reaches ``clk_even`` later than that, so the bench counted
   seven pulses and stopped with an error, as it must when a pulse is missing.
   The transient now runs 2 ns past the last edge.

Duty cases shifted the even clock after the strobe was inverted
   Once the strobe ran inverted through the line, the model's ``clk_buf``
   took ``clk_odd_ps`` for ``clk_even`` and ``clk_even_ps`` for
   ``clk_odd``, as the lane wires the two halves. The duty cases of the logic
   bench still moved ``clk_odd_ps``, so they moved the even clock, and
   ``duty_train``, ``duty_trims`` and ``duty_prbs`` failed (``code_range``)
   and ``duty_beyond`` ended in ``no_window`` instead of the trim flag
   (``python3 -m dasher.logic_bench``, model). ``dasher.duty_params`` now
   moves ``clk_even_ps``, the odd sampler clock's table, and all 11 cases
   pass.

Bench run time
--------------

These failures were met while the CPU time of the block benches was measured
and cut. The figures come from schematic runs of the benches named, on a
shared machine of 8 cores with a load average of 7 to 11.

Doubled-wire delay line stopped at its time limit
   ``signoff sim signoff/dasher.toml delay_line --corner ss`` runs the ss deck
   and its wirescale 2 copy side by side. Under the load above each took about
   1130 s of CPU, twice the 567 s of a quiet machine, and the wirescale 2 copy
   was stopped by the bench's 20-minute limit after 128 of its 131 transients,
   so the three rows named _wire were not measured. Every transient of the
   deck takes its 2 ps maximum step, so its CPU time follows its devices, and
   254 of the 456 were the code bit drivers. The deck now places only the
   conducting device of each driver, and the wirescale 2 sweep took 675 s of
   CPU and 11:23 of wall time beside the earlier deck's 1020 s and 17:07, with
   every step within 0.001 ps of the earlier figures. The command that failed
   took 1240 s of CPU and 10:46 and measured every row (:doc:`blocks/delay`).

Offset run of one seed ended in a traceback
   ``python3 -m dasher.offset_bench --corner ss --seeds 1``, run by hand to
   time the sampler, found the thresholds of the nominal path and of its one
   seed and then stopped with an uncaught error, because a sigma needs two
   seeds. The report now logs that too few seeds gave a threshold and exits
   with 1 without an ``offset_mv``.

Logic flow run time
-------------------

CI aims at 30 minutes, and the logic's flow runs twice in it, once for the
bench ``flow`` and once for the fault ``flow_fast_corner``. In the CI run
before these attempts the flow took 2,219 s of wall time on four threads,
1,637 s of it in detailed route, whose passes left 4,371, 349, 151, 7 and 0
violations. Each attempt below is one run of ``python3 -m dasher.flow_bench
--threads 4`` into a folder of its own under ``build/``, on the design
machine while other work kept its load average between 5 and 9, so wall
times carry that load. From attempt 2 on, the runs set ``DETAILED_ROUTE_ARGS``
to the flow's own router arguments with a report after every pass, which
changes no route.

Attempt 1, thermometers decoded from registered codes (``build/flow-r1``)
   The 1,207 thermometer flip-flops became 73 code flip-flops and
   combinational decoders. Synthesis gave 21,519 cells, 2,590 flip-flops (103
   with an asynchronous reset) and 520 latches in 2,878 um2, against 23,067,
   3,722 and 3,340 um2. The detailed router's first pass left 3,803
   violations after 14 min 57 s (48 min 48 s of CPU), and its second pass
   reached 40 % in 7 min 21 s, when the run was stopped to free the machine
   for the next attempt. Synthesis took 219 s, floorplan 131 s, placement
   387 s, the clock tree 61 s and global route 182 s. No slack was measured.
   The decoders stay, because they cut the cells by 7 % and add no path that
   comes near the clock period.

Attempt 2, global router capacity moved off M2 (``build/flow-r2``)
   The global router's capacity adjustment went from the platform's 0.25 on
   every layer to 0.5 on M2 and 0.35 on M3, and the bench stopped at the
   final report instead of streaming the GDS. The demand moved from M2
   (81,065 to 71,348) to M4 (8,341 to 18,572), but the first pass still left
   3,744 violations. The passes left 3,744, 236, 54, 1, 1 and 0 violations in
   10 min 8 s, 11 min 15 s, 2 min 14 s, 30 s, 6 s and 1 min 1 s, so the first
   two passes took 21 of the router's 27 minutes. The flow took 2,355 s of wall
   time and 6,807 s of CPU: synthesis 117 s, floorplan 72 s, placement 232 s,
   the clock tree 47 s, global route 91 s, detailed route 1,600 s, fill cells
   20 s and the final report 146 s. The block met timing (setup 0.0158 ns at
   slow, hold 0.0133 ns at fast) with no route violation. Of the 236
   violations after the second pass, 141 were M2 end-of-line keep-outs between
   two signal nets. The adjustment moved nothing that costs time. Attempts 3
   and 4 ran without it, and it stays in ``flow/config.mk`` because this run
   is the complete run of the present sources that the bench's figures and the
   fault's run follow.

Attempt 3, more room beside every cell (``build/flow-r3``)
   The padding went from 2 to 3 sites in global placement and from 1 to 2 in
   detailed placement, with the platform's global routing again. The read
   centring change of attempt 2 had brought synthesis to 22,095 cells, 2,629
   flip-flops and 520 latches in 2,954 um2. The first pass left 4,121
   violations after 15 min 1 s (49 min 57 s of CPU), more than with the
   narrower padding, so the run was stopped there and the padding stays at 2
   and 1. Global placement took 142 s against 109 s in attempt 2.

Attempt 4, ports left unbuffered (``build/flow-r4``)
   With ``DONT_BUFFER_PORTS = 1`` and the padding and global routing of
   attempt 1, the flow left out the 1,419 output and 110 input buffers, and
   global route saw 20,977 nets against 22,444 in attempt 2. The first pass
   left 4,310 violations after 13 min 26 s (48 min 39 s of CPU), so the run
   was stopped there, and the ports are buffered again. The first passes of
   attempts 1 to 4 left 3,744 to 4,310 violations, a spread that none of the
   changes moved out of.

Fault run not caught on the decoded thermometers (``build/flow-r5-fault``)
   The bench on a copy of the sources of attempt 2 with
   ``tests/faults/flow_fast_corner.patch`` applied printed
   ``hold_slack_ns = 0.0028`` at the fast corner, so ``hold_slack`` passed
   and the fault was not caught. The flow took 2,575 s of wall time and
   7,431 s of CPU, and its router's passes left 3,812, 254, 63 and 0
   violations. The worst hold path ran from ``pwdata[14]`` to a register
   whose clock arrived 25.8 ps after the mean arrival that the inputs' hold
   was timed from. The inputs' hold is now timed from 20 ps ahead of the mean,
   where the earliest register of the tree sees the clock at the fast corner
   (20.7 ps in attempt 2), which is the stricter budget. Timed again with it,
   the routed fault block holds -0.0172 ns at fast and the routed block of
   attempt 2 -0.0022 ns, which a new run repairs. Run
   ``flow-r6-fault``, the fault on a copy of the present sources, printed
   ``hold_slack_ns = -0.0130``, so the fault is caught by 13 ps.

Attempt 5, a fault copy that stops after global route (``build/grt-clean``)
   The fault ``flow_fast_corner`` needs only the hold slack at the fast
   corner, so a copy that stops after global route would save detailed route
   and the final report. The clean block's global-routed database
   (``5_1_grt.odb``) of the present sources, timed in OpenROAD at the fast
   Liberty with the same constraints and derate, gave a hold slack of
   -4.6 ps with the parasitics of the global router's guides
   (``estimate_parasitics -global_routing``) and +10.4 ps with placement
   parasitics. At the slow Liberty it gave setup 51.1 ps and hold 27.4 ps
   with the guides, and setup 13.1 ps and hold 44.5 ps with placement
   parasitics. By the guides' parasitics the clean block fails hold at
   fast, so a row read at this stage would fail the clean design. By
   placement parasitics it holds 10.4 ps, against 13.3 ps routed and
   extracted in ``flow-r2``. The fault's copy was not timed at this stage,
   and the row reads the extracted parasitics of the routed block, which a
   copy that stops after global route does not have.
   The fault's copy still runs the whole flow.

Attempt 6, eight threads (``build/flow-t8`` and ``build/flow-t8-fault``)
   The bench ran the flow on all eight cores, which shortens detailed route
   and global placement only. The clean run and the fault's run repeated the
   figures of the runs on four threads: the clean databases were
   byte-identical to the four-thread run ``grt-clean`` through global route,
   and the fault's copy printed the hold slack (-0.0130 ns) and setup slack
   (0.0273 ns) of ``flow-r6-fault`` to the last digit. The detailed router's
   first two passes took 6 min 26 s and 6 min 3 s on eight threads while four
   transistor benches and then the fault's run shared the machine, against
   10 min 8 s and 11 min 15 s on four in ``flow-r2``, and the fault's run,
   with the stages before detailed route on a machine of its own, took
   1,747 s of wall time. Detailed route peaked at 10.0 GB. The bench keeps
   eight threads, but each whole flow still takes 25 to 40 minutes, and CI
   runs two.

Fault run of the idle bench stopped at its time limit (CI run of ``9a9fa42``)
   A second CI run on a fresh clone, of the commit after ``f0285d6`` (shared
   bench set-up, no change to any circuit, deck or figure), printed every
   specification figure of the first run unchanged, but the fault
   ``fail_safe_skew`` was not caught, and CI ended with ``SIGNOFF FAIL`` after
   5,975 s. With the mirror skew removed, the receivers toggle on the idle
   noise, ngspice stops with a time step too small and the bench runs each
   part again with steps of at most 1 ps, about 1,000 s of ngspice CPU a
   corner. The fault's copy ran the bench at tt, ss and ff one after the
   other, beside the fault's run of the flow on eight threads. tt gave its
   figures in 12 minutes, but ss and ff were stopped by the bench's 15-minute
   limit, and signoff counts a row with a run that gave no value as not
   failed. In the first CI run the three corners took 9, 10 and 9 minutes.
   The bench now has 30 minutes. On a patched copy with nothing else running,
   ``signoff sim signoff/dasher.toml idle_strobe --corner ss`` ran ss and ss
   with wirescale 2 side by side in 616 s of wall time (755 and 781 s of
   ngspice CPU) and printed 4 and 3 idle edges, so the fault is caught there,
   and 30 minutes is about three times a corner's time on a quiet machine. No
   figure, row or fault changes, and the fault phase can take longer. CI was
   not run again after this change.

Thirty minutes
   CI cannot meet its 30-minute aim while it runs two whole flows of this
   block. The detailed router's first two passes took 21 to 25 minutes on four
   threads whatever the global routing, padding or port buffers, and a whole
   flow took 39 to 43 minutes on this machine (runs ``flow-r2`` and
   ``flow-r5-fault``), against 37 minutes in the CI run before these
   attempts. The other stages took 12.6 to 13.5 minutes together on a loaded
   machine and 6.9 minutes on one of their own (``flow-t8-fault``). CI at the
   previous landing, with the strobe pair and the _wire rows and the flow on
   four threads, took 7,132 s. With the flow on eight threads, CI on a fresh
   clone of commit ``f0285d6`` took 4,904 s (81.7 minutes): 2.5 minutes of
   unit tests and lint, 3,037 s for the specification rows and 1,715 s for
   the faults. Signoff starts the benches in the order of the specification's
   rows, whatever the order of the benches in the configuration, and the
   flow's rows follow those of the transistor benches, so the bench ``flow``
   started 15.2 minutes into its phase and ran 35.4 minutes beside the
   transistor benches, to the phase's end. The fault's run of the flow
   started with the other four faults and took the whole fault phase. The
   other benches ended within 39 minutes of the phase's start. With 6 pF of
   Vref decoupling, CI on a fresh clone of commit ``18e8c7b`` took 4,574 s
   (2,665 s for the specification rows, in which the flow ran 1,871 s, and
   1,748 s for the faults). With the locked rows reordered so that the flow
   and the lanes start first, CI on a fresh clone of commit ``4e5b466`` took
   2,191 s (1,284 s for the specification rows, which the flow's 1,261 s
   span, and 828 s for the faults). The measured time of CI is in
   ``signoff/pending`` (``ci.time``).
