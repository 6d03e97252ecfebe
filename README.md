# Dasher-strobe

Dasher-strobe is the read-data slice of an LPDDR-style DRAM interface for the
memory controller of an inference SoC. It receives 8 Gb/s per DQ bit with a
differential DQS strobe, and it is a pre-layout design on the ASAP7 0.7 V FinFET
predictive PDK. This release contains the transistor read lane (the termination,
the complementary-pair DQ receiver, a pair of fail-safe DQS receivers with
swapped inputs, the strobe gate that rebuilds the strobe in a latch,
the switched-load delay lines, the fixed match and splitter of the DQ path, the
sampler clock buffer with its trims, the half-rate StrongARM samplers, the 1:4
demultiplexers and the word timer), the byte-lane logic that trains it, and the
real-number model that the logic trains on, an IBIS view of the DQ and DQS pins
(`views/dasher_strobe.ibs`), whose DQ models reach an IBIS-AMI receive model
(`ami/`, `views/dasher_rx.ami`) through `[Algorithmic Model]`, and the logic's implementation through the kit's stock
OpenROAD flow (`flow/`). The channel and the DRAM are bench models. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure of the
specification with the run that made it. The write path (serializer, final
multiplexer and ZQ-calibrated segmented driver) is not built yet, and each of
its rows, cells, benches and its fault is listed in `signoff/pending`.

```text
 DQ pad ── term ── dq_rx ── delay_line (deskew) ── dq_split ──┬── sampler even ── demux ──> word bits 0, 2, 4, 6
            Vref ──┘                                          └── sampler odd ─── demux ──> word bits 1, 3, 5, 7
 DQS_t/DQS_c ── term ──┬── dqs_rx (rise) ──┬── dqs_gate (latch) ── delay_line (strobe, inverted) ── clk_buf ──┬── clk_even, clk_odd
                       └── dqs_rx (fall) ──┘      └── gate_en                                             └── word_timer ── load, word_clk
```

Each analog block is one hand-written subcircuit in `spice/`, with the reasons
for its sizes beside the devices. The logic is synthesisable SystemVerilog in
`rtl/`, and the model is real-number SystemVerilog in `model/`. The lane is
described in [doc/lane.rst](doc/lane.rst), the logic and its training in
[doc/logic.rst](doc/logic.rst), the model and how its parameters are measured
in [doc/model.rst](doc/model.rst), the blocks in `doc/blocks/`, the channel in
[doc/channel.rst](doc/channel.rst), the lane's codes in
[doc/lane_codes.rst](doc/lane_codes.rst), the blocks at crossed corners in
[doc/corners.rst](doc/corners.rst), every margin with doubled wire loads in
[doc/wire.rst](doc/wire.rst), the IBIS view in [doc/ibis.rst](doc/ibis.rst),
the AMI model in [doc/ami.rst](doc/ami.rst) and the logic's flow in
[doc/flow.rst](doc/flow.rst).

## Results

The lane figures are schematic (transistor) simulations in ngspice with the
ASAP7 BSIM-CMG models, pre-layout, at the codes that the byte-lane logic trained
on the model at the same corner. Each lane run simulates 144 bits (a read of
eight seamless bursts, then a one-burst read). The model figures come from the
real-number model in Verilator, with parameters measured on the transistor
blocks at the corner. The channel figures are those of the channel bench model
alone. Nothing is extracted, because nothing analog is drawn on ASAP7, so
the figures with doubled wire (every estimated wire load times 2 at ss, the
rows named _wire) stand in for layout.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bit errors through pads and channel, tt / ss / ff / ss with doubled wire | 0 / 0 / 0 / 0 of 144 bits each | 0 of at least 128 | bench `lane`, schematic |
| Eye width at the sampler input, ss (tt, ff) | 0.727 UI (0.755, 0.749); 0.728 UI at ss with doubled wire | at least 0.5 UI at ss, and at ss with doubled wire | bench `lane`, schematic |
| Model eye against transistors at the sampler input, tt (ss, ff, ss with doubled wire) | 2.09 % (3.48 %, 3.27 %, 1.66 %) | at most 20 % at tt | bench `lane`, model and schematic |
| Energy, one DQ bit with its DQS path, tt | 0.329 pJ/bit | at most 0.8 | bench `lane` at tt, schematic |
| Vref ripple over the reads, peak to peak, tt / ss / ff / ss with doubled wire; pad eye at Vref and at the best threshold, tt | 1.32 / 0.99 / 1.81 / 0.98 mV; 0.793 and 0.803 UI | none (design review T5) | bench `lane`, schematic |
| Training and PRBS7 check on the model, tt / ss / ff / ss with doubled wire | 0 / 0 / 0 / 0 failures, 0 errors in 10,240 bits each | 0 failures | bench `model` |
| Loads before the fourth edge when the gate opens on an armed word timer, and errors in the first words, tt / ss / ff / ss with doubled wire | 0 / 0 / 0 / 0 loads, 0 of 32 bits each | 0 (the project's own rows) | bench `word_timer`, schematic |
| First strobe pulse after the preamble at the clocks, narrowest, tt / ss / ff / ss with doubled wire | 96.7 / 89.6 / 97.7 / 85.6 ps | at least 75 ps (the project's goal) | bench `first_pulse`, schematic |
| Logic bench cases, failures | 11 cases, 0 failures | at least 4, 0 | bench `logic` (model, typical parameters) |
| Unknown output bits after reset | 0 | 0 | bench `logic` (Icarus) |
| Transistor lane CPU time, tt / ss / ff / ss with doubled wire | 304 / 304 / 370 / 295 s, on the shared CI machine | 8 minutes | bench `lane` |
| Channel insertion loss at 4 GHz | 7.0025 dB | 6.9 to 7.1 | bench `channel` at tt |
| Channel pulse response against the inverse FFT of S21 | 0.0011 % | at most 3 % | bench `channel` at tt |
| DQ receiver delay spread, ±50 mV, 0.05 to 0.25 V, tt / ss / ff / ss with doubled wire | 2.76 / 5.39 / 1.94 / 6.05 ps | at most 20 ps | bench `rx`, schematic |
| DQS delay step, largest, tt / ss / ff / ss with doubled wire | 2.18 / 2.66 / 2.08 / 2.61 ps | at most 3 ps | bench `delay_line`, schematic |
| DQS delay step, smallest, tt / ss / ff / ss with doubled wire | 0.49 / 0.84 / 0.42 / 0.90 ps | at least 0 | bench `delay_line`, schematic |
| DQS delay monotonic range, tt / ss / ff / ss with doubled wire | 224.3 / 281.5 / 203.4 / 283.6 ps | at least 150 ps | bench `delay_line`, schematic |
| DQ deskew range, tt / ss / ff / ss with doubled wire | 239.8 / 302.6 / 218.2 / 303.0 ps | at least 80 ps | bench `deskew`, schematic |
| Offset referred to the DQ pin, worst of 30 seeds, tt | 6.2 mV (sigma 2.8 mV) | at most 25 mV | bench `offset`, schematic |
| Edges in 20 ns each of terminated, shorted and open idle, tt / ss / ff / ss with doubled wire | 0 / 0 / 0 / 0 | 0 | bench `idle_strobe`, schematic |
| Rising edges in the burst after the idle, tt / ss / ff / ss with doubled wire | 8 / 8 / 8 / 8 | exactly 8 | bench `idle_strobe`, schematic |
| IBIS pin waveform against the transistor pad, tt / ss / ff | 0.204 / 0.203 / 0.252 % of the swing (DQ with ODT on and off, DQS) | at most 5 % | bench `ibis`, IBIS model and schematic |
| AMI eye against transistors at the sampler input, tt | 1.48 % (0.743 against 0.755 UI) | at most 20 % at tt | AMI step of bench `lane`, AMI model and schematic |
| Reach at 1e-12 with 0.3 UI of eye, tt / ss / ff / ss with doubled wire | 8.79 / 8.46 / 9.03 / 8.39 dB | at least 10 dB (stretch) | bench `model`, model estimate |
| Routed logic: worst setup and hold slack at slow and fast, route violations | setup 0.0312 ns (slow), hold 0.0126 ns (fast), 0 violations | at least 0 ns, 0 | bench `flow`, routed logic |

Every figure comes from the bench named beside it under `signoff run
signoff/dasher.toml` in the CI run of this release on a fresh clone (the
datasheet names it). The five faults (`rx_bias_reference`,
`dl_cell_unit_fins`, `gate_timeout`, `fail_safe_skew` and
`flow_fast_corner`) are each caught by the row that they must fail. The
reach and the model's PRBS check are model estimates. The PRBS7 check on the model is an estimate that holds
only for what the model assumes: the measured receiver noise (0.42 to 0.72 mV
rms), 1.5 ps rms of jitter on every sampler clock edge and per-bit receiver
offsets drawn at the measured sigma (2.7 to 3.1 mV). 10,240 bits cannot show a
rate below about 1e-4. Every row of the specification that is not met, and
every block, bench and fault that is not built yet, is listed with its reason
in `signoff/pending`.

The plots are `doc/plots/eye_tt.png` (the eye at the sampler input at tt,
drawn from the waveforms of bench `lane` in the CI run of the table above with
`--raw`),
`doc/plots/training_tt.png` (training on the model at tt) and
`doc/plots/channel_loss.png` (the channel's loss and crosstalk). They are
written by `python3 -m dasher.lane --plot FILE`, `python3 -m dasher.logic_bench
--plot FILE` and `python3 -m dasher.channel_bench --plot FILE`.

## Sign-off

The project needs the `signoff` command, which is installed on the design
machine. `signoff run signoff/dasher.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. While rows are pending
it ends with `SIGNOFF OPEN`.

## Set-up

On a fresh machine with ngspice 45, Verilator, Icarus Verilog, Yosys, g++,
OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the ASAP7 PDK under
`PDK_ROOT` and `signoff`, these two commands do all the set-up (the Python
packages, pyibis-ami among them, come from `requirements.txt`):

```sh
make lane     # trains on the model and runs the typical lane through signoff (about 11 minutes)
make test     # unit tests and lint, then signoff run on signoff/dasher.toml
```

`make test` is the test command that CI runs. On a fresh clone with 8 cores
`.ci/run` took 37 minutes (2,191 s): 80 s of unit tests and lint, 21
minutes for the specification rows, which the logic's flow on eight threads
spans from start to end beside the transistor benches, and 14 minutes for the
five faults, in which the fault's run of the flow and the fail-safe fault's
idle bench at three corners set the length. That is longer
than the 30 minutes CI aims at, and the item is open in `signoff/pending`
(`ci.time`). `make ibis` regenerates the IBIS
view from ngspice sweeps at the three corners, `make ami` regenerates the AMI
parameter file and builds the model with g++ under `build/ami` and beside the
IBIS file in `views/`, `make demux-idle` measures the demultiplexers' supply
1 us after the strobe stops (outside CI), and `make flow`
runs the OpenROAD flow of the logic by hand into `build/flow`. Two longer sweeps are make
targets outside CI, and their results are recorded in the documents:
`make crossed` runs each block's shortest bench at the crossed corners
(slow and cold, fast and hot at low supply, and the passives against the
transistors, [doc/corners.rst](doc/corners.rst)), and `make wire` reruns every
margin with doubled wire loads ([doc/wire.rst](doc/wire.rst)). Each takes about
an hour on two cores. `.ci/run` checks the tools,
installs the Python packages of `requirements.txt`, runs `make test` and
`signoff run` on every other configuration in `signoff/`, and prints
`signoff/pending`. `make lint` runs Verilator's lint over the logic and the
model and reads the logic into Yosys with `read_slang` and synthesises it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the parents `delay_line` and `lane` |
| `rtl/` | the byte-lane logic, one module a file |
| `model/` | the real-number model of the analog slice, the channel and the DRAM |
| `bench/` | ngspice testbenches, the channel, DRAM driver, clock-pin and Vref-pin bench models, the Verilator and Icarus testbenches, and the development codes of the lane |
| `dasher/` | bench commands (lane, model, logic, channel, offset, deskew, idle strobe, first pulse, ibis, flow), block measurement, the IBIS generator, the AMI build and eye, the reach estimate, the crossed-corner and doubled-wire sweeps, raw-file reader, measurements and the code sweep |
| `ami/` | the C++ source of the IBIS-AMI receive model |
| `views/` | the generated IBIS file and AMI parameter file |
| `flow/` | the OpenROAD flow settings, constraints and timing script of the logic |
| `tests/` | unit tests, the typical parameter file and the duty cases' files in `tests/cases/`, and the fault patches |
| `doc/` | lane, logic, model, block and channel documents, the design review, design failures and plots |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
