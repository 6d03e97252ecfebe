# Dasher-strobe

Dasher-strobe is the read-data slice of an LPDDR-style DRAM interface for the
memory controller of an inference SoC. It receives 8 Gb/s per DQ bit with a
differential DQS strobe, and it is a pre-layout design on the ASAP7 0.7 V FinFET
predictive PDK. This release contains the transistor read lane: the termination,
the complementary-pair DQ receiver, the fail-safe DQS receiver, the strobe gate,
the switched-load delay lines, the sampler clock buffer with its trims, the
half-rate StrongARM samplers, the 1:4 demultiplexers and the word timer, with the
channel and DRAM bench models around them. The byte-lane logic, the real-number
model and the IBIS and AMI views are not built yet (see `signoff/pending`).

```text
 DQ pad ── term ── dq_rx ── delay_line (deskew) ──┬── sampler even ── demux ──> word bits 0, 2, 4, 6
            Vref ──┘                               └── sampler odd ─── demux ──> word bits 1, 3, 5, 7
 DQS_t/DQS_c ── term ── dqs_rx ── dqs_gate ── delay_line (strobe) ── clk_buf ──┬── clk_even, clk_odd
                                     gate_en ──┘                               └── word_timer ── load, word_clk
```

Each block is one hand-written subcircuit in `spice/`, with the reasons for its
sizes beside the devices. The lane is described in [doc/lane.rst](doc/lane.rst),
the blocks in `doc/blocks/`, the channel in [doc/channel.rst](doc/channel.rst),
and the codes of the lane bench in [doc/lane_codes.rst](doc/lane_codes.rst).

## Results

Every figure below is from ngspice. The lane, receiver and delay line figures
are schematic (transistor) simulations with the ASAP7 BSIM-CMG models, and the
channel figures are those of the channel bench model alone. Nothing is
extracted, because nothing analog is drawn on ASAP7, and no figure comes from a
behavioural model.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bit errors through pads and channel, tt / ss / ff | 0 / 0 / 0 of 144 bits each | 0 of at least 128 | bench `lane`, three corners |
| Eye width at the sampler input, ss (tt, ff) | 0.471 UI (0.517, 0.608) | at least 0.5 UI at ss, not met | bench `lane`, three corners |
| Energy, one DQ bit with its DQS path, tt | 0.257 pJ/bit | at most 0.8 | bench `lane` at tt |
| Lane bench CPU time, tt | 16.8 CPU minutes (1008 s) | 8 minutes, not met | bench `lane` at tt |
| Channel insertion loss at 4 GHz | 7.0025 dB | 6.9 to 7.1 | bench `channel` at tt |
| Channel pulse response against the inverse FFT of S21 | 0.0011 % | at most 3 % | bench `channel` at tt |
| DQ receiver delay spread, ±50 mV, 0.05 to 0.25 V | 1.94 to 5.39 ps (worst at ss) | at most 20 ps | bench `rx`, three corners |
| DQS delay step, largest, tt / ss / ff | 2.22 / 2.75 / 2.13 ps | at most 3 ps | bench `delay_line` |
| DQS delay monotonic range, tt / ss / ff | 237.5 / 299.6 / 216.1 ps | at least 150 ps | bench `delay_line` |

Every figure comes from `signoff run signoff/dasher.toml`. Each lane run
simulates 144 bits (a read of eight seamless bursts, then a one-burst read) at
the codes of `bench/lane_codes.toml`. Every row of the specification that is
not met, and every block, bench and fault that is not built yet, is listed with
its reason in `signoff/pending`.

The eye at the sampler input at tt is in `doc/plots/eye_tt.png`, and the
channel's loss and crosstalk in `doc/plots/channel_loss.png`. Both are written
by the bench commands with `--plot` (`python3 -m dasher.lane --corner tt --plot
FILE` and `python3 -m dasher.channel_bench --plot FILE`).

## Sign-off

The project needs the `signoff` command, which is installed on the design
machine. `signoff run signoff/dasher.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. While rows are pending
it ends with `SIGNOFF OPEN`.

## Set-up

On a fresh machine with ngspice 45, the ASAP7 PDK under `PDK_ROOT` and `signoff`,
these two commands do all the set-up:

```sh
make lane     # runs the typical lane through signoff (about 17 minutes)
make test     # unit tests, then signoff run on signoff/dasher.toml
```

`make test` is the test command that CI runs. `.ci/run` installs the Python
packages of `requirements.txt`, runs `make test` and `signoff run` on every other
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the parents `delay_line` and `lane` |
| `bench/` | ngspice testbenches, the channel, DRAM driver and clock-pin bench models, and the lane codes |
| `dasher/` | lane and channel bench commands, raw-file reader, measurements and the code sweep |
| `tests/` | unit tests of the measurements and the stimulus |
| `doc/` | lane, block and channel documents, the design review, design failures and plots |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
