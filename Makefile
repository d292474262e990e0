# ------------------------------------------------------------------
# Makefile  Sevdel build, benches and checks
# ------------------------------------------------------------------
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sevdel.toml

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
# bench, about 70 CPU-minutes each. Row stage2_mismatch runs them at ss in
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

# The drawn core's configuration runs beside the whole part's, niced, so
# that its 18 short runs fill the cores that the whole part leaves idle
# while its last long runs finish, and the whole part's runs keep the cores
# they need. Both logs are printed, the core's after the whole part's.
signoff: deps layout
	@mkdir -p build; status=0; \
	echo "== signoff run signoff/core.toml (beside the whole part, log below)"; \
	nice -n 10 signoff run signoff/core.toml > build/signoff-core.log 2>&1 & core=$$!; \
	echo "== signoff run signoff/sevdel.toml"; signoff run signoff/sevdel.toml || status=1; \
	wait $$core || status=1; \
	echo "== signoff run signoff/core.toml"; cat build/signoff-core.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: tables test layout signoff

clean:
	rm -rf build
