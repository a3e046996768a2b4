PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/frontend.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(BIN):$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup sim test pytest signoff pending results layout extract kick crossings \
	sweeps compression out_of_band figures datasheet clean

all: sim

$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

setup: $(BIN)/python

# one bench at one corner, printing its figures
sim: setup build/extracted/core_merged.spice
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: setup
	$(BIN)/python -m pytest -q

# every configuration, each run to its verdict before the exit status is taken
signoff: setup layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# README's results table from the last signoff run, and the response plot
results: setup
	$(PYTHON) doc/results.py
	signoff sim $(CONFIG) response --corner tt
	$(BIN)/python doc/plots.py

# the core's layout, drawn by Magic from the kit's device generators
layout build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl

# magic's extraction of the core, its fingers merged into multi-finger devices.
# signoff extract writes nothing while the configuration's merged netlist is missing
# or stale, so it is given a copy of the configuration without that key
extract build/extracted/core_merged.spice: build/layout/core.gds
	mkdir -p build/extracted
	grep -v '^extracted' signoff/core.toml > build/extracted/core.toml
	signoff extract build/extracted/core.toml core
	$(BIN)/python layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

# runs outside CI, each writing its own page in doc/
kick: setup
	$(BIN)/python doc/kick.py

# NETLIST=extracted runs the core's extraction in place of its schematic
crossings: setup build/extracted/core_merged.spice
	$(BIN)/python doc/crossings.py --netlist $(or $(NETLIST),extracted)

# the model bench at every corner, whose saved runs both sweep pages read
SWEEP_INPUTS := $(wildcard cells/*.spice model/*.py) benches/fixture.spice build/extracted/core_merged.spice
build/sweeps/status.json: $(SWEEP_INPUTS) | setup
	-$(BIN)/python -m model.sweeps run

sweeps: build/sweeps/status.json

compression: build/sweeps/status.json
	$(BIN)/python -m model.sweeps compression

out_of_band: build/sweeps/status.json
	$(BIN)/python -m model.sweeps out_of_band

# doc/datasheet.rst from the last signoff run of both configurations and the sweeps
datasheet: setup
	$(BIN)/python doc/datasheet.py

# the datasheet's curves from their own runs at tt
figures: setup build/extracted/core_merged.spice
	$(BIN)/python doc/figures.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
