# Dasher-strobe read slice

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dasher.toml

.PHONY: deps test unit signoff lane channel plots clean lint logic crossed wire closure flow ami ibis

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# unit tests and lint, then the whole sign-off
test: unit lint signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	$(SIGNOFF) run $(CONFIG) -j 8

# typical lane alone, through signoff's own corner header and netlist
lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

channel: deps
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# every margin again with doubled wire loads, one run folder each in build/wire
wire: deps
	$(PYTHON) -m dasher.wire

# eye closure of the deskew line and dq_split at ss, wirescale 1 and 2, outside CI
CLOSURE_CODES := 0,8,16,32,48,60,96,127
closure: deps
	$(PYTHON) -m dasher.deskew_bench --corner ss --eye-codes $(CLOSURE_CODES) --folder build/closure/ss
	$(PYTHON) -m dasher.deskew_bench --corner ss --at wirescale=2 --eye-codes $(CLOSURE_CODES) --folder build/closure/ss_wire

# byte-lane logic: Verilator lint, then a Yosys elaboration and generic synthesis
RTL := $(wildcard rtl/*.sv)
MODEL_PACKAGES := model/model_params.sv model/model_random.sv model/receiver_filter.sv
MODEL := $(MODEL_PACKAGES) $(filter-out $(MODEL_PACKAGES),$(wildcard model/*.sv))

# A Yosys warning fails the target as a Verilator warning does.
lint:
	verilator --lint-only -Wall --top-module dasher_lane $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang $(RTL) --top dasher_lane; hierarchy -check -top dasher_lane; synth -top dasher_lane; stat"
	! grep -E "^Warning:" build/lint/yosys.log
	verilator --lint-only --timing -Wall --top-module byte_model model/model.vlt $(MODEL)

# lane testbench with the model, and the reset test
logic:
	$(PYTHON) -m dasher.logic_bench --build-only --folder build/logic

# each block's shortest bench at the crossed corners, outside CI, one folder a run under build/crossed
crossed: deps
	$(PYTHON) -m dasher.crossed

# demultiplexer supply 1 us after the strobe stops, at ss and at ff with 0.665 V and 105 C, outside CI
.PHONY: demux-idle
demux-idle: deps
	$(PYTHON) -m dasher.demux_idle --corner ss --folder build/demux_idle/ss
	$(PYTHON) -m dasher.demux_idle --crossing fast_hot_low_supply --folder build/demux_idle/fast_hot_low_supply

# AMI receive model: the view from the typical block measurement, the library in build/ami, and
# a second copy of the library beside the IBIS file, where its [Algorithmic Model] finds it
ami:
	$(PYTHON) -m dasher.ami --params tests/cases/typical.params --output views/dasher_rx.ami --build build/ami
	$(PYTHON) -m dasher.ami --build views

# IBIS view of the DQ and DQS pins, swept at tt, ss and ff into views/dasher_strobe.ibs
ibis: deps
	$(PYTHON) -m dasher.ibis

# stock OpenROAD flow of the logic, timed at slow and fast, into build/flow
flow:
	$(PYTHON) -m dasher.flow_bench --folder build/flow

clean:
	rm -rf build
