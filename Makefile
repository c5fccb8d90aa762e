# Kazmon brown-out monitor

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build tables sizing seq test signoff check demo profile clean
.PHONY: crossings crossings-blocks crossings-circuit review latch-edge deep-step-mismatch
.PHONY: ripple-map time-points

all: build

build: sizing seq layout

# gm/ID tables and sizing
tables: build/gmid/.done

build/gmid/.done: sizing/gmid_tables.py
	$(PYTHON) -m sizing.gmid_tables --out build/gmid
	touch $@

sizing: build/sizing.md

build/sizing.md: build/gmid/.done sizing/size_kazmon.py sizing/gmid.py
	$(PYTHON) -m sizing.size_kazmon --tables build/gmid --out $@

# Sequencer netlist from the SystemVerilog
seq: build/kazmon_seq.spice

build/kazmon_seq.json: rtl/kazmon_seq.sv scripts/kazmon_seq.tcl
	mkdir -p build
	yosys -q -l build/kazmon_seq.yosys.log -c scripts/kazmon_seq.tcl

build/kazmon_seq.spice: build/kazmon_seq.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py build/kazmon_seq.json $@

# Drawn blocks
BLOCKS := kazmon_core kazmon_switches kazmon_ota kazmon_latch kazmon_bias

.PHONY: layout figures
layout: $(patsubst %,build/%.gds,$(BLOCKS))

build/kazmon_%.gds: layout/kazmon_%.py layout/kazmon_kit.py
	$(PYTHON) layout/kazmon_$*.py --out $@

figures: layout
	$(PYTHON) layout/figures.py --build build --out doc

# Tests of the project's own scripts
test:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: build test signoff

# The monitor at typical through a dip below its threshold
demo: build
	$(SIGNOFF) sim signoff/kazmon.toml function --corner tt_27C_1v80
	$(PYTHON) -m measure.timeline build/signoff/kazmon.sim.function/spec/function/tt_27C_1v80_code_8/waves.txt

# The sequencer alone for 4 us at tt, one thread, for its share of the whole-circuit time
profile: seq
	sed "s|PDK_ROOT|$(PDK_ROOT)|" benches/seq_cost.sp > build/seq_cost.sp
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/.spiceinit
	cd build && ngspice -b seq_cost.sp | grep -E "analysis time|timepoints"

# Crossing corners, once outside CI: block benches, then the whole circuit at code 8
crossings: crossings-blocks crossings-circuit

# Keep a failed run's status through tee
crossings-blocks crossings-circuit review latch-edge deep-step-mismatch: SHELL := /bin/bash
crossings-blocks crossings-circuit review latch-edge deep-step-mismatch: .SHELLFLAGS := -o pipefail -c

crossings-blocks: build
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/kazmon.toml ota_loop startup -j 3 --out build/crossings/blocks | tee build/crossings/blocks.txt
	cp build/crossings/blocks/spec/table.md build/crossings/blocks.md

crossings-circuit: build
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/kazmon.toml trip step function -j 3 --out build/crossings/circuit | tee build/crossings/circuit.txt
	cp build/crossings/circuit/spec/table.md build/crossings/circuit.md

# Kickback and noise at the signoff corners, benches with no row
review: build
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/review.toml kickback noise -j 3 --out build/crossings/review | tee build/crossings/review.txt

# The latch's falling edge 1 ns late and 1 ns early, trip at code 8 at the signoff corners
RELTOL ?= 1e-4
LATCH_EDGE := build/latch_edge/reltol_$(RELTOL)

latch-edge: build
	$(PYTHON) benches/latch_edge_netlist.py spice/kazmon_delay.spice --out build/latch_edge
	mkdir -p $(LATCH_EDGE)
	for variant in nominal late early; do \
		$(SIGNOFF) sim crossings/latch_edge.toml trip -D variant=$$variant -D reltol=$(RELTOL) --at code=8 --samples 0 -j 3 \
			--out $(LATCH_EDGE)/$$variant | tee $(LATCH_EDGE)/$$variant.txt || exit 1; \
	done
	$(PYTHON) benches/latch_edge_compare.py $(LATCH_EDGE) tt_27C_1v80 ss_m40C_1v45 ff_125C_1v98 | tee $(LATCH_EDGE)/compare.txt

# The deep step with 20 mismatch samples at the slow corner
DEEP_STEP := build/deep_step/reltol_$(RELTOL)

deep-step-mismatch: build
	mkdir -p $(DEEP_STEP)
	$(SIGNOFF) sim crossings/deep_step.toml deep_step -D reltol=$(RELTOL) -j 3 --out $(DEEP_STEP)/runs | tee $(DEEP_STEP)/runs.txt
	$(PYTHON) benches/deep_step_decisions.py $(DEEP_STEP)/runs/spec/deep_step | tee $(DEEP_STEP)/decisions.txt

# False-trip boundary of the model over ripple frequency, phase and amplitude at each corner (outside CI)
ripple-map: build
	$(SIGNOFF) sim signoff/kazmon.toml model_ripple -j 3 --out build/ripple_map
	$(PYTHON) -m model.ripple_map --runs build/ripple_map/spec/model_ripple

# Time points of the whole circuit with blocks held still, at tt and code 8 (outside CI)
time-points: SHELL := /bin/bash
time-points: .SHELLFLAGS := -o pipefail -c
time-points: build
	$(PYTHON) scripts/profile_copies.py --jobs 2 | tee build/time_points.txt

clean:
	rm -rf build

# Sequencer logic in Icarus and through the stock flow
NUM_CORES ?= 2

.PHONY: logic flow
logic:
	$(PYTHON) tb/run_logic.py bench reset

flow:
	$(PYTHON) flow/run_flow.py --cores $(NUM_CORES)

# Datasheet from a sign-off run, with the recorded trip run over every code and noise estimate where they exist
.PHONY: datasheet trip-codes noise-estimate vref-source
RUN ?= build/signoff/kazmon
CORE_RUN ?= $(dir $(RUN))kazmon_core
RUN_NAME ?= $(shell git -C $(RUN)/../../.. rev-parse --short HEAD), signoff run
TRIP_CODES ?= build/trip_codes
NOISE_RUN ?= build/noise
VREF_SOURCE ?= build/vref_source
JOBS ?= 2

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) --core $(CORE_RUN) --name "$(RUN_NAME)" --doc doc \
		$(if $(wildcard doc/datasheet_trip_codes.csv),--trip-codes doc/datasheet_trip_codes.csv) \
		$(if $(wildcard doc/datasheet_noise.csv),--noise doc/datasheet_noise.csv) \
		$(if $(wildcard doc/datasheet_vref_source.csv),--vref-source doc/datasheet_vref_source.csv)

# Trip point at all sixteen codes and the three corners, once outside CI
trip-codes noise-estimate vref-source: SHELL := /bin/bash
trip-codes noise-estimate vref-source: .SHELLFLAGS := -o pipefail -c

trip-codes: build
	mkdir -p $(TRIP_CODES)
	$(SIGNOFF) sim signoff/kazmon.toml trip --samples 0 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j $(JOBS) \
		--out $(TRIP_CODES) | tee $(TRIP_CODES).txt
	$(PYTHON) scripts/datasheet.py --record-trip-codes $(TRIP_CODES) --name "$$(git describe --always --dirty), make trip-codes"

# Noise estimate of the trip point at the three corners
noise-estimate: build
	mkdir -p $(NOISE_RUN)
	$(SIGNOFF) sim crossings/review.toml noise -j $(JOBS) --out $(NOISE_RUN) | tee $(NOISE_RUN).txt
	$(PYTHON) scripts/datasheet.py --record-noise $(NOISE_RUN) --name "$$(git describe --always --dirty), make noise-estimate"

# Trip point at code 8 with the reference through 0.3 to 10 kOhm at the three corners and through
# 1 kOhm with 20 pF at the pin at tt, once outside CI
vref-source: build
	mkdir -p $(VREF_SOURCE)
	$(PYTHON) scripts/vref_source.py --signoff $(SIGNOFF) --out $(VREF_SOURCE) --jobs $(JOBS) \
		--name "$$(git describe --always --dirty), make vref-source" | tee $(VREF_SOURCE).txt
