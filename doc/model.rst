Real-number model
=================

The real-number model stands in for the analog slice of the byte lane, its
channel and the DRAM, so that the byte-lane logic can be trained and long PRBS
runs can be made in Verilator. It is SystemVerilog in ``model/``, one module a
block, and every figure it uses comes from a parameter file that ngspice runs
of the transistor blocks write at one corner. Every port between the model
and the logic is digital.

.. code-block:: text

   dram ── channel ──┬── dq_rx ── delay_line (deskew) ── dq_split ──┬── sampler ── demux ──> word bits 0, 2, 4, 6
     (8 DQ, DQS)     │     Vref ┘                                  └── sampler ── demux ──> word bits 1, 3, 5, 7
                     ├── dqs_rx (rise) ──┬── dqs_gate ── delay_line (strobe) ── clk_buf ── clk_even, clk_odd
                     └── dqs_rx (fall) ──┘  gate_en ──┘                            └── word_timer ── word_clk

The DRAM, the channel, the Vref source, eight DQ bit slices and one strobe path
sit in ``byte_model``. Time is in picoseconds at a precision of 1 fs, so edge
times are not rounded to the picosecond.

Ports and settings
------------------

.. list-table:: byte_model ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - controller clock, 1 GHz, on which the DRAM takes its read command
   * - ``dram_read``, ``dram_bursts``
     - input
     - 1, 3
     - read command, high for one cycle, and its bursts code b (b+1 bursts)
   * - ``odt_en``
     - input
     - 1
     - termination on every pin; the model carries data only with it high
   * - ``rx_en``
     - input
     - 1
     - receiver bias; the receivers hold their outputs low without it
   * - ``gate_en``, ``bursts``
     - input
     - 1, 3
     - gate request and the burst count of the gate; ``gate_en`` reaches the gate 15 ps after it changes
   * - ``vref_code``
     - input
     - 8
     - Vref = code x 2.5 mV
   * - ``strobe_therm``, ``deskew_therm``
     - input
     - 127, 8 x 127
     - delay codes as thermometers, DQ bit k in ``deskew_therm[127k+126:127k]``
   * - ``trim_even_therm``, ``trim_odd_therm``
     - input
     - 32, 32
     - 5-bit trims as thermometers, bit 31 low
   * - ``word``
     - output
     - 64
     - word of DQ bit k in ``word[8k+7:8k]``, bit j the j-th bit of the word in time
   * - ``word_clk``
     - output
     - 1
     - load pulse, the logic takes ``word`` on its falling edge
   * - ``open``
     - output
     - 1
     - high while the gate is open

``byte_model.undecided`` counts the samples that fell into a sampler's
aperture over the whole byte. The parameter ``LATENCY_PS`` fixes the DRAM
latency for a testbench; at 0 the plusarg below sets it.

.. list-table:: Plusargs
   :header-rows: 1

   * - Plusarg
     - Default
     - Effect
   * - ``+params=PATH``
     - none, required
     - parameter file of the corner
   * - ``+latency_ps=L``
     - 12000
     - first rising DQS edge L after the clk edge that takes the read
   * - ``+seed=N``
     - 1
     - seed of every random stream
   * - ``+noise_mv=X``
     - 0
     - rms noise added to the input of each receiver, drawn anew every 125 ps
   * - ``+jitter_ps=X``
     - 0
     - rms jitter added to every edge of ``clk_even`` and ``clk_odd``
   * - ``+offset_sigma_mv=X``
     - 0
     - each DQ receiver draws an offset of ``dq_rx_offset_mean_mv`` plus X times a unit Gaussian
   * - ``+zero_offset_bit=K``
     - none
     - DQ bit K keeps a zero offset, as the transistor lane's victim has
   * - ``+no_strobe``
     - off
     - the DRAM drives DQ but never DQS, so the strobe stays released
   * - ``+stuck_bit=K``
     - none
     - the DRAM never toggles DQ bit K

A missing or unreadable parameter file, a record that is missing, repeated or
unknown, a count that does not match, a value that is not a number, and a file
that does not end in ``end 0`` stop the simulation with ``$fatal`` and a message
that names the file and the record. A delay code that is not a thermometer code
stops it too, when the line first uses it, and so does a plusarg above that is
given a value that is not a number.

DRAM and channel
----------------

``dram`` takes a read command on a rising ``clk`` edge and starts the read L
later. It drives DQS low for 8 UI of static preamble, toggles it 8(b+1) times
edge-aligned with DQ, holds it low for 1 UI of postamble, and then releases
it. Every read restarts each DQ bit k at its own PRBS7 phase and launches it
with its own skew:

.. list-table:: DQ bits of the byte
   :header-rows: 1

   * - DQ bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - PRBS7 phase
     - 13
     - 27
     - 42
     - 62
     - 86
     - 99
     - 111
     - 118
   * - skew against DQS (ps)
     - -20
     - +10
     - -30
     - +30
     - 0
     - -10
     - +20
     - -30

Each driver is an open-circuit source of vddq x data behind 40 ohm, and a
released driver counts as 0 V. ``channel`` adds to each pad its idle level and
every step of the sources convolved with a measured step response:

.. code-block:: text

   v_dq(k, t) = v_idle + sum over steps of bit k      dV s_self(t - t_s)
                       + sum over steps of bit k - 1  dV s_agg1(t - t_s)
                       + sum over steps of bit k + 1  dV s_agg2(t - t_s)
   v_t - v_c  = v_t,idle - v_c,idle + sum dV_diff s_diff(t - t_s),   dV_diff = dV_t - dV_c
   (v_t + v_c)/2 = (v_t,idle + v_c,idle)/2 + sum dV_cm s_cm(t - t_s), dV_cm = (dV_t + dV_c)/2

The neighbours are taken around the byte, so bit 7 is agg1 of bit 0 and bit 0 is
agg2 of bit 7. A response is sampled at 1 ps, interpolated linearly for a step
time between samples, and held at its last sample. The pad shows the
undershoot, the crosstalk and the displaced first strobe pulse after the static
preamble because they are in the responses, which include the termination, the
pad capacitance and the receiver inputs.

When a source moves, the channel writes the response ahead into ring buffers:
at 1 ps while it carries the edge and its reflections, and every 16 ps after
that, where the samples interpolate it. The change-over sits, for each
response, where the 16 ps interpolation stays within 20 uV/V. The pads are then
published in blocks of up to 64 samples, because no step reaches a pad before
the channel's delay (about 425 ps), and the channel stops while no response is
moving. A change of Vref asks for 1 ns of samples so that the receivers follow
it, and the receivers take it from the next block, at most 64 ps later.

Receivers
---------

``dq_rx`` and ``dqs_rx`` time their output edges from the pad samples through
the same equation:

.. code-block:: text

   dq_rx:   x = v(pad) - Vref - offset + noise
   dqs_rx:  x = v(pad_t) - v(pad_c) - builtin(cm) + noise,   cm = (v(pad_t) + v(pad_c)) / 2

   n identical sections, each over one 1 ps sample with its input u linear between samples:
   y1 = a y0 + b u0 + c u1,   a = exp(-1 / tau),   c = 1 - tau (1 - a),   b = 1 - a - c

   output rises at (rising zero crossing of the last section) + rise(cm)
   output falls at (falling zero crossing of the last section) + fall(cm)

A zero crossing is interpolated linearly between samples, and cm at that time
is interpolated in the parameter file's grid and held at its ends. The built-in
offset of ``dqs_rx`` is taken at the common mode of every sample, so an idle
strobe reads low as it does on the transistors. Vref is ideal (see the last
section).

The strobe pair feeds two instances of ``dqs_rx``, as it does on the
transistors: rx_rise with ``pad_t`` on DQS_t, and rx_fall with ``pad_t`` on
DQS_c, each with its own noise stream. rx_rise rises where DQS_t - DQS_c passes
+builtin(cm) and rx_fall where it passes -builtin(cm), each through the filter
and its rising delay, so the first strobe pulse after the preamble carries the
displacement and the slope of the pads as the transistors see them.

Timing blocks
-------------

Every block below passes its input's edges with a fixed delay for each edge
direction. A pulse narrower than the difference between the rise and fall
delays is swallowed whole (``edge_queue``).

``dqs_gate`` holds the latch of the transistor gate: a rising edge of rx_rise
sets the strobe and a rising edge of rx_fall clears it, and between them it
keeps its state. It opens when ``gate_en`` rises, once the request has reached
its enable latch (``gate_open_ps``) while the strobe is low, or at the next
falling edge if the strobe is high then. It clears its count on every rising
``gate_en``. While open it passes each strobe edge, the rising one
``gate_rise_ps`` after the rising edge of rx_rise and the falling one
``gate_fall_ps`` after the rising edge of rx_fall, counts the falling ones, and
closes itself after falling edge 8(b+1), which passes whole. A low ``gate_en``
closes it at once with the strobe low, or after the next falling edge. The two
delays hold the latch's lag of its clear behind its set (4.1 ps at tt in
``tests/cases/typical.params``).

``delay_line`` takes the delay of its code for each edge from the table of that
line. ``clk_buf`` starts ``clk_even`` on the rising and ``clk_odd`` on the falling
edge of the strobe, each through the delay of its trim code, and adds the
jitter. ``dq_split`` gives the zero crossing of d - db. The transistor gate
drives the strobe line with the strobe inverted, and the model keeps the
strobe's own polarity instead: the strobe line (``INVERTED``) takes a rising
strobe edge from the falling table of the line, and ``clk_buf`` (``INVERTED``)
times ``clk_even`` from ``clk_odd_ps``, the table of the half of ``clk_buf`` that
makes it, at the even trim code, and ``clk_odd`` from ``clk_even_ps`` at the odd
code.

``sampler`` takes the level of d at the instant ``t_clk + sampler_offset_ps``.
A crossing of d within half the aperture of that instant makes the bit
undecided; it is then a seeded random bit and is counted. q follows at
``t_clk + sampler_clk_q_ps``. ``demux`` writes each bit into slot k modulo 4 by
the k-th rising clock edge since ``open`` rose, through a latch that is
transparent while the clock is high, and moves the four slots to its outputs
``demux_q_ps`` after ``load`` rises. ``word_timer`` counts ``clk_odd`` edges from
the rising edge of ``open`` and fires ``load`` and ``word_clk`` ``load_delay_ps``
after every fourth one, ``load_width_ps`` wide.

Modules and their parameters
----------------------------

.. list-table::
   :header-rows: 1

   * - Module
     - Records of the parameter file
     - What the transistor run measures
   * - ``dram``
     - ``corner_vddq``
     - none, the DRAM is a bench model
   * - ``channel``
     - ``dq_self_step``, ``dq_agg1_step``, ``dq_agg2_step``, ``dq_idle_v``, ``dqs_diff_step``, ``dqs_cm_step``, ``dqs_idle_v``
     - step responses at the pads of the channel with term, dq_rx, dqs_rx and rx_bias on the pads
   * - ``term``
     - ``odt_ohm``, ``pad_ff``
     - termination and pad capacitance, held for the record (they are inside the responses)
   * - ``rx_bias``
     - ``bias_ua``
     - supply current, for the record
   * - ``dq_rx``
     - ``dq_rx_poles``, ``dq_rx_tau_ps``, ``dq_rx_cm_v``, ``dq_rx_rise_ps``, ``dq_rx_fall_ps``, ``dq_rx_offset_mean_mv``, ``dq_rx_offset_sigma_mv``
     - output edges against overdrive, input slope and common mode, fitted to the filter; offsets of fixed mismatch seeds
   * - ``dqs_rx``
     - ``dqs_rx_poles``, ``dqs_rx_tau_ps``, ``dqs_rx_cm_v``, ``dqs_rx_builtin_mv``, ``dqs_rx_rise_ps``, ``dqs_rx_fall_ps``
     - the same fit, and the built-in offset over the common mode
   * - ``dqs_gate``
     - ``gate_rise_ps``, ``gate_fall_ps``, ``gate_open_ps``, ``open_rise_ps``, ``open_fall_ps``
     - pass delays of the open gate and the opening and closing times
   * - ``delay_line``
     - ``strobe_line_rise_ps``, ``strobe_line_fall_ps``, ``deskew_line_rise_ps``, ``deskew_line_fall_ps``
     - delay at every code on both edges, from its driver to its load
   * - ``clk_buf``
     - ``clk_even_ps``, ``clk_odd_ps``
     - strobe line output to the clock of each half of ``clk_buf`` (the even
       half follows its input) at every trim code
   * - ``dq_split``
     - ``split_rise_ps``, ``split_fall_ps``
     - deskew line output to the crossing of d - db
   * - ``sampler``
     - ``sampler_offset_ps``, ``sampler_aperture_ps``, ``sampler_clk_q_ps``
     - centre and width of the undecided window, clock to q
   * - ``word_timer``, ``demux``
     - ``load_delay_ps``, ``load_width_ps``, ``demux_q_ps``
     - load after the fourth ``clk_odd`` edge, its width, word after ``load``

The file also holds ``dq_rx_noise_mv`` and the fit residuals, which the model
bench reports and passes on as plusargs.

Measuring the parameters
------------------------

``python3 -m dasher.blocks --corner CORNER --folder DIR`` writes ``DIR/model.params``
from 23 short ngspice decks of the transistor blocks at the corner, two at a
time. The model and lane benches call the same code inside ``signoff``, which
hands them its own corner header and netlist, so every parameter comes from the
very netlist that the lane simulates. No bench keeps a file for another, and
every run measures again from the sources. The decks work as follows.

* The channel's step responses come from one ``.ac`` run of the channel with
  40 ohm Thevenin sources into the lane's pads (``term`` with ODT on, ``dq_rx``
  with Vref behind 2 kohm and 1 pF, both ``dqs_rx`` with their pull-ups,
  ``rx_bias``),
  linearised with DQ at half of vddq and DQS in its preamble, and an inverse FFT
  of each response times the spectrum of the 25 ps edge. The idle levels come
  from an operating point with every source at 0. A transient of a one-burst
  read through ``bench/dram.sp`` then checks the superposition.
* The receivers are driven by ideal ramps of 10 to 100 mV of overdrive, with
  25, 100 and 200 ps edges, at each common mode of the grid. The filter of the
  model is run in Python on the very input waveforms, and the number of poles,
  the time constant and the fixed delays are fitted to the output edges by
  least squares. The edges of the channel's own read enter the ``dqs_rx`` fit
  with the same total weight as the deck's, because a linear filter cannot
  follow isolated 10 mV edges and the channel's strobe at once. Both strobe
  receivers' edges of that read enter it, rx_fall's with its inputs swapped,
  and each receiver is loaded by a copy of its own input stage of the gate.
* The offset of ``dq_rx`` comes from 30 seeds of ``delvtrand``, 10 mV over the
  square root of each device's fins, each a DC sweep of the input. Its noise is
  the output noise of a ``.noise`` run from 1 MHz to 100 GHz over the gain at
  1 MHz. The built-in offset of ``dqs_rx`` is swept over the common modes that
  the strobe sees.
* A delay line is composed cell by cell. Chains of eight ``dl_cell`` in every
  load state give each cell's delay for its own loads and those of the cell
  before it (the cell after it moves the delay by less than 0.01 ps). Copies of
  the gate's output NAND and of the ``dq_rx`` output stage drive the heads, and
  the real ``clk_buf`` and ``dq_split`` load the tails. Whole lines at a few
  codes check the composition.
* The trims of ``clk_buf`` are composed from five measured pairs of codes in the
  same way. The gate, ``dq_split``, the sampler and the back end each have a
  deck of their own, with the lane's loads.

.. list-table:: Parameters measured at each corner (``python3 -m dasher.blocks``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - superposition error while driven, DQ pad / DQS differential (mV)
     - 1.65 / 2.98
     - 1.55 / 3.04
     - 1.66 / 2.79
   * - ``dq_rx`` filter, fit residual over all edges (ps rms)
     - 1 pole of 16.0 ps, 2.35
     - 1 pole of 19.9 ps, 2.89
     - 1 pole of 13.2 ps, 2.08
   * - ``dqs_rx`` filter, fit residual over all edges (ps rms)
     - 1 pole of 21.3 ps, 3.78
     - 1 pole of 23.4 ps, 4.16
     - 1 pole of 18.1 ps, 4.44
   * - ``dq_rx`` offset over 30 seeds, mean and sigma (mV)
     - -0.08, 2.81
     - -0.35, 3.06
     - 0.07, 2.72
   * - ``dq_rx`` input noise (mV rms)
     - 0.474
     - 0.722
     - 0.418
   * - ``dqs_rx`` built-in offset at 0.125 V common mode (mV)
     - 29.5
     - 30.3
     - 30.8
   * - largest error of the composed lines against whole lines (ps)
     - 0.30
     - 0.61
     - 0.20
   * - sampler undecided window from the clock edge (ps)
     - -3.7 to 6.5
     - -5.7 to 8.8
     - -2.5 to 4.9

The tt column of the ``dqs_rx`` row comes from the measurement of
``tests/cases/typical.params`` on the receiver pair (both receivers' reads in
the fit, 90 edges); the ss and ff columns and every other row were measured
with one receiver and were not measured again, except that the lane bench's own
measurement at ss with doubled wire gave a ``dqs_rx`` fit of one pole of 29.2 ps
and 4.43 ps rms over 88 edges. The ngspice decks take 73 to 110 CPU seconds a
corner, against a budget of 180 s, and vary with the load of the machine. The
pair's measurement at tt took 102.6 s. The superposition error grows to
9 to 22 mV once the strobe is released, because the model takes a released
driver as 0 V behind 40 ohm, and the gate has closed by then. The self and strobe
responses are cut after about 10 ns, where the skin-effect tail still lies
2.3 mV per volt below its final value.

Lane testbench
--------------

``bench/model_lane_tb.sv`` drives the model as the transistor lane bench drives
the transistor lane: a read of eight seamless bursts at 2.5 ns and a read of one
burst 21 ns later, ``gate_en`` on the 1 ns grid with the given lead, one deskew
code for all eight bits, no noise, jitter or offset. Time 0 is the transistor
lane's time 0. It compares the 144 bits of DQ bit 3 with those sent, bit 0 of a
read against bit 0 of its first word, and prints ``errors = N``, ``bits = N`` and
``undecided = N``.

.. list-table:: Plusargs of the lane testbench
   :header-rows: 1

   * - Plusarg
     - Use
   * - ``+vref_code``, ``+strobe_code``, ``+deskew_code``, ``+trim_even``, ``+trim_odd``, ``+gate_lead``
     - codes, all required
   * - ``+trace=PATH``
     - eye dump: ``d TIME_PS RISE`` for each edge of bit 3's d, ``clk_even TIME_PS`` and ``clk_odd TIME_PS`` for each rising edge, ``word TIME_PS B0 .. B7`` for each of bit 3's words
   * - ``+stages=PATH``
     - crossings of every stage ahead of the sampler: ``pad`` (bit 3's pad against Vref), ``rx``, ``line``, ``dqs_pad``, ``dqs_rise``, ``dqs_fall``, ``dqs`` (the latch), ``dqs_g``, ``strobe``, ``open``, ``word_clk``
   * - ``+waves=PATH``
     - bit 3's pad, Vref and both DQS pads at every picosecond

The model bench builds and runs it for the lane bench. To run it by hand, for
example at the lane's hand-swept tt codes, build it with the packages first and
``model/model.vlt`` before them::

    verilator --binary --timing --no-sched-zero-delay -j 1 -MAKEFLAGS OPT_FAST=-O2 \
        --top-module model_lane_tb -Mdir build/model_lane -o model_lane_tb \
        model/model.vlt model/model_params.sv model/model_random.sv model/receiver_filter.sv \
        model/edge_queue.sv model/term.sv model/rx_bias.sv model/channel.sv model/dram.sv \
        model/dq_rx.sv model/dqs_rx.sv model/dqs_gate.sv model/delay_line.sv model/dq_split.sv \
        model/clk_buf.sv model/sampler.sv model/demux.sv model/word_timer.sv model/byte_model.sv \
        bench/model_lane_tb.sv
    build/model_lane/model_lane_tb +params=tests/cases/typical.params +vref_code=48 +strobe_code=45 \
        +deskew_code=0 +trim_even=13 +trim_odd=28 +gate_lead=1 +trace=build/model_lane/trace.txt

Every wait in the model is guarded to be positive, so the model is built with
``--no-sched-zero-delay``. The build takes about 40 s.

Agreement with the transistors
------------------------------

The table compares the model's lane testbench with the transistor lane
(bench ``lane``, schematic, pre-layout) at the same codes, 144 bits each, with
no noise, jitter or offset in the model. The model used the parameter files
that ``python3 -m dasher.blocks --corner CORNER`` wrote at each corner
(``tests/cases/typical.params`` at tt). The codes were the lane's
hand-swept codes (vref, strobe, deskew, trims: 48, 45, 0, 13, 28 at tt; 50, 34,
0, 17, 30 at ss; 44, 56, 0, 5, 28 at ff; gate lead 1). Both sides read every bit
right.

.. list-table:: Model against transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - eye at the pad against Vref, transistors / model (UI)
     - 0.785 / 0.805
     - 0.790 / 0.806
     - 0.778 / 0.801
   * - eye at the dq_rx output (UI)
     - 0.749 / 0.771
     - 0.748 / 0.730
     - 0.753 / 0.775
   * - eye at the sampler input (UI)
     - 0.734 / 0.768
     - 0.732 / 0.740
     - 0.738 / 0.777
   * - model eye error at the sampler input (limit 20 % at tt)
     - 4.6 %
     - 1.1 %
     - 5.3 %
   * - mean of model minus transistor data crossings at the sampler input, rising / falling (ps)
     - -1.1 / +0.1
     - -1.4 / +0.5
     - -1.0 / -0.2
   * - mean of model minus transistor clock edges, clk_even / clk_odd (ps)
     - -0.3 / +1.3
     - +0.3 / +2.6
     - +0.2 / +1.0
   * - worst setup and hold, transistors / model (ps)
     - 37.1, 37.6 / 39.8, 38.1
     - 37.0, 36.2 / 39.4, 36.8
     - 40.0, 38.1 / 43.7, 38.9

The table above was taken with one strobe receiver and the gate's stretch. The
first strobe edges after the static preamble agreed within 1.5 ps at the
receiver output at every corner, and the first ``clk_odd`` edge of a read at ss
came 11.6 ps earlier on the transistors than in the model (see below).

With the receiver pair and the latch, bench ``lane`` compares the model with the
transistor lane at the codes trained on the model (:doc:`lane`). At tt the model
eye at the sampler input is 0.739 UI against 0.752 UI (1.75 %), and at ss with
doubled wire 0.716 UI against 0.720 UI (0.60 %). Over the 72 edges of each
clock the model's edges lie 1.37 ps (``clk_even``) and 1.36 ps (``clk_odd``)
ahead of the transistors' on average at tt, and 0.11 ps behind and 0.72 ps
ahead at ss with doubled wire. The first ``clk_even`` edge of a read agrees
within 0.1 ps at tt and 2.1 ps at ss with doubled wire, and the first
``clk_odd`` edge within 1.4 and 1.1 ps, so the model now carries the first
strobe pulse that the pair and the latch make. These figures come from the
run's waveforms and the model's trace in its folder, read by hand.

Simulation cost
---------------

The channel's work grows with the number of source steps and the receivers'
with the number of 1 ps samples, so the cost follows the reads and not the
idle time between them. The logic bench at tt (``python3 -m dasher.logic_bench``,
model, no noise) simulated 62 us, the whole training of 61,014 controller cycles
and its PRBS, late-gate, spacing and burst cases, in 22.4 s of CPU on a machine
shared with other jobs. Its Verilator build of the logic and the model took
45 s.

Fault in the delay cell
-----------------------

The model carries the block measurement into training, so a slip in a measured
block can fail a model row. ``tests/faults/dl_cell_unit_fins.patch`` draws the
eight unit loads of ``dl_cell`` with 1 fin in place of 11. The cell still works,
but every step of the delay lines and of the ``clk_buf`` trims shrinks about
elevenfold (measured at tt). The sign-off configuration lists the patch as fault
``dl_cell_unit_fins``, which must fail ``model_training`` (figure ``failures`` of
bench ``model``).

The patched strobe line spans 20 to 27 ps, where the strobe must be delayed by
a quarter of its period (62.5 ps) against the data. The model's eye at the
sampler input is 0.74 to 0.78 UI (92 to 97 ps, see above), far wider than that
span, so no bit's window fits inside the sweep. Read centring must therefore
end with ``no_window`` (a window that is empty at every strobe code) or
``code_range`` (a window cut by an end of the sweep). In the runs below, the
late bits 1, 3 and 6 had an empty window on at least one sampler at every
corner, and training ended with ``no_window``. The model bench then counts the
failed training and the PRBS check that the harness skips after it.

.. list-table:: Model bench on a copy with the patch, and on the clean tree at tt (schematic blocks, model training)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - clean, tt
   * - strobe line at code 0 and code 127, rising (ps)
     - 160.5, 181.9
     - 226.6, 254.1
     - 120.9, 140.6
     - 368.6, 609.7
   * - steps of the strobe line, both edges (ps)
     - 0.06 to 0.20
     - 0.09 to 0.23
     - 0.02 to 0.21
     - 0.60 to 2.22
   * - ``clk_even`` at trim 0 and trim 31 (ps)
     - 84.6, 89.9
     - 119.2, 126.0
     - 64.3, 69.0
     - 139.3, 198.4
   * - samplers that pass at no strobe code in the final sweep
     - bits 3 and 6 both, bit 1 even
     - bit 3 both, bits 1 and 6 even
     - bits 3 and 6 both, bit 1 odd
     - none
   * - training status
     - ``no_window``
     - ``no_window``
     - ``no_window``
     - ``ok``, 0 errors in 10,240 bits
   * - ``failures``
     - 2
     - 2
     - 2
     - 0
   * - bench CPU, of which the block measurement's ngspice decks (s)
     - 367, 118
     - 417, 133
     - 405, 125
     - 399, 139
   * - bench wall time (s)
     - 303
     - 361
     - 342
     - 334

The patched runs used a copy of the tree with the patch applied by ``patch
-p1``. At tt the command was ``signoff sim -j 1 signoff/dasher.toml model
--corner tt``, which also ran the doubled-wire row at tt beside it (``failures``
2 as well, training ``no_window``). At ss and ff, and for the clean run at tt,
the command was ``signoff sim signoff/dasher.toml model --corner CORNER --at
wirescale=1``, which runs the plain row alone, as the fault's own run does. The
clean training at tt gave Vref code 47, strobe code 44 and trims 14 and 18 with
noise of 0.474 mV rms (measured) and 1.5 ps rms of clock jitter (assumed). The
machine was shared with other jobs (load average about 8 on 8 cores), so the
times are upper bounds. Of each bench's CPU, 105 to 126 s went to the reach
estimate, which the bench runs from the codes that a failed training leaves.
The ``delay_line`` and ``deskew`` benches, which hold the range of the line,
were not run on the patched copy.

What the model leaves out
-------------------------

* The history of the transistor blocks: a delay line, a trim or a receiver has
  one delay for each code, edge and common mode. On the transistors the delay
  of the strobe path depends on the width of the pulse before an edge, so the
  narrow first strobe pulse after the preamble brings the first ``clk_odd`` edge
  of a read 11.6 ps early at ss and 1 ps at tt (bench ``lane``, schematic). A
  short schematic run of the strobe line and ``clk_buf`` at ss, which is not kept
  as a deck, gave about 0.19 ps per ps of pulse width from the line input to
  ``clk_odd``. The pattern-dependent delay of the deskew line's loaded stages is
  left out in the same way.
* The release of the strobe: a released driver is taken as 0 V behind 40 ohm,
  so the release ringing differs from the transistors'. The gate has closed by
  then.
* An unterminated pin, which carries no data in the model.
* Vref's source resistance and decoupling, and the receivers' kickback. On the
  transistor lane the kickback of eight receivers moves Vref by 4.3 to 6.3 mV
  peak to peak and closes the pad eye by about 2 ps, which is most of the
  model's optimism in the table above. Against the ideal Vref level the
  transistors' pad eye is 100.3, 100.5 and 99.3 ps at tt, ss and ff, and the
  model's 100.6, 100.7 and 100.1 ps. Those runs had 1 pF of Vref decoupling.
  With 6 pF a receiver's kick moves Vref by 0.06 to 0.08 mV at ff, and the
  lane at ff keeps 1.8 mV of ripple, most of it left from the lane's start
  (:doc:`lane`, Vref ripple).
* Offset and noise of ``dqs_rx`` beyond its built-in offset, and any variation
  of the strobe path between bits, since one ``clk_buf`` serves the byte.
* The start-up of the bias: the receivers follow ``rx_en`` at once.
* Any rate from the model is an estimate, which holds only for the noise,
  jitter and offsets that its run assumes.

Reach
-----

The reach is the channel loss at 4 GHz up to which the DQ path keeps 0.3 UI of
eye at the sampler input at an error rate of 1e-12. It is a model estimate, so it
holds only for the jitter and noise given below, and no transistor run backs it.
The model bench (``python3 -m dasher.model_bench``) prints it as ``reach_db`` at
every corner, after the training and the PRBS check. The specification's row
(at least 10 dB) is a stretch row, which is printed and gates nothing.

Channel family
~~~~~~~~~~~~~~

The family lengthens the lossy ladder of the channel model (see
:doc:`channel`). A member of N ``channel_section`` stands for a line N/12 times
as long as the project's, so its ideal ``T`` lines carry N x 33.67 ps and its
loss, crosstalk and delay grow together. The members have 12 (the project's
channel), 14, 16, 18 and 20 sections. ``dasher/reach.py`` writes each member as
a subcircuit built from ``channel_section`` of ``bench/channel.sp`` and then
measures it twice:

* The victim's insertion loss at 4 GHz between 40 ohm ports, in one ``.ac`` deck
  of every member. The same deck holds the project's own channel, and the run
  fails if the generated 12 sections differ from it by more than 0.01 dB.
* The victim pad's step responses to its own source and to both neighbours,
  from the block measurement's own channel deck with the longer channel in
  place. A copy of the corner's parameter file takes these three responses and
  the idle level, and every other record stays the corner's own. The member of
  12 sections uses the corner's file as it is.

Model run
~~~~~~~~~

``bench/reach_tb.sv`` joins the model's ``channel``, ``term``, ``rx_bias``,
``dq_rx``, deskew ``delay_line`` and ``dq_split`` of DQ bit 3, with nine Vref
codes side by side. It sends 127 reads of eight bursts on bit 3 and its
neighbours, bits 2 and 4, with the DRAM's launch skews and the logic's closest
read spacing of 21 ns. Each read starts the three bits at new PRBS7 phases.
Because the victim's phase steps on until its first bit is a one, the run
covers 87 and 89 of the 127 phases of each neighbour against the victim, not
all of them. The
DRAM of ``byte_model`` would send the same byte pattern on every read. The
victim's first bit is always a one after the low preamble. The other DQ bits and
the strobe stay low, because the channel couples a bit to its neighbours only
and the strobe codes do not change the eye of the data.

The deskew code is the lane bit's trained code, which moves every crossing by
the line's delay and leaves the eye as it is but for its small difference
between rising and falling edges. The eye is the width of the data eye, so it
assumes that read centring puts the sampling clocks in its middle, and the
strobe and trim codes are not retrained. The nine Vref codes start around the
trained code, and the sweep moves until its best code lies inside it, which
stands in for Vref training on each member. A member whose eye is closed at
every code of the first sweep gets one sweep below and one above it before it
counts as closed.

Eye at 1e-12
~~~~~~~~~~~~

Each crossing of d is put into its bit slot on the grid through the middle of
the crossing cluster. Every data transition of a read must hold exactly one
crossing in its own direction. A missing, extra or reversed crossing is a lost
pulse or a runt, and it closes the eye at that Vref code. The rise of bit 0
after the preamble and the fall after bit 127 are left out, as in the lane's eye.

Each crossing is then taken as a Gaussian about its time with

.. code-block:: text

   sigma = sqrt(J^2 + (n / s)^2)

where J is 1.5 ps rms of jitter on the sampler clock (assumed), n is the
receiver's input noise from the block measurement (0.474 mV rms at tt), and s is
the pad's slope through Vref at that crossing. Where the pad crosses Vref more
than once in a slot, the smallest slope is used. The worst crossing on each side
of the eye carries the whole Gaussian tail, which is the dual-Dirac reading of
the deterministic part. A single cluster therefore closes by Q(1e-12) sigma, or
7.03 sigma, on each side. This errs on the safe side of weighting each crossing
by its share of the run, because 16,256 bits a member cannot set the weight of
the rarest patterns. The eye at 1e-12 is the width of the sampling phases at
which the error rate stays at or below 1e-12. Receiver offset (the victim is the
lane's zero-offset bit), supply noise and the sampler's aperture are not in it.
Nor is the strobe: the family lengthens the DQS pair too, but the estimate
keeps the strobe of the project's channel. Arithmetic on the measured strobe
responses, scaled to the longer lines, puts the first strobe pulse after the
preamble at 40 ps above the receiver's built-in offset at 15 sections and
below it at 17, so on the longer members the first strobe edge of a read may
be lost before the data eye closes. A linearised sum of the cursors also puts
the deterministic spread at 1e-12 about 5.6 ps wider than the worst of the
sampled crossings, about 0.3 dB of reach.

The reach is interpolated linearly in loss between the last member that keeps
0.3 UI and the first member that does not, with the members taken in order of
loss. A family that does not bracket the answer is never extrapolated. If every
member keeps 0.3 UI, the bench prints the largest loss of the family as a lower
bound, and if none does, it prints 0. The log says which case it is, and it
also says when the eye opens again at a larger loss.

Results
~~~~~~~

The table comes from the reach step of the model bench at tt under
``signoff sim signoff/dasher.toml model --corner tt`` (model, parameters
measured in the same run, trained Vref code 47 and deskew code 0). Every member
ran 127 reads of 128 bits, 16,256 bits and 8,128 crossings, with 1.5 ps rms of
clock jitter and 0.474 mV rms of receiver noise. A run of the same bench by hand
gave the same table.

.. list-table:: Channel family at tt (model estimate)
   :header-rows: 1

   * - Sections
     - Loss at 4 GHz (dB)
     - Best Vref code
     - Eye without the random terms (UI)
     - Eye at 1e-12 (UI)
   * - 12
     - 7.00
     - 47
     - 0.699
     - 0.526
   * - 14
     - 8.19
     - 47
     - 0.568
     - 0.390
   * - 16
     - 9.38
     - 46
     - 0.402
     - 0.213
   * - 18
     - 10.57
     - 45
     - 0.141
     - 0
   * - 20
     - 11.77
     - none
     - closed
     - 0

The reach at tt is 8.79 dB, below the 10 dB of the stretch row, so that row is
unmet. The same bench by hand (``python3 -m dasher.model_bench --corner ss``
and ``--corner ff``) gave 8.46 dB at ss and 9.01 dB at ff, where the receiver
noise is 0.722 and 0.418 mV rms. The eye falls steeply with loss because the
skin-effect tail and the far-end crosstalk both grow with length. A
superposition of the victim's own step response alone, without crosstalk, in a
continuous PRBS7 stream at the best threshold, run outside the benches, gives
103.8 ps at the pad at 12 sections and 76.0 ps at 18 sections. At 12 sections
the eye without random terms (0.699 UI) lies below the lane testbench's
0.768 UI, because the 127 reads meet more alignments of the neighbours than its
two reads at one phase. The 127 reads do not meet every pair of neighbour
phases. Six sets of phase steps, run outside the benches on a copy of the
testbench with the same parameter files, gave a reach of 8.77 to 8.81 dB at tt,
so the estimate does not hang on the steps chosen.

.. figure:: plots/bathtub_tt.png

   Bathtub of each member at its best Vref code at tt, model estimate with
   1.5 ps rms jitter, from ``python3 -m dasher.reach`` on the parameter file and
   the trained Vref code of the hand run of the model bench at tt, which gave
   the table above.

The reach step adds 61 to 71 s of CPU to the model bench at a corner. Under
signoff at tt it took 16 s in ngspice for the loss and the four longer members,
33 s for the Verilator build of the testbench, 16 s in the model runs and 5 s in
Python. To
run it by hand on a parameter file of your own, use::

    python3 -m dasher.reach --corner tt --params FILE --vref 47 --plot bathtub.png

Without ``--params`` the command first measures every block at the corner. The
measurement code is tested by ``tests/test_reach.py``.
