Lane codes
==========

The lane bench runs the transistor lane at the codes that the byte-lane logic
trains on the real-number model at the same corner. Under ``signoff`` the bench
first measures every block on transistors (``dasher.blocks``), builds the logic
with the model in Verilator, trains the gate, Vref, the DQS code, the trims and
every bit's deskew (:doc:`logic`), and hands the codes of DQ bit 3, the lane's
own bit, to the transistor deck. Bit 3 trains with its receiver offset at zero,
as the schematic lane has it, and the other bits with offsets drawn at the
measured sigma. No code is set by hand in the sign-off path.

Trained codes
-------------

The table lists the codes that bench ``lane`` trained at each corner in the CI
run of commit 4b5e46a (the leaner back end and the gate's high-phase stretch).
The model bench trains the same codes, because it runs the same training with
the same seed.

.. list-table:: Codes trained on the model
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - Vref (2.5 mV steps)
     - 47 (117.5 mV)
     - 50 (125.0 mV)
     - 43 (107.5 mV)
   * - pad's best threshold, from the same lane run
     - 119.5 mV
     - 125.5 mV
     - 111.0 mV
   * - DQS code
     - 44
     - 34
     - 48
   * - even and odd trims
     - 14, 18
     - 16, 16
     - 11, 21
   * - deskew codes of bits 0 to 7 (bit 3 is the lane's)
     - 25 8 31 0 13 19 5 32
     - 19 5 24 0 11 16 4 25
     - 26 10 33 0 15 21 3 33
   * - gate delay and lead (cycles)
     - 11, 1
     - 11, 1
     - 11, 1

Every code lies in the ranges that the architecture sets: the latest bit (bit
3, +30 ps at the DRAM) has deskew code 0, every deskew code is at most 33 of an
allowed 60, and the DQS code lies between 34 and 48 of an allowed 16 to 111.
Vref trains 0.5 to 3.5 mV below the pad's best threshold, because the receiver, the
deskew line and ``dq_split`` each delay a rising edge slightly more than a
falling one, and a lower threshold brings the rising crossings forward.

Development codes
-----------------

``bench/lane_codes.toml`` holds codes for runs by hand, which do not train:
``python3 -m dasher.lane --corner tt --codes bench/lane_codes.toml``. They were
found on lane runs of the same deck, with Vref at the pad's best threshold,
the deskew code at 0, and the DQS code and trims from a sweep of the run's
waveforms::

    python3 -m dasher.codes build/lane/tt/lane.raw --corner tt --vdd 0.7 \
        --deskew 0 --strobe 45 --trim-even 13 --trim-odd 28

The sweep moves the data crossings at the sampler input by the line's mean
step for each code and the clock edges by the trim's mean step, pairs every
sampling edge again with its nearest crossings, and reports the worst setup and
hold margin and the bits in error for each candidate. A move of the data below
deskew code 0 goes to the DQS code. It also prints the pad's best threshold and
its Vref code. Because it predicts timing from the clock crossings at half the
supply, its choice is then checked by a lane run.
