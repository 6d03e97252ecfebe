Dasher-strobe datasheet
=======================

Dasher-strobe is the read-data slice of an LPDDR-style DRAM interface for the
memory controller of an inference SoC. It receives one byte lane of eight DQ
bits and a differential DQS strobe at 8 Gb/s per DQ bit, and it delivers each
DQ bit as an 8-bit word at 1 GHz and, after the logic, as a 16-bit word at
500 MHz. It is a pre-layout design on the ASAP7 0.7 V FinFET predictive PDK.
The analog slice is a set of hand-written SPICE subcircuits, and the byte-lane
logic that trains and checks it is synthesisable SystemVerilog.

The slice does not depend on precise strobe gating from the controller. Each
DQS receiver is the complementary-pair DQ receiver with pull-up and pull-down
resistors on both inputs and a deliberately skewed mirror load, so an open,
shorted or terminated idle strobe reads as a constant low. Two such receivers
with swapped inputs set and clear a latch in the strobe gate, so the rebuilt
strobe rises and falls a fixed delay after the pads' zero crossings and loses
no duty to the receivers' built-in offset. The strobe gate can therefore open
anywhere in idle or preamble, in the 1 ns steps of the controller clock, and
it closes itself on the last falling edge of the programmed bursts, inside the
postamble and before the DRAM releases the strobe. The receivers follow the
complementary-pair receiver and the built-in fail-safe of "Design of a
High-Speed LVDS Receiver" (sections 2 and 3), and their delay stays flat as the
input common mode moves.

The strobe and every DQ bit pass through the same delay line. Its unit loads
are MOS gates switched through their source and drain, so no switched net
carries wire and the step hardly moves with the wire load. A fixed copy of the
strobe path's insertion in the DQ path (``dq_split``) keeps every deskew code
at or below 60. The logic trains the gate, Vref, the strobe code, the even and
odd trims and the eight deskew codes on a real-number model whose parameters
come from transistor runs of the blocks at the same corner, and the transistor
lane is signed off on those codes.

Block diagram
-------------

.. code-block:: text

   analog slice, one DQ bit of eight and the byte's strobe path
   DQ ── term ── dq_rx ── delay_line (deskew) ── dq_split ──┬── sampler even ── demux ──┐
          vref ──┘                                          └── sampler odd ─── demux ──┴──> word (8 bits)
   DQS_t, DQS_c ── term ──┬── dqs_rx (rise) ──┬── dqs_gate (latch) ── delay_line (strobe, inverted) ── clk_buf ──┬──> clk_even, clk_odd
                          └── dqs_rx (fall) ──┘      │         └──> open                                         └── word_timer ──> load, word_clk
                                  gate_en, bursts ───┘

   byte-lane logic, on clk (1 GHz)
   word, word_clk, open ──> read_fifo ── word_8to16 ── prbs_check ──> data, read results, error counts
   APB, controller requests ──> dasher_regs, read_issue, gate_train, read_centre ──> gate_en, bursts, vref_code, code thermometers

Each DQ bit has its own ``term``, ``dq_rx``, deskew line, ``dq_split``, two
samplers and two demultiplexers. One pair of ``dqs_rx``, one gate, strobe
line, ``clk_buf`` and ``word_timer`` serve the byte. The gate drives the strobe
line with the strobe inverted, because loaded delay cells wear a narrow high
pulse down faster than a narrow low one, and ``clk_buf`` turns it back for the
samplers. Vref is not generated in the slice. You
supply it from ``vref_code`` in 2.5 mV steps, and the benches model it as a
source behind 2 kohm that the slice decouples with 6 pF. The decoupling is
sized so that the whole byte switching together moves Vref by about a fifth of
a Vref step (:doc:`lane`, Vref ripple).

Read sequence
-------------

A read starts with 8 UI of static preamble, in which the DRAM drives DQS low.
Bursts of 16 bits follow, with DQS edge-aligned to DQ at the DRAM, then 1 UI of
postamble, after which the DRAM releases DQS to the termination. A unit
interval (UI) is 125 ps.

The logic raises ``gate_en`` on its clock at least one controller cycle before
the first strobe edge reaches the gate. The rising edge of ``gate_en`` opens the
gate once with cleared counters, and the opening takes effect only while the
strobe is low. The gate counts the falling edges of the gated strobe and closes
itself on falling edge 8(b+1), where b is the ``bursts`` code. A low ``gate_en``
closes and clears the gate at any time.

The strobe line delays the gated strobe, which it carries inverted, by the DQS
code, and ``clk_buf`` turns it into ``clk_even`` and ``clk_odd``, each through
its own trim, which removes the strobe's remaining duty distortion. A rising
edge of DQS samples even bits and a falling edge samples odd bits. Each bit is written into its
demultiplexer by the edge that sampled it. After every fourth ``clk_odd`` edge
the word timer fires a self-timed ``load`` pulse, which moves the 8 bits of each
DQ bit into the output register and leaves as ``word_clk``. The last word of a
read therefore needs no further strobe edge. The logic takes the word on the
falling edge of ``word_clk``. The rising edge of ``open`` resets the word
counter, and it fires no ``load`` even when the timer was left armed at
power-up or by a read of one to three strobe cycles (bench ``word_timer``).

The table gives the timing at the interface. The ``load``
figures are from schematic runs of ``bench/backend.sp`` by hand
(``python3 -m dasher.sim bench/backend.sp --corner CORNER``).

.. list-table:: Interface timing
   :header-rows: 1

   * - Quantity
     - Value
   * - DQ rate, strobe frequency during a read
     - 8 Gb/s, 4 GHz
   * - controller clock ``clk``
     - 1 GHz
   * - bursts a read
     - 1 to 8 (``bursts`` code b gives b+1 bursts of 16 bits)
   * - spacing of the first strobe edges of two reads, the first b+1 bursts long
     - at least 2(b+1) + 5 ``clk`` cycles
   * - ``gate_en`` ahead of the first rising strobe edge at the gate
     - at least 69 ps (the opening delay at ss with doubled wire)
   * - ``gate_en`` high time a read, as the logic drives it
     - 2(b+1) + 4 ``clk`` cycles
   * - ``load`` after the fourth ``clk_odd`` edge, tt / ss / ff
     - 52.5 / 73.6 / 40.8 ps
   * - ``load`` and ``word_clk`` width, tt / ss / ff
     - 402 / 555 to 574 / 258 ps
   * - word held at the outputs
     - 1 ns, or until the first word of the next read for the last word

In a PRBS run the DRAM restarts every DQ bit of each read at its own PRBS7
phase, and ``SEED_LOW`` and ``SEED_HIGH`` hold the same states. Every phase
begins with the bits 1, 0, so bits 0 and 1 of a read carry a transition after
the low preamble. The first strobe edges after the static preamble are
displaced, and these transitions lie next to them.

Pins of the analog slice
------------------------

The names are those of the lane subcircuit (``spice/lane.sp``), which holds one
DQ bit with the whole strobe path. Counts are for a byte. A thermometer bit i
is high when its code exceeds i.

.. list-table:: Analog slice pins
   :header-rows: 1

   * - Pin
     - Direction
     - Count
     - Function
   * - ``dq``
     - input
     - 8
     - DQ pad, with 200 fF of pad and ESD capacitance and a 40 ohm termination leg
   * - ``dqs_t``, ``dqs_c``
     - input
     - 1 each
     - strobe pads, each with the same ``term``, and together through the two ``dqs_rx`` a 10 kohm pull-up and 5 kohm pull-down
   * - ``vref``
     - input
     - 1
     - DQ threshold, 150 um to the eight receivers, 6 pF of decoupling inside
   * - ``odt_en``
     - input
     - 1
     - high turns on the termination of every pin
   * - ``rx_en``
     - input
     - 1
     - high turns on the receiver bias
   * - ``gate_en``
     - input
     - 1
     - rising edge opens the gate once, low level closes and clears it
   * - ``bursts0`` to ``bursts2``
     - input
     - 3
     - bursts code b of the read that ``gate_en`` opens
   * - ``strobe0`` to ``strobe126``
     - input
     - 127
     - DQS code as a thermometer, static during a read
   * - ``deskew0`` to ``deskew126``
     - input
     - 8 x 127
     - deskew code of each DQ bit as a thermometer, static during a read
   * - ``te0`` to ``te31``, ``to0`` to ``to31``
     - input
     - 32 each
     - even and odd trims as thermometers, bit 31 low
   * - ``word0`` to ``word7``
     - output
     - 8 x 8
     - word of each DQ bit, bit j the j-th bit in time, held until the next ``load``
   * - ``word_clk``
     - output
     - 1
     - load pulse for the logic, which takes the word on its falling edge
   * - ``open``
     - output
     - 1
     - high while the gate is open
   * - ``clk_even``, ``clk_odd``, ``load``
     - output
     - 1 each
     - sampler clocks and load pulse, brought out of the lane to the pins of the other seven bits
   * - ``vdd``, ``vss``
     - supply
     - 1 each
     - 0.7 V and ground

Logic ports
-----------

The top of the byte-lane logic is ``dasher_lane``. Every output comes from a
flop with a reset value, and the code thermometers are registered after their
decoders, so the delay lines never see a decoder glitch. The deskew
thermometer of DQ bit k is ``deskew_therm[127k+126:127k]``, and word bit j of
DQ bit k is ``word[8k+j]``.

.. list-table:: dasher_lane ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - controller clock, 1 GHz
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, low active
   * - ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``
     - in
     - 1, 1, 1, 8, 32
     - APB requester side
   * - ``prdata``, ``pready``, ``pslverr``
     - out
     - 32, 1, 1
     - APB completer side, no wait states, ``pslverr`` on an unmapped address
   * - ``request_valid``, ``request_bursts``
     - in
     - 1, 3
     - controller read of ``request_bursts`` + 1 bursts
   * - ``request_ready``
     - out
     - 1
     - the read is issued on a clock edge with both ``request_valid`` and ``request_ready`` high
   * - ``data_valid``, ``data``, ``data_first``, ``data_halves``
     - out
     - 1, 128, 1, 2
     - 16-bit words of the eight bits (bit k in ``[16k+15:16k]``), the first word of a read, and which 8-bit halves hold data
   * - ``result_valid``, ``result_words``, ``result_complete``, ``result_even_error``, ``result_odd_error``
     - out
     - 1, 6, 1, 8, 8
     - one pulse a read with its count of 8-bit words, completeness and the per-bit error flags
   * - ``status``
     - out
     - 6
     - the bits of ``TRAIN_STATUS``
   * - ``dram_read``, ``dram_bursts``
     - out
     - 1, 3
     - read command for one cycle, and its bursts code
   * - ``odt_en``, ``rx_en``
     - out
     - 1, 1
     - termination and receiver bias enables
   * - ``gate_en``, ``bursts``
     - out
     - 1, 3
     - gate request, and the bursts code of the read that it opens
   * - ``vref_code``
     - out
     - 8
     - Vref in 2.5 mV steps
   * - ``strobe_therm``, ``deskew_therm``
     - out
     - 127, 8 x 127
     - strobe and deskew codes as thermometers
   * - ``trim_even_therm``, ``trim_odd_therm``
     - out
     - 32, 32
     - trims as thermometers, bit 31 always low
   * - ``word``, ``word_clk``, ``open``
     - in
     - 64, 1, 1
     - words of the eight bits, their load pulse, and the gate's open state

Registers
---------

Registers are 32 bits wide at word addresses on the APB. A field marked
training is written by training when it succeeds, and you can write it as
well. Seven-bit fields of the eight DQ bits sit one to a byte, bit 0 in the
lowest byte. An access to an unmapped address sets ``pslverr``, and a read of
it returns 0.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - ``ENABLE``
     - 0, 1
     - 0, 0
     - ``odt_en``, ``rx_en``
   * - 0x04
     - ``VREF``
     - 7:0
     - 48
     - Vref code (training)
   * - 0x08
     - ``STROBE``
     - 6:0
     - 64
     - DQS code (training)
   * - 0x0c
     - ``TRIM``
     - 4:0, 12:8
     - 16, 16
     - even and odd trims (training)
   * - 0x10, 0x14
     - ``DESKEW_LOW``, ``DESKEW_HIGH``
     - 6:0 of each byte
     - 0
     - deskew codes of bits 0 to 3 and 4 to 7 (training)
   * - 0x18
     - ``GATE``
     - 5:0, 10:8
     - 8, 7
     - gate delay in cycles (training), bursts code of the reads of a PRBS run
   * - 0x1c
     - ``TRAIN_CONTROL``
     - 0, 1
     - write only, reads 0
     - write 1 to bit 0 to train the gate, to bit 1 to centre the reads, to both for both in turn
   * - 0x20
     - ``TRAIN_STATUS``
     - 5:0
     - 0
     - read only: busy, done, gate time-out, gate not found, no window, code out of range
   * - 0x24
     - ``GATE_SWEEP``
     - 5:0, 13:8
     - 0, 31
     - first and last gate delay of the sweep
   * - 0x28
     - ``GATE_TIMEOUT``
     - 15:0
     - 1000
     - cycles that the strobe search waits for a word
   * - 0x2c
     - ``VREF_SWEEP``
     - 7:0, 15:8, 19:16
     - 36, 60, 1
     - first and last Vref code and the step of the centring sweep (a step of 0 counts as 1)
   * - 0x30
     - ``PRBS_CONTROL``
     - 0, 1
     - 0
     - write 1 to bit 0 to start a PRBS run, to bit 1 to clear the counters, reads 1 in bit 0 until every read has finished
   * - 0x34
     - ``RUN_COUNT``
     - 15:0
     - 8
     - reads of a PRBS run
   * - 0x38, 0x3c
     - ``SEED_LOW``, ``SEED_HIGH``
     - 6:0 of each byte
     - PRBS7 states at stream bits 13, 27, 42, 62, 86, 99, 111 and 118 (seed 0x7f)
     - PRBS7 state at bit 0 of every read, bits 0 to 3 and 4 to 7
   * - 0x40 to 0x5c
     - ``ERRORS0`` to ``ERRORS7``
     - 31:0
     - 0
     - read only: errors of each DQ bit since the last clear
   * - 0x60
     - ``BITS``
     - 31:0
     - 0
     - read only: bits compared for each DQ bit since the last clear
   * - 0x64
     - ``STRAYS``
     - 15:0, 16
     - 0
     - read only: words that belonged to no read, and a sticky FIFO overflow
   * - 0x68
     - ``LAST_READ``
     - 5:0, 6, 14:7, 22:15
     - 0
     - read only: words, completeness, even and odd error flags of the last read

To train, write ``ENABLE`` with both enables, then 3 to ``TRAIN_CONTROL``, and
poll ``TRAIN_STATUS`` until done is set. On any flag no code is written. For a
PRBS run, set the bursts code in ``GATE`` and the count in ``RUN_COUNT``, write
2 and then 1 to ``PRBS_CONTROL``, and poll it until bit 0 is low.
``ERRORS0`` to ``ERRORS7`` then hold the errors of each DQ bit and ``BITS`` the
bits compared for each.

Operating conditions
--------------------

The slice is signed off at the three corners below. Resistors and capacitors
are ideal and carry the passive spread (rscale and cscale), which also scales
every wire load. Every net carries an estimated wire load of 0.15 fF, or
0.2 fF/um on the long nets, times ``wirescale*cscale``. Mismatch is a threshold
shift of 10 mV sigma for a single-fin device, divided by the square root of
the fin count, drawn on 30 fixed seeds at tt.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - vddq (V)
     - rscale, cscale
     - wirescale
   * - tt
     - tt
     - 0.7
     - 25
     - 0.5
     - 1.0
     - 1.0
   * - ss
     - ss
     - 0.665
     - 105
     - 0.475
     - 1.2
     - 1.0
   * - ff
     - ff
     - 0.735
     - 0
     - 0.525
     - 0.8
     - 1.0

vddq is the DRAM's driver supply. The DRAM drives DQ from a 40 ohm pull-up to
vddq into the 40 ohm termination to ground, so DQ swings between ground and
about half of vddq.

Pin characteristics
-------------------

Every figure below is from schematic simulation of the block deck named in
the Run column, run by hand with ``python3 -m dasher.sim DECK --corner
CORNER``, except the pad threshold, which comes from the CI run of bench
``lane`` described under Results.

.. list-table:: Pin characteristics
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - ODT resistance over 0 to 0.27 V (ohm)
     - 39.8 to 40.0
     - 48.9 to 49.1
     - 31.8
     - ``bench/term_odt.sp``
   * - pin capacitance with ODT off (fF)
     - 214
     - 253
     - 175
     - ``bench/term_odt.sp``
   * - pin leakage with ODT off at 0.125 V (nA)
     - 7
     - 134
     - 3
     - ``bench/term_odt.sp``
   * - ``dqs_rx`` built-in offset at 0.125 V common mode (mV)
     - 29.4
     - 30.3
     - 30.8
     - ``bench/rx_fail_safe.sp``
   * - ``dqs_rx`` highest output in open, shorted and terminated idle (mV)
     - 0.06
     - 0.49
     - 0.05
     - ``bench/rx_fail_safe.sp``
   * - ``dq_rx`` delay, ±50 mV step, 0.05 to 0.25 V common mode (ps)
     - 25.0 to 27.7
     - 32.1 to 37.5
     - 20.4 to 22.4
     - ``bench/rx.sp``
   * - pad's best threshold in the lane (mV)
     - 119.5
     - 125.5
     - 111.0
     - bench ``lane``, CI

The ODT resistance follows the resistor spread of the corners, and the
termination's power is outside the energy row. The receivers draw 0.60 mW
(``dq_rx`` with PRBS7 at 8 Gb/s), 1.33 mW (both ``dqs_rx`` of the strobe pair
with a 4 GHz strobe, pull-ups included) and
0.12 mW (``rx_bias``) at tt (``bench/rx_power.sp``, schematic). With ``rx_en``
low the bias draws under 0.01 uW.

Results
-------

The table holds every row of the specification with its limit as signoff
judges it. Every figure comes from the bench named in the Run column under
``signoff run signoff/dasher.toml`` in the CI run of commit ``4e5b466`` on a
fresh clone with an empty home folder, which ended with every read row met and
every fault caught. The column "ss, wirescale 2" holds the rows named _wire,
which run their bench at ss with every estimated wire load doubled in place
of layout.

Schematic figures are transistor-level, pre-layout ngspice runs with the ASAP7
BSIM-CMG models. Nothing is extracted, because nothing analog is drawn on
ASAP7. Model figures come from the real-number SystemVerilog model in
Verilator, with parameters measured on the transistor blocks at the same
corner. Every lane run compares 144 bits a corner (a read of eight seamless
bursts, then a one-burst read) with those sent, bit 0 of a read against bit 0
of its first word. A row is judged only at the corners that the limits give
it. A figure in parentheses was printed at another corner, and a dash marks a
corner for which no figure is given.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 14 14 9 9 9 9 12 12 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Run
     - Kind
     - Status
   * - ``prbs_tt``
     - 0 bits in error at tt
     - 0 of 144
     - —
     - —
     - —
     - ``lane``
     - schematic
     - met
   * - ``prbs_bits_tt``
     - at least 128 bits at tt
     - 144
     - —
     - —
     - —
     - ``lane``
     - schematic
     - met
   * - ``prbs``, ``prbs_wire``
     - 0 bits in error
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - 0 of 144
     - ``lane``
     - schematic
     - met
   * - ``prbs_bits``, ``prbs_bits_wire``
     - at least 128 bits
     - 144
     - 144
     - 144
     - 144
     - ``lane``
     - schematic
     - met
   * - ``eye_slow``, ``eye_slow_wire``
     - at least 0.5 UI at ss
     - (0.755)
     - 0.727
     - (0.749)
     - 0.728
     - ``lane``
     - schematic
     - met
   * - ``energy``
     - at most 0.8 pJ/bit at tt, termination excluded
     - 0.329
     - (0.259)
     - (0.452)
     - (0.284)
     - ``lane``
     - schematic
     - met
   * - ``model_eye``
     - at most 20 % at tt
     - 2.09 %
     - (3.48 %)
     - (3.27 %)
     - (1.66 %)
     - ``lane``
     - model against schematic
     - met
   * - ``ami_eye``
     - at most 20 % at tt
     - 1.48 %
     - —
     - —
     - —
     - ``lane`` at tt, AMI step
     - AMI model against schematic
     - met
   * - ``rx_delay_spread``, ``rx_delay_spread_wire``
     - at most 20 ps
     - 2.76
     - 5.39
     - 1.94
     - 6.05
     - ``rx``
     - schematic
     - met
   * - ``offset``
     - at most 25 mV at tt
     - 6.2 (sigma 2.8)
     - —
     - —
     - —
     - ``offset``
     - schematic
     - met
   * - ``offset_seeds``
     - at least 30 seeds at tt
     - 30
     - —
     - —
     - —
     - ``offset``
     - schematic
     - met
   * - ``dqs_step``, ``dqs_step_wire``
     - at most 3 ps
     - 2.18
     - 2.66
     - 2.08
     - 2.61
     - ``delay_line``
     - schematic
     - met
   * - ``dqs_monotonic``, ``dqs_monotonic_wire``
     - smallest step at least 0 ps
     - 0.49
     - 0.84
     - 0.42
     - 0.90
     - ``delay_line``
     - schematic
     - met
   * - ``dqs_range``, ``dqs_range_wire``
     - at least 150 ps
     - 224.3
     - 281.5
     - 203.4
     - 283.6
     - ``delay_line``
     - schematic
     - met
   * - ``deskew_range``, ``deskew_range_wire``
     - at least 80 ps
     - 239.8
     - 302.6
     - 218.2
     - 303.0
     - ``deskew``
     - schematic
     - met
   * - ``idle_strobe``, ``idle_strobe_wire``
     - 0 edges
     - 0
     - 0
     - 0
     - 0
     - ``idle_strobe``
     - schematic
     - met
   * - ``idle_strobe_burst``, ``idle_strobe_burst_wire``
     - exactly 8 edges
     - 8
     - 8
     - 8
     - 8
     - ``idle_strobe``
     - schematic
     - met
   * - ``model_training``, ``model_training_wire``
     - 0 failed cases
     - 0
     - 0
     - 0
     - 0
     - ``model``
     - model
     - met
   * - ``reach`` (stretch)
     - at least 10 dB
     - 8.79 dB
     - 8.46 dB
     - 9.03 dB
     - (8.39 dB)
     - ``model``
     - model estimate
     - open (stretch)
   * - ``first_pulse``, ``first_pulse_wire`` (the project's stretch rows, held by goals)
     - at least 75 ps
     - 96.7
     - 89.6
     - 97.7
     - 85.6
     - ``first_pulse``
     - schematic
     - met
   * - ``word_timer_stale_loads``, ``word_timer_errors`` and their _wire rows (the project's own rows)
     - 0 loads before the fourth edge, 0 bits in error
     - 0, 0 of 32
     - 0, 0 of 32
     - 0, 0 of 32
     - 0, 0 of 32
     - ``word_timer``
     - schematic
     - met
   * - ``logic_bench``
     - 0 failed cases
     - 0
     - —
     - —
     - —
     - ``logic``
     - logic on the model
     - met
   * - ``logic_cases``
     - at least 4 cases
     - 11
     - —
     - —
     - —
     - ``logic``
     - logic on the model
     - met
   * - ``reset_unknowns``
     - 0 bits
     - 0
     - —
     - —
     - —
     - ``logic``
     - logic in Icarus
     - met
   * - ``setup_slack``
     - at least 0 ns
     - 0.0312 ns
     - —
     - —
     - —
     - ``flow``
     - routed logic
     - met
   * - ``hold_slack``
     - at least 0 ns
     - 0.0126 ns
     - —
     - —
     - —
     - ``flow``
     - routed logic
     - met
   * - ``route_violations``
     - 0 violations
     - 0
     - —
     - —
     - —
     - ``flow``
     - routed logic
     - met
   * - ``ibis_pin``
     - at most 5 % of the swing
     - 0.204 %
     - 0.203 %
     - 0.252 %
     - —
     - ``ibis``
     - IBIS model against schematic
     - met
   * - ``channel_loss``
     - 6.9 to 7.1 dB at tt
     - 7.0025
     - —
     - —
     - —
     - ``channel``
     - bench model
     - met
   * - ``channel_pulse``
     - at most 3 % at tt
     - 0.0011 %
     - —
     - —
     - —
     - ``channel``
     - bench model
     - met
   * - ``write_prbs_tt``, ``write_bits_tt``, ``write_prbs``, ``write_bits``, ``write_eye_slow``, ``write_energy``, ``write_model_eye``, ``zq_pulldown``, ``zq_pullup``, ``zq_seeds``, ``ibis_drive``, ``write_prbs_wire``, ``write_bits_wire``, ``write_eye_wire``
     - the write slice's rows
     - —
     - —
     - —
     - —
     - none
     - —
     - open: the write slice is not built


The rows of the logic and the flow are judged once, in the tt column, because
their benches hold their own cases and corners. ``setup_slack`` and
``hold_slack`` are each the worst of the slow and fast corners of the routed
logic with a 5 % derate. ``reach`` is a stretch row, which is printed and gates
nothing.

``first_pulse`` and ``first_pulse_wire`` are rows of the project's own
configuration, not of the specification. Bench ``first_pulse`` sends one read
through the pads, both ``dqs_rx``, the gate, the strobe line at code 127 and
``clk_buf`` with both trims at 31, and prints the narrowest first pulse after
the preamble at ``clk_even`` and ``clk_odd`` over the nominal receivers, the
two seeds nearest the threshold and the pair of seeds that narrows the pulse
most. Each row records the narrowest figure over its corners, and its goal
holds it to at least 75 ps, because a fully loaded cell at ss with doubled
wire eats a 75 ps pulse within five cells (:doc:`blocks/dqs_gate`).

The rows named ``word_timer_`` are also the project's own. Bench
``word_timer`` opens the gate on a word timer left armed, once from the start
and once after each read of one, two and three strobe cycles, and counts loads
before the fourth edge and errors in the first word that follows
(:doc:`blocks/backend`). ``word_timer_bits`` and ``word_timer_armed`` hold it
to 32 bits compared and 4 openings that found ``armed`` set, at every corner.

For ``model_training`` the bench trains the gate, Vref, the strobe code, the
trims and the deskew codes on the model and checks 10,240 bits of PRBS7 at each
corner, with 0 errors. That result is an estimate that holds only for what the
model assumes: the measured receiver noise (0.42 to 0.72 mV rms), 1.5 ps rms of
jitter on every sampler clock edge and per-bit receiver offsets drawn at the
measured sigma (2.7 to 3.1 mV). 10,240 bits cannot show a rate below about
1e-4. The transistor runs carry no device noise, because ngspice's devices
are silent in transient, so 0 errors in 144 bits shows a working lane and no
error rate.

Plots
-----

.. figure:: plots/eye_tt.png

   Eye at the sampler input (``d - db``) at tt, folded on each ``clk_even``
   edge, 144 bits, schematic, from the waveforms of bench ``lane`` at tt in
   the CI run named above, at the trained codes, drawn by ``python3 -m
   dasher.lane --raw FILE --plot doc/plots/eye_tt.png``.

.. figure:: plots/training_tt.png

   Pass map of DQ bit 3 over Vref and the DQS code during read centring, and
   the gate sweep, from the model with ``tests/cases/typical.params`` and no
   noise, jitter or offsets (``python3 -m dasher.logic_bench --plot
   doc/plots/training_tt.png``), which trained Vref 47.

.. figure:: plots/channel_loss.png

   Victim insertion loss and crosstalk from one neighbour of the channel bench
   model, from ngspice ``.ac`` runs of bench ``channel`` (decks ``pulse.sp`` and
   ``crosstalk.sp``). No corner moves the channel.

.. figure:: plots/bathtub_tt.png

   Bathtub of the eye at the sampler input at tt, a model estimate with
   1.5 ps rms jitter assumed, from the reach step of bench ``model`` at tt
   (``python3 -m dasher.reach --plot``), 16,256 bits a channel.

.. figure:: plots/layout_logic.png

   The routed byte-lane logic (metals M1 to M7), from the run of bench
   ``flow`` by hand in :doc:`flow`.

IBIS view
---------

``views/dasher_strobe.ibs`` models the DQ and DQS pins for your board
simulation. It is generated, and ``make ibis`` writes it again from ngspice
sweeps of the pin circuits at tt, ss and ff, which fill the typ, min and max
columns. C_comp and the termination and clamp curves come from these sweeps.
:doc:`ibis` gives how each table and C_comp is measured.

Bench ``ibis`` holds the file against the transistors at every corner. It
drives the IBIS pin model of the corner and the transistor pad from the same
40 ohm edge and prints ``pin_error_pct``, the largest difference between the
two pin waveforms as a share of the swing, worst over the DQ and DQS pins (row
``ibis_pin``).

The receiver thresholds of each column sit 25 mV either side of the receiver's
switching point at the Vref that training sets at that corner (117.5, 125.0 and
107.5 mV). If your controller trains another Vref, use ``[Receiver
Thresholds]`` of the DQ models instead. It gives Vth at the typ Vref of
``[External Reference]``, the measured ``Threshold_sensitivity`` (0.9992 at
tt, ``make ibis``, schematic) and the ac and dc windows as offsets from Vth. The DQ pins choose between
``DQ_ODT40`` and ``DQ_ODT_OFF`` through ``[Model Selector] DQ``, and both DQ
models reach the AMI receive model through ``[Algorithmic Model]``
(``Executable Linux_gcc_64 dasher_rx.so dasher_rx.ami``). ``make ami`` builds
the library beside the file. The strobe receiver switches at its built-in
offset of about +28 to +34 mV, which ``[Diff Pin]`` cannot carry: move each
strobe edge by 10 to 12 ps (rising later, falling earlier) in your timing
budget. :doc:`ibis` gives the rule and what the 5 % comparison does not test.

AMI model
---------

``views/dasher_rx.ami`` and its C++ library (source in ``ami/``) form an
IBIS-AMI receive model of the DQ path from the pad to the sampler input, with
the measured response of ``dq_rx``. Its parameters come from the block
measurement at tt (``tests/cases/typical.params``). ``make ami`` writes the
``.ami`` file again and builds the library with g++, and pyibis-ami 10.1.0
loads it.

The model is one linear filter with unity gain at DC in both ``AMI_Init`` and
``AMI_GetWave``, so you slice its output at the Vref that your controller
trains, less any DC level that your tool removes. Bench ``lane`` runs the model
at tt on the channel of the lane and takes its eye at the threshold that
training set. It prints ``ami_eye_ui`` and
``ami_eye_error_pct``, the difference from the transistor eye at the sampler
input as a share of that eye (row ``ami_eye``). The AMI eye at tt is 0.743 UI
against 0.755 UI on the transistors (144 bits, no noise or jitter in the
model), from the AMI step of bench ``lane`` at tt in the CI run named in
Results.
The library never ends its caller's process. It refuses a second or unknown
``AMI_Close``, ``AMI_GetWave`` after close, NaN or infinite samples, sample
intervals under 0.01 ps or over 1e7 samples a UI and empty rows with a failure
return and a message, and catches every exception at its C interface
(``tests/test_ami_calls.py``, each call in a child process).
:doc:`ami` gives the parameters, the refused calls and what the model leaves
out.

Logic implementation
--------------------

The byte-lane logic goes through the kit's stock OpenROAD flow for ASAP7 by one
short script, which bench ``flow`` runs under signoff and ``make flow`` runs by
hand into ``build/flow``. The routed design is timed at the slow and fast
corners with a 5 % derate. All of the logic runs on ``clk`` except the write
side of the read FIFO, which takes each word on the falling edge of
``word_clk``. The bench prints ``setup_slack_ns``, ``hold_slack_ns`` and
``route_violations``, the detailed router's final DRC count. :doc:`flow` gives
the settings and the run time.

Faults
------

Each fault is a patch that signoff applies to a copy of the project, and each
must fail the row named. The results are those of the CI run named in
Results, in which every fault was caught.

.. list-table:: Faults
   :header-rows: 1

   * - Fault
     - Slip
     - Must fail
     - Result
   * - ``rx_bias_reference``
     - the bias reference resistor of the receivers ten times too large
     - ``rx_delay_spread``
     - caught at ss (31.2 ps against at most 20; 11.1 ps at the mildest corner)
   * - ``fail_safe_skew``
     - the mirror load of ``dqs_rx`` balanced
     - ``idle_strobe``
     - caught at tt, ss and ff (4 to 354 idle edges)
   * - ``dl_cell_unit_fins``
     - the unit loads of ``dl_cell`` drawn with one fin in place of eleven
     - ``model_training``
     - caught at tt, ss and ff (2 failed cases each): the block measurement
       carries the small step into the model, and read centring finds no
       window
   * - ``gate_timeout``
     - no time-out in the gate training's strobe search
     - ``logic_bench``
     - caught (1 failed case)
   * - ``flow_fast_corner``
     - the fast corner dropped from the flow's repair
     - ``hold_slack``
     - caught (hold slack -0.0130 ns at fast)

Doubled wire loads
------------------

No layout exists, so the rows named _wire run their benches at ss with
``wirescale`` at 2, which doubles every estimated wire load, and their
figures stand beside the wirescale 1 figures in the column "ss, wirescale 2"
of the table in Results. Every read row named _wire is met in the CI run
named there.

.. list-table:: Margins at ss, wirescale 1 and 2 (CI run, schematic unless noted)
   :header-rows: 1

   * - Margin
     - Limit
     - Wirescale 1
     - Wirescale 2
   * - bits in error of 144
     - 0
     - 0
     - 0
   * - eye at the sampler input (UI)
     - at least 0.5
     - 0.727
     - 0.728
   * - model eye against transistors
     - at most 20 % at tt
     - 3.48 %
     - 1.66 %
   * - failed training cases on the model
     - 0
     - 0
     - 0
   * - largest and smallest DQS delay step (ps)
     - at most 3, at least 0
     - 2.66, 0.84
     - 2.61, 0.90
   * - monotonic DQS delay range (ps)
     - at least 150
     - 281.5
     - 283.6
   * - DQ deskew range (ps)
     - at least 80
     - 302.6
     - 303.0
   * - ``dq_rx`` delay spread (ps)
     - at most 20
     - 5.39
     - 6.05
   * - idle strobe, edges in idle and rising edges in the burst
     - 0, exactly 8
     - 0, 8
     - 0, 8
   * - narrowest first strobe pulse at the clocks (ps)
     - at least 75 (goal)
     - 89.6
     - 85.6
   * - word timer opened while armed, stale loads and bits in error of 32
     - 0, 0
     - 0, 0
     - 0, 0
   * - setup of the gate's close decision (ps, ``bench/dqs_gate.sp`` by hand)
     - none
     - 76.2
     - 52.9

The delay line hardly moves, because its switched nets carry no long wire.
The deskew range moves by 0.5 ps, and the idle strobe's counts not at all. The receiver spread grows by 0.7 ps, and the first strobe pulse loses
4 ps. The strobe pair and the gate's latch keep the strobe's duty, so the
lane at ss with doubled wire trains on the model and reads every bit. The
eye closure of the deskew line, the gate's close decision and the margins at
tt and ff with doubled wire, which no row holds, are in :doc:`wire`.

Crossed corners
---------------

The locked corners move process, supply, temperature and the passive spread
together. Each block's shortest bench was also run once outside CI (``make
crossed``, ``python3 -m dasher.crossed``) at four other pairings that the
specification's ranges allow. Every crossing keeps wirescale at 1.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - vdd (V)
     - Temperature (C)
     - rscale, cscale
     - vddq (V)
   * - ``slow_cold``
     - ss
     - 0.665
     - 0
     - 1.2
     - 0.475
   * - ``fast_hot_low_supply``
     - ff
     - 0.665
     - 105
     - 0.8
     - 0.525
   * - ``slow_low_passives``
     - ss
     - 0.665
     - 105
     - 0.8
     - 0.475
   * - ``fast_high_passives``
     - ff
     - 0.735
     - 0
     - 1.2
     - 0.525

Every specification row that a block bench prints is met at every crossing.
The table gives those figures (schematic).

.. list-table:: Specification figures at the crossings
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``dq_rx`` delay spread (ps)
     - 2.6
     - 3.17
     - 3.71
     - 2.96
     - at most 20
   * - largest DQS delay step (ps)
     - 2.2
     - 2.6
     - 2.68
     - 2.06
     - at most 3
   * - smallest DQS delay step (ps)
     - 0.436
     - 0.671
     - 0.804
     - 0.412
     - at least 0
   * - monotonic DQS delay range (ps)
     - 240.9
     - 256.6
     - 281.1
     - 204.0
     - at least 150
   * - DQ deskew range, bench ``deskew`` (ps)
     - 258.3
     - 275.0
     - 303.3
     - 219.0
     - at least 80
   * - offset referred to the DQ pin, worst of 30 seeds (mV)
     - 6.33
     - 6.7
     - 7.91
     - 5.26
     - at most 25
   * - idle strobe, edges in idle
     - 0
     - 0
     - 0
     - 0
     - 0
   * - idle strobe, rising edges in the burst
     - 8
     - 8
     - 8
     - 8
     - exactly 8

One block budget is missed. At ``slow_low_passives`` the ODT leg measures 34.9
to 35.3 ohm, 10.2 % above 40 ohm times rscale, against the 10 % that the
Dasher-strobe architecture (section Analog blocks) budgets at tt. The rvt switch is at its slowest (about 7 ohm at ss
and 105 C) while the resistor is 20 % low. At the other crossings the leg lies
within 4.6 % of 40 ohm times rscale. :doc:`corners` gives every block's figures
at the crossings.

What stays open
---------------

The items below are listed in ``signoff/pending`` with their reasons, and the
attempts at each missed limit are recorded in :doc:`failures`.

* The write path (serializer, final multiplexer and ZQ-calibrated segmented
  driver) is not built, so every write row (``write_prbs_tt``,
  ``write_bits_tt``, ``write_prbs``, ``write_bits``, ``write_eye_slow``,
  ``write_energy``, ``write_model_eye``, ``zq_pulldown``, ``zq_pullup``,
  ``zq_seeds``, ``ibis_drive`` and the write rows named _wire), its cells,
  benches, models, the IBIS driver model and its fault are open.
* The stretch row ``reach`` is unmet, 8.79 dB at tt against 10 dB, because
  the receiver has no equaliser. It is printed and gates nothing.
* CI takes longer than the 30 minutes it aims at: 2,191 s (36.5 minutes) on
  8 cores in the CI run named in Results. The flow of the logic runs twice,
  once for its bench and once for the fault ``flow_fast_corner``, one phase
  after the other, and the two whole flows took 21 and 13 minutes there
  (``ci.time``).
* The ODT leg at ``slow_low_passives`` (above). No lane runs at that crossing.
* The sampler's undecided window is 10.2 ps at tt by the 10 % criterion of the
  block measurement (-3.7 to 6.5 ps from the clock edge), against 8 ps in the
  sampling budget. The aperture of the sampler bench, by the criterion of
  :doc:`blocks/backend`, is 4.08 ps at tt.
* Between reads the demultiplexers' opaque chain nodes drift to 43 to 49 % of
  vdd within 1 us, and the chain draws 2.8 to 3.7 uA a bit, under the 10 uA
  bar (``demux.idle_nodes``, :doc:`blocks/backend`).
* The odd sampler's behaviour in idle is not measured. With its clock stopped
  high it cannot hold a decision of 1 once DQ falls to the ODT level, and
  ngspice stops where its latch begins to flip (``sampler.idle_hold``).
* The IBIS file has no package section, and the AMI model holds only the tt
  fit of ``dq_rx`` with no offset, aperture, noise or clock times (design
  review T8).

Limits of this release
----------------------

* One DQ bit is simulated on transistors with the whole strobe path. The other
  seven bits appear as the clock pins that ``clk_buf`` and the word timer drive
  and as the receiver inputs on Vref, which switch in two groups that follow
  the two aggressor pads.
* Every figure is pre-layout. The doubled wire loads stand in for layout.
* The channel and the DRAM driver are the project's own bench models, and no
  compliance with a standard is claimed.
* A rate from the model is an estimate that holds only for the noise, jitter
  and offsets that its run assumes.
