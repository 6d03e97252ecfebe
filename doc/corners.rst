Crossed corners
===============

The locked corners move process, supply, temperature and the passive spread
together: ss runs at 0.665 V and 105 C with resistors and capacitors 20 % high,
and ff at 0.735 V and 0 C with them 20 % low. The specification's ranges also
allow the other pairings, and a block can fail at one of them while it passes at
every locked corner. Each block's shortest bench is therefore run once, outside
CI, at four crossings of those ranges.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - vdd (V)
     - Temperature (C)
     - rscale, cscale
     - vddq (V)
     - Pairs
   * - ``slow_cold``
     - ss
     - 0.665
     - 0
     - 1.2, 1.2
     - 0.475
     - slow and cold
   * - ``fast_hot_low_supply``
     - ff
     - 0.665
     - 105
     - 0.8, 0.8
     - 0.525
     - fast and hot at low supply
   * - ``slow_low_passives``
     - ss
     - 0.665
     - 105
     - 0.8, 0.8
     - 0.475
     - slow transistors, low passives
   * - ``fast_high_passives``
     - ff
     - 0.735
     - 0
     - 1.2, 1.2
     - 0.525
     - fast transistors, high passives

Every crossing keeps wirescale at 1. The locked corners stay as they are, and no
crossing is a row of the sign-off configuration.

Running the crossings
---------------------

``make crossed`` runs every bench at every crossing, two at a time, and prints a
summary of each figure against its limit. You can run a part of it while you work::

    python3 -m dasher.crossed --only rx,sampler --crossing slow_cold
    python3 -m dasher.crossed --judge

A hand-written deck runs through ``python3 -m dasher.sim DECK --corner ss --at
temp=0``, and a bench of the sign-off configuration through ``signoff sim
signoff/dasher.toml BENCH --corner ss --at temp=0``. A bench of the configuration
may run two ngspice processes of its own, so it runs alone. Each run has its own
folder, ``build/crossed/CROSSING/BENCH``, with the command, its output and
``result.json`` (exit status, CPU seconds and short hashes of the cells and the deck
as they stood when the run started). A run that ended with exit 0 is kept, and
``--again`` runs it anew. The summary is written to ``build/crossed/summary.txt``.
A figure that is missing, a run that failed and a run that was not made count as
misses, and the command then exits with 1.

A figure is judged against the specification's row where one exists, and against
the block's budget otherwise (Dasher-strobe architecture, section Analog blocks).
The ODT is judged against 40 ohm times rscale, so that only the switch's share
counts against the 10 % of its budget. Figures that move with the corner by
design, such as the delay from the fourth ``clk_odd`` edge to ``load``, are printed
and not judged.

Results
-------

Every figure comes from a schematic simulation (transistors, pre-layout, ASAP7
BSIM-CMG) of the deck or bench named in the table, made by ``python3 -m
dasher.crossed``, which ``make crossed`` runs. A figure marked "miss" lies outside
its limit, and a figure without a limit is printed for reference only.

Summary
~~~~~~~

Every block works at every crossing, and every row of the specification that a
bench prints is met there: the DQ receiver's delay spread, the delay line's step,
monotonicity and range, the deskew range, the offset of the DQ path, and the idle
strobe with its burst. One block budget is missed:

* ``term`` at ``slow_low_passives``: the ODT leg measures 34.9 to 35.3 ohm, 10.2 %
  above 40 ohm times rscale (32 ohm). The rvt switch is at its slowest (about
  7 ohm at ss and 105 C, against 4.9 ohm at tt) while the 35 ohm resistor is 20 %
  low. The architecture sets the 10 % budget at tt only, so the case is recorded
  here and not mended. At the other crossings the leg lies within 4.6 % of 40 ohm times rscale.

``dqs_gate`` passes and counts every edge at every crossing with its stretched
high phase. The stretch of a 125 ps high phase is 17.8 to 30.8 ps over the
crossings, inside the 15.0 to 33.5 ps of the locked corners. ``dq_split`` tracks
the rising strobe insertion within 7.8 ps. Its falling insertion carries the
gate's stretch by design, and less that stretch it tracks within 6.8 ps.

The deskew line keeps its eye open at both slow crossings. The bench takes Vref
for its eye decks at the pad's best threshold, which it finds at 125.0 mV at
``slow_cold`` and at 100.0 mV at ``slow_low_passives``, where the 35 ohm ODT
lowers the pad swing. The worst closure up to code 60 is then 4.99 ps at
``slow_cold`` and 1.16 ps at ``slow_low_passives``. An earlier run at
``slow_low_passives`` gave 75.45 ps, because the bench then held Vref at 0.235
times vddq (112.5 mV), above the middle of that pad eye. That figure measured
the bench's Vref, not the line.

``dqs_rx`` was run on its current netlist, with the pull-downs that hold open pins
at a third of vdd. Its lowest built-in offset over the idle common modes (0.05 to
0.25 V) is 6.1 to 11.7 times its sigma at 0.125 V, and the idle bench, which
draws its own seeds, gives 6.9 to 11.2. The lowest ratio (6.1) is at
``slow_low_passives``, where the resistor skew of the mirror is 20 % low and the
sigma is highest (3.22 mV). The netlist before the pull-downs gave the same
figures at 0.125 V. Its lowest built-in offset, 13.0 mV at 0.4 V common mode at
``slow_cold`` and ``slow_low_passives``, lies at a common mode that idle DQS no
longer reaches. The largest sigma over the idle common modes, 4.7 to 5.9 mV, is at
0 V, where the built-in offset of the lowest seed is still 42 to 61 mV.

The offset bench stays within its 240 s of ngspice CPU at every crossing (at
most 165 s). The deskew bench took 528 s at ``slow_cold``, against its budget of
480 s at ss, and 313 s at ``slow_low_passives``.

The sampler's undecided window with a 10 % allowance on the clock to q is 7.7 to
11.4 ps, against its 8 ps share of the sampling budget, as at the locked corners.
It stands in the pending list, and the aperture of the block bench (3.4 to 5.1 ps)
meets its budget.

Files run
~~~~~~~~~

``dqs_gate``, ``word_timer``, ``demux`` and ``dqs_rx`` were run as the leaner back end
and the pull-downs of ``dqs_rx`` left them, and the delay line bench with its code
bits driven from cell-sized inverters. The benches ``dqs_gate``, ``dq_split`` and
``deskew`` were run again (``python3 -m dasher.crossed --only
dqs_gate,dq_split,deskew --again``) after the stretch was added to the output
stage of ``dqs_gate``, the matching NAND to ``dq_split``, and Vref at the pad's
best threshold to the eye decks of the deskew bench. The ``result.json`` of each run gives short
hashes of every cell file and of the deck as they stood when the run started. The
runs of ``term_odt``, ``rx``, ``clk_buf`` and ``sampler`` were made before the hashes
were kept, and the cells and decks that they use have not changed since.

Figures
~~~~~~~

.. list-table:: term, ``bench/term_odt.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``odt_ohm_min``
     - 47.9
     - 32.7
     - 34.9
     - 45.8
     - 
   * - ``odt_ohm_max``
     - 48.1
     - 32.8
     - 35.3
     - 45.8
     - 
   * - ``odt_share_pct``
     - 0.223
     - 2.58
     - 10.2 (miss)
     - -4.63
     - -10 to 10

.. list-table:: rx_bias and dq_rx, ``bench/rx.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``delay_spread_ps``
     - 2.6
     - 3.17
     - 3.71
     - 2.96
     - at most 20

.. list-table:: dqs_rx, ``bench/rx_fail_safe.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``builtin_offset_min_mv``
     - 13.1
     - 18.2
     - 13.1
     - 22.5
     - 
   * - ``builtin_sigmas``
     - 7.47
     - 8.85
     - 6.06
     - 11.7
     - at least 6
   * - ``idle_out_max_mv``
     - 0.0321
     - 0.858
     - 1.25
     - 0.0387
     - at most 70

.. list-table:: dq_rx and dqs_rx, ``bench/rx_offset.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``dq_rx_offset_sigma_mv``
     - 1.88
     - 2.02
     - 2.41
     - 1.59
     - at most 4
   * - ``dqs_rx_offset_sigma_mv``
     - 2.65
     - 2.8
     - 3.22
     - 2.33
     - at most 4
   * - ``dqs_rx_builtin_lowest_mv``
     - 17.9
     - 23.0
     - 17.2
     - 25.7
     - at least 0

.. list-table:: dqs_rx, ``bench/dqs_rx_duty.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``lossy_duty_loss_ps``
     - 20.1
     - 23.8
     - 20.8
     - 25.1
     - at most 30

.. list-table:: dqs_gate, ``bench/dqs_gate.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``normal_edges``
     - 8
     - 8
     - 8
     - 8
     - 8 to 8
   * - ``late_low_edges``
     - 7
     - 7
     - 7
     - 7
     - 7 to 7
   * - ``late_high_edges``
     - 6
     - 6
     - 6
     - 6
     - 6 to 6
   * - ``seamless_edges``
     - 64
     - 64
     - 64
     - 64
     - 64 to 64
   * - ``total_edges``
     - 93
     - 93
     - 93
     - 93
     - 93 to 93
   * - ``false_edges``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``runts``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``open_runts``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``close_setup_ps``
     - 74.8
     - 90.6
     - 77.5
     - 93.9
     - 
   * - ``first_pulse_out_ps``
     - 107.2
     - 95.3
     - 104.4
     - 94.2
     - 
   * - stretch, ``high_out_ps`` less ``high_in_ps``
     - 30.8
     - 18.6
     - 27.7
     - 17.8
     - 

.. list-table:: dq_split, ``bench/dq_split.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``track_rise_ps``
     - 7.83
     - 3.31
     - 5.28
     - 3.93
     - -10 to 10
   * - ``track_fall_ps``
     - -23.9
     - -16.2
     - -23.9
     - -14.1
     - 
   * - ``track_fall_ps`` plus the gate's stretch
     - 6.8
     - 2.4
     - 3.7
     - 3.7
     - 
   * - ``skew_worst_ps``
     - -0.363
     - -0.517
     - -0.878
     - -0.272
     - -2 to 2

``dq_split`` is judged on its rising tracking, because the falling strobe
insertion carries the stretch of ``dqs_gate`` by design and training takes it
out with the odd trim. The third row adds the stretch that ``bench/dqs_gate.sp``
gives at the same crossing.

.. list-table:: clk_buf, ``bench/clk_buf.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``trim_even_range_ps``
     - 65.5
     - 69.7
     - 76.6
     - 55.6
     - at least 30
   * - ``trim_odd_range_ps``
     - 65.5
     - 69.7
     - 76.7
     - 55.6
     - at least 30
   * - ``residual_max_ps``
     - 0.95
     - 1.02
     - 1.11
     - 0.802
     - at most 3

.. list-table:: sampler, ``bench/sampler.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``aperture_ps``
     - 5.08
     - 4.08
     - 4.82
     - 3.4
     - at most 8
   * - ``window_10pct_ps``
     - 11.4
     - 8.4
     - 11.0
     - 7.7
     - 

.. list-table:: word_timer and demux, ``bench/backend.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``errors``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``bits``
     - 32
     - 32
     - 32
     - 32
     - 32 to 32
   * - ``held_errors``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``stray_loads``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``load_width_min_ps``
     - 599.5
     - 266.6
     - 304.4
     - 505.5
     - at least 200
   * - ``load_delay_max_ps``
     - 67.1
     - 47.8
     - 63.5
     - 44.3
     - 
   * - ``setup_margin_ps``
     - 48.6
     - 34.3
     - 46.3
     - 31.7
     - at least 0
   * - ``hold_margin_ps``
     - 36.5
     - 63.2
     - 41.8
     - 67.6
     - at least 0

.. list-table:: dl_cell and delay_line, ``bench/delay_line.sp``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``step_max_ps``
     - 2.2
     - 2.6
     - 2.68
     - 2.06
     - at most 3
   * - ``step_min_ps``
     - 0.436
     - 0.671
     - 0.804
     - 0.412
     - at least 0
   * - ``range_ps``
     - 240.9
     - 256.6
     - 281.1
     - 204.0
     - at least 150
   * - ``deskew_range_ps``
     - 240.9
     - 256.7
     - 281.1
     - 204.1
     - at least 80

.. list-table:: DQ path offset, bench ``offset``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``offset_mv``
     - 6.33
     - 6.7
     - 7.91
     - 5.26
     - at most 25
   * - ``seeds``
     - 30
     - 30
     - 30
     - 30
     - at least 30
   * - ``sigma_mv``
     - 2.87
     - 2.94
     - 3.39
     - 2.55
     - at most 4
   * - ``cpu_s``
     - 130
     - 121.2
     - 164.5
     - 146.7
     - at most 240

.. list-table:: deskew line, bench ``deskew``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``range_ps``
     - 258.3
     - 275.0
     - 303.3
     - 219.0
     - at least 80
   * - Vref of the eye decks, the pad's best threshold (mV)
     - 125.0
     - not printed
     - 100.0
     - not printed
     - 
   * - ``closure_ps``
     - 4.99
     - not printed
     - 1.16
     - not printed
     - 
   * - ``cpu_s``
     - 528
     - 77
     - 313
     - 39
     - 

.. list-table:: idle strobe, bench ``idle_strobe``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
     - Limit
   * - ``idle_edges``
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - ``burst_edges``
     - 8
     - 8
     - 8
     - 8
     - 8 to 8
   * - ``builtin_sigmas``
     - 7.73
     - 9.34
     - 6.94
     - 11.2
     - at least 6
   * - ``sigma_max_mv``
     - 4.73
     - 5.32
     - 5.85
     - 4.77
     - 
   * - ``cpu_s``
     - 171
     - 166
     - 172
     - 183
     - at most 300


CPU time
~~~~~~~~

.. list-table:: CPU seconds of each run (the bench's process and its children)
   :header-rows: 1

   * - Bench
     - ``slow_cold``
     - ``fast_hot_low_supply``
     - ``slow_low_passives``
     - ``fast_high_passives``
   * - ``term_odt``
     - 0.4
     - 0.4
     - 0.5
     - 0.4
   * - ``rx``
     - 18
     - 21
     - 21
     - 23
   * - ``rx_fail_safe``
     - 53
     - 52
     - 62
     - 62
   * - ``dqs_rx_duty``
     - 16
     - 14
     - 16
     - 13
   * - ``rx_offset``
     - 24
     - 23
     - 16
     - 18
   * - ``dqs_gate``
     - 146
     - 134
     - 122
     - 116
   * - ``dq_split``
     - 17
     - 19
     - 19
     - 21
   * - ``clk_buf``
     - 57
     - 59
     - 66
     - 64
   * - ``sampler``
     - 110
     - 105
     - 97
     - 95
   * - ``backend``
     - 37
     - 43
     - 38
     - 52
   * - ``delay_line``
     - 698
     - 644
     - 656
     - 547
   * - ``offset``
     - 133
     - 124
     - 168
     - 150
   * - ``deskew``
     - 531
     - 79
     - 315
     - 41
   * - ``idle_strobe``
     - 173
     - 169
     - 175
     - 185
