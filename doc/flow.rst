Logic flow
==========

The byte-lane logic in ``rtl/`` goes through the stock OpenROAD flow of the
kit (OpenROAD-flow-scripts, platform asap7) from synthesis to detailed route.
The bench ``flow`` runs that flow up to the extraction of the routed block,
times it at the slow and the fast corner with a 5 % derate, and prints the worst setup slack, the worst
hold slack and the detailed router's violation count. Nothing of the kit or
the flow is copied into the repository. The flow reads the design
configuration in ``flow/config.mk``, and everything it writes stays in the run
folder.

.. image:: plots/layout_logic.png
   :width: 400

The plot shows the metals M1 to M7 of the routed block from run ``flow-r2``
in the results below.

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
     - room beside every cell for pin access on M2, which cut the global router's pin access from 6 minutes to about 1. At 3 and 2 the detailed router's first pass left more violations (4,121 against 3,744)
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - the global router's capacity on M2 and M3 is cut by 0.5 and 0.35 in place of the platform's 0.25, which moves about a tenth of the M2 demand to M4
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
the controller's registers launched with no delay 20 ps ahead of the mean
clock arrival, because a hold check against the 200 ps budget could never
fail, and the controller's registers on the same tree launch as early as its
earliest leaf. In run ``flow-r2`` the earliest register clock pin saw the
clock 20.7 ps ahead of the mean at the fast corner (115.9 against 136.6 ps),
and the tree's skew was 42.5 ps. Every input is driven by a ``BUFx2`` and every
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

The figures below come from run ``flow-t8``, one run of the bench by hand on
the present RTL, constraints and settings (``python3 -m dasher.flow_bench
--folder build/flow-t8 --threads 8``), on a machine that four transistor
benches and then the fault's run below shared with it (load average 7 to 10).
Every figure is from the routed layout with the extracted parasitics.

.. list-table:: Routed block
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
     - Limit
   * - setup slack (ns)
     - 0.0312
     - 0.1293
     - ``setup_slack_ns = 0.0312``
     - at least 0, met
   * - hold slack (ns)
     - 0.0445
     - 0.0126
     - ``hold_slack_ns = 0.0126``
     - at least 0, met
   * - route violations
     - 0
     -
     - ``route_violations = 0``
     - 0, met

Synthesis gave 22,095 cells with 2,629 flip-flops (103 of them with an
asynchronous reset, in the FIFO and the reset synchroniser) and 520 FIFO
latches, 2,954 um2 at the slow corner, placed in a core of 9,797 um2. The
thermometers towards the slice are decoded from their registered codes, so
73 flip-flops hold the codes where 1,207 held the thermometer bits
(:doc:`logic`). The repair after the clock tree found 110 endpoints short of
the hold margin and inserted 64 hold buffers, where run ``flow-r2``, whose
constraints timed the inputs' hold from the mean clock arrival, found 32 and
inserted 23. The detailed router left 3,825, 229, 66, 3, 3 and then 0
violations over its passes.

Run ``flow-r2``, the complete run before the inputs' hold budget moved to the
earliest clock arrival, gave setup 0.0158 ns at slow and hold 0.0133 ns at
fast on four threads. Timed again with the present constraints
(``--reports-only``), its routed block held -0.0022 ns at the fast corner,
which the repair of run ``flow-t8`` took out.

Run time
--------

Detailed route takes most of the flow's time, and its first two passes take
most of that. The bench prints these stage times at the end of each run.
Run ``flow-t8`` took 2,319 s of wall time and 7,024 s of CPU on eight
threads, on the shared machine above. Run ``flow-r2`` took 2,355 s of wall
time and 6,807 s of CPU on four threads, with other work keeping the load
average at 5 to 9.

.. list-table:: Stages of runs ``flow-r2`` (four threads) and ``flow-t8`` (eight threads)
   :header-rows: 1

   * - Stage
     - ``flow-r2``
     - ``flow-t8``
   * - synthesis
     - 1 min 57 s
     - 3 min 29 s
   * - floorplan, tap cells and power grid
     - 1 min 12 s
     - 1 min 42 s
   * - placement, pins and resizing
     - 3 min 52 s
     - 7 min 57 s
   * - clock tree and the repair after it
     - 47 s
     - 1 min 4 s
   * - global route with pin access and repair
     - 1 min 31 s
     - 1 min 47 s
   * - detailed route (six passes)
     - 26 min 40 s
     - 19 min 22 s
   * - fill cells
     - 20 s
     - 28 s
   * - final report with extraction
     - 2 min 26 s
     - 3 min 10 s

In the CI run of commit ``f0285d6`` on a fresh clone the bench printed the
figures of ``flow-t8`` (setup 0.0312 ns, hold 0.0126 ns, no violation) in
2,077 s of wall time and 8,021 s of CPU, beside the transistor benches, and
the fault's copy printed ``hold_slack_ns = -0.0130`` in 1,569 s and 6,593 s
of CPU, with detailed route taking 1,053 s and 1,017 s.

In ``flow-t8`` the stages before detailed route ran beside four transistor
lanes and a model bench, and took 16.7 minutes where the fault's run below,
which started after those benches ended, took 6.9. The detailed router's
passes took 6 min 26 s, 6 min 3 s, 58 s, 1 min 36 s, 22 s and 2 min 26 s
on eight threads, against 10 min 8 s, 11 min 15 s, 2 min 14 s, 30 s, 6 s and
1 min 1 s on four in ``flow-r2``. Each of the first two passes visits the
whole die, and the second is short only when the first leaves few
violations. The first pass leaves 3,700 to 4,300 violations, most of them
end-of-line keep-outs between signal wires on M2, whatever the global
router's capacity, the padding or the port buffers. Its cost follows the
number of cells and pins that it must reach. The bench stops at the final
report, which writes the extracted parasitics that its timing reads, and
streams no GDS. The attempts at a shorter flow, each with its figures, are
listed in :doc:`failures` (Logic flow run time).

The bench runs the flow on eight threads, every core of the CI machine.
Synthesis, the floorplan, pin placement, resizing, the fill cells and the
final report run on one thread, so more threads shorten only detailed route
and global placement. Detailed route peaked at 10.0 GB on eight threads,
against 8.9 GB on four. The runs repeat across thread counts up to global
route: run ``flow-t8`` on eight threads and run ``grt-clean``, the same
sources on four threads stopped after global route, gave byte-identical
databases from synthesis through global route (``1_synth.odb`` to
``5_1_grt.odb``). Earlier runs on four threads in different folders also
repeated, from synthesis through the first global placement and the pin
placement, up to the stage where the fault's missing corner first enters
(``flow-r2`` and ``flow-r5-fault``), and in the timing-driven global
placement (``flow-r2`` and ``flow-r7``, ``flow-r5-fault`` and
``flow-r6-fault``). CI runs the bench and the fault's run one after the
other, so with two whole flows CI takes longer than the 30 minutes that it
aims at.

Running by hand
---------------

Run the bench into ``build/flow`` with::

    make flow

or into a folder of your own with::

    python3 -m dasher.flow_bench --folder build/flow-mine

Each run deletes the folder's ``flow`` subfolder first and starts from the
sources. ``--threads`` sets the flow's ``NUM_CORES`` (8 by default), and
``--reports-only`` times a finished run again without running the flow.
The bench sets ``TMPDIR=/tmp`` and a ``TERM`` for the flow, because Yosys's
ABC stalls under a long temporary path or a dumb terminal. The bench streams
no GDS unless you add ``--gds``. The layout plot is drawn from a finished run
with a GDS with::

    python3 -m dasher.layout_plot --folder build/flow

It needs ``PYTHON_EXE`` to name a Python with the ``klayout`` module.

Fault
-----

``tests/faults/flow_fast_corner.patch`` drops the fast corner from the repair
(``CORNERS = slow``), so the hold repair never sees the fast Liberty. Before
any repair the worst hold slack at the fast corner lies within a few
picoseconds of zero, on the inputs whose registers see the clock late on the
tree, so the fault's margin follows the tree.

Run ``flow-r5-fault``, the bench on a patched copy of the sources of run
``flow-r2`` (2,575 s of wall time and 7,431 s of CPU on four threads),
printed ``hold_slack_ns = 0.0028`` at the fast corner (slow 0.0271 ns), with
setup slack 0.0290 ns at slow and 0.1290 ns at fast and no route violation.
The fault was not caught. Its worst hold path ran from ``pwdata[14]`` to a
seed register whose clock arrived 25.8 ps after the mean. The inputs' hold
had been timed from the mean clock arrival, and the decoded thermometers and
the read centring change had moved the tree since the run that caught the
fault by 1.6 ps. The inputs' hold is now timed from the earliest arrival
(see Constraints above), which is the stricter budget and also the right one
for registers on the same tree. The routed block of ``flow-r5-fault`` timed
again with it holds -0.0172 ns at the fast corner.

Run ``flow-r6-fault``, the bench on a patched copy of the present sources
(2,505 s of wall time and 7,487 s of CPU on four threads), printed
``hold_slack_ns = -0.0130`` at the fast corner (slow 0.0133 ns), with setup
slack 0.0273 ns at slow and 0.1288 ns at fast and no route violation, so
``hold_slack`` fails and the fault is caught by 13 ps. Its worst hold path
runs from ``pwdata[0]`` to ``registers.start_gate``. The repair after the
clock tree, which saw only the slow corner, inserted 4 hold buffers, where
the repair at both corners in run ``flow-r2`` inserted 23 and in run
``flow-t8`` 64.

Run ``flow-t8-fault``, the bench on a patched copy of the same sources on
eight threads (``--threads 8``, 1,747 s of wall time and 7,945 s of CPU, its
first two router passes beside the detailed route of run ``flow-t8``),
printed the same figures to the last digit: ``hold_slack_ns = -0.0130`` at
fast (slow 0.0133 ns), setup 0.0273 ns at slow and 0.1288 ns at fast, and no
route violation. Its stages took 104 s (synthesis), 30 s, 208 s, 25 s, 45 s,
1,230 s (detailed route, passes of 8 min 50 s, 7 min 36 s, 1 min 24 s and
51 s), 14 s and 136 s.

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
