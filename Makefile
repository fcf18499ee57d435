# Tinquell build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build run test pytest pending signoff tables clean layout rules klayout-lvs picture
.PHONY: sense-mismatch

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

# doc/frontend_layout.png from the built GDS
picture: layout
	$(PYTHON) layout/picture.py $(DRAWN)

# channel at typical
run: build
	$(SIGNOFF) sim signoff/tinquell.toml channel --corner tt

# sizing tables from the kit models
tables:
	$(PYTHON) -m tinquell.sweep --out tables

# 30 mismatch samples of the front end at slow, outside CI (about 45 minutes)
sense-mismatch:
	$(SIGNOFF) sim signoff/tinquell.toml frontend --corner slow --samples 30 -j 1 --out build/sense-mismatch
	$(PYTHON) -m tinquell.spread build/sense-mismatch/spec/frontend trip_mv release_mv zero_mv

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done

# open items first, so that they show whatever signoff says
pending:
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .

test: pytest rules pending signoff

clean:
	rm -rf build
