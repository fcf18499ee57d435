# Tinquell build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build run test pytest pending signoff tables clean sense-mismatch

all: build

# logic for the co-simulated counter
build: counter

.PHONY: counter
counter:
	cd $(dir $(abspath $(firstword $(MAKEFILE_LIST)))) && mkdir -p build/counter && \
	iverilog -g2012 -o build/counter/counter_cosim.vvp rtl/counter.sv benches/counter_cosim.sv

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

test: pytest pending signoff

clean:
	rm -rf build
