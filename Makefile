# ============================================================================
# Makefile : build, typical run and checks of the tick macro
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic typical test check clean

all: logic

# ----------------------------------------------------------------------------
# Clock-ready counter as kit cells
# ----------------------------------------------------------------------------

logic: build/logic/tick_ready.spice

build/logic/tick_ready.spice: rtl/tick_ready.sv rtl/synth.tcl tools/logic_netlist.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	$(PYTHON) tools/logic_netlist.py build/logic/tick_ready.json $@ --ports osc,pd,rst_n,clk,clk_ok,osc_pd

# ----------------------------------------------------------------------------
# Typical bench
# ----------------------------------------------------------------------------

typical: logic
	signoff sim signoff/tick.toml osc --corner tt --samples 0

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

check: logic test
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
