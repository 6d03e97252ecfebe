Byte-lane logic
===============

The byte-lane logic drives the analog slice of eight DQ bits and one DQS, takes
the 8-bit words that the slice delivers at 1 GHz, pairs them into 16-bit words,
and checks them against PRBS7. It trains the gate, Vref, the strobe code, the
even and odd trims and the eight deskew codes, and a controller reads data
through it. It is synthesisable SystemVerilog, one module a file in ``rtl/``,
and everything runs on ``clk`` (1 GHz) except the write side of the read FIFO,
which takes each word on the falling edge of ``word_clk``.

.. code-block:: text

   APB ── dasher_regs ──┬── codes ── thermo ──────────────────────────> strobe, deskew and trim thermometers, vref_code
                        ├── gate_train ──┐
                        ├── read_centre ─┼── read_issue ──────────────> dram_read, dram_bursts, gate_en, bursts
   controller request ──┴────────────────┘       │ issue, close
   word, word_clk, open ── read_fifo ── word_8to16 ── prbs_check ──> read results, error counts

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``dasher_lane``
     - top of the byte lane
   * - ``dasher_regs``
     - APB registers, the training sequence and the status
   * - ``read_issue``
     - issues reads, holds the read spacing, times ``gate_en`` and ``bursts``
   * - ``read_fifo``
     - eight entries of 64 word bits and a first-word mark, Gray pointers, two-stage synchronisers
   * - ``word_8to16``
     - pairs two 8-bit words of each DQ bit, restarting at each first-word mark
   * - ``prbs_gen``
     - PRBS7 (x^7 + x^6 + 1) for one DQ bit, 16 bits a word
   * - ``prbs_check``
     - follows each read from its issue to its last word, compares, counts errors
   * - ``gate_train``
     - finds the strobe, then sweeps the gate delay
   * - ``read_centre``
     - sweeps Vref and the strobe code and sets every code of the data path
   * - ``thermo``
     - a binary code to thermometer bits

Ports
-----

The ports towards the analog slice follow the slice's own convention: a
thermometer bit i is high when its code exceeds i, the deskew thermometers of
the eight bits are packed with bit k in ``[127k+126:127k]``, and word bit j of
DQ bit k is ``word[8k+j]``, bit 0 first in time.

.. list-table::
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
     - the training status bits of ``TRAIN_STATUS``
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

Every output towards the analog slice and the data path comes from a flop with
a reset value, except the code thermometers. The 7-bit and 5-bit codes are
registered, and the thermometers are decoded from them combinationally. A
decoder can glitch only in the cycle in which its code changes, and codes
change only between reads, when no strobe edge or sampled bit is in the lines.
Note that a code written through APB during a read disturbs that read,
whether its thermometer glitches or not, so write codes between reads. On the
controller side
``request_ready``, ``prdata`` and ``pslverr`` are decoded in the cycle from
flops and ``paddr``.

The registers on ``clk`` are reset synchronously from ``rst_n`` through a
two-stage synchroniser, and only the FIFO keeps an asynchronous reset, because
``word_clk`` and ``open`` stop in reset. Keep ``clk`` running while ``rst_n``
is low: the outputs are defined from the first ``clk`` edge in reset, and the
logic leaves reset two edges after ``rst_n`` rises.

Registers
---------

Registers are 32 bits wide at word addresses. A field that training sets is
written by training when it succeeds, and you can write it as well. Seven-bit
fields of the eight DQ bits sit one to a byte, bit 0 in the lowest byte.

.. list-table::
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
     - write only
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
     - write 1 to bit 0 to start a PRBS run, to bit 1 to clear the counters; reads 1 in bit 0 until every read has finished
   * - 0x34
     - ``RUN_COUNT``
     - 15:0
     - 8
     - reads of a PRBS run
   * - 0x38, 0x3c
     - ``SEED_LOW``, ``SEED_HIGH``
     - 6:0 of each byte
     - see below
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

The seeds reset to the PRBS7 states (seed 0x7f) at stream bits 13, 27, 42, 62,
86, 99, 111 and 118, the phases at which the DRAM starts each DQ bit of the
byte on every read. Each of them starts with the bits 1, 0, so bits 0 and 1 of
every read carry a transition after the low preamble.

Reads
-----

``read_issue`` takes a read from gate training, read centring, a PRBS run or
the controller, in that order of priority. On the issuing edge it raises
``dram_read`` for one cycle with the bursts code b. The DRAM starts the first
strobe edge a fixed latency after the clock edge on which it sees
``dram_read``, and ``gate_en`` rises the number of cycles in ``GATE`` after that
same edge, so the gate lead is the latency in cycles less the gate delay.
``bursts`` takes the read's code one cycle before ``gate_en`` rises, never
while an earlier gate is open. ``gate_en`` stays high for exactly 2(b+1) + 4
cycles.

A read of b+1 bursts is followed by the next issue at least 2(b+1) + 5 cycles
later, so ``gate_en`` is low for at least one cycle between two reads and the
gate reopens on a clean rising edge. A request inside that spacing is held
off, with ``request_ready`` low, until the spacing has run out. Change the gate
delay only while no read is in flight, because reads already issued take the
new delay.

Words
-----

``read_fifo`` writes each word on the falling edge of ``word_clk`` with a
first-word mark. Every rising edge of ``open`` sets a flag register to the
inverse of the write side's copy of it, and a write whose copy differs from the
flag carries the mark and takes the flag's value. A read that delivers no word
therefore leaves the mark raised for the next read, which a plain toggle would
not. The flag settles at least four strobe cycles before the first
``word_clk`` of a read, and the read spacing keeps the last ``word_clk`` of a
read a cycle clear of the next opening, so neither side needs a synchroniser. A word dropped on a
full FIFO passes the mark on to the next word and sets the overflow flag.

``word_8to16`` pairs the words of each DQ bit, the earlier word in the low
byte, and restarts at every mark. A read that lost a word, for example to a
gate opened late, therefore cannot shift the pairing of the reads after it. A
word left without a partner leaves as a half word when the next mark arrives
or after four idle cycles.

``prbs_check`` keeps every issued read in order. A marked word starts the
oldest read not yet started, and the read's expected words follow. A read
finishes when its 2(b+1) words have arrived, when the next marked word
arrives, or 16 cycles after its ``gate_en`` falls, whichever is first. Each
read starts every DQ bit at its seed, so bit 0 of a read is compared with bit 0
of its first word. A missing word counts as 8 errors of every DQ bit, and a
word past the end of a read as 8 more. Every finished read gives one result:
its count of 8-bit words, whether it was complete (exactly 2(b+1) words, the
first with a mark), an even and an odd error flag for each DQ bit, and the same
two flags with bits 0 and 1 of the read left out, which the Vref scan of read
centring uses.

Training
--------

Write ``ENABLE`` with both enables first, then 3 to ``TRAIN_CONTROL``. Training
sets busy, runs gate training and then read centring, and ends with done and
the flags of ``TRAIN_STATUS``.

Gate training first looks for the strobe. It issues a one-burst read whose
``gate_en`` rises on the next cycle and stays high until a word arrives or the
``GATE_TIMEOUT`` count expires. Without a word it drops ``gate_en``, flags the
time-out and stops. Otherwise it sweeps the gate delay from the first to the
last value of ``GATE_SWEEP``, one one-burst read at each step. Early delays
close the gate before the burst ends and late delays open it after the first
strobe edge, so the reads come back complete over a run of delays. The first
incomplete read after at least two complete ones marks a gate that opened
after the first burst edge, and the gate delay is set two steps below it. A
sweep without that edge flags that the gate was not found.

Read centring then sweeps Vref over ``VREF_SWEEP`` and, at each Vref, the DQS
code from 0 to 126 in steps of two, with reads of eight bursts, the trims at 16
and every deskew code at 24. Vref settles for 32 cycles after each change. For
the even and the odd sampler of every DQ bit it records the longest run of
codes with a complete read and no error in that sampler's bits, leaving bits 0
and 1 of each read out. The score of a Vref is the sum of its sixteen windows,
and the Vref in the middle of the first run of neighbouring Vref codes that
share the best score is taken. The DQS code is then swept twice there in steps
of one, with every bit counted. Because bits are compared at a fixed alignment,
a window of these sweeps is exactly the range in which the first strobe edge
samples bit 0. The codes follow from the windows:

- The first sweep runs with the trims at 16 and measures the duty error. Each
  bit's even and odd window centres are found, and the mean of the odd centre
  less the even centre, halved and rounded, is the trim step. The mean takes
  only the bits whose even and odd windows both end inside the sweep, because
  a window that runs into code 0 or 127 has no known centre, and a large duty
  error pushes the odd windows of the earliest bits below code 0. The step is
  added to the odd trim and taken from the even trim, as far as 15 codes.
- The second sweep runs with those trims, so the even and odd windows of every
  bit overlap whatever the duty error was. A duty error also moves the mean of
  the two clocks by half its size, which would push the earliest windows
  below code 0 (odd clock late) or the latest above 127 (odd clock early), so
  this sweep runs every deskew code at 24 less the trim step.
- The offset left in the second sweep is split between the trims in the same
  way and added to the step, so both samplers of a bit meet at the mean of its
  two centres. That mean is the bit's centre. The DQS code is the centre of the
  latest bit less the sweep's deskew code, and at least 16.
- Each deskew code is the DQS code plus the sweep's deskew code less the bit's
  centre, so the latest bit gets the lowest code (0, or more where the DQS code
  was raised to 16).

A trim code and a DQS code each switch one unit load of the same ``dl_cell``,
so an offset counted in DQS codes is applied as the same number of trim codes
(1.91 and 1.90 ps a code at tt in ``tests/cases/typical.params``). Whatever
the two steps differ by at a corner shows up as offset in the second sweep,
which corrects it.

The sweep's choices each answer a case met on the model. At deskew 0 the
windows of the earliest bits, 60 ps ahead of the latest, ran below DQS code 0
and were cut off there, and the Vref that cut them least won. Reads of two
bursts carry only the first 32 bits of each phase, which lack the long runs
that show the data's duty distortion, so the windows hardly moved with Vref.
The first strobe edges after the static preamble are displaced (the first rise
arrives late), so windows that count bits 0 and 1 widen as Vref falls: bit 0
is a one after the low preamble, and a low threshold lengthens it. A Vref
chosen that way suits only reads that start with a one, so the scan leaves
bits 0 and 1 out, and the final sweep counts them to place the DQS code. The
narrowest window is the worst bit's, and it moved less with Vref than the sum
of the windows, which peaks where the data's rising and falling crossings
meet.

Centring flags that no window exists when any sampler had no passing code in
either sweep, and that a code is out of range when no bit of the first sweep
has both windows inside it, when a window of the second sweep runs into code 0
or 127 (its centre is then unknown), when the trims would move more than 15
codes from 16, or when the DQS code would exceed 111 or a deskew code 127. On a
flag no code is written. The trims reach a duty error of about ±57 ps at tt
(15 codes on each trim). An odd clock late by more than about 70 ps cannot be
flagged as a trim out of range on the model, because the word timer then loads
the even bits after the next even edge has overwritten them, and the even
windows vanish (no window).

The arithmetic after each final sweep runs one step a cycle, so every path
meets 1 GHz at the slow corner (:doc:`flow`). The Vref in the middle of the
plateau is reached by adding the step once a cycle, the centres and the sum of
the odd to even offsets take one bit a cycle through a pipeline of three
stages, the mean offset is divided by repeated subtraction in at most 65
cycles, and the deskew codes are registered before they are checked and
written. The second sweep of 128 reads adds about 4,900 cycles to a training
of about 72,000.

PRBS runs
---------

Set the bursts code in ``GATE`` and the count in ``RUN_COUNT``, write 2 and then
1 to ``PRBS_CONTROL``, and poll it until bit 0 is low. The reads follow each
other at the least spacing. ``ERRORS0`` to ``ERRORS7`` then hold the errors of
each DQ bit and ``BITS`` the bits compared for each. The checker counts the wrong bits of a word a cycle after
the word and adds them to the totals a cycle later, so the totals settle two
cycles after the last word of a read.

Verification
------------

``make lint`` runs Verilator's lint with ``-Wall`` over ``rtl/`` and then Yosys,
which elaborates the design with ``read_slang``, checks the hierarchy under
``dasher_lane`` and synthesises it to generic gates. ``make logic`` builds the
testbench and the reset test, and ``python3 -m dasher.logic_bench`` runs them.

``bench/lane_tb.sv`` closes both training loops around the real-number model
``byte_model`` in Verilator. It reaches the registers through APB tasks and
counts its cases. Every case has a bound in clock cycles and fails when it
runs past it. The model settings that a case needs are plusargs of the model
or a parameter file of its own, so the logic bench runs the testbench five
times.

.. list-table:: Cases of the logic bench
   :header-rows: 1

   * - Case
     - Run
     - Passes when
     - Bound (cycles)
   * - ``train``
     - normal
     - training ends with status ok
     - 400,000
   * - ``prbs``
     - normal
     - eight reads of eight bursts on the trained codes give no error in 8192 bits
     - 64 + 32 a read
   * - ``late_gate``
     - normal
     - one-burst reads at the first gate delay past the trained run (trained + 2), which delivers one word, and at trained + 3, which delivers none, are incomplete, and the next read at the trained delay is complete and free of errors
     - 200 a read
   * - ``spacing``
     - normal
     - requests for reads of 8, 1 and 4 bursts, the last made inside the spacing of the second, are issued 21 and 7 cycles apart, complete and free of errors
     - 200 a read
   * - ``bursts``
     - normal
     - reads of every bursts code, back to back, are complete with 2(b+1) words and free of errors
     - 1600
   * - ``no_strobe``
     - ``+no_strobe``
     - training ends with the gate time-out flagged
     - 5,000
   * - ``stuck_bit``
     - ``+stuck_bit=5``
     - training over Vref codes 40, 44 and 48 ends with no window flagged
     - 400,000
   * - ``duty_train``
     - ``duty_trim.params``
     - with the odd clock 45 ps late, training ends with status ok
     - 400,000
   * - ``duty_trims``
     - ``duty_trim.params``
     - the even trim ends 14 to 28 codes above the odd trim, the 24 codes of the error less the few by which the odd clock leads without it
     - none
   * - ``duty_prbs``
     - ``duty_trim.params``
     - eight reads of eight bursts on those codes give no error in 8192 bits
     - 64 + 32 a read
   * - ``duty_beyond``
     - ``duty_beyond.params``
     - with the odd clock 70 ps early, training over Vref codes 44, 48 and 52 ends with a code out of range flagged and no window found
     - 400,000

``tests/cases/duty_trim.params`` and ``tests/cases/duty_beyond.params`` are
``tests/cases/typical.params`` with every value of ``clk_even_ps`` moved 45 ps
later and 70 ps earlier. That record is the table of ``clk_buf``'s even half,
which the lane wires to ``clk_odd`` since the strobe runs inverted through the
line, so it is the odd sampler clock's table. ``python3 -m dasher.duty_params`` writes them, and a
unit test fails when they no longer follow the typical file, so run it again
after the typical file changes.

A run prints the trained codes (``gate_delay``, ``gate_lead``, ``vref_code``,
``strobe_code``, ``deskew_codes``, ``trim_even``, ``trim_odd``, ``train_status``),
the PRBS figures (``prbs_bits`` over the byte, ``prbs_errors``, and the samples
that the model found undecided during the PRBS run, ``undecided``), and
``failures`` and ``cases``. With ``+trace=PATH`` it
writes one line a training read: ``search WORDS COMPLETE`` for the strobe
search, ``gate DELAY WORDS COMPLETE`` for the gate sweep, and ``VREF STROBE BIT
EVEN_OK ODD_OK`` for each bit of a centring read. With ``+prbs_reads=N`` it runs
only the training and a PRBS run of N reads of eight bursts, for the model
bench, which adds the model's noise, jitter and offsets as plusargs.

``bench/reset_tb.sv`` holds the lane in reset in Icarus, samples every output
bit in reset and eight cycles after it, and prints the count of bits that were
X or Z as ``reset_unknowns``.

``python3 -m dasher.logic_bench`` builds both benches with the model, runs
every case on ``tests/cases/typical.params`` or its own parameter file, runs
the reset test, and prints
each case as it finishes, then ``failures``, ``cases`` and ``reset_unknowns``. A
missing or garbled parameter file, a failed build, a run that crashes or prints
no verdict, and a reset test without its count all fail the bench. The cases of
a run that breaks count as failed. ``tests/faults/gate_timeout.patch`` removes
the time-out from the strobe search, so the ``no_strobe`` case reaches its
bound and the bench fails.

Results at tt
-------------

The figures below come from one run of ``python3 -m dasher.logic_bench --plot
doc/plots/training_tt.png`` on the real-number model with
``tests/cases/typical.params``, whose records were measured on the transistor
blocks at tt. The model ran without noise, jitter or receiver offsets, and the
bench's latency is 12 cycles.

.. list-table:: Training on the model at tt
   :header-rows: 1

   * - Figure
     - Value
   * - gate delay, gate lead
     - 11, 1 cycle
   * - Vref code
     - 47 (117.5 mV)
   * - strobe code
     - 46
   * - deskew codes of bits 0 to 7
     - 24 10 31 0 15 20 5 32
   * - even and odd trims
     - 15, 17
   * - training reads, cycles
     - 1,871 (1 search, 14 gate steps, 25 Vref scans of 64 codes, two final sweeps of 128 codes), 72,366
   * - PRBS7 check on the trained codes
     - 0 errors in 8,192 bits of the byte (eight reads of eight bursts)
   * - every case, reset test
     - 11 of 11 pass, 0 unknown output bits

Bit 3, whose skew at the DRAM is +30 ps, is the latest bit and gets deskew code
0, and bits 2 and 7 at -30 ps get 31 and 32, about 60 ps at 1.9 ps a code. The
odd trim lies 2 codes above the even trim. The strobe pair and the gate's latch
keep the strobe's duty, apart from the few picoseconds by which the latch's
clear lags its set, and the trims remove those. The sum of the sixteen windows
peaked at Vref 47 (the model's own best threshold at the pad is about
120 mV). With the measured noise, jitter and offsets, the model bench trains
Vref 47 at tt as well (:doc:`lane_codes`).

.. figure:: plots/training_tt.png

   Pass map of bit 3 over Vref and DQS code during centring (the Vref scan and
   the first final sweep, both at trims 16), and the gate sweep, from the model
   run above.

With ``tests/cases/duty_trim.params`` (odd clock 45 ps late) the same run
trains the trims to 26 and 6, Vref 47, strobe code 33 and deskew codes 24 9 30
0 14 19 4 31, with no error in 8,192 bits. With ``tests/cases/duty_beyond.params``
(odd clock 70 ps early) centring flags a code out of range after 17,766
cycles. The model bench (``signoff sim signoff/dasher.toml model``, with the
measured noise, jitter and offsets) trains with no failure at tt, at tt with
doubled wire and at ss.
