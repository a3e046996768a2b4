PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/frontend.toml
BENCH ?= conversion
CORNER ?= tt
export PATH := $(CURDIR)/$(BIN):$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup sim test pytest signoff pending results kick crossings clean

all: sim

$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

setup: $(BIN)/python

# one bench at one corner, printing its figures
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: setup
	$(BIN)/python -m pytest -q

signoff: setup
	signoff run $(CONFIG)

# README's results table from the last signoff run, and the response plot
results: setup
	$(PYTHON) doc/results.py
	signoff sim $(CONFIG) response --corner tt
	$(BIN)/python doc/plots.py

# runs outside CI, each writing its own page in doc/
kick: setup
	$(BIN)/python doc/kick.py

# NETLIST=extracted runs the core's extraction in place of its schematic
crossings: setup
	$(BIN)/python doc/crossings.py --netlist $(or $(NETLIST),schematic)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
