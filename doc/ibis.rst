IBIS view
=========

``views/dasher_strobe.ibs`` describes the receive pins of the read slice for
board simulation: the eight DQ bits and the DQS pair of one byte lane, with the
40 ohm on-die termination on. Each pin is an IBIS ``Input`` model whose clamp
tables carry everything that hangs on the pad in the lane: the termination leg
of the ``term`` cell, the pull-ups and pull-downs of ``dqs_rx`` on the strobe
pins, and the gates of the receiver input pairs. ``C_comp`` carries the pad and
ESD capacitance of ``term`` together with the receiver input and the wire
estimates. Every number in the file comes from ngspice sweeps of the schematic
cells (pre-layout, ASAP7 BSIM-CMG) at tt, ss and ff.

The file is generated and committed. Its header names the command that wrote
it. Do not edit it by hand.

Pins and models
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Signal
     - Model
     - What the model contains
   * - 1 to 8
     - DQ0 to DQ7
     - ``DQ_ODT40``
     - ``term`` (200 fF, 35 ohm and the ODT switch to vss) and the ``dq_rx``
       input, with Vref on the receiver's other input
   * - 9, 10
     - DQS_t, DQS_c
     - ``DQS_ODT40``
     - ``term`` and one input of ``dqs_rx`` with its 10 kohm pull-up to vdd and
       5 kohm pull-down to vss
   * - 11, 12
     - VDD, VSS
     - ``POWER``, ``GND``
     - supply pins

DQS_t and DQS_c are listed as a ``[Diff Pin]`` pair. The component and the
manufacturer are both named Dasher-strobe. The controller package is not part
of the project, so ``R_pkg``, ``L_pkg`` and ``C_pkg`` are zero and the tables
sit at the die pad.

How the tables are measured
---------------------------

``python3 -m dasher.ibis`` writes one deck a corner with the corner's own
header (model card, temperature, vdd, vddq, rscale, cscale and wirescale) and
the four leaf cells ``term``, ``rx_bias``, ``dq_rx`` and ``dqs_rx``. Each pin
circuit is placed as the lane has it, with ``odt_en`` at vdd and its own
``rx_bias``.

The pin is swept from -0.9 to 1.55 V in 5 mV steps, which covers -vdd to 2 vdd
at every corner. Two copies of each pin circuit are swept together, one with the
receiver bias on and one with it off, each on its own vdd source.

* The pin current of the copy with the bias on is the total that the two clamp
  tables must reproduce, because a simulator sums both tables at every pin
  voltage (IBIS buffer issue resolution "Clarification of Clamp Table Use").
* With the bias off, the copy's vdd source supplies only what leaves through
  the pin, so the change of its current from its value with the pin at vdd is
  the vdd-referenced share. On the strobe pins it is the pull-up, and it
  becomes ``[POWER Clamp]``.
* ``[GND Clamp]`` is the total less that share, so it holds the termination leg,
  the strobe pull-down and the receiver gates.
* On DQ the vdd share is leakage of at most 0.15 uA, which is noisy and not
  monotonic. A share below 1 uA at every voltage is left in ``[GND Clamp]``,
  and ``[POWER Clamp]`` is written as zero, so the sum is unchanged.

Both tables are resampled onto 91 rows from -0.75 to 1.5 V in 25 mV steps,
``[GND Clamp]`` against the pin voltage and ``[POWER Clamp]`` against vdd minus
the pin voltage of its own column. Currents are positive into the pin.

``C_comp`` is the imaginary part of the pin admittance divided by 2 pi f, taken
from an AC analysis at 4 GHz with the bias on and averaged over three operating
points: 0 V, vddq/4 and vddq/2 (the low level, the mid-level and the high level
of the DQ swing). Over those points it moves by about 1 fF. At tt it stays
within 0.3 fF of 205 fF from 250 MHz to 16 GHz, so a single value is adequate.

The receiver thresholds come from a DC sweep of each receiver's first input in
0.5 mV steps, with ``dq_rx`` against Vref (0.235 vddq, the lane's untrained
level) and ``dqs_rx`` against a complement held at vddq/4. ``Vinl`` and
``Vinh`` lie 25 mV, the specification's untrimmed offset limit at the pin,
below and above the measured threshold. For the strobe pins the threshold
includes the built-in offset of ``dqs_rx``, so the window is not centred on
the complement. ``vdiff`` of the ``[Diff Pin]`` pair is the typical ``Vinh``
less the complement's level.

Corners and columns
-------------------

.. list-table::
   :header-rows: 1

   * - Column
     - Corner
     - vdd (V)
     - Temperature (C)
     - rscale, cscale
   * - typ
     - tt
     - 0.700
     - 25
     - 1.0
   * - min
     - ss
     - 0.665
     - 105
     - 1.2
   * - max
     - ff
     - 0.735
     - 0
     - 0.8

The clamp tables, ``[Voltage Range]``, ``[Temperature Range]`` and the
thresholds in ``[Model Spec]`` follow this mapping. ``C_comp`` does not. For
``C_comp`` the IBIS convention puts the smallest capacitance in the min column
and the largest in the max column, and a simulator's fast setting takes the min
value (IBIS users' mailing list, thread "C_comp confusion"). A simulator
therefore pairs the slow-weak tables with the largest ``C_comp``. Because
cscale is 1.2 at ss, the largest value is measured at ss and goes in the max
column, and the ff value goes in the min column, so a tool that follows the
convention runs the ss tables with the ss capacitance. Writing the ss value
under min would have paired the slow tables with the fast capacitance.

.. list-table:: Measured values in the file
   :header-rows: 1

   * - Quantity
     - tt (typ)
     - ss
     - ff
   * - ``C_comp``, DQ_ODT40 (fF)
     - 205.3
     - 245.0 (max column)
     - 166.0 (min column)
   * - ``C_comp``, DQS_ODT40 (fF)
     - 205.4
     - 245.1 (max column)
     - 166.0 (min column)
   * - Pin current at 125 mV, DQ_ODT40 (mA)
     - 3.134
     - 2.553
     - 3.931
   * - DQ threshold (mV), Vref 117.5 / 111.6 / 123.4
     - 117.7
     - 111.7
     - 123.7
   * - DQS threshold (mV), complement 125.0 / 118.8 / 131.3
     - 153.3
     - 148.3
     - 160.7

Checking the file
-----------------

The bench ``ibis`` (``python3 -m dasher.ibis_bench``) reads the committed file
with the IBIS parser of pyibis-ami 10.1.0 and fails if it cannot parse it. It
takes the column of its corner, checks that the column's ``[Voltage Range]``
matches the corner's vdd, and builds each pin as a behavioural load: both clamp
tables as one B source of two ``pwl`` terms (the power table against the rail
of the column) and ``C_comp`` as a capacitor. Next to each load it places the
transistor pad with the corner's header and netlist, as the lane has it (``term``
and ``dq_rx`` with Vref behind 2 kohm and 1 pF, or ``term`` on both strobe pins
and ``dqs_rx``). Each load is driven by its own copy of the DRAM driver model
(40 ohm to vddq or to ground, 25 ps edges) from the same data: an 18-bit
pattern on DQ and a toggling strobe with its complement on DQS_t and DQS_c.

The figure ``pin_error_pct`` is the largest difference between the two pin
waveforms as a percentage of the transistor waveform's swing, worst over DQ,
DQS_t and DQS_c. Each pin's figure is logged. The specification's limit is 5 %
at every corner.

.. list-table:: Bench results (schematic against the IBIS file)
   :header-rows: 1

   * - Corner
     - DQ (%)
     - DQS_t (%)
     - DQS_c (%)
     - pin_error_pct (%)
     - Swing at DQ (mV)
   * - tt
     - 0.04
     - 0.10
     - 0.11
     - 0.108
     - 249.9
   * - ss
     - 0.03
     - 0.10
     - 0.11
     - 0.105
     - 261.8
   * - ff
     - 0.05
     - 0.13
     - 0.12
     - 0.126
     - 232.7

These come from ``signoff sim signoff/dasher.toml ibis --corner CORNER`` on the
file in ``views/`` (2.5 ns of transient a corner, about 3.5 s of ngspice CPU).
The bench resolves the errors that matter: on the same ss deck, the typ column
in place of the min column gave 10.3 % and twice the ``C_comp`` gave 17.7 %.

To run the bench by hand, for example on a file you have just generated::

    python3 -m dasher.ibis_bench --corner ss --folder build/ibis_bench/ss --ibis build/ibis/dasher_strobe.ibs

Regenerating the file
---------------------

Run ``make ibis`` after any change to ``term``, ``rx_bias``, ``dq_rx`` or
``dqs_rx``. It sweeps the three corners one after the other (about 20 s of
ngspice CPU each), keeps the decks and raw files in ``build/ibis/CORNER``, and
rewrites ``views/dasher_strobe.ibs``. Commit the new file with the change and
run the ``ibis`` bench at every corner.

What is not modelled
--------------------

* The termination off. Read data always arrives with ODT on, so the file has
  no ``[Model Selector]`` for an unterminated pin.
* A driver. The pins only receive in this slice, so there are no ``[Pullup]``,
  ``[Pulldown]``, ``[Ramp]`` or waveform tables.
* The package. The controller's package is outside the project.
* The coupling between DQS_t and DQS_c through the gates of the ``dqs_rx``
  input pair, and the kickback of the receiver on its bias. Both are inside the
  0.13 % that the bench measures.
* The dependence of the pin capacitance on voltage, about 1 fF over the swing.
* Random offset beyond the 25 mV allowance in ``Vinl`` and ``Vinh``, and the
  trained Vref. The DQ thresholds are placed around the untrained Vref of
  0.235 vddq, so you should move them with the Vref that training sets.
