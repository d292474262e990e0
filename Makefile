# ------------------------------------------------------------------
# Makefile  Sevdel build, benches and checks
# ------------------------------------------------------------------
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sevdel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps tables bench dc wake settle ota latch start sndr layout rtl test signoff check clean

# ---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install -q -r requirements.txt
	@command -v ngspice  >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
	@command -v signoff  >/dev/null || { echo "signoff is not installed"; exit 1; }

# ---------------------------------------------------------------- tables
tables: deps
	$(PYTHON) -m sevdel.tables --out build/tables

# ---------------------------------------------------------------- transistor benches
bench: deps
	signoff sim $(CONFIG) sine --corner $(CORNER)

dc wake settle ota latch start: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------- not built yet
sndr layout:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# ---------------------------------------------------------------- logic
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/cancel.vvp rtl/cancel.sv

# ---------------------------------------------------------------- checks
test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

clean:
	rm -rf build
