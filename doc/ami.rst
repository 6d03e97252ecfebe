IBIS-AMI receive model
======================

The AMI model ``dasher_rx`` stands for the DQ receive path from the pad to the
sampler input. It is a linear filter with the response that the block
measurement fits to ``dq_rx``: n identical first-order sections of time constant
tau, the same sections as the real-number model's receiver, and a fixed delay.
``AMI_Init`` applies the filter to every column of the impulse matrix and
``AMI_GetWave`` applies the same filter to the waveform. The filter has unity
gain at DC and the model removes no DC level, so its output sits at the level
of its input and your tool slices it at its own threshold. The model is C++ in
``ami/dasher_rx.cpp``, built with g++ into a shared library that exports
``AMI_Init``, ``AMI_GetWave`` and ``AMI_Close``. Its parameter file is
``views/dasher_rx.ami``.

.. code-block:: text

   each section, over one sample T with its input u taken as linear:
   y1 = a y0 + b u0 + c u1,   a = exp(-T / tau),   c = 1 - tau / T (1 - a),   b = 1 - a - c

   AMI_Init:     h_out(t) = filter(h_in)(t - delay)     every column of the impulse matrix
   AMI_GetWave:  v_out(t) = filter(v_in)(t - delay)     starts settled at the first sample

A delay that is not a whole number of samples is taken by a partial step of
the same update, so the delay does not smooth the response. With one pole the
filter is exact for an input that is linear between samples. With more poles
a later section takes its curved input as linear, as in the real-number
model. At tau = 0 a section passes its input unchanged and the model is a pure
delay. Init_Returns_Impulse and GetWave_Exists are both True. Any sample
interval of 0.01 ps or more that gives at most 1e7 samples a UI works, and the
lane bench uses 1 ps, 125 samples a UI, the grid of the block measurement's
step responses.

Parameters
----------

Every parameter is Usage In, and ``AMI_Init`` needs all three. They come from
one fit and should be left as generated. The model has no threshold
parameter.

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
     - Float, 0 or above
     - 16.0
     - ``dq_rx_tau_ps``, the time constant of the fit
   * - ``delay_ps``
     - Float, 0 to 100 bit times
     - 13.68
     - mean of ``dq_rx_rise_ps`` and ``dq_rx_fall_ps`` at a common mode of
       mid-swing (121.3 mV), which is ``dq_idle_v`` plus half of
       ``corner_vddq`` times the last sample of ``dq_self_step``

``AMI_Init`` refuses an unknown parameter, a parameter that is missing or
given twice, a value that is not a finite number or lies outside the range
above, and a parameter string for another root name. Its message names the
parameter.

Refused calls
-------------

The library checks every call before it allocates the model or writes to
your arrays, and no exception leaves it. A refused call returns 0 and leaves the
impulse matrix, the wave and the clock times as they were. The message of a
refused ``AMI_Init`` is returned in ``AMI_msg`` and starts with ``dasher_rx:
AMI_Init failed:``. ``AMI_GetWave`` has no message argument, so a refused call
returns its message in ``AMI_parameters_out`` as a parameter string that still
parses (``(dasher_rx (Message "dasher_rx: AMI_GetWave failed: ..."))``). Both
messages stay valid until the same entry point is refused again on the same
thread.

.. list-table:: Calls that the library refuses, each with return value 0
   :header-rows: 1

   * - Call
     - Refused when
     - Message names
   * - ``AMI_Init``
     - the memory handle, impulse matrix or parameter string is a null pointer
     - the missing argument
   * - ``AMI_Init``
     - the row size is below 1 or the number of aggressors is negative
     - the value passed
   * - ``AMI_Init``
     - the impulse matrix holds a NaN or an infinite sample
     - the sample and its column
   * - ``AMI_Init``
     - the sample interval is not a positive finite number, is under 0.01 ps,
       or gives more than 1e7 samples a UI
     - the sample interval
   * - ``AMI_Init``
     - the bit time is not a positive finite number or lies outside 1 ps to
       1 us
     - the bit time
   * - ``AMI_Init``
     - ``delay_ps`` is 100 bit times or more, or more than 1e7 samples
     - ``delay_ps``
   * - ``AMI_Init``
     - an exception is thrown inside the model
     - the exception's text
   * - ``AMI_GetWave``
     - the handle was not returned by ``AMI_Init`` or has been closed
     - the handle
   * - ``AMI_GetWave``
     - the wave is a null pointer, its size is negative, or it holds a NaN or
       an infinite sample
     - the fault and the sample
   * - ``AMI_Close``
     - the handle was not returned by ``AMI_Init`` or has been closed, which
       includes a second close and the null handle of a refused ``AMI_Init``
     - nothing, because ``AMI_Close`` has no message

A refused ``AMI_Init`` sets the memory handle to null, so you can pass it to
``AMI_Close`` without harm. The handle is a serial number that the library
keeps in a table of open models, not the model's address, so a handle that
was closed is refused even after a later model takes the same memory. A model
whose ``AMI_GetWave`` was refused keeps its state and takes the next wave as if
the refused call had not been made. ``AMI_GetWave`` writes no clock times (the
first is -1).

``tests/test_ami_calls.py`` makes each refused call and one good call in a
child process through ctypes, and fails when the child ends by a signal or
the call does not return 0 with its message.

Slicing level
-------------

Slice the model's output where you would slice the pad, at the Vref that
training found (code times 2.5 mV) less any DC level that your tool removed
from the waveform. A tool that builds its waveform from the channel's impulse
response drives a waveform with no DC level, in which 0 V stands for
mid-swing, and slices it at 0 V. To slice at the trained Vref in such a
tool, set its decision threshold to the trained Vref less mid-swing (-3.8 mV
at tt). Because both entry points apply the same linear filter, the
statistical eye from the ``AMI_Init`` response and the bit-by-bit eye from
``AMI_GetWave`` are then taken at the same level.

.. list-table:: Eye of the model at tt by slicing level, channel of bench ``lane`` (run below), 144 bits, no noise or jitter
   :header-rows: 1

   * - Level
     - Absolute (mV)
     - Eye (UI, model)
   * - trained Vref, code 47
     - 117.5
     - 0.7434
   * - mid-swing (a waveform with no DC level, sliced at 0 V)
     - 121.3
     - 0.7648

The lane bench logs both eyes. It drives ``AMI_GetWave`` with the pad
waveform less mid-swing for the second, so it also runs the model the way
such a tool does.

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
   filtered = ami.initialize(model, view, rows)    # rows: victim first, then aggressors, V/s
   output = ami.get_wave(model, pad_waveform)

``open_library`` and ``initialize`` wrap ``AMIModel`` and ``AMIModelInitializer``,
and ``initialize`` takes parameter overrides as a dict (``overrides``). Note
that pyibis-ami 10.1.0 drops the return values of ``AMI_Init`` and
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
skews, at its full DC level. The eye is folded on the 125 ps grid from the
output's crossings of the trained Vref over each read's own data window, as
the lane folds its stage eyes, and the narrower read counts. The bench also
superposes the ``AMI_Init`` responses of every source step, takes that eye
the same way, and fails when it differs from the ``AMI_GetWave`` eye by more
than 0.002 UI.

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
   * - the same run's channel by hand, with the model as it is now
     - 47
     - 0.7434
     - 0.7566
     - 1.74 %

The bench run came before the model stopped subtracting Vref inside
``AMI_GetWave``. The filter and the slicing level were the same, so the eye
was too. The hand run is ``python3 -m dasher.ami --channel
RUN/model/blocks/model.params --vref-code 47 --lane-eye 0.7566 --lane-pad-eye
0.7883``, with RUN the bench's run folder. In it the ``AMI_Init`` and
``AMI_GetWave`` eyes were 0.7435 and 0.7434 UI, and the AMI step took about
4 s of CPU, 1.5 s of it in g++.

What the 20 % figure shows
--------------------------

The channel, which the model and the transistors share, sets most of the eye.
At the trained Vref the pad eye is 0.791 UI in the model's pad waveform and
0.788 UI on the transistors, and the whole receive path (``dq_rx``, the deskew
line and ``dq_split``) closes only 0.032 UI of it on the transistors. The 20 %
figure shows that the model runs through both entry points on the lane's own
channel and threshold and lands near the transistor eye. It cannot show that
the receiver filter is right, because no receiver at all and a pole twice as
slow both pass. ``delay_ps`` does not enter an eye width at all.

.. list-table:: The figure with the receiver filter changed, same hand run, 144 bits
   :header-rows: 1

   * - Model
     - AMI eye (UI, model)
     - error against 0.7566 UI
   * - the view, one pole of 16 ps
     - 0.7434
     - 1.74 %
   * - no receiver filter (tau 0)
     - 0.7906
     - 4.49 %
   * - tau doubled (32 ps)
     - 0.6411
     - 15.26 %

The lane bench logs both controls beside the figure, with the closure from the
pad eye in the model and on the transistors. In the run above the single pole
closes 0.047 UI against 0.032 UI on the transistors, so the model is
pessimistic by about 0.015 UI (2 ps). No limit is set on that difference.
``tests/test_ami.py`` holds the receiver to its fit instead. On the channel
of ``tests/cases/typical.params`` at Vref code 47 it requires eyes of 0.7434,
0.7906 and 0.6411 UI (within 0.002 UI) for the view, for tau 0 and for tau
doubled. It also requires the eye without the filter to exceed the fitted one
by more than 0.04 UI and the doubled-tau eye to fall short of it by more than
0.08 UI.

What the model leaves out
-------------------------

The model has no strobe path and returns no clock times, so a DDR flow that
times DQ against the forwarded DQS (Rx_Use_Clock_Input) has no sampling
instants from it. You must place the sampling point yourself, and the lane
bench times the sampler on the transistors only. The view holds the tt fit
alone. At ss the ``dq_rx`` delay is 32 to 38 ps against 25 to 28 ps at tt
(``bench/rx.sp``), and a slow corner in your tool still runs the tt filter.
The lane bench compares the model at tt only.

It also leaves out the following:

* The receiver's delay against common mode and edge direction. The fit gives
  rising and falling delays 0.6 to 0.7 ps apart near 0.12 V (1.5 ps at
  0.15 V), and the model takes their mean at mid-swing.
* Offset and noise. The lane's victim has no offset, and ``dq_rx`` measures
  0.47 mV rms of input noise at tt. A tool that adds noise or jitter does so on
  its own side.
* Vref's source impedance and the receivers' kickback, which move Vref by
  about 5.6 mV peak to peak on the transistors.
* The deskew line, ``dq_split`` and their pattern-dependent delay, which are
  left as a fixed part of the path.
