IBIS view
=========

``views/dasher_strobe.ibs`` describes the receive pins of the read slice for
board simulation: the eight DQ bits and the DQS pair of one byte lane, with the
40 ohm on-die termination on, and the DQ bits also with it off. Each pin is an
IBIS ``Input`` model whose clamp
tables carry everything that hangs on the pad in the lane: the termination leg
of the ``term`` cell, the pull-ups and pull-downs of the two ``dqs_rx`` on the
strobe pins, and the gates of the receiver input pairs. ``C_comp`` carries the pad and
ESD capacitance of ``term`` together with the receiver input and the wire
estimates. Every number in the file comes from ngspice sweeps of the schematic
cells (pre-layout, ASAP7 BSIM-CMG) at tt, ss and ff. The DQ models carry
their receiver thresholds relative to Vref and name the IBIS-AMI receive model,
so a board tool reaches the AMI receive model ``dasher_rx`` from the pin.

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
     - ``DQ``, a ``[Model Selector]`` of ``DQ_ODT40`` (the default) and
       ``DQ_ODT_OFF``
     - ``term`` (200 fF, 35 ohm and the ODT switch to vss) and the ``dq_rx``
       input, with Vref on the receiver's other input. ``DQ_ODT_OFF`` is the
       same pin with ``odt_en`` low
   * - 9
     - DQS_t
     - ``DQS_ODT40``
     - ``term``, the true input of rx_rise and the inverting input of rx_fall,
       each with its 20 kohm pull-up to vdd and 10 kohm pull-down to vss
   * - 10
     - DQS_c
     - ``DQS_C_ODT40``
     - ``term``, the inverting input of rx_rise and the true input of rx_fall,
       with their pull-ups and pull-downs
   * - 11, 12
     - VDD, VSS
     - ``POWER``, ``GND``
     - supply pins

DQS_t and DQS_c are listed as a ``[Diff Pin]`` pair. The component and the
manufacturer are both named Dasher-strobe. The controller package is not part
of the project, so ``R_pkg``, ``L_pkg`` and ``C_pkg`` are zero and the tables
sit at the die pad.

Read data always arrives with the termination on, so ``DQ_ODT40`` is listed
first and is the model a tool takes unless you select ``DQ_ODT_OFF``. Use
``DQ_ODT_OFF`` for a pin that is idle or being written, where the termination
is off. Its clamp tables hold only leakage between 0 V and vdd, and its
``C_comp`` is about 13 fF larger than with the termination on (218.6 fF at tt),
which is consistent with the node between the 35 ohm leg and the open switch
now being seen from the pin.

How the tables are measured
---------------------------

``python3 -m dasher.ibis`` writes one deck a corner with the corner's own
header (model card, temperature, vdd, vddq, rscale, cscale and wirescale) and
the four leaf cells ``term``, ``rx_bias``, ``dq_rx`` and ``dqs_rx``. Each pin
circuit is placed as the lane has it, with ``odt_en`` at vdd and its own
``rx_bias``.

The pin is swept from -0.9 to 1.55 V in 5 mV steps, which covers -vdd to 2 vdd
at every corner. Two copies of each pin circuit are swept together, one with the
receiver bias on and one with it off, each on its own vdd source. The DQ pin is
swept twice, with ``odt_en`` at vdd for ``DQ_ODT40`` and at vss for
``DQ_ODT_OFF``.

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

The receiver thresholds come from a DC sweep of the pin in 0.5 mV steps, as
described in the next section.

Receiver thresholds
-------------------

Every threshold in the file follows one rule. The receiver's switching point is
measured by a DC sweep of the pin with the receiver's other input held where the
lane holds it at that corner, and ``Vinl`` and ``Vinh`` lie 25 mV below and
above it. The 25 mV is the specification's untrimmed offset limit at the pin.

The DQ receiver is swept against the Vref that training reaches at the corner of
the column. Vref is trained, not fixed. The pad levels follow the termination
(48 ohm at ss, 32 ohm at ff), so the trained Vref moves by up to 16 mV from the
untrained 0.235 vddq. The codes below are those that the lane bench trained in
CI (Lane codes, Trained codes), at 2.5 mV a code. The switching point lies
within 0.4 mV of Vref because ``dq_rx`` has no built-in offset, so each column
is centred on the threshold that the lane actually uses. The pad's best
thresholds from the same runs (119.5, 125.5 and 111.0 mV) lie 0.5 to 3.5 mV
above the trained Vref, well inside the window.

.. list-table:: DQ thresholds in ``[Model Spec]``
   :header-rows: 1

   * - Column
     - Trained Vref code
     - Vref (mV)
     - Switching point (mV)
     - Vinl, Vinh (mV)
   * - typ (tt)
     - 47
     - 117.5
     - 117.7
     - 92.7, 142.7
   * - min (ss)
     - 50
     - 125.0
     - 124.9
     - 99.9, 149.9
   * - max (ff)
     - 43
     - 107.5
     - 107.8
     - 82.8, 132.8

These absolute values hold only at the trained Vref of the table. If your
controller trains another Vref, use the thresholds relative to Vref instead.
Both DQ models carry them in ``[Receiver Thresholds]`` (I/O Buffer Information
Specification, Version 7.0, ``[Receiver Thresholds]``):

.. list-table:: ``[Receiver Thresholds]`` of ``DQ_ODT40`` and ``DQ_ODT_OFF``
   :header-rows: 1

   * - Subparameter
     - Value
     - Source
   * - ``Vth``
     - 117.7 mV
     - switching point at tt with Vref at 117.5 mV
   * - ``Threshold_sensitivity``
     - 0.9992
     - dVth/dVref at tt, below
   * - ``Reference_supply``
     - ``Ext_ref``
     - Vref is supplied to the receiver, not taken from a rail
   * - ``[External Reference]``
     - 117.5, 125.0, 107.5 mV (typ, min, max)
     - the trained Vref of each corner
   * - ``Vinh_ac``, ``Vinh_dc``
     - +25 mV
     - the untrimmed offset limit
   * - ``Vinl_ac``, ``Vinl_dc``
     - -25 mV
     - the untrimmed offset limit
   * - ``Tslew_ac``
     - 50 ps
     - the 50 mV from ``Vinl_ac`` to ``Vinh_ac`` at 1 mV/ps, the slowest
       edge (200 mV in 200 ps) at which the ``dq_rx`` delay is characterised

A tool takes the threshold as ``Vth`` plus ``Threshold_sensitivity`` times the
difference between your reference and the typ ``[External Reference]``, and
places the ac and dc levels at the offsets above and below it. Set the
reference to the Vref that your controller trains. The receiver has a single
switching point, so the ac and dc offsets are the same.

``Threshold_sensitivity`` is measured, not assumed. ``python3 -m dasher.ibis``
runs one small deck a corner (``ibis_threshold``, 5 to 8 s of ngspice CPU) that
sweeps the pad in 0.5 mV steps against three copies of ``dq_rx``, each with its
own ``rx_bias``, with Vref at the trained level and 20 mV either side. The
slope is a least-squares fit of the three switching points against Vref.

.. list-table:: DQ switching points against Vref (``make ibis``, schematic)
   :header-rows: 1

   * - Corner
     - Vref (mV)
     - Switching points (mV)
     - dVth/dVref
   * - tt
     - 97.5, 117.5, 137.5
     - 97.77, 117.75, 137.74
     - 0.9992
   * - ss
     - 105.0, 125.0, 145.0
     - 105.03, 124.94, 144.94
     - 0.9978
   * - ff
     - 87.5, 107.5, 127.5
     - 88.11, 107.79, 127.76
     - 0.9915

The file carries the tt slope. With it, the relative thresholds give the
switching point at every Vref of the table within 0.38 mV (worst at ff with
Vref at 87.5 mV, with ``Vth`` as the file rounds it to 0.1 mV), so a single ``Vth`` with the typ reference also covers the
ss and ff columns, and the file gives no ``Vth_min`` or ``Vth_max``.

The IBIS parser of pyibis-ami 10.1.0 skips ``[Model Spec]``,
``[Receiver Thresholds]`` and ``[External Reference]``, so the bench reads
all three from the text of the file.

The strobe pins have a model each, but since each pin carries one true and one
inverting receiver input, the two models have the same tables and thresholds.
``dqs_rx`` carries a built-in offset, so rx_rise switches when DQS_t is 28 to
34 mV above DQS_c and rx_fall when it is as far below, not at the crossing. The
strobe that the gate rebuilds from the two goes high at the first switching
point and low at the second, and holds its state between them, so an idle pair
keeps the low state that the postamble left. ``DQS_ODT40`` is swept on DQS_t
with DQS_c at vddq/4, and ``DQS_C_ODT40`` on DQS_c with DQS_t at vddq/4. The
switching points depend slightly on which pin moves, because the common mode
moves with it.

.. list-table:: Strobe switching points, DQS_t less DQS_c (mV)
   :header-rows: 1

   * - Edge, swept pin
     - tt (typ)
     - ss (min)
     - ff (max)
   * - high, DQS_t swept
     - +28.3
     - +29.5
     - +29.5
   * - high, DQS_c swept
     - +30.8
     - +33.5
     - +31.8
   * - low, DQS_t swept
     - -30.8
     - -33.5
     - -31.8
   * - low, DQS_c swept
     - -28.3
     - -29.5
     - -29.5

``[Diff Pin]`` has a single ``vdiff``, which a tool reads as a symmetric
window: high above +vdiff, low below -vdiff. The pair now switches in exactly
such a window, and the file sets ``vdiff`` to the largest switching point plus
25 mV for mismatch (58.5 mV). The ``[Notes]`` of the file give the switching
points themselves:

* Each strobe edge is decided at its switching point, a fixed time after the
  0 V crossing. At the 2.8 mV/ps crossing slope of the strobe after the channel
  (Receivers, the ``dqs_rx`` duty bench), both edges come 10.1 to 12.0 ps after
  their crossings, so the strobe keeps the duty of the crossings at the pins.
* A tool that checks edges at +-58.5 mV places each about 10 ps later than the
  silicon at tt ((58.5 - 28.3) mV at 2.8 mV/ps), both edges alike.
* The single-ended thresholds of each strobe model hold only with the other pin
  at vddq/4. Vinl lies 25 mV below the lower switching point and Vinh 25 mV
  above the upper one.

When you budget strobe timing (tDQSQ and the DQS high and low phases), take the
high and low phases at the 0 V crossings of your own channel, and the strobe
delay as the switching point over the crossing slope. The receiver pair no
longer shortens the high phase.

AMI receive model
-----------------

Both DQ models end their keywords with the link to the IBIS-AMI receive model
(AMI model of the DQ receive path)::

   [Algorithmic Model]
   Executable Linux_gcc_64 dasher_rx.so dasher_rx.ami
   [End Algorithmic Model]

The row is for 64-bit Linux with g++, the platform on which the project builds
the library. A tool looks for both files in the folder of the IBIS file, so
``views/`` is the kit: ``dasher_strobe.ibs`` and ``dasher_rx.ami`` are
committed there, and ``make ami`` builds ``views/dasher_rx.so`` beside them
(``.gitignore`` keeps the library out of the repository). A tool on another
platform finds no row for itself and must not load this library.

The ``.ami`` file declares ``AMI_Version`` 7.0, which an IBIS file below
version 5.1 may not carry, so the file says ``[IBIS Ver] 7.0``. A plain
``Executable`` row is the form for an ``Input`` model. pyibis-ami 10.1.0 reads
the row and reports no rule broken for either DQ model.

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
value (IBIS users' mailing list, thread "C_comp confusion"). Because cscale is
1.2 at ss, the largest value (245 fF) is measured at ss and goes in the max
column, and the ff value (166 fF) goes in the min column. The intended pairing
is the min tables (ss) with the max ``C_comp`` and the max tables (ff) with the
min ``C_comp``, which gives each corner its own capacitance. The bench uses
exactly this pairing, and the ``[Notes]`` of the file state it.

The IBIS specification leaves the pairing to the tool, and some tools pair min
tables with min ``C_comp``. If yours does, it puts 166 fF on the ss
termination, and the pin waveform is then 6.85 % of the swing away from the
transistor pad at ss (17.8 mV of 260 mV, worst on DQS_c), which exceeds the
5 % limit. By hand, 21.8 ohm x 79 fF x 10.5 mV/ps gives about 18 mV (6.9 %),
which agrees. Check which pairing your tool uses, and set it to the one above
if it allows.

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
   * - ``C_comp``, DQ_ODT_OFF (fF)
     - 218.6
     - 257.3 (max column)
     - 179.9 (min column)
   * - ``C_comp``, DQS_ODT40 and DQS_C_ODT40 (fF)
     - 210.1
     - 249.4 (max column)
     - 171.4 (min column)
   * - Pin current at 125 mV, DQ_ODT40 (mA)
     - 3.134
     - 2.553
     - 3.931
   * - DQ threshold (mV), trained Vref 117.5 / 125.0 / 107.5
     - 117.7
     - 124.9
     - 107.8
   * - DQS_t switching points (mV), DQS_c at 125.0 / 118.8 / 131.3
     - 94.2, 153.3
     - 85.3, 148.3
     - 99.4, 160.7
   * - DQS_c switching points (mV), DQS_t at 125.0 / 118.8 / 131.3
     - 94.2, 153.3
     - 85.3, 148.3
     - 99.4, 160.7

Checking the file
-----------------

The bench ``ibis`` (``python3 -m dasher.ibis_bench``) reads the committed file
with the IBIS parser of pyibis-ami 10.1.0 and fails if it cannot parse it. It
takes the column of its corner, checks that the column's ``[Voltage Range]``
matches the corner's vdd, and builds each pin as a behavioural load: both clamp
tables as one B source of two ``pwl`` terms (the power table against the rail of
the column) and ``C_comp`` as a capacitor. Next to each load it places the
transistor pad with the corner's header and netlist, as the lane has it
(``term`` and ``dq_rx`` with the trained Vref behind 2 kohm and 1 pF, or
``term`` on both strobe pins and both ``dqs_rx``). ``DQ_ODT_OFF`` is compared
with a second DQ pad whose ``odt_en`` is at vss, with its own Vref network. Each
load is driven by its own copy of the DRAM driver model (40 ohm to vddq or to
ground, 25 ps edges) from the same data: an 18-bit pattern on both DQ pins and a
toggling strobe with its complement on DQS_t and DQS_c. The DQ pins reach their
two models through ``[Model Selector] DQ``, and the bench fails if a model is
used by no pin, directly or through a selector.

The bench then follows the AMI link as a board tool would. It reads the
``Executable`` row of ``DQ_ODT40`` for this platform through pyibis-ami's
parser (``dll_file`` and ``ami_file``), and fails if the model has no
``[Algorithmic Model]``, if no row matches the platform, or if ``DQ_ODT_OFF``
names other files. It copies the IBIS file and the ``.ami`` file beside it into
its run folder, builds ``dasher_rx.so`` there with ``dasher.ami.build()``, and
resolves both names against the folder of the copied IBIS file, failing if
either file is missing. It loads the library with pyibis-ami's ``AMIModel`` and
the ``.ami`` file with its parameter parser, and calls ``AMI_Init`` with the
file's parameters on a unit impulse (one sample of 1/(1 ps), 2000 samples, no
aggressors). The output must be finite and its area, the DC gain, within 0.01
of 1. The log gives the gain.

Before the transient, the bench checks the thresholds. pyibis-ami skips ``[Model
Spec]``, so the bench reads ``Vinl`` and ``Vinh`` of each model's column from
the text of the file. It then sweeps the receiver input of each transistor pad
in 0.5 mV steps, with ``dq_rx`` against the corner's trained Vref and both
``dqs_rx`` against the other strobe pin at vddq/4, and fails if the centre of a
window lies more than 1 mV from the pad's switching point, or for a strobe pin
from the middle of its two switching points. With the untrained Vref in the
min column the check fails at ss by 13.2 mV. ``DQ_ODT_OFF`` is held to the
switching point of ``DQ_ODT40``, because the receiver is the same.

The same sweep (the deck that the generator runs) carries two more copies of
``dq_rx`` with Vref 20 mV either side of the trained level. For both DQ
models the bench reads ``[Receiver Thresholds]`` and ``[External Reference]``,
checks that the reference of its column is the trained Vref, and computes the
window centre at each of the three Vref values as ``Vth`` plus
``Threshold_sensitivity`` times Vref less the typ reference, plus the mean of
``Vinl_dc`` and ``Vinh_dc``. It fails if a centre lies more than 1 mV from the
pad's switching point at that Vref. A sensitivity of 0 or of 2 fails by 20 mV at
the outer Vref values.

The figure ``pin_error_pct`` is the largest difference between the two pin
waveforms as a percentage of the transistor waveform's swing, worst over DQ
with the termination on and off, DQS_t and DQS_c. Each pin's figure is logged. The specification's limit is 5 %
at every corner.

.. list-table:: Bench results (schematic against the IBIS file)
   :header-rows: 1

   * - Corner
     - DQ (%)
     - DQ, ODT off (%)
     - DQS_t (%)
     - DQS_c (%)
     - pin_error_pct (%)
     - AMI link DC gain
   * - tt
     - 0.04
     - 0.19
     - 0.20
     - 0.20
     - 0.204
     - 1.00000
   * - ss
     - 0.03
     - 0.14
     - 0.20
     - 0.20
     - 0.203
     - 1.00000
   * - ff
     - 0.04
     - 0.25
     - 0.23
     - 0.23
     - 0.252
     - 1.00000

These come from ``signoff sim signoff/dasher.toml ibis --corner CORNER`` on the
present file in ``views/`` (run folders ``build/signoff/dasher.sim.ibis`` for tt,
``build/signoff/ibis_ss`` and ``build/signoff/ibis_ff``; about 16 s of CPU a
corner, the library build included). The swing is 249.9, 261.8 and 232.7 mV at
tt, ss and ff with the termination on, and vddq (500, 475 and 525 mV) with it
off. Every absolute threshold window lay within 0.05 mV of the pad's switching
point (for a strobe pin, of the middle of its two). The relative thresholds
missed the switching points by -0.05 mV at tt, +0.18 to +0.26 mV at ss and
-0.38 to -0.07 mV at ff, against the 1 mV limit. The same command also reports
the row ``ibis_drive`` as not measured, because the DQ output model of the write
slice does not exist yet.

What the comparison tests
~~~~~~~~~~~~~~~~~~~~~~~~~

The 5 % comparison is a check of the termination and of gross errors in
``C_comp``, and little else. Behind the 40 ohm DRAM driver the pin sees about
20 ohm (the driver in parallel with the termination) in front of ``C_comp``, so
the time constant is about 4 ps against 25 ps edges. An error in ``C_comp``
shows only as R x dC x slope, with a slope of about 10 mV/ps, so 5 % of a 250 mV
swing (12.5 mV) lets about 60 fF through, roughly 30 % of ``C_comp``. The
following hand runs of the bench were made on the committed file, each with
one change to the model loaded by the bench (schematic pads against the IBIS
loads, 2.5 ns of transient each):

.. list-table:: Hand runs with a changed model
   :header-rows: 1

   * - Change
     - Corner
     - pin_error_pct (%)
     - Caught
   * - none (an earlier file)
     - tt, ss, ff
     - 0.108, 0.105, 0.126
     - not applicable
   * - typ column in place of min, rail check set aside
     - ss
     - 10.25
     - yes
   * - typ column in place of min
     - ss
     - the bench stops on the ``[Voltage Range]`` check
     - yes
   * - twice ``C_comp``
     - ss
     - 17.73
     - yes
   * - smallest ``C_comp`` with the min tables
     - ss
     - 6.85
     - yes
   * - ``C_comp`` x 0.7
     - tt
     - 4.97
     - no
   * - ``[POWER Clamp]`` with its sign reversed
     - tt
     - 1.19
     - no

The comparison does not test the following:

* ``C_comp`` to better than about 30 %. A 30 % error moves the return loss of
  the pin at 4 GHz noticeably while the bench still passes.
* The strobe pull-ups. They carry about 57 uA at the mid-level, which moves the
  pin by about 1 mV, so a missing or reversed ``[POWER Clamp]`` passes.
* The split between ``[GND Clamp]`` and ``[POWER Clamp]``. The bench sums both
  tables at the rail the generator used, so only the sum is compared.
* The tables outside 0 to about 0.26 V, or 0 to vddq for ``DQ_ODT_OFF``. No
  overshoot case drives the pin beyond the DRAM's own levels, so 11 of the 91
  rows are exercised with the termination on and about 21 with it off.
* An error in the pin circuit itself. The transistor side is built by the same
  function of the generator that built the sweep circuits, so a pin circuit that
  differs from the lane's pad is not seen.
* ``vdiff`` of ``[Diff Pin]``, and any threshold away from the operating
  points of the threshold check below.
* The AMI model beyond the link and its DC gain. Its eye is compared with the
  transistors' on the lane bench (AMI receive model).

To run the bench by hand, for example on a file you have just generated::

    python3 -m dasher.ibis_bench --corner ss --folder build/ibis_bench/ss --ibis build/ibis/dasher_strobe.ibs

Regenerating the file
---------------------

Run ``make ibis`` after any change to ``term``, ``rx_bias``, ``dq_rx`` or
``dqs_rx``, and after any change of the trained Vref codes, which the generator
holds in ``TRAINED_VREF_CODE`` and does not read from a run. It sweeps the three
corners one after the other (two decks a corner), keeps the decks and raw files
in ``build/ibis/CORNER``, and rewrites ``views/dasher_strobe.ibs``. Commit the
new file with the change and run the ``ibis`` bench at every corner.

Run ``make ami`` after any change to the AMI model. Besides the ``.ami`` file
and ``build/ami/dasher_rx.so``, it builds ``views/dasher_rx.so``, so that the
``views`` folder is a kit that a board tool can load through the IBIS file. The
bench builds its own copy and does not need this one.

What is not modelled
--------------------

* The termination off on the strobe pins. Only the DQ pins have an ODT-off
  model.
* A driver. The pins only receive in this slice, so there are no ``[Pullup]``,
  ``[Pulldown]``, ``[Ramp]`` or waveform tables.
* The package. The controller's package is outside the project.
* The coupling between DQS_t and DQS_c through the gates of the ``dqs_rx``
  input pair, and the kickback of the receiver on its bias. Both are inside the
  0.13 % that the bench measures.
* The dependence of the pin capacitance on voltage, about 1 fF over the swing.
* Random offset beyond the 25 mV allowance in ``Vinl`` and ``Vinh``.
* The spread of the DQ switching point between corners at the same Vref apart
  from what the tt slope predicts (at most 0.38 mV at the Vref values swept).
* The offset threshold of the strobe pair, which ``[Diff Pin]`` cannot carry
  (see Receiver thresholds for the correction you must add).
