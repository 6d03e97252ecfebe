DQ split
========

``dq_split`` sits between the deskew line and the two samplers of a DQ bit. It
delays the data by a fixed copy of the strobe path's insertion beyond its delay
line, and it ends in a splitter that gives ``d`` and ``db`` with equal delay.
The strobe passes the pass stage of ``dqs_gate``, its delay line and
``clk_buf``, while the data passes ``dq_rx``, its deskew line and ``dq_split``.
The two delay lines are the same block, so with the copy in place the deskew
code no longer has to make up the gate and ``clk_buf``, and the line runs near
code 0, where its stage nodes carry the fewest loads.

The block copies delay, not size. ``clk_buf`` drives the clock pins of eight
bits over 150 um of wire, while ``dq_split`` drives the data pins of two
samplers, so each stage is scaled for the same delay, with devices of the same
flavour as the stage it copies, and the two insertions move together over the
corners.

Stages
------

.. list-table:: Stages of dq_split and the stages they copy
   :header-rows: 1

   * - Stage
     - Copies
     - Devices
   * - ``pass_b``, ``gated``
     - the two NANDs of ``dqs_gate`` with ``pass`` high and the stretch input
       tied high
     - rvt NAND of 2 P and 3 N fins (stacked) with its off P, and an rvt NAND
       of 3 P and 4 + 4 stacked N fins with its stretch P (1 fin) off and its
       top N on
   * - ``trim1`` to ``trim4``
     - one trim of ``clk_buf`` at code 16, and four steps more
     - four ``dl_cell``, 20 unit loads in all
   * - ``buf1`` to ``buf4``
     - the four clock buffers of ``clk_buf`` and their load
     - rvt inverters of 3/3, 1/1, 3/3 and 10/10 fins, 24 fins of lvt gate and
       3.75 fF of wire on ``buf4``
   * - ``split_b``
     - the input stage of ``clk_buf``
     - rvt inverter of 5 N and 4 P fins
   * - ``d``, ``db``
     - the even and odd heads of ``clk_buf``
     - rvt inverter of 2/2 fins to ``d``, transmission gate of 1 N and 2 P
       fins to ``db``, weak cross-coupled pair of 1/1 fins

The stages come in a different order from the strobe path, because the
splitter must be last. The trim copy spreads its loads over four cells, three on
each stage node of the first two cells and two on each node of the last two.
Four loads on each node of two cells would give the same delay with slower
edges, and a slow loaded node turns data history into delay, as the deskew line
showed at code 73 in the first lane.

Sizes
-----

The clock buffers of ``clk_buf`` run at a fanout of about 3, and the last one
drives 30 fF of wire and about 240 fins of clock pins. The copy keeps the first
buffer at 3/3, so that the last trim cell sees the same load as in ``clk_buf``,
and scales the rest to an eighth: 1/1 into 3/3 into 10/10, which drives 24 fins
of lvt gate, the 9 fins of the split stage and 3.75 fF of wire (19 um at
0.2 fF/um, times ``wirescale*cscale``). The wire share of the last stage is
therefore the same as in ``clk_buf``, and so is its spread with ``cscale``. The
first cut of the copy ran its buffers at a fanout of 1 and came out 16 to 26 ps
short of the strobe path.

The four extra loads in the trim copy place the strobe code that centres bit 0
of the latest bit, with its deskew code at 0, four codes higher at every corner,
because they add exactly four steps of the delay line. Without them that code
was 30 at ss (41 at tt and 52 at ff), at the bottom of the range that training
needs. With them it is about 34, 45 and 56.

The copy takes the gate's NAND into ``dqs_g`` with the stretch input tied
high, so the data path keeps the rising insertion of the strobe path but not
its stretch. The strobe's falling insertion holds the stretch, which the odd
trim takes out at training, and a copy of it would delay only the falling data
edges. The copy leaves the first stretch inverter off ``pass_b``. With it, the
rising insertion of the copy grew by 1.3 ps more than that of the gate at ss,
because ``pass_b`` carries 7 fins of gate against 15 on the gate's
``strobe_b``.

The splitter is the head of ``clk_buf``, resized for two edges. ``clk_buf``
passes only rising sampling edges through its heads, while ``d`` and ``db``
carry both, and the transmission gate of 4/4 fins copied from ``clk_buf`` let
``db`` cross 4 to 7 ps ahead of ``d``. One N fin and two P fins pass a falling
``db`` as fast as a rising one and bring the two within 1.1 ps. The split stage
has one N fin more than P fins, because with equal fins a rising ``d`` came
1.4 ps later than a falling one, and that difference closes the eye directly.

Ports
-----

.. list-table:: dq_split ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - deskew line output, 5 fins of rvt gate
   * - ``d``
     - output
     - data, same polarity as ``in``, to ``d`` of both samplers
   * - ``db``
     - output
     - complement of ``d``, crossing it within 2 ps, to ``db`` of both samplers
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground, also the unit loads of the trim copy

The block holds 76 BSIM-CMG devices, 48 of them in the four ``dl_cell``.

Results
-------

Every figure below is from schematic (transistor-level, pre-layout) simulation
in ngspice with the ASAP7 models. The block figures come from
``bench/dq_split.sp``, run as ``python3 -m dasher.sim bench/dq_split.sp
--corner CORNER``. The bench sends four strobe cycles at 4 GHz through two
paths from the same source. The strobe path is a ``dqs_rx``-like driver, the
whole ``dqs_gate`` (opened for eight bursts), one ``dl_cell`` at code 0 in place
of the strobe line, and ``clk_buf`` at trims 16 with 30 fF of wire on each
clock and ``clock_pins`` of eight bits. The data path is the same driver, one
``dl_cell`` at code 0 in place of the deskew line, and ``dq_split`` into two
samplers with their clocks low. The strobe insertion is the gate's ``dqs`` to
``dqs_g`` delay plus ``clk_buf``'s delay from the line output to ``clk_even``
(rising strobe) or ``clk_odd`` (falling strobe). The split insertion runs from
``in`` to the zero crossing of ``d - db``. Every figure is taken on the last
cycle, because at ss the insertion equals one strobe period.

.. list-table:: dq_split, bench/dq_split.sp (rising / falling input)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Budget
   * - strobe insertion beyond the line (ps)
     - 184.06 / 205.69
     - 251.26 / 285.63
     - 144.32 / 158.87
     - 284.58 / 338.64
     -
   * - dq_split insertion (ps)
     - 188.33 / 187.58
     - 260.80 / 259.77
     - 146.49 / 145.50
     - 308.83 / 306.88
     -
   * - dq_split less strobe insertion, rising (``track_rise_ps``)
     - +4.27
     - +9.54
     - +2.18
     - +24.25
     - within 10 over the corners
   * - dq_split less strobe insertion, falling, stretch taken off (ps)
     - +3.6
     - +7.6
     - +1.6
     - +19.0
     - within 10 over the corners
   * - ``db`` less ``d`` crossing at vdd/2 (ps)
     - -0.42 / -0.03
     - -1.04 / -0.11
     - -0.23 / -0.06
     - -1.49 / -0.24
     - within 2
   * - rising less falling insertion (ps)
     - +0.75
     - +1.03
     - +1.00
     - +1.95
     -

The falling strobe insertion holds the stretch of ``dqs_gate`` (21.7, 33.5 and
15.0 ps at tt, ss and ff, and 50.8 ps at ss with wirescale 2, from
``bench/dqs_gate.sp``), so ``track_fall_ps`` prints -18.11, -25.86, -13.38 and
-31.76 ps. The table takes the stretch off. The stretch moves by 18.5 ps from ff
to ss and the copy does not follow it, so training absorbs it at each corner
with the odd trim.

Of the difference between the two insertions, four trim steps (7.9, 9.9 and
6.9 ps at tt, ss and ff) are the extra loads. The NAND into ``dqs_g`` raised the
rising insertion of the gate by 3.2, 4.5 and 2.5 ps at tt, ss and ff, and the
copy follows most of it (``track_rise_ps`` was +3.70, +7.71 and +1.95 ps with
the inverter before). With doubled wire the copy grows by 48 ps at ss and the
rising strobe insertion by 33 ps, so the centring strobe code moves up by about
6 codes there, which the code range carries. The rising tracking with doubled
wire, +24.25 ps, is outside the 10 ps budget, as it was with the inverter
(+17.81 ps). The rising strobe insertion with doubled wire came out 1.2 ps
lower than with the inverter, although the gate's rising delay grew by 5.8 ps.
That run was not read stage by stage.

The columns come from ``python3 -m dasher.sim bench/dq_split.sp --corner
CORNER``, with ``--at wirescale=2`` for the last, on the netlists with the
stretch.

In the lane the same figures show in the waveforms. Folding the crossings of
each node on the 125 ps grid gives the eyes below (``python3 -m dasher.lane
--corner CORNER``, transistors, 144 bits a corner).

.. list-table:: dq_split in the lane (bench lane by hand at the codes of bench/lane_codes.toml)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - eye at the deskew line output, vdd/2 (UI)
     - 0.741
     - 0.743
     - 0.746
   * - eye at ``d``, vdd/2 (UI)
     - 0.733
     - 0.729
     - 0.738
   * - eye at the sampler input, ``d - db`` at 0 (UI)
     - 0.734
     - 0.732
     - 0.738
   * - rising less falling crossing, deskew line output (ps)
     - +5.5
     - +3.0
     - +3.9
   * - rising less falling crossing, sampler input (ps)
     - +6.2
     - +3.9
     - +5.0

The split closes 0.9 to 1.4 ps of eye in the lane. Most of it is its own
rising-less-falling difference, which adds to that of ``dq_rx`` and the deskew
line, because Vref sits at the pad's best threshold in these runs. In the first
lane run with ``dq_split`` (bench lane by hand at tt, Vref code 47, one code
below the pad's best threshold, and the trim copy at 16 loads) the difference
at the sampler input was +2.7 ps and the eye 0.759 UI. Training sets Vref for
the eye at the samplers, so it takes this difference out.

The table above predates the stretch of ``dqs_gate`` and the NAND in the copy.
The lanes on the current netlists (``signoff sim signoff/dasher.toml lane
--corner CORNER``, trained codes, 144 bits, 0 errors) give eyes of 0.759 UI at
the deskew line output, 0.757 UI at ``d`` and 0.757 UI at the sampler input at
tt, and 0.743, 0.726 and 0.729 UI at ss. Their rising less falling crossings
were not read.

Running the bench
-----------------

Run the bench from the project root, for example::

    python3 -m dasher.sim bench/dq_split.sp --corner ss
    python3 -m dasher.sim bench/dq_split.sp --corner ss --at wirescale=2

It takes about 20 CPU seconds a corner and prints each figure as
``name_ps = value``: ``strobe_rise_ps``, ``strobe_fall_ps``, ``split_rise_ps``,
``split_fall_ps``, ``track_rise_ps``, ``track_fall_ps``, ``skew_rise_ps``,
``skew_fall_ps`` and ``split_duty_ps``. It starts from ``.ic`` levels with
``uic``, because the operating point of the gate and the clock pins did not
converge at ff.

What was not run
----------------

* The bench drives both paths from a ``dqs_rx``-like inverter and one
  ``dl_cell``, not from the receivers and whole lines, so the input edges are
  those of a line at code 0. The lane covers the whole paths.
* The split's own closure of the eye was read from the lane runs only. No
  pattern was sent through the block bench.
* The centring strobe code with doubled wire was not read from a lane run.
  The lane at ss with wirescale 2 stopped in training on the model, which found
  no window, so no transistor lane ran there (:doc:`../wire`).
