Logic flow
==========

The byte-lane logic in ``rtl/`` goes through the stock OpenROAD flow of the
kit (OpenROAD-flow-scripts, platform asap7) from synthesis to detailed route.
The bench ``flow`` runs that flow, times the routed block at the slow and the
fast corner with a 5 % derate, and prints the worst setup slack, the worst
hold slack and the detailed router's violation count. Nothing of the kit or
the flow is copied into the repository. The flow reads the design
configuration in ``flow/config.mk``, and everything it writes stays in the run
folder.

.. image:: plots/layout_logic.png
   :width: 400

The plot shows the metals M1 to M7 of the routed block from the run of the
present design in the results below.

Settings
--------

Yosys reads the SystemVerilog through its built-in slang front end
(``SYNTH_HDL_FRONTEND = slang``), as ``make lint`` does. Synthesis maps to the
slow Liberty, and every repair sees both corners.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNER``
     - ``WC``
     - synthesis at the slow Liberty (SS, 0.63 V, 100 C), because the platform's default is the fast one
   * - ``ADDER_MAP_FILE``
     - empty
     - leaves adders and counters to ABC, because the platform's map builds every one of them as a ripple chain of full and half adder cells, about 50 ps a bit at the slow corner, which no repair can shorten
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 600
     - ABC's delays carry no wire load, and the placed paths came out 30 to 40 % longer than it estimated
   * - ``ASAP7_USE_VT``
     - ``RVT LVT``
     - low-Vt cells beside the regular ones for the repair's Vt swap
   * - ``CORNERS``
     - ``slow fast``, with ``$(WC_NLDM_LIB_FILES)`` and ``$(BC_NLDM_LIB_FILES)``
     - setup and hold repair at both corners, so hold is repaired where it is shortest
   * - ``HOLD_SLACK_MARGIN``
     - 10 ps
     - covers the step from the repair's estimated parasitics to the extracted ones
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.45
     - at 45 % and 0.60 the detailed router met 5,000 to 6,000 faults on M2 in its first pass and took over 20 minutes, with more in the later passes
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 2, 1
     - room beside every cell for pin access on M2, which cut the global router's pin access from 6 minutes to about 1
   * - ``SKIP_REPORT_METRICS``
     - 1
     - the bench times the routed block itself, so the reports after each stage only cost time
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the repair after the clock tree reads the constraints again, so the port budgets follow the tree

``flow/post_cts.tcl`` sets ``::clock_tree_built``, sources the constraints,
repairs timing and legalises the placement again. The flow clears
``SDC_FILE`` before that stage, so the configuration hands the constraints to
the script as ``DASHER_SDC``.

Constraints
-----------

``flow/constraint.sdc`` is in ps and fF, the units of the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period (ps)
     - Waveform
     - Registers
   * - ``clk``
     - 1000
     - rising at 0
     - all but the FIFO's write side
   * - ``word_clk``
     - 1000
     - high from 0 to 200
     - FIFO write side, on the falling edge
   * - ``open``
     - 1000
     - rising at 0
     - the FIFO's first-word flag

The three clocks have no fixed phase to each other. Each crossing between
them is a Gray pointer or a flag behind two synchronising stages, FIFO data
that the pointers hold for two ``clk`` cycles, or the first-word flag, which
the read spacing settles a cycle ahead. Every crossing is therefore held to one
period with ``set_max_delay -ignore_clock_latency`` and has no hold check.

The controller and slice ports on ``clk`` get 20 % of the period outside the
block. After the clock tree is built, their budgets count from the mean clock
arrival at the registers (``at_mean_arrival`` from the sign-off tool's SDC
helpers), because the controller's registers sit on the same tree. The word
from the slice is timed from ``word_clk`` at its pin instead, and arrives 20
to 60 ps after the rising edge. For hold, the inputs on ``clk`` are timed as if
the controller's registers launched with no delay after the clock, because a
hold check against the 200 ps budget could never fail. Every input is driven by a ``BUFx2`` and every
output carries 2 fF. Cell and net delays are derated by 0.95 early and 1.05
late in the repair and in the final timing.

Timing after route
------------------

Once the flow has finished, the bench times the routed database in one
OpenROAD session for each corner, with only that corner's Liberty loaded and
with the parasitics that the flow extracts in its final stage (OpenRCX with
the platform's ``rcx_patterns.rules``, ``6_final.spef``). It reads the same
constraints with the clocks propagated. One corner at a time avoids the
mixing of corners in a shared session, and the kit's slow and fast Liberty
differ in some arcs (XOR, XNOR and half-adder cells).

``route_violations`` is the count of violations in the detailed router's
report (``5_route_drc.rpt``), which must agree with the count in the router's
last iteration in its log, because a clean route leaves the report empty.

Results
-------

The figures below come from one run of the bench by hand on the present RTL,
settings and constraints (``python3 -m dasher.flow_bench --threads 4``, on a machine shared with the
fault's run).
Every figure is from the routed layout with the extracted parasitics.

.. list-table:: Routed block
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
     - Limit
   * - setup slack (ns)
     - 0.0128
     - 0.1362
     - ``setup_slack_ns = 0.0128``
     - at least 0, met
   * - hold slack (ns)
     - 0.0423
     - 0.0123
     - ``hold_slack_ns = 0.0123``
     - at least 0, met
   * - route violations
     - 0
     -
     - ``route_violations = 0``
     - 0, met

Synthesis gave 23,067 cells with 3,722 flip-flops (103 of them with an
asynchronous reset, in the FIFO and the reset synchroniser) and 520 FIFO
latches, 3,340 um2 at the slow corner, placed in a core of 11,111 um2. The
detailed router left 4,371, 349, 151, 7 and then 0 violations over its
passes.

Run time
--------

Detailed route takes most of the flow's time. The run above took 1,897 s of
wall time and 5,543 s of CPU on four threads, with the fault's run on four
more threads beside it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
   * - synthesis
     - 1 min 19 s
   * - floorplan, tap cells and power grid
     - 1 min 0 s
   * - global placement, pins, resizing, detailed placement
     - 3 min 22 s
   * - clock tree and the repair after it
     - 34 s
   * - global route with pin access and repair
     - 1 min 9 s
   * - detailed route (five passes)
     - 21 min 5 s
   * - fill, final report with extraction, GDS
     - 2 min 36 s

The bench runs the flow on four threads, as in the runs above, so that CI
repeats their placement and routing, which matters for a fault caught by
1.6 ps. Detailed route peaks at about 9 GB of memory, so no more than two
flows of this block fit on the machine at once, and CI runs the bench and the
fault's run one after the other. With two whole flows of about 90 CPU minutes
each, CI takes longer than the 30 minutes that it aims at.

Running by hand
---------------

Run the bench into ``build/flow`` with::

    make flow

or into a folder of your own with::

    python3 -m dasher.flow_bench --folder build/flow-mine

Each run deletes the folder's ``flow`` subfolder first and starts from the
sources. ``--threads`` sets the flow's ``NUM_CORES`` (4 by default), and
``--reports-only`` times a finished run again without running the flow.
The bench sets ``TMPDIR=/tmp`` and a ``TERM`` for the flow, because Yosys's
ABC stalls under a long temporary path or a dumb terminal. The layout plot
is drawn from a finished run with::

    python3 -m dasher.layout_plot --folder build/flow

It needs ``PYTHON_EXE`` to name a Python with the ``klayout`` module.

Fault
-----

``tests/faults/flow_fast_corner.patch`` drops the fast corner from the repair
(``CORNERS = slow``), so the hold repair never sees the fast Liberty. A run of
the bench on a patched copy of the present tree (1,703 s
of wall time and 5,234 s of CPU on four threads) printed
``hold_slack_ns = -0.0016`` at the fast corner (slow 0.0083 ns), with setup
slack 0.0265 ns at slow and 0.1342 ns at fast and no route violation, so
``hold_slack`` fails and the fault is caught. Note that the margin is small:
before any repair the worst hold slack at the fast corner lies within a few
picoseconds of zero, because the port budgets count from the mean clock
arrival. With the inputs' hold timed from the 200 ps budget, an earlier run
of the patched copy kept 3.1 ps of hold slack after global route and would
not have been caught.

Failures met
------------

* The first synthesis used the platform's adder map, which builds every adder
  and counter as a ripple chain of full and half adder cells. Together with
  one-cycle arithmetic in ``read_centre`` (a sum of sixteen window centres)
  and ``prbs_check``, the routed block missed setup at the slow corner by
  876 ps, on 535 endpoints. The repair could not shorten the chains and spent
  six minutes trying. The RTL now spreads that arithmetic over more cycles,
  and the flow leaves adders to ABC with a 600 ps target and low-Vt cells.
  The RTL changes alone still left 383 ps after global route.
* Timed from the ideal clock edge, the ``clk`` ports lost the 200 to 266 ps
  of the clock tree at the slow corner, so ``prdata`` missed setup by 511 ps,
  and the reset input missed removal by 116 ps before the hold repair. The
  port budgets now count from the mean clock arrival.
* An empty router report follows a clean route, so the bench also reads the
  count of the router's last iteration from its log and requires the two to
  agree.
* Under the sign-off tool, with 40 minutes for the bench, the run timed out
  in the fill step after detailed route. The bench now has 60 minutes.
* With every register's asynchronous reset, the kit's only resettable
  flip-flop (which also has a set pin) brought 3,742 tie cells, and the
  detailed router's first pass took 9 minutes with 5,535 violations. The
  registers on ``clk`` are now reset synchronously, which left 105 tie cells,
  but the first pass still met about 4,400 violations, mostly on M2.
* The run of the fault's patched copy lost its detailed route to the kernel's
  out-of-memory killer while two other routes of this block ran beside it.
  The bench stopped with the flow's exit code and printed no figure.
