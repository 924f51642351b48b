# ============================================================================
# Makefile : build, typical run and checks of the tick macro
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS    := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Yosys, Magic, the flow and signoff's decks read these from the environment
export PDK_ROOT PYTHON_EXE FLOW_HOME

.PHONY: all logic layout flow typical test check datasheet model-records crossings clean

all: logic layout

# ----------------------------------------------------------------------------
# Clock-ready counter as kit cells
# ----------------------------------------------------------------------------

logic: build/logic/tick_ready.spice

build/logic/tick_ready.spice: rtl/tick_ready.sv rtl/synth.tcl tools/logic_netlist.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	$(PYTHON) tools/logic_netlist.py build/logic/tick_ready.json $@ --ports osc,pd,rst_n,clk,clk_ok,osc_pd

# ----------------------------------------------------------------------------
# Layout of the whole macro
# ----------------------------------------------------------------------------

layout: build/layout/tick_osc.gds doc/img/layout.png

# Magic exits 0 after a script error, so its log and output are checked.
build/layout/tick_osc.gds: $(wildcard layout/*.tcl) layout/finish.py
	mkdir -p build/layout
	rm -f build/layout/tick_osc_raw.gds $@
	cd build/layout && TICK_GDS=$(CURDIR)/build/layout/tick_osc_raw.gds \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/tick_osc.tcl \
	  < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || [ ! -s build/layout/tick_osc_raw.gds ]; then \
	  grep "^Error" build/layout/magic.log; echo "layout: Magic did not draw tick_osc"; exit 1; fi
	$(PYTHON_EXE) layout/finish.py build/layout/tick_osc_raw.gds $@ tick_osc

# doc/img/layout.png is committed; this rule is its generator
doc/img/layout.png: build/layout/tick_osc.gds layout/picture.py
	mkdir -p doc/img
	$(PYTHON_EXE) layout/picture.py $< tick_osc $@

# ----------------------------------------------------------------------------
# OpenROAD flow of the clock-ready counter
# ----------------------------------------------------------------------------

FLOW_RESULTS := build/flow/orfs/results/ihp-sg13g2/tick_ready/base

flow: doc/img/tick_ready_flow.png

$(FLOW_RESULTS)/6_final.gds: rtl/tick_ready.sv $(wildcard flow/*)
	mkdir -p build/flow
	flow/run_flow.sh build/flow/orfs > build/flow/flow.log 2>&1 || { tail -20 build/flow/flow.log; exit 1; }

# doc/img/tick_ready_flow.png is committed; this rule is its generator
doc/img/tick_ready_flow.png: $(FLOW_RESULTS)/6_final.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< tick_ready $@

# ----------------------------------------------------------------------------
# Typical bench
# ----------------------------------------------------------------------------

typical: logic layout
	signoff sim signoff/tick.toml osc --corner tt --samples 0

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

check: logic layout test
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Model records, outside CI
# ----------------------------------------------------------------------------

MODEL_CORNERS := tt slow fast

# One named model bench run a corner, then the records from its parameters
model-records: logic layout
	rm -rf build/model-records
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/tick.toml model --corner $$corner --samples 0 \
	    --out build/model-records/$$corner || exit 1; \
	done
	$(PYTHON) -m model.records $(foreach corner,$(MODEL_CORNERS),build/model-records/$(corner)/spec/model/$(corner))

# ----------------------------------------------------------------------------
# Datasheet plots from a named run
# ----------------------------------------------------------------------------

RUN      ?= build/signoff/tick
RUN_NAME ?= $(RUN)

# doc/img/freq_temp.png, wake.png and trim.png are committed; this rule is
# their generator
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(RUN) doc/records doc/img "$(RUN_NAME)"

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

CROSS_CONFIG := crossings/tick_crossings.toml
CROSS_LOW    := ff_hot_low ff_wcs_hot_high ss_bcs_cold_low sf_cold_low fs_hot_low
CROSS_PD     := ff_hot_low ff_wcs_hot_high ss_bcs_cold_low sf_cold_low fs_hot_high
WAKE_DECKS   := wake wake_power wake_short wake_long wake_park_fine wake_park_wide wake_park_late
CROSS_RUNS   := $(foreach corner,$(CROSS_LOW),$(foreach bench,osc v2i_loop $(WAKE_DECKS),$(corner)/$(bench))) \
                $(foreach corner,$(CROSS_PD),$(corner)/pd)

# One signoff sim a run, each in its own folder. A run whose rows miss, or
# that fails, keeps its exit status in its log and is listed at the end, so
# every crossing is recorded. signoff sim judges every row at every corner,
# freq_typ too, which holds at 27 C and 1.2 V only.
crossings: logic layout
	rm -rf build/crossings
	$(MAKE) -k -j6 $(addprefix build/crossings/,$(addsuffix .log,$(CROSS_RUNS))) || true
	@for run in $(CROSS_RUNS); do \
	  echo "== $$run"; grep -E "^[a-z_0-9]+ [a-z_]+:|^row |exited with" build/crossings/$$run.log || echo "no figures"; \
	done

build/crossings/%.log:
	mkdir -p $(dir $@)
	signoff sim $(CROSS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	  --out build/crossings/$* > $@ 2>&1 || { echo "signoff sim exited with $$?" >> $@; exit 1; }

clean:
	rm -rf build
