PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all setup control control-bench control-flow layout gmid test harmonics signoff datasheet crossings guard settling check demo clean

all: control layout

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CONTROL LOGIC
control: build/control/control.spice

build/control/control.v: rtl/control.sv synth/control.ys
	mkdir -p build/control
	yosys -q -l build/control/synth.log -s synth/control.ys

build/control/control.spice: build/control/control.v synth/spice.py
	$(PYTHON) synth/spice.py $< $@

# CONTROL LOGIC BENCHES
# Both testbenches run on the RTL and on the synthesised netlist with the kit's cell models.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATES := -DFUNCTIONAL -DUNIT_DELAY=\#1 build/control/control.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
BENCH_DIR := build/control/bench

# $(call icarus,TESTBENCH,VIEW,SOURCES)
define icarus
	iverilog -g2012 -o $(BENCH_DIR)/$(1).$(2).vvp tb/$(1).sv $(3)
	vvp -n $(BENCH_DIR)/$(1).$(2).vvp > $(BENCH_DIR)/$(1).$(2).log
endef

control-bench: build/control/control.v
	rm -rf $(BENCH_DIR)
	mkdir -p $(BENCH_DIR)
	$(call icarus,control_tb,rtl,rtl/control.sv)
	$(call icarus,control_tb,gates,$(GATES))
	$(call icarus,control_reset_tb,rtl,rtl/control.sv)
	$(call icarus,control_reset_tb,gates,$(GATES))
	$(PYTHON) -m lodoubler.control_reports bench $(foreach bench,control_tb control_reset_tb,$(BENCH_DIR)/$(bench).rtl.log $(BENCH_DIR)/$(bench).gates.log)

# CONTROL LOGIC FLOW
control-flow:
	flow/control/run.sh build/control/flow

# LAYOUT
LAYOUTS := $(patsubst layout/%.py,%,$(filter-out layout/render.py layout/sky130.py,$(wildcard layout/*.py)))

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=doc/layout_%.png)

build/layout/%.gds: layout/%.py layout/sky130.py
	mkdir -p build/layout
	$(PYTHON) $< $@

# LAYOUT PICTURES
doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

# GM/ID TABLES
gmid: build/gmid/tables.txt

build/gmid/tables.txt: gmid/gmid.py
	$(PYTHON) gmid/gmid.py --out build/gmid --jobs 4

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
harmonics: control layout
	$(SIGNOFF) sim signoff/doubler.toml harmonics --corner tt --samples 0

# SIGN-OFF
signoff: control layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# DATASHEET
# A configuration is signed off first only where its report is missing, as in a clean clone. The whole
# circuit's run goes first, and every drawn block's run follows.
RUNS := $(patsubst signoff/%.toml,%,$(filter-out $(LIMITS),$(CONFIGS)))

datasheet: setup control layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  report=build/signoff/$$(basename $$config .toml)/report.json; \
	  test -f $$report || { echo "== $$config"; $(SIGNOFF) run $$config; } || exit 1; done
	$(PYTHON) -m lodoubler.datasheet --out doc/datasheet.rst doubler $(filter-out doubler,$(RUNS))

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
crossings: control layout
	$(SIGNOFF) sim runs/crossings.toml pair_dc gain_ac startup harmonics --samples 0 -j $(JOBS) --out build/crossings

# GUARD RUN
# Outside CI: the schematic with C_c's plate parasitic and doubled inter-block wire loads
guard: control layout
	$(SIGNOFF) sim runs/guard.toml harmonics band --samples 0 -j $(JOBS) --out build/guard

# SETTLING CHECK
# Outside CI: the harmonics testbench at its own settling and at the 50 ns of the earlier benches, on
# the same 30 samples at ss_hot, compared sample by sample
SETTLE_REFERENCE := 5e-08
SETTLE_CANDIDATE := 2e-08

# The sign-off rows that the run prints may miss; the comparison reads every sample and fails on a
# missing one, so the run's own exit status is not needed.
settling: control layout
	-$(SIGNOFF) sim signoff/doubler.toml harmonics --corner ss_hot --samples 30 -j $(JOBS) \
	  --at settle=$(SETTLE_CANDIDATE),$(SETTLE_REFERENCE) --out build/settling
	$(PYTHON) -m lodoubler.settlecompare build/settling/spec/values.csv \
	  --reference $(SETTLE_REFERENCE) --candidate $(SETTLE_CANDIDATE)

check: setup
	$(MAKE) all
	$(MAKE) test

demo: setup harmonics

clean:
	rm -rf build spec
