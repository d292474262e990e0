# ------------------------------------------------------------------
# Makefile  Sevdel build, benches and checks
# ------------------------------------------------------------------
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sevdel.toml

.PHONY: deps tables bench dc dc-mismatch wake wake-mismatch wake-offset settle settle2 dac3 ota latch start sndr layout rtl test signoff check clean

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
# bench, about 70 CPU-minutes each. Row stage2_mismatch (signoff/mismatch.toml)
# runs them at ss in CI; tt and ff are run here, outside CI (doc/corners.rst).
dc-mismatch: deps layout
	signoff sim $(CONFIG) dc --corner $(CORNER) --samples 2 --out build/signoff/dc-mismatch-$(CORNER)

# The wake at ss on 24 fixed-seed mismatch samples, row wake_mismatch of
# signoff/mismatch.toml taken further than its two samples in CI, in the
# bench's conditions and again with a 0.35 V differential input and EN
# after a falling CLK edge: a design run, about 15 minutes on the eight
# cores of this machine.
wake-mismatch: deps layout
	signoff sim signoff/mismatch.toml wake --corner ss --samples 24 --out build/signoff/wake-mismatch
	signoff sim signoff/mismatch.toml wake --corner ss --samples 24 --at vdiff=0.35 --at en_half=1 --out build/signoff/wake-mismatch-input

# The wake at ss with the stage-2 replica offset moved by four sigma
# (20.9 mV sigma, 30 fixed seeds) either way: a design run, outside CI.
wake-offset: deps layout
	signoff sim $(CONFIG) wake --corner ss --samples 0 --at replica_offset=0.0834,-0.0834 --out build/signoff/wake-offset

# ---------------------------------------------------------------- layout
# The core's leaves and the wired int1 go to build/layout as GDS, with
# Magic's extraction of each (signoff extract) and its parallel fingers
# merged (layout/merge.py), which every configuration simulates.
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

# Three configurations run side by side. signoff/mismatch.toml holds the
# whole part's rows under mismatch, whose two 70-minute dc samples would
# otherwise start only after every locked run of signoff/sevdel.toml had
# begun; beside it they start at once. The drawn core's configuration runs
# niced, so that the whole part's long runs keep the cores; its 18 short
# runs then wait for cores, and in CI15 its last settle run came within
# 1.2 minutes of the 100-minute limit it then had, so its benches now have
# CI's own limit of 120 (doc/timing.rst, sections 13 and 14). Every log is
# printed, the whole part's first, and the target fails if any of the
# three does.
signoff: deps layout
	@mkdir -p build; status=0; \
	echo "== signoff run signoff/mismatch.toml (beside the whole part, log below)"; \
	signoff run signoff/mismatch.toml > build/signoff-mismatch.log 2>&1 & mismatch=$$!; \
	echo "== signoff run signoff/core.toml (beside the whole part, log below)"; \
	nice -n 10 signoff run signoff/core.toml > build/signoff-core.log 2>&1 & core=$$!; \
	echo "== signoff run signoff/sevdel.toml"; signoff run signoff/sevdel.toml || status=1; \
	wait $$mismatch || status=1; \
	wait $$core || status=1; \
	echo "== signoff run signoff/mismatch.toml"; cat build/signoff-mismatch.log; \
	echo "== signoff run signoff/core.toml"; cat build/signoff-core.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The tables and the tests take about three minutes and need no sign-off
# run, so they run beside it (make -j3); the target fails if any part does.
check:
	$(MAKE) --no-print-directory -j3 tables test signoff

clean:
	rm -rf build
