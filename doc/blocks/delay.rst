Delay line and sampler clocks
=============================

The strobe and every DQ bit pass through the same delay line, and the delayed
strobe reaches the samplers through ``clk_buf``. All three parts are built from
one leaf cell, ``dl_cell``.

Delay cell
----------

``dl_cell`` is a pair of rvt inverters (``in`` to ``outb`` to ``out``), so
``out`` follows ``in``. Each stage node carries four unit loads. A unit load is
an lvt PMOS of 11 fins whose gate sits on the stage node and whose source and
drain are tied to one thermometer bit. With the bit high the channel inverts
while the node is below vdd less the threshold, and the whole gate capacitance
slows the node. With the bit low only the overlap and fringe capacitance is
left. A high bit therefore adds delay without an inverter per bit. The bit lines
are static and carry no wire load, and the stage nodes keep their own 0.15 fF
wire capacitors, so the step depends on the devices alone and not on the passive
spread or the wire scale.

Even bits load ``outb`` and odd bits load ``out``. A PMOS load stays in
inversion over more of a rising swing than of a falling one, so with equal
inverters a rising node takes a much larger step than a falling node. The
inverters have twice as many P fins as N fins, which speeds the rising node and
brings the two close together. A rising and a falling edge at ``in``
therefore see nearly the same steps, and the cell passes the strobe without
moving its duty.

.. list-table:: dl_cell ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - delay input, 6 fins of rvt gate (2 N, 4 P)
   * - ``out``
     - output
     - delayed input, same polarity
   * - ``outb``
     - output
     - inner node, inverted input
   * - ``t0`` to ``t7``
     - input
     - thermometer bits, high adds a unit load (even bits on ``outb``, odd bits on ``out``)
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Delay line
----------

``delay_line`` chains 16 cells for 128 load positions. A 7-bit code ``c``
arrives as 127 thermometer bits, with ``t0`` to ``t(c-1)`` high. The bits fill
the cells in order, eight consecutive bits a cell, so a partly filled cell holds
at most one more load on ``outb`` than on ``out``. Spreading the bits across the
cells one at a time would instead load the same node of every cell for 16 codes
in a row and move the strobe duty by 16 times the difference between a rising
and a falling step.

The 128th position, the last load on ``out`` of the last cell, has its source
and drain tied to ``vss``. It sits in the state of every unselected load, so the
output node carries the same four loads as every other stage node.

The same line delays the strobe (DQS code) and deskews each DQ bit, so the
deskew range equals the strobe range. The strobe line is driven by ``dqs_g`` of
``dqs_gate`` and drives ``clk_buf``. The deskew line is driven by the output
inverter of ``dq_rx`` and drives ``d`` and ``db`` of the even and odd samplers.

.. list-table:: delay_line ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - delay input, 6 fins of rvt gate (2 N, 4 P), about 0.27 fF
   * - ``out``
     - output
     - delayed input, same polarity, from a 2 N, 4 P rvt inverter
   * - ``outb``
     - output
     - complement of ``out``, one inverter earlier
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground
   * - ``t0`` to ``t126``
     - input
     - thermometer code, static during a read

Note that ``vdd`` and ``vss`` come ahead of the code bits. On an instance line
of more than about 95 nodes ngspice does not connect a node that has the name of
a parameter, and every corner header defines ``vdd``. An instance that ends in
``vdd vss`` leaves the line without a supply and gives no error.

The output inverters were simulated into the ``clk_buf`` input (7 fins of rvt
gate) and into the inputs of two samplers (8 fins of lvt gate on each of
``out`` and ``outb``). The edges this gives at the sampler inputs are listed
under Results. A larger load slows only the last step and the edge, so buffer it
outside the line.

Sampler clocks
--------------

``clk_buf`` makes ``clk_even``, which rises with the rising edge of ``in``, and
``clk_odd``, which rises with its falling edge. An input inverter drives a phase
splitter. The even head is an inverter, the odd head is an always-on
transmission gate, and a weak cross-coupled pair pulls the two heads into step.
Each head drives a trim of four ``dl_cell`` (``te0`` to ``te31`` for the even
path, ``to0`` to ``to31`` for the odd path) and then a chain of four inverters
that ends in 80 fins of N and of P. The input inverter has one P fin more than
N fins because the last cell of the strobe line falls more slowly than it rises,
and that falling edge starts ``clk_odd``. With it, equal trim codes give equal
delays on the two paths within 0.6 ps at every corner.

Each output drives the strobe distribution of eight bits, which is 30 fF times
``cscale*wirescale`` of wire (added by the lane top) and about 10 fF of clock
pins.

.. list-table:: clk_buf ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - delayed strobe, 7 fins of rvt gate (3 N, 4 P)
   * - ``te0`` to ``te31``
     - input
     - even trim, thermometer, high adds delay
   * - ``to0`` to ``to31``
     - input
     - odd trim, thermometer, high adds delay
   * - ``clk_even``
     - output
     - rises with the rising edge of ``in``
   * - ``clk_odd``
     - output
     - rises with the falling edge of ``in``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Trimming the duty
~~~~~~~~~~~~~~~~~

A trim code ``c`` drives ``te0`` to ``te(c-1)`` high, from 0 to 32. If the high
phase of the delayed strobe is shorter than 125 ps by ``d``, the odd path must be
longer than the even path by ``d``. Any pair of codes whose delay difference is
closest to ``d`` will do. Because the two trims have the same step, the
remaining distortion is at most about half a step. With a 5-bit code from the
logic, ``te31`` and ``to31`` stay low and each trim has 31 steps.

Matching the strobe and data paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strobe path holds ``dqs_gate`` and ``clk_buf`` as well as its line, so the
deskew code must exceed the DQS code for a strobe edge to fall in the middle of
bit 0. With both trims at code 0, ``clk_buf`` alone is 140 ps at tt, 195 ps at ss
and 105 ps at ff, which less half a UI is about 41, 56 and 25 deskew steps. The
delay of ``dqs_gate`` and the trim codes add to that, and what is left of the
127 steps covers the skew between bits and the training window.

Results
-------

Every figure below comes from schematic (transistor-level, pre-layout)
simulation in ngspice with the ASAP7 models, run by
``python3 -m dasher.sim DECK --corner CORNER``. The delay line figures come from
``bench/delay_line.sp``, which sweeps the strobe line over all 128 codes and
measures the deskew line at codes 0, 64 and 127. The steps are the worst of the
rising and the falling edge.

.. list-table:: Delay line, bench/delay_line.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Limit
   * - largest step (ps)
     - 2.22
     - 2.75
     - 2.13
     - 2.71
     - at most 3
   * - smallest step (ps)
     - 0.62
     - 0.98
     - 0.52
     - 0.97
     - at least 0
   * - mean step, rising and falling (ps)
     - 1.90, 1.87
     - 2.39, 2.36
     - 1.73, 1.70
     - 2.39, 2.36
     - 2.2 to 2.8 at ss
   * - monotonic range (ps)
     - 237.5
     - 299.6
     - 216.1
     - 299.1
     - at least 150
   * - deskew range (ps)
     - 237.6
     - 299.6
     - 216.2
     - 299.1
     - at least 80
   * - delay at code 0, rising and falling (ps)
     - 367.9, 366.5
     - 509.2, 507.6
     - 277.0, 276.0
     - 570.2, 568.1
     -
   * - delay at code 64, rising and falling (ps)
     - 490.0, 487.1
     - 662.8, 659.5
     - 388.2, 385.4
     - 723.9, 719.9
     -
   * - delay at code 127, rising and falling (ps)
     - 609.0, 604.1
     - 812.3, 807.1
     - 496.7, 492.1
     - 873.5, 867.2
     -
   * - deskew delay at code 0, rising and falling (ps)
     - 371.0, 369.7
     - 512.9, 511.5
     - 279.8, 278.8
     - 574.0, 572.0
     -
   * - slowest edge at the sampler inputs, 20 to 80 % (ps)
     - 22.6
     - 29.6
     - 19.5
     - 31.5
     -
   * - strobe line power at code 127 (uW)
     - 171
     - 141
     - 220
     - 151
     -
   * - deskew line power at code 127 (uW)
     - 86
     - 71
     - 110
     - 76
     - 300 at tt

The power assumes a strobe cycle every 250 ps and, for PRBS data, a rising and a
falling edge every 500 ps on average.

.. list-table:: Sampler clocks, bench/clk_buf.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
     - Limit
   * - even trim range, 32 steps (ps)
     - 61.0
     - 76.6
     - 55.6
     - 76.6
     - at least 30 at ff
   * - odd trim range, 32 steps (ps)
     - 61.1
     - 76.7
     - 55.6
     - 76.8
     - at least 30 at ff
   * - even-odd skew at equal codes, worst code (ps)
     - 0.22
     - 0.30
     - 0.55
     - 0.29
     -
   * - delay at code 0, even and odd (ps)
     - 139.7, 139.5
     - 194.7, 194.9
     - 105.7, 105.2
     - 227.3, 227.0
     -
   * - slowest clock edge at the load, 20 to 80 % (ps)
     - 10.4
     - 17.2
     - 6.9
     - 29.4
     -
   * - worst residual over distortions of -20 to 20 ps (ps)
     - 0.92
     - 1.09
     - 0.79
     - 1.11
     - at most 3
   * - distortion left after trimming a 15 ps short and a 15 ps long high phase (ps)
     - 0.94
     - 1.07
     - 0.30
     - 0.79
     - at most 3
   * - power at trim code 16 with the clock load of eight bits (uW)
     - 303
     - 281
     - 338
     - 418
     -

The residual is worked out from the measured delay tables. The two trimmed
strobes are then simulated with the chosen codes, and the distortion left at the
clocks is measured directly.

Running the benches
-------------------

Run the benches from the project root, for example::

    python3 -m dasher.sim bench/delay_line.sp --corner ss
    python3 -m dasher.sim bench/clk_buf.sp --corner ff --at wirescale=2

``bench/delay_line.sp`` runs 131 short transients in one ngspice process and
takes 5.7 to 8.3 CPU minutes a corner (344 s at ff, 391 s at tt, 453 s at ss and
496 s at ss with wirescale 2). ``bench/clk_buf.sp`` runs 37 and takes about 1.5
CPU minutes. Both report each code as they go.

Simulation notes
----------------

Both benches skip the operating point and start from ``.ic`` levels with
``uic``. In an operating point the first Newton step can find a singular matrix
at the unit loads, whose source and drain are tied. ngspice warns and converges
by gmin stepping, so the operating point of a deck with these cells is correct
but its log carries the warning.

Load every node of a bench. An inverter that switched into nothing but its own
drains, placed after the ``clk_buf`` input stage as a load, stopped some
fast-corner runs of the strobe line with a time step too small, while the same
deck with that node loaded ran every code at every corner.

At the output of the line the last three odd bits (``t121``, ``t123`` and
``t125``) give less than half a step on the falling edge. Inside the line a load
also slows the next stage through the slower edge, and at the output that part
of the step falls in the next block.
