PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all setup control layout gmid test harmonics signoff check demo clean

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

# LAYOUT
LAYOUTS := $(patsubst layout/%.py,%,$(filter-out layout/render.py,$(wildcard layout/*.py)))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(PYTHON) $< $@

# GM/ID TABLES
gmid: build/gmid/tables.txt

build/gmid/tables.txt: gmid/gmid.py
	$(PYTHON) gmid/gmid.py --out build/gmid --jobs 4

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
harmonics: control
	$(SIGNOFF) sim signoff/doubler.toml harmonics --corner tt --samples 0

# SIGN-OFF
signoff: control
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: setup
	$(MAKE) all
	$(MAKE) test

demo: setup harmonics

clean:
	rm -rf build spec
