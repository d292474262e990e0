# ------------------------------------------------------------------
# Makefile  Sevdel build, benches and checks
# ------------------------------------------------------------------
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sevdel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps tables bench dc wake settle settle2 dac3 ota latch start sndr layout rtl test signoff check clean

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

# ---------------------------------------------------------------- layout
# The leaf GDS of the core go to build/layout, which signoff/core.toml reads.
layout: deps
	$(PYTHON) -m layout.core --plot build/layout/core_layout.png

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

# The configurations run side by side, each in its own build/signoff folder,
# so the short runs of one fill the cores that the long runs of the other
# leave free. Each log is printed whole when both have ended.
signoff: deps layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
	    [ "$$rc" = 0 ] || { echo "signoff run $$config exited $$rc"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: tables test layout signoff

clean:
	rm -rf build
