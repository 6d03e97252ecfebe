Read lane
=========

The read lane is one DQ bit of the byte with the whole DQS path, from the pads
to the 8-bit words at 1 GHz. Every block between the pads and the words is a
transistor subcircuit in ``spice/``. The channel, the DRAM drivers, the Vref
source and the clock pins of the other seven bits are bench models in
``bench/``.

.. code-block:: text

   DQ pad ── term ── dq_rx ── delay_line (deskew) ──┬── sampler even ── demux ──> word bits 0, 2, 4, 6
              Vref ──┘                               └── sampler odd ─── demux ──> word bits 1, 3, 5, 7
   DQS_t, DQS_c ── term ── dqs_rx ── dqs_gate ── delay_line (strobe) ── clk_buf ── clk_even, clk_odd
                                        gate_en ──┘                                  └── word_timer ── load, word_clk

Normal operation
----------------

A read starts with 8 UI of static preamble, in which the DRAM drives DQS low.
Bursts of 16 bits follow, with DQS edge-aligned to DQ at the DRAM, then one UI
of postamble, after which the DRAM releases DQS to the termination. The
fail-safe receiver reads the released strobe as a constant low, so the gate may
open anywhere in idle or preamble.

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

The strobe delay line delays the gated strobe by its 7-bit code, and
``clk_buf`` turns it into ``clk_even`` (rising with the strobe) and ``clk_odd``
(rising with its falling edge), each through its own trim of four delay cells,
which removes the strobe's duty distortion. The DQ bit goes through the same
delay line as a deskew cell, so the deskew range equals the strobe range.

Each sampler feeds a demultiplexer on the same clock. The k-th rising clock
edge after the gate opens writes slot k modulo 4 through a latch that is
transparent while the clock is high, so each bit is written by the edge that
sampled it. The word timer counts ``clk_odd`` edges and fires ``load`` about
50 ps after each fourth one, through a replica of the sampler and a slot latch.
The pulse is self-timed and about 300 ps wide at tt (both figures from the
schematic run of ``bench/backend.sp``), so the last word of a read needs no
further strobe edge. ``load`` registers both demultiplexers, and the
same pulse leaves as ``word_clk``, whose falling edge the logic uses to take
the word. The pointers and the word counter are reset by a pulse made from the
rising edge of ``open``, never when the gate closes, because the last strobe
edges of a read are still in the delay line then.

Read spacing
------------

``gate_en`` must not rise before the previous read's release ringing has died
out, before its last ``load`` pulse has ended, or before it has been low for one
controller cycle, because the gate reopens only on a rising ``gate_en``. The
logic holds ``gate_en`` high from at most two cycles before the first strobe
edge of a read to two cycles after the nominal end of its last burst. The first
strobe edges of two reads, the first of them b+1 bursts long, must therefore
lie at least 2(b+1) + 5 controller cycles apart. The lane testbench runs two
reads at exactly this spacing, with the lead of its code file.

Timing of bit 0
---------------

No strobe edge precedes bit 0, so the strobe path must not be more than half a
UI longer than the DQ path, or the first rising edge samples bit 1. The DQ and
DQS paths both contain one delay line, and the strobe path adds the gate and
``clk_buf``. The deskew code is therefore larger than the strobe code by the
insertion of the gate and ``clk_buf`` less half a UI, which is 47 codes at tt
with an even trim of 14 (see :doc:`lane_codes`). Bits are compared with those
sent at a fixed alignment, bit 0 of a read against bit 0 of its first word, so
a lost bit 0 shows as errors.
