IBIS-AMI receive model
======================

The AMI model ``dasher_rx`` stands for the DQ receive path from the pad to the
sampler input. It is a linear filter with the response that the block
measurement fits to ``dq_rx``: n identical first-order sections of time constant
tau, the same sections as the real-number model's receiver, and a fixed delay.
AMI_GetWave then subtracts Vref, so its output is the receiver's decision
variable and the sampler decides at 0 V, as an AMI tool expects. The model is
C++ in ``ami/dasher_rx.cpp``, built with g++ into a shared library that
exports ``AMI_Init``, ``AMI_GetWave`` and ``AMI_Close``. Its parameter file is
``views/dasher_rx.ami``.

.. code-block:: text

   each section, over one sample T with its input u taken as linear:
   y1 = a y0 + b u0 + c u1,   a = exp(-T / tau),   c = 1 - tau / T (1 - a),   b = 1 - a - c

   AMI_Init:     h_out(t) = filter(h_in)(t - delay)                  every column of the impulse matrix
   AMI_GetWave:  v_out(t) = filter(v_pad)(t - delay) - vref_v         starts settled at the first sample

A delay that is not a whole number of samples is taken by a partial step of
the same update, so the delay does not smooth the response. With one pole the
filter is exact for an input that is linear between samples. With more poles
a later section takes its curved input as linear, as in the real-number
model. Init_Returns_Impulse and GetWave_Exists are both True. Any sample
interval works, and the lane bench uses 1 ps, 125 samples a UI, the grid of
the block measurement's step responses.

Parameters
----------

Every parameter is Usage In, and ``AMI_Init`` needs all four.

.. list-table:: Model_Specific parameters at tt (tests/cases/typical.params)
   :header-rows: 1

   * - Parameter
     - Type
     - Value
     - Source
   * - ``poles``
     - Integer, 1 to 3
     - 1
     - ``dq_rx_poles``, the number of sections of the ``dq_rx`` fit
   * - ``tau_ps``
     - Float, above 0
     - 16.0
     - ``dq_rx_tau_ps``, the time constant of the fit
   * - ``delay_ps``
     - Float, 0 to 100 bit times
     - 13.70
     - mean of ``dq_rx_rise_ps`` and ``dq_rx_fall_ps`` at a common mode equal to the default ``vref_v``
   * - ``vref_v``
     - Float, 0 to 0.6375 (Range)
     - 0.1225
     - the Vref code (2.5 mV steps) nearest the middle of the settled pad swing, ``dq_idle_v`` plus half of ``corner_vddq`` times the last sample of ``dq_self_step``

``vref_v`` acts on ``AMI_GetWave`` only, because an impulse response carries no
DC level. You should set it to the Vref that training found (code times
2.5 mV). The other three come from one fit and should be left as generated.

``AMI_Init`` returns 0 and names the fault in its message for an unknown
parameter, a parameter that is missing or given twice, a value that is not a
finite number or lies outside the range above, a parameter string for another
root name, and a missing impulse matrix or a sample interval or bit time that is
not positive. ``AMI_GetWave`` returns 0 before a successful ``AMI_Init``. It
writes no clock times (the first is -1).

Building and loading
--------------------

``make ami`` writes ``views/dasher_rx.ami`` from ``tests/cases/typical.params`` and
builds the library as ``build/ami/dasher_rx.so``. The view is generated, and its
header names the command. You can also build the library by hand::

    g++ -std=c++17 -O2 -fPIC -shared -Wall -Wextra -Werror -o dasher_rx.so ami/dasher_rx.cpp

No -march option is given, so the library runs on any x86-64 host. pyibis-ami
10.1.0 loads it and parses the view, and from Python you can drive both entry
points as the lane bench does:

.. code-block:: python

   from dasher import ami
   model = ami.open_library("build/ami/dasher_rx.so")
   view = ami.load_view()
   filtered = ami.initialize(model, view, rows, vref)    # rows: victim first, then aggressors, V/s
   output = ami.get_wave(model, pad_waveform)

``open_library`` and ``initialize`` wrap ``AMIModel`` and ``AMIModelInitializer``.
Note that pyibis-ami 10.1.0 drops the return values of ``AMI_Init`` and
``AMI_GetWave``, so the wrappers keep them and raise ``ami.AmiError`` with the
model's message on a failure. A library that cannot be loaded, a library
without ``AMI_GetWave``, and a view with any parser error or warning fail in
the same way.

Comparison with the transistors
-------------------------------

At tt the lane bench (``signoff sim signoff/dasher.toml lane --corner tt``)
builds the library in its run folder, loads it with the committed view, and
drives it with the channel of the block measurement that it has just made.
The impulse matrix holds the victim's and both aggressors' step responses at
the pad, differentiated on the 1 ps grid. ``AMI_GetWave`` takes the pad
waveform of the lane's own two reads (PRBS7 from phase 62, 144 bits), built
from the same step responses with both aggressors at their own phases and
skews, with ``vref_v`` at the trained Vref code. The eye is folded on the 125
ps grid from the output's zero crossings over each read's own data window,
as the lane folds its stage eyes, and the narrower read counts. The bench
also superposes the ``AMI_Init`` responses of every source step, takes that
eye the same way, and fails when it differs from the ``AMI_GetWave`` eye by
more than 0.002 UI.

.. code-block:: text

   ami_eye_error_pct = 100 |ami_eye_ui - eye_ui| / eye_ui,   eye_ui at the sampler input (transistors)

The limit is the specification's 20 % at tt.

.. list-table:: AMI model against the transistor lane at tt, 144 bits each, no noise or jitter in the model
   :header-rows: 1

   * - Run
     - Vref code
     - AMI eye (UI, model)
     - eye at the sampler input (UI, schematic)
     - error
   * - bench ``lane`` at tt (``signoff sim signoff/dasher.toml lane --corner tt``), codes trained on the model
     - 47
     - 0.7434
     - 0.7566
     - 1.74 %

The check of ``AMI_Init`` against ``AMI_GetWave`` came in after that run. On the
same run's channel, by hand (``python3 -m dasher.ami --channel
RUN/model/blocks/model.params --vref-code 47 --lane-eye 0.7566``, with RUN
the bench's run folder), the two eyes were 0.7435 and 0.7434 UI. The AMI step
costs about 2 s of CPU, 1.5 s of it in g++.

Without the receiver the pad eye at the same Vref is 0.791 UI in the model's
pad waveform and 0.788 UI on the transistors, so the single 16 ps pole
accounts for 0.047 UI of closure where ``dq_rx``, the deskew line and
``dq_split`` together close 0.031 UI on the transistors.

What the model leaves out
-------------------------

* The receiver's delay against common mode and edge direction. The fit gives
  rising and falling delays 0.6 to 0.7 ps apart near 0.12 V (1.5 ps at 0.15 V), and the
  model takes their mean at the default Vref.
* Offset and noise. The lane's victim has no offset, and ``dq_rx`` measures
  0.47 mV rms of input noise at tt. A tool that adds noise or jitter does so on
  its own side.
* Vref's source impedance and the receivers' kickback, which move Vref by
  about 5.6 mV peak to peak on the transistors.
* The deskew line, ``dq_split`` and their pattern-dependent delay, which are
  left as a fixed part of the path.
* Other corners. The view holds the tt fit, and the lane bench compares it at
  tt only.
