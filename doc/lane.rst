Read lane
=========

The read lane is one DQ bit of the byte with the whole DQS path, from the pads
to the 8-bit words at 1 GHz. It is bit 3 of the byte, the latest bit, 30 ps
behind the strobe at the DRAM. Every block between the pads and the words is a
transistor subcircuit in ``spice/``. The channel, the DRAM drivers, the Vref
source, the clock pins of the other seven bits and their receivers' Vref
inputs are bench models in ``bench/``.

.. code-block:: text

   DQ pad ── term ── dq_rx ── delay_line (deskew) ── dq_split ──┬── sampler even ── demux ──> word bits 0, 2, 4, 6
              Vref ──┘                                 d, db ──┘└── sampler odd ─── demux ──> word bits 1, 3, 5, 7
   DQS_t, DQS_c ── term ──┬── dqs_rx (rise) ──┬── dqs_gate ── delay_line (strobe) ── clk_buf ── clk_even, clk_odd
                          └── dqs_rx (fall) ──┘  gate_en ──┘                            └── word_timer ── load, word_clk

Normal operation
----------------

A read starts with 8 UI of static preamble, in which the DRAM drives DQS low.
Bursts of 16 bits follow, with DQS edge-aligned to DQ at the DRAM, then one UI
of postamble, after which the DRAM releases DQS to the termination. Two
fail-safe receivers with swapped inputs take the strobe pair, and each reads the
released strobe as a constant low, so the gate may open anywhere in idle or
preamble.

The logic raises ``gate_en`` on its 1 GHz clock, at least one controller cycle
before the first strobe edge reaches the gate. The rising edge of ``gate_en``
opens the gate once, with cleared counters, and the opening takes effect only
while the strobe is low, so an edge of ``gate_en`` in a high phase gives no
runt pulse. The gate counts the falling edges of the gated strobe and closes
itself on falling edge number 8(b+1), where b is the ``bursts`` code. That
edge passes whole, and the gate is closed about 13 ps later at tt (schematic run
of ``bench/dqs_gate.sp``), well inside
the postamble, so the release ringing never reaches the delay line. The gate
then stays closed until ``gate_en`` has been low and high again. A low
``gate_en`` closes the gate and clears its counters at any time, which is how
the logic clears a gate that a mistimed read left open.

rx_rise rises a fixed time after DQS_t - DQS_c passes the receiver's built-in
offset, and rx_fall the same time after it passes minus that offset. A latch at
the gate's input rebuilds the strobe from these two rising edges, so the strobe
keeps the duty of its zero crossings, where one receiver alone gave up about
23 ps of every high phase. The latch's clear lags its set by a few picoseconds
(3.0 ps at tt, 4.5 ps at ss and 6.1 ps at ss with doubled wire, ``bench/dqs_gate.sp``), which
widens the first high phase after the static preamble, the narrowest of a read,
and the trims take that lag out. The gate drives the strobe line with the
strobe inverted, because loaded delay cells wear a narrow low pulse down far
more slowly than a narrow high one (:doc:`blocks/dqs_gate`).

The strobe delay line delays the gated strobe by its 7-bit code, and
``clk_buf`` turns it into ``clk_even`` (rising with the strobe) and ``clk_odd``
(rising with its falling edge), each through its own trim of four delay cells,
which removes the strobe's duty distortion. Both trims carry the inverted
strobe, so the lane wires ``clk_buf``'s even half to ``clk_odd`` and its odd half
to ``clk_even`` (:doc:`blocks/delay`). The DQ bit goes through the same
delay line as a deskew cell, so the deskew range equals the strobe range.
``dq_split`` then delays the data by a fixed copy of the strobe path's
insertion beyond its receivers and its line (the latch's set path, the gate's
output NAND and ``clk_buf`` at its mid trim, with four trim steps more) and gives ``d`` and ``db`` to both samplers
with equal delay (see :doc:`blocks/split`).

Each sampler feeds a demultiplexer on the same clock. Each bit enters a chain
of latches on the edge that sampled it, through a latch that is transparent
while the clock is high, and moves two latches a cycle, so after every fourth
edge the chain holds the last four bits. The word timer counts ``clk_odd``
edges and fires ``load`` about 50 ps after each fourth one, through a replica of
the sampler and the first chain latch. The pulse is self-timed and about 400 ps
wide at tt (both figures from the schematic run of ``bench/backend.sp``), so the
last word of a read needs no further strobe edge. ``load`` registers both
demultiplexers, and the same pulse leaves as ``word_clk``, whose falling edge
the logic uses to take the word. The word counter is reset by a pulse made from
the rising edge of ``open``, never when the gate closes, because the last strobe
edges of a read are still in the delay line then. The demultiplexers need no
reset, because ``load`` alone sets the word boundary.

Read spacing
------------

``gate_en`` must not rise before the previous read's release ringing has died
out, before its last ``load`` pulse has ended, or before it has been low for one
controller cycle, because the gate reopens only on a rising ``gate_en``. The
logic holds ``gate_en`` high from at most two cycles before the first strobe
edge of a read to two cycles after the nominal end of its last burst. The first
strobe edges of two reads, the first of them b+1 bursts long, must therefore
lie at least 2(b+1) + 5 controller cycles apart. The lane testbench runs two
reads at exactly this spacing, with the gate lead that training found.

Read phases
-----------

Each read restarts every DQ line at its own PRBS7 phase, as in the byte: the
victim at stream bit 62, the first aggressor (bit 2 of the byte) at 42 and the
second (bit 4) at 86, all from the seed 0x7F. Every phase starts with the bits
1, 0, so bits 0 and 1 of each read carry transitions after the low preamble.
The first strobe edges after the static preamble are displaced (the first rise
came 18 to 23 ps late in the first lane), and these phases put data edges next
to them. The lane
testbench reads eight seamless bursts and then one burst, both from these
phases, and compares all 144 bits with those sent at a fixed alignment, bit 0
of a read against bit 0 of its first word.

Timing of bit 0
---------------

No strobe edge precedes bit 0, so the strobe path must not be more than half a
UI longer than the DQ path, or the first rising edge samples bit 1. The strobe
passes the gate, its delay line and ``clk_buf``, and the data passes ``dq_rx``,
its deskew line and ``dq_split``. Since ``dq_split`` copies the gate and
``clk_buf``, the deskew code no longer makes up their insertion, and what is
left between the paths is the receivers, the 30 ps by which the bit lags the
strobe, the half UI that centres the edge, and the four extra trim steps of the
copy. With the deskew code of the lane at 0, the strobe code that centres bit 0
is 45 at tt, 34 at ss and 55 to 56 at ff (sweeps of ``python3 -m dasher.codes``
with the trims held, on the lane runs at the codes of ``bench/lane_codes.toml``).
Training gives the latest bit a deskew code of at most 16 and the earlier bits,
up to 60 ps earlier at the DRAM, at most about 35 more, so every deskew code
stays at or below 60 and the strobe code between 16 and 111. Bits are compared
with those sent at a fixed alignment, so a lost bit 0 shows as errors.

Vref load
---------

Vref runs 150 um to the eight receivers of the byte. The lane carries the
victim's ``dq_rx`` on it, and the testbench hangs the input stages of the other
seven (``bench/vref_pins.sp``, the input pairs, tails and first loads of
``dq_rx`` with every device scaled by a ``bits`` parameter) with a bias block of
their own. Four of them follow the pad of the first aggressor and three the pad
of the second, through 20 ohm, so their inputs, tails and drains move with real
data as their own bits would. The two groups carry unrelated PRBS phases 30 ps
apart, so they cancel part of each other's kick, but within a group the kick
adds in full, which is more than seven independent bits give.

The lane starts with ``uic``, because the back end's latches have no operating
point. Eight receivers coming up from 0 V would kick Vref by millivolts, and
behind 2 kohm the kick would last into the first read. The lane command
therefore first takes an operating point of the receivers, Vref and its load
with the pads low, and starts the lane from those levels.
The word timer starts armed, with its ring one edge past a word, as its
latches can come up at power-up. The gate's first opening must then reset it
without a ``load``, so a stale load in the first read would show as a read of
17 words and a shifted stream (see the word timer in :doc:`blocks/backend`).

Vref ripple
-----------

Vref is decoupled in the lane by 6 pF (``Cvref``, times ``cscale``) beside the
150 um wire. Each receiver on Vref kicks it on every edge of its own pad, with
the sign of the edge, as a capacitive coupling through the input stage would.
The seven other bits are stood in for by copies of ``dq_rx``'s input pairs,
tails and first loads alone, and each of them kicks Vref as hard as the
victim's whole ``dq_rx``, so the kick comes from the input stage and not from
the second stage. It is about 0.3 fC a receiver and a transition at every
corner. Taking it out in the input stage would mean smaller input pairs, which
are sized for offset, so the kick is absorbed by decoupling instead. Eight bits
switching together (a word of zeros followed by a word of ones) move 2.5 fC.
With 6 pF, or 4.8 pF at ff where ``cscale`` is 0.8, that step is 0.52 mV at ff
and 0.41 mV at tt, about a fifth of a Vref code step (2.5 mV), and at the
receiver's 1.5 ps a millivolt it costs under 1 ps of edge. A DDR designer sizes the Vref
decoupling of a byte in the same way, from the byte's worst simultaneous kick
against a small part of one Vref step, which gives a few picofarads here. The
1 pF that the lane carried before let the same word of ones move Vref by
3 mV at ff, more than a code step.

The larger capacitor slows Vref's response to a new code. Behind the bench's
2 kohm the time constant grows from about 2 ns to about 12 ns at tt and 15 ns
at ss. Read centring waits 32 controller cycles after each Vref change, which
was sized for 1 pF and is 2.1 time constants at ss, so 11 % of a Vref step
(0.28 mV of a one-code step) is left when the strobe sweep starts. The sweep
then takes one read of at least 7 cycles for each strobe code, from code 0
upward, and Vref settles further while it runs. The model's Vref is ideal, so
no bench measures this, and a longer settle count in read centring would
remove it.

How the ripple was measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m dasher.vref_kick RAW --corner CORNER --code CODE`` reads a lane
run's waveforms. It fits Vref's slope on a 2 ps grid over the read windows as a
decay towards the source plus one kernel for each kind of pad transition (the
victim's pad and each aggressor's pad, rising and falling, at mid swing), so
the kernels give Vref's step after each transition and the decay gives the
time constant. The charge of a receiver is that step times the capacitance
behind 2 kohm, divided by the receivers that follow the pad (one for the
victim, four and three for the aggressors). It also splits the pad eye's loss
at Vref into the part of the ripple (against the eye at Vref's mean, held
constant) and the part of the offset (against the eye at the best threshold).

The table below comes from the waveforms of the CI run of commit ``f0285d6``
(bench ``lane``, schematic, 1 pF, ``build/signoff/dasher/spec/lane/CORNER/lane.raw``
of that run) at its trained codes.

.. list-table:: Vref kick and ripple with 1 pF of decoupling (bench lane, CI run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - Vref time constant (ns)
     - 2.25
     - 2.92
     - 1.68
     - 3.01
   * - step after a rise and a fall of the victim's pad, one receiver (mV)
     - +0.28, -0.32
     - +0.21, -0.25
     - +0.35, -0.47
     - +0.21, -0.24
   * - the same for the first aggressor's pad, four receivers (mV)
     - +1.14, -1.10
     - +0.83, -0.80
     - +1.58, -1.45
     - +0.81, -0.77
   * - the same for the second aggressor's pad, three receivers (mV)
     - +0.82, -0.83
     - +0.60, -0.60
     - +1.15, -1.10
     - +0.58, -0.59
   * - charge a receiver and a transition, least and most (fC)
     - 0.31, 0.36
     - 0.29, 0.36
     - 0.29, 0.39
     - 0.29, 0.36
   * - Vref above its source at the first strobe edge of read 1 (mV)
     - 2.69
     - 2.66
     - 2.67
     - 2.66
   * - ripple over the reads, peak to peak (mV)
     - 5.60
     - 4.47
     - 6.70
     - 4.40
   * - pad eye at Vref, at Vref's mean, at the best threshold (UI)
     - 0.788, 0.791, 0.803
     - 0.772, 0.790, 0.805
     - 0.764, 0.794, 0.798
     - 0.783, 0.784, 0.805
   * - loss to the ripple and to the offset (UI)
     - 0.003, 0.012
     - 0.018, 0.015
     - 0.030, 0.004
     - 0.002, 0.021

A kick has the sign of the pad's edge. About 60 % of it has arrived 20 ps after
the pad crosses mid swing, and the rest follows as the pad settles, within
about 200 ps. It then decays with the time constant, which is 13 to 24 UI, so
the kicks pile up into a slow wander rather than a row of short spikes: over
the first read, 62 to 77 % of the ripple's power lies below 250 MHz and 8 to
15 % between 1 and 3 GHz. The victim's own receiver kicks no harder than each
of the other seven, so the others give seven eighths of the ripple, and the
victim's own pattern counts for one eighth.

Two parts of the wander cost eye. The lane's ``uic`` start kicks Vref 2.5 to
4.6 mV above its source in the first time step. The start also throws the
victim's ``dq_rx`` output high for about 0.4 ns, and its fall back adds about
as much again (at tt Vref stands 3.3 mV above its source at the first time
point and 5.1 mV at 1 ns). 2.7 mV of it remains at the first strobe edge of
read 1. At every read start the pads leave their idle
low level for the data's mean, and Vref follows by about half the sum of the
kicks before it decays back. At ff the ripple explains 0.030 UI of the
0.034 UI between the pad eye at Vref and at the best threshold, and the offset
of the trained Vref the other 0.004 UI. At tt and with doubled wire at ss the
offset dominates.

Lane with 6 pF
~~~~~~~~~~~~~~

The lane was run again with 6 pF at ff, tt and ss, in that order
(``signoff sim signoff/dasher.toml lane --corner CORNER``, each of which also
runs its corner with doubled wire, schematic). Each cell below gives the CI run
of commit ``f0285d6`` with 1 pF, then the run with 6 pF, and the Vref figures
come from ``python3 -m dasher.vref_kick`` on the run's waveforms. The model
trained the same codes as in the CI run, because the model's Vref is ideal.
Every row of the lane is met in these runs (0 errors in 144 bits, the eye at
least 0.5 UI, the energy at most 0.8 pJ/bit, and the model's and AMI model's
eye errors at most 20 % at tt), the rows with doubled wire at ss among them.

.. list-table:: Lane with 1 pF / 6 pF of Vref decoupling (bench lane, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - bits in error
     - 0 of 144 / 0 of 144
     - 0 of 144 / 0 of 144
     - 0 of 144 / 0 of 144
     - 0 of 144 / 0 of 144
   * - Vref and strobe codes
     - 47, 46 / 47, 46
     - 51, 37 / 51, 37
     - 45, 48 / 45, 48
     - 49, 40 / 49, 40
   * - eye at the sampler input (UI)
     - 0.752 / 0.755
     - 0.710 / 0.713
     - 0.729 / 0.749
     - 0.720 / 0.728
   * - mean Vref over the reads (mV)
     - 117.87 / 118.01
     - 127.91 / 127.95
     - 112.84 / 113.07
     - 122.91 / 122.95
   * - Vref ripple, peak to peak (mV)
     - 5.60 / 1.32
     - 4.47 / 0.99
     - 6.70 / 1.81
     - 4.40 / 0.98
   * - pad eye at Vref (UI)
     - 0.788 / 0.793
     - 0.772 / 0.786
     - 0.764 / 0.781
     - 0.783 / 0.785
   * - pad eye at the best threshold (UI), and that threshold (mV)
     - 0.803, 119.5 / 0.803, 119.5
     - 0.805, 125.5 / 0.805, 125.5
     - 0.798, 111.0 / 0.798, 111.0
     - 0.805, 125.5 / 0.805, 125.5
   * - loss to the ripple and to the offset (UI)
     - 0.003, 0.012 / 0.000, 0.010
     - 0.018, 0.015 / 0.004, 0.015
     - 0.030, 0.004 / 0.011, 0.007
     - 0.002, 0.021 / 0.000, 0.020
   * - step after a rise of the first aggressor's pad, four receivers (mV)
     - +1.14 / +0.20
     - +0.83 / +0.15
     - +1.58 / +0.28
     - +0.81 / +0.14
   * - Vref above its source at the first strobe edge of read 1 (mV)
     - 2.69 / 1.04
     - 2.66 / 0.82
     - 2.67 / 1.36
     - 2.66 / 0.82
   * - Vref time constant, fitted (ns)
     - 2.25 / 13.7
     - 2.92 / 20.6
     - 1.68 / 9.0
     - 3.01 / 20.8
   * - model eye at the sampler input (UI), and its error
     - 0.739, 1.75 % / 0.739, 2.15 %
     - 0.745, 4.86 % / 0.745, 4.43 %
     - 0.773, 6.04 % / 0.773, 3.27 %
     - 0.716, 0.60 % / 0.716, 1.65 %
   * - AMI eye at the sampler input (UI), and its error
     - 0.743, 1.14 % / 0.743, 1.54 %
     -
     -
     -
   * - energy (pJ/bit)
     - 0.329 / 0.329
     - 0.259 / 0.259
     - 0.452 / 0.452
     - 0.284 / 0.284
   * - ngspice CPU time of the lane (s)
     - 686 / 581
     - 693 / 671
     - 870 / 754
     - 644 / 663

The same runs with doubled wire at tt and ff, which the CI run does not have,
give 0 errors at both, an eye of 0.761 and 0.743 UI at the sampler input and
1.31 and 1.81 mV of ripple. At ff with doubled wire the model trained Vref code
43, and the pad eye is 0.774 UI at Vref against 0.798 UI at the best threshold
of 111.0 mV.

The kicks shrank by 5.6 to 5.7 times, close to the ratio of the capacitances
on Vref (5.1 to 5.8 times). The sum of one kick of each pad is now about
0.55 mV at ff. Most of the ripple that is left is the lane's start, which now
decays over 10 to 15 ns instead of 2 ns, so 0.8 to 1.4 mV of it remains at the
first strobe edge of read 1. The fit's time constant is less certain once it is
longer than the reads: against 2 kohm times the capacitance on Vref (12.2 ns
at tt, 14.9 ns at ss and 9.7 ns at ff) it comes out 7 % low to 38 % high, so
the charge of a receiver is read from the runs with 1 pF. The eye at the
sampler input opened by 0.020 UI at ff and by 0.003 to 0.008 UI at tt and ss.
The offset of the trained Vref from the pad's best threshold is now the larger
loss at every corner: the mean Vref lies 1.5 mV below the best threshold at tt,
2.5 mV above it at ss and 2.1 mV above it at ff. It comes from training on the
model and is not changed here. The ngspice CPU times were taken on a shared
machine and do not compare closely.

Results
-------

Every figure below is from schematic (transistor-level, pre-layout) simulation
of the whole lane in ngspice with the ASAP7 models, 144 bits a corner (a read of
eight seamless bursts and a one-burst read). The eyes are folded on the 125 ps
grid over each read: the pad against ``v(vref)`` and against a fixed threshold,
``dq_rx_out`` and ``d`` at half the supply, and ``d - db`` at zero between the
first and last sampling edges of a read. The margins are the worst over all 144
sampling edges, and over the first two of each read. The model eye is that of
the real-number model's lane testbench at the same codes and pattern, folded
over the same windows.

The lane as it is now, with 6 pF of Vref decoupling and the word timer
started armed, gave the figures below in the CI run of commit ``4e5b466`` on a
fresh clone (bench ``lane`` under ``signoff run signoff/dasher.toml -j 8``,
schematic, 144 bits a corner). The tables after it record the earlier runs
that the sections above refer to.

.. list-table:: Lane in the CI run of commit 4e5b466 (bench lane, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
   * - Vref, strobe, even and odd trim codes
     - 47, 46, 15, 17
     - 49, 37, 16, 16
     - 45, 48, 15, 17
     - 49, 40, 15, 17
   * - eye at the sampler input (UI)
     - 0.755
     - 0.727
     - 0.749
     - 0.728
   * - pad eye at Vref, at the best threshold (UI)
     - 0.793, 0.803
     - 0.785, 0.805
     - 0.781, 0.798
     - 0.785, 0.805
   * - Vref ripple over the reads, peak to peak (mV)
     - 1.32
     - 0.99
     - 1.81
     - 0.98
   * - model eye error against the transistors
     - 2.09 %
     - 3.48 %
     - 3.27 %
     - 1.66 %
   * - AMI eye error against the transistors
     - 1.48 %
     -
     -
     -
   * - energy (pJ/bit)
     - 0.329
     - 0.259
     - 0.452
     - 0.284
   * - ngspice CPU time of the lane (s)
     - 304
     - 304
     - 370
     - 295

The CPU times are below the budget of 480 s at every corner. They were taken
with the logic's flow on eight threads and the other benches sharing the
machine, as in the earlier CI runs, which gave 509 to 694 s.

The first table below comes from bench ``lane`` (``signoff sim
signoff/dasher.toml lane --corner CORNER``), which trains the codes on the model
at the corner (:doc:`lane_codes`) and then runs the transistor lane on them.

.. list-table:: Lane runs on the receiver pair and the latch (bench lane, signoff sim)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
   * - Vref, strobe and trim codes (even, odd)
     - 47, 46, 15 and 17
     - 51, 37, 15 and 17
     - 45, 48, 15 and 17
     - 49, 40, 15 and 17
   * - mean Vref over the reads (mV)
     - 117.9
     - 127.9
     - 112.8
     - 122.9
   * - pad eye at that Vref (UI)
     - 0.788
     - 0.772
     - 0.764
     - 0.783
   * - pad eye at the best threshold (UI), and that threshold (mV)
     - 0.803, 119.5
     - 0.805, 125.5
     - 0.798, 111.0
     - 0.805, 125.5
   * - eye at the ``dq_rx`` output (UI)
     - 0.751
     - 0.721
     - 0.726
     - 0.717
   * - eye at the sampler input (UI)
     - 0.752
     - 0.710
     - 0.729
     - 0.720
   * - model eye at the sampler input (UI), and its error
     - 0.739, 1.75 %
     - 0.745, 4.86 %
     - 0.773, 6.04 %
     - 0.716, 0.60 %
   * - AMI eye at the sampler input (UI), and its error
     - 0.743, 1.14 %
     -
     -
     -
   * - worst setup and hold, all edges (ps)
     - 39.5, 39.9
     - 33.0, 37.7
     - 36.6, 40.8
     - 33.2, 39.1
   * - worst setup and hold, first two edges of each read (ps)
     - 53.0, 39.9
     - 49.5, 37.7
     - 48.2, 40.8
     - 49.9, 39.1
   * - first high phase after the preamble: rebuilt strobe, ``clk_even`` (ps)
     - 98.4, 101.9
     - 97.1, 99.4
     - 99.4, 103.8
     - 98.3, 99.0
   * - median high phase: pads, rebuilt strobe (ps)
     - 124.8, 127.5
     - 124.8, 129.1
     - 124.7, 126.9
     - 124.8, 130.7
   * - mean model less transistor edge, ``clk_even`` / ``clk_odd`` (ps)
     - -1.37 / -1.36
     - -0.52 / -0.89
     - -0.03 / +0.45
     - +0.11 / -0.72
   * - energy, one DQ bit with its DQS path (pJ/bit)
     - 0.329
     - 0.259
     - 0.452
     - 0.284
   * - ngspice CPU time of the lane (s)
     - 666
     - 637
     - 726
     - 565

The columns come from ``signoff sim signoff/dasher.toml lane --corner CORNER
--at wirescale=1 -j 1``, and ``--at wirescale=2`` for the last, which train the
codes on the model at the corner and run the transistor lane on them, 144 bits
each. They were run with 1 pF of Vref decoupling, and the section on Vref
ripple gives the lane with 6 pF. At ss the model trained Vref 51, 2.4 mV above
the pad's best threshold, where the lane with one receiver trained 50, so the pad eye at Vref is 0.772 UI
against 0.805 UI at the best threshold, and the model eye comes out 4.4 ps wider
than the transistors'. At ff it trained Vref 45, 1.8 mV above the best
threshold, against 43 with one receiver. The model's eye is compared with the
transistors' at tt only by the specification, and its error is 4.86 % at ss and
6.04 % at ff. The lane at ff keeps its 2 ps time step. The CI run of commit
``f0285d6`` on a fresh clone (``signoff run signoff/dasher.toml -j 8``) printed
the same errors, eyes, margins, model and AMI figures and energies at all four
columns, with ngspice CPU times of 686, 693, 870 and 644 s on a machine that
the other benches and the logic's flow shared.
Every row of the lane that these runs print is met, the rows with doubled wire
among them (``prbs_wire``, ``prbs_bits_wire``, ``eye_slow_wire``). The model's
training at ss with doubled wire, which found no window with the gate's
stretch, now ends with status ok, and bench ``model`` gives
``model_training_wire`` 0 failures there (``signoff sim signoff/dasher.toml
model --corner ss --at wirescale=2``).

The stage figures are read from the run's waveforms: the rebuilt strobe is the
latch output in ``dqs_gate``, and the high phases are folded over the first
read. The rebuilt strobe keeps the duty of the pads' zero crossings plus the
latch's lag (2.7 ps at tt and 5.9 ps at ss with doubled wire in these runs),
and the trims, 15 and 17 at both, take it out. The model's clock edges agree
with the transistors' within 1.4 ps on average and 2.5 ps at worst over the
72 edges of each clock.

The energy at tt rises from 0.254 to 0.329 pJ/bit, which is the second
``dqs_rx`` (0.63 mW at 4 GHz, ``bench/rx_power.sp``). The CPU times were taken
on a machine shared with up to seven other ngspice runs. On that machine the
lane at ss before this change (one receiver and the gate's stretch, at the
trained ss codes, ``python3 -m dasher.lane`` by hand through ``lane.run``) took
652 s with wirescale 1 and 579 s with wirescale 2, against the 381 s that the
CI run recorded with wirescale 1. The lane deck holds 20 devices more than
before (the second ``dqs_rx``, 4 more in the gate and 2 in ``dq_split``, 6 fewer
in ``clk_buf``), about 2 %. The lane at ss with doubled wire took 565 s against
579 s before the change on the same machine.

.. list-table:: Lane runs at the trained codes with one receiver and the gate's stretch (bench lane, CI run of the leaner back end)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
   * - Vref, strobe and trim codes (even, odd)
     - 47, 44, 14 and 18
     - 50, 34, 16 and 16
     - 43, 48, 11 and 21
   * - mean Vref over the reads (mV)
     - 117.9
     - 125.4
     - 107.9
   * - pad eye at that Vref (UI)
     - 0.788
     - 0.791
     - 0.771
   * - pad eye at the best threshold (UI), and that threshold (mV)
     - 0.803, 119.5
     - 0.805, 125.5
     - 0.798, 111.0
   * - eye at the ``dq_rx`` output (UI)
     - 0.752
     - 0.749
     - 0.742
   * - eye at the sampler input (UI)
     - 0.757
     - 0.729
     - 0.755
   * - model eye at the sampler input (UI), and its error
     - 0.752, 0.60 %
     - 0.741, 1.66 %
     - 0.754, 0.04 %
   * - worst setup and hold, all edges (ps)
     - 38.9, 39.0
     - 33.6, 39.0
     - 37.9, 42.6
   * - worst setup and hold, first two edges of each read (ps)
     - 51.8, 39.0
     - 49.7, 39.0
     - 50.1, 42.6
   * - energy, one DQ bit with its DQS path (pJ/bit)
     - 0.254
     - 0.202
     - 0.344
   * - ngspice CPU time of the lane (s)
     - 380
     - 381
     - 488
   * - CPU time of the whole bench (s)
     - 622
     - 623
     - 732

The eye at the sampler input at ss is 0.729 UI against the specification's
0.5 UI and the plan's target of 0.62 UI. The lane at ff keeps a 2 ps time step
and takes 488 s, above the budget of 480 s (8 minutes). Before the leaner back
end the same bench gave 773, 811 and 838 s for the lane and 972 to 1040 s for
the whole bench, with eyes of 0.758, 0.730 and 0.753 UI.

The second table comes from runs by hand at the development codes of
``bench/lane_codes.toml`` (``python3 -m dasher.lane --corner CORNER --codes
bench/lane_codes.toml``), with Vref at the pad's best threshold.

.. list-table:: Lane runs at the codes of bench/lane_codes.toml
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
   * - Vref code, mean Vref over the reads (mV)
     - 48, 120.4
     - 50, 125.4
     - 44, 110.4
   * - pad eye at that Vref (UI)
     - 0.785
     - 0.790
     - 0.778
   * - pad eye at the best threshold (UI), and that threshold (mV)
     - 0.803, 119.5
     - 0.804, 125.5
     - 0.798, 111.0
   * - eye at the ``dq_rx`` output (UI)
     - 0.749
     - 0.748
     - 0.753
   * - eye at the sampler input (UI)
     - 0.734
     - 0.732
     - 0.738
   * - worst setup and hold, all edges (ps)
     - 37.1, 37.6
     - 37.0, 36.2
     - 40.0, 38.1
   * - worst setup and hold, first two edges of each read (ps)
     - 50.6, 37.6
     - 52.9, 36.2
     - 51.7, 38.1
   * - energy, one DQ bit with its DQS path (pJ/bit)
     - 0.257
     - 0.205
     - 0.349
   * - ngspice CPU time (s)
     - 863
     - 851
     - 873

Between the pad and the sampler input the eye closes by 6.4 ps at tt,
7.2 ps at ss and 5.0 ps at ff, of which ``dq_rx`` takes 4.5, 5.3 and 3.1 ps. The
deskew line at code 0 and ``dq_split`` take the rest, mostly as a difference
between rising and falling delay that adds to that of ``dq_rx`` while Vref sits
at the pad's best threshold (see :doc:`blocks/split`). The three runs shared
the machine, so their CPU times are those of runs side by side.

CPU time
--------

ngspice evaluates every BSIM-CMG instance at every Newton iteration, and the
lane holds its step to a few picoseconds over the whole run, so the CPU time
goes with the number of devices. On the lane deck cut to 8 ns at tt, 202 of
228 s went to device evaluation, and two more demultiplexers (448 devices) added
34 % (``rusage all`` runs, old back end). The back end was therefore rebuilt
with fewer devices (see :doc:`blocks/backend` and :doc:`blocks/dqs_gate`), and
the lane now takes a maximum step of 3 ps at tt and ss and a reltol of 2e-3. At
ff, steps of 2.5 and 3 ps stopped with a time step too small at 3.8 ns, near
the first sampling edges, so ff keeps 2 ps.

.. list-table:: Devices of the lane deck
   :header-rows: 1

   * - Block
     - Old back end
     - New back end
   * - ``dqs_gate``
     - 220
     - 190
   * - ``word_timer``
     - 205
     - 92
   * - ``demux``, two in the lane
     - 448
     - 180
   * - rest of the lane and the bench models
     - 723
     - 719
   * - lane deck
     - 1596
     - 1181

The table below compares runs by hand at the codes that the bench trained at
each corner in the runs of the first table (``python3 -m dasher.lane --corner
CORNER --codes FILE``, with those codes in FILE), with the old figures. All are
schematic runs of 144 bits. The runs shared the machine with up to six other
ngspice jobs, which moves the CPU time by 10 to 20 %.

.. list-table:: Lane runs with the new back end at the trained codes
   :header-rows: 1

   * - Figure
     - tt, old, 2 ps
     - tt, new, 2 ps
     - tt, new, 3 ps
     - tt, new, 3 ps, reltol 2e-3
     - ss, new, 3 ps, reltol 2e-3
     - ff, new, 2 ps, reltol 2e-3
   * - bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
   * - eye at the sampler input (UI)
     - 0.758
     - 0.758
     - 0.757
     - 0.758
     - 0.732
     - 0.756
   * - eye at the ``dq_rx`` output (UI)
     - 0.751
     - 0.751
     - 0.753
     - 0.752
     - 0.723
     - 0.741
   * - worst setup and hold, all edges (ps)
     - 36.9, 40.8
     - 35.9, 41.8
     - 35.9, 41.9
     - 35.6, 42.4
     - 35.8, 40.5
     - 40.3, 40.3
   * - worst setup and hold, first two edges of each read (ps)
     - 50.3, 40.8
     - 49.3, 41.8
     - 49.1, 41.9
     - 48.6, 42.4
     - 46.1, 40.5
     - 52.6, 40.3
   * - energy (pJ/bit)
     - 0.257
     - 0.255
     - 0.255
     - 0.254
     - 0.202
     - 0.345
   * - ngspice CPU time of the lane (s)
     - 773
     - 532
     - 473
     - 427
     - 438
     - 510

The old column is the run of bench ``lane`` in the first table. Between the
2 ps and the 3 ps run at tt the eyes move by at most 0.0025 UI (0.3 ps) and the
margins by at most 0.22 ps. The last three columns ran with the idle
pull-downs that ``dqs_rx`` has since gained. On that receiver the default
reltol gave at tt 0 of 144 bits wrong, 0.757 UI, margins of 35.3 and 42.2 ps
(49.1 and 42.2 ps on the first edges) and 0.254 pJ/bit in 518 s, so a reltol of
2e-3 moves the eyes by at most 0.0014 UI and the margins by at most 0.52 ps.
The lane deck uses both (``MAX_STEP`` and ``RELTOL`` in ``dasher/lane.py``). The old ss and ff runs of the first table gave eyes of
0.730 and 0.753 UI. With the default reltol the new lane gave 0.732 UI at ss
(3 ps, 591 s) and 0.755 UI at ff (2 ps, 591 s), both with 0 of 144 bits wrong.

Bench ``lane`` at tt with the new back end, 3 ps steps and a reltol of 2e-3
(``signoff sim signoff/dasher.toml lane --corner tt``) trained Vref one step
lower than before (code 46, strobe 50, trims 8 and 24) and met every row: 0 of
144 bits wrong, an eye of 0.730 UI at the sampler input, 0.254 pJ/bit and a
model eye error of 1.28 %, with 445 s of ngspice CPU for the lane and 671 s for
the whole bench. The lower Vref costs 0.024 UI at the pad (0.764 against
0.788 UI) and 0.028 UI at the sampler input. A run with the default
reltol, on the receiver without its idle pull-downs, took 485 s and gave
0.729 UI. At ss the bench trained Vref 50, strobe 42 and trims 9 and 23 and met
every row with 0 of 144 bits wrong, an eye of 0.731 UI at the sampler input
against the specification's 0.5 UI, 0.202 pJ/bit and a model eye error of
1.29 %, with 359 s of ngspice CPU for the lane. At ff (2 ps steps) it trained
Vref 43, strobe 55 and trims 7 and 25 and met every row with 0 of 144 bits
wrong, 0.756 UI, 0.345 pJ/bit and a model eye error of 0.24 %, in 504 s.

What was not run
----------------

* With one receiver, the lane at ss with doubled wire loads compared 81 of 128
  bits wrong on the first back end and 73 of 136 on the leaner one, because the
  first strobe pulse after the static preamble (76 ps at the gate) did not reach
  the sampler clocks. With the gate's stretch, training on the model found no
  window there. Both belong to the receiver and gate that the receiver pair and
  the latch replace (:doc:`failures`).
* The lane on the receiver pair and the latch was run at every corner and at ss
  with doubled wire loads, on a machine shared with other runs, so its CPU times
  are not those of an idle machine.
* The receivers of the other seven bits switch in two groups that follow the
  two aggressor pads, not with seven streams of their own.
