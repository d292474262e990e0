# ------------------------------------------------------------------
# Makefile  Sevdel build, benches and checks
# ------------------------------------------------------------------
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sevdel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps tables bench dc dc-mismatch wake wake-offset settle settle2 dac3 ota latch start sndr layout rtl test signoff check clean

# ---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install -q -r requirements.txt
	@command -v ngspice  >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
	@command -v signoff  >/dev/null || { echo "signoff is not installed"; exit 1; }

# ---------------------------------------------------------------- tables
tables: deps
	rm -rf build/tables
	$(PYTHON) -m sevdel.tables --out build/tables

# ---------------------------------------------------------------- transistor benches
bench: deps
	signoff sim $(CONFIG) sine --corner $(CORNER)

dc wake settle settle2 dac3 ota latch start: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The whole modulator under mismatch: two fixed-seed samples of the dc
# bench, about 30 CPU-minutes each. Row stage2_mismatch runs them at ss in
# CI; tt and ff are run here, outside CI (doc/corners.rst).
dc-mismatch: deps layout
	signoff sim $(CONFIG) dc --corner $(CORNER) --samples 2 --out build/signoff/dc-mismatch-$(CORNER)

# The wake at ss with the stage-2 replica offset moved by four sigma
# (20.9 mV sigma, 30 fixed seeds) either way: a design run, outside CI.
wake-offset: deps layout
	signoff sim $(CONFIG) wake --corner ss --samples 0 --at replica_offset=0.0834,-0.0834 --out build/signoff/wake-offset

# ---------------------------------------------------------------- layout
# The leaf GDS of the core go to build/layout, with Magic's extraction of
# each (signoff extract) and its parallel fingers merged (layout/merge.py),
# which both configurations simulate.
layout: deps
	$(PYTHON) -m layout.core --plot build/layout/core_layout.png --netlists

# ---------------------------------------------------------------- not built yet
sndr:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# ---------------------------------------------------------------- logic
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/cancel.vvp rtl/cancel.sv

# ---------------------------------------------------------------- checks
test: deps rtl
	$(PYTHON) -m pytest -q tests

# One configuration at a time: two side by side ran sixteen ngspice jobs,
# whose extracted OTA benches need about 2 GB each, and the kernel killed
# some of them for memory.
signoff: deps layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: tables test layout signoff

clean:
	rm -rf build
