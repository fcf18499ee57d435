# Tinquell build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build run test pytest pending signoff tables clean layout rules klayout-lvs antenna picture
.PHONY: crossings crossings-record sense-mismatch poweron-slow ci-budget

all: build

# logic for the co-simulated counter, and the drawn front end
build: counter layout

.PHONY: counter
counter:
	cd $(dir $(abspath $(firstword $(MAKEFILE_LIST)))) && mkdir -p build/counter && \
	iverilog -g2012 -o build/counter/counter_cosim.vvp rtl/counter.sv benches/counter_cosim.sv

# quench, sense and reset as build/layout/CELL.gds
layout:
	cd $(dir $(abspath $(firstword $(MAKEFILE_LIST)))) && $(PYTHON) layout/draw.py

# our own LU.b and wide-line spacing on the drawn blocks
DRAWN := quench sense reset
rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/layout/%.gds)

# the kit's KLayout LVS deck on each drawn block (a record, not part of the test)
klayout-lvs: layout
	$(PYTHON) layout/klayout_lvs.py $(DRAWN)

# the kit's antenna deck on each drawn block (a record, since signoff's DRC leaves it out)
antenna: layout
	$(PYTHON) layout/antenna.py $(DRAWN)

# doc/frontend_layout.png from the built GDS
picture: layout
	$(PYTHON) layout/picture.py $(DRAWN)

# channel at typical
run: build
	$(SIGNOFF) sim signoff/tinquell.toml channel --corner tt
	$(SIGNOFF) sim signoff/tinquell.toml window --corner tt

# sizing tables from the kit models
tables:
	$(PYTHON) -m tinquell.sweep --out tables

# 30 mismatch samples of the sense at slow, outside CI (about 40 minutes on 2 cores):
# the static thresholds, and the front end for the 77 mV/ns trip, the release and the zero
sense-mismatch: build
	-$(SIGNOFF) sim signoff/tinquell.toml static --corner slow --samples 30 -j 2 --out build/sense-mismatch-static
	-$(SIGNOFF) sim signoff/tinquell.toml frontend --corner slow --samples 30 -j 2 --out build/sense-mismatch
	$(PYTHON) -m tinquell.spread build/sense-mismatch-static/spec/static trip_mv release_mv
	$(PYTHON) -m tinquell.spread build/sense-mismatch/spec/frontend trip_mv release_mv zero_mv quench_ns

# power-on with 100 us ramps, both orders and both latch states, outside CI (doc/poweron_slow.rst);
# about an hour of CPU for each corner and latch state
poweron-slow: build
	$(PYTHON) -m tinquell.poweron_slow --corners tt,slow,fast -j 2

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the long channel runs of one leave cores
# idle; each log is printed whole once its run ends.
signoff: build
	@mkdir -p build/logs; pids=""; \
	for c in $(CONFIGS); do name=$$(basename $$c .toml); \
		$(SIGNOFF) run $$c > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; done; \
	status=0; for entry in $$pids; do pid=$${entry%%:*}; name=$${entry#*:}; \
		wait $$pid || status=1; echo "== signoff run signoff/$$name.toml"; cat build/logs/$$name.log; done; \
	exit $$status

# doc/ci_budget.rst from the run folders that a whole `make test` left in build/signoff
CI_RUN ?= whole CI run (make test) on commit $(shell git rev-parse --short HEAD)
CI_DIR ?= build/signoff
ci-budget:
	$(PYTHON) -m tinquell.ci_budget $(CI_DIR) --out doc/ci_budget.rst --run "$(CI_RUN)"

# open items first, so that they show whatever signoff says
pending:
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "  none"

test: pytest rules pending signoff

# crossings of the specification's ranges, run once outside CI; the record goes to doc/
CROSSING_BENCHES := frontend holdoff control
CROSSING_CORNERS := ss_cold_high,ff_hot_high,ss_cold_low,ff_hot_low,ff_hot_low_vex2,ss_cold_hv,sf_hv,fs_hv
crossings: $(addprefix crossings-,$(CROSSING_BENCHES)) crossings-record

crossings-record:
	$(PYTHON) sweeps/table.py doc/crossings.md $(foreach b,$(CROSSING_BENCHES),build/crossings/$(b)/spec) \
		--corners $(CROSSING_CORNERS) --command "signoff sim sweeps/crossings.toml BENCH --corner $(CROSSING_CORNERS) -j 2" \
		--note "$(NOTE)"

crossings-%: build
	-$(SIGNOFF) sim sweeps/crossings.toml $* --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/$* \
		> build/crossings-$*.log 2>&1

clean:
	rm -rf build

# counter: its own bench in Icarus and the stock flow (about 80 s on 2 cores)
.PHONY: counter-tb counter-flow
counter-tb:
	$(SIGNOFF) sim signoff/tinquell.toml counter_tb

counter-flow:
	$(SIGNOFF) sim signoff/tinquell.toml counter_flow

# Datasheet: the runs its figures come from, its plots, rate points and results table,
# and the mutation pass over the waveform measurements, all outside CI.
.PHONY: mutation rate datasheet-runs plots datasheet-table

mutation:
	$(PYTHON) tests/mutation.py --jobs 2

# whole channel at tt and code 0 under seeded Poisson photons (doc/rate_points.csv)
RATE_POINTS := 10,20,40,80
rate: build
	$(SIGNOFF) sim sweeps/rate.toml rate --corner tt --at rate=$(RATE_POINTS) -j 2 --out build/rate
	$(PYTHON) -m tinquell.rate record build/rate --out doc/rate_points.csv \
		--command "signoff sim sweeps/rate.toml rate --corner tt --at rate=$(RATE_POINTS) -j 2"

DATASHEET_RUNS ?= build/runs
datasheet-runs: build
	for corner in tt slow fast; do \
		$(SIGNOFF) sim signoff/tinquell.toml frontend --corner $$corner --out $(DATASHEET_RUNS)/frontend_$$corner || exit 1; done
	$(SIGNOFF) sim signoff/tinquell.toml channel --corner tt --out $(DATASHEET_RUNS)/channel_tt
	$(SIGNOFF) sim signoff/tinquell.toml window --corner tt --out $(DATASHEET_RUNS)/window_tt
	$(SIGNOFF) sim signoff/tinquell.toml model_blocks --corner tt --out $(DATASHEET_RUNS)/model_tt
	$(SIGNOFF) sim signoff/tinquell.toml count --corner tt --out $(DATASHEET_RUNS)/count_tt
	$(SIGNOFF) sim signoff/tinquell.toml link --corner tt --out $(DATASHEET_RUNS)/link_tt
	for corner in tt slow fast; do \
		$(SIGNOFF) sim signoff/tinquell.toml holdoff --corner $$corner --out $(DATASHEET_RUNS)/holdoff_$$corner || exit 1; done
	$(SIGNOFF) sim signoff/crossings.toml frontend --corner ss_cold_hv --out $(DATASHEET_RUNS)/frontend_ss_cold_hv
	$(SIGNOFF) sim signoff/crossings.toml holdoff --corner ff_hot_high --out $(DATASHEET_RUNS)/holdoff_ff_hot_high

# the model's curves use the block figures that the model_blocks run printed
plots:
	$(PYTHON) -m tinquell.plots --frontend $(DATASHEET_RUNS)/frontend_tt \
		$(foreach corner,tt slow fast,--holdoff $(corner)=$(DATASHEET_RUNS)/holdoff_$(corner)) \
		--rate doc/rate_points.csv --model $(DATASHEET_RUNS)/model_tt/spec/model_blocks/tt/command.log --out doc

# The extracted columns come from the whole run of make test in this checkout
# (build/signoff), the hold-off's schematic column and the model column from datasheet runs.
TABLE_RUNS ?= \
	--run "Extracted=build/signoff/tinquell=whole CI run (.ci/run, signoff run signoff/tinquell.toml), quench, sense and reset extracted, ramp, mirror and control schematic" \
	--run "Extracted=build/signoff/crossings=the same CI run (signoff run signoff/crossings.toml), quench, sense and reset extracted, ramp, mirror and control schematic" \
	$(foreach corner,tt slow fast,--run "Schematic=$(DATASHEET_RUNS)/holdoff_$(corner)=signoff sim signoff/tinquell.toml holdoff --corner $(corner) (ramp and mirror only, which stay schematic)") \
	--run "Model=$(DATASHEET_RUNS)/model_tt=signoff sim signoff/tinquell.toml model_blocks --corner tt, the model on block runs with quench, sense and reset extracted"
datasheet-table:
	$(PYTHON) -m tinquell.results $(TABLE_RUNS) --columns Schematic,Extracted,Model --readme README.md \
		--out doc/datasheet_results.rst
