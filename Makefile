PYTHON3 ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build

# sources
COMMON := cowlregsizer/__init__.py cowlregsizer/__main__.py cowlregsizer/cli.py cowlregsizer/kit.py
TEMPLATES := $(wildcard cowlregsizer/netlist/templates/*.j2)
TABLES_SOURCES := $(COMMON) cowlregsizer/ngspice.py cowlregsizer/netlist/__init__.py \
	cowlregsizer/netlist/templates/tables.sp.j2 cowlregsizer/tables/devices.yaml \
	$(foreach name,__init__ sweep report plot lookup,cowlregsizer/tables/$(name).py)
SIZING_SOURCES := $(COMMON) $(wildcard cowlregsizer/sizing/*.py cowlregsizer/sizing/*.yaml) \
	$(wildcard cowlregsizer/equations/*.py) cowlregsizer/tables/lookup.py cowlregsizer/reading.py spec/prereg.toml \
	signoff/prereg.limits.toml
NETLIST_SOURCES := $(COMMON) cowlregsizer/netlist/__init__.py cowlregsizer/reading.py $(TEMPLATES)
LAYOUT_SOURCES := $(COMMON) $(wildcard cowlregsizer/layout/*.py cowlregsizer/layout/*.yaml)

# outputs
TABLES := $(BUILD)/tables/.built
SIZING := $(BUILD)/prereg/sizing.json
NETLISTS := $(BUILD)/netlist/prereg_ea.spice $(BUILD)/netlist/prereg_core.spice $(BUILD)/prereg/prereg.spice \
	$(foreach bench,ea dc loop psrr leak startup,$(BUILD)/benches/$(bench).sp)
GDS := $(BUILD)/gds/prereg_ea.gds

.PHONY: all tables accuracy size netlist layout signoff compare crossings slope test clean help

all: tables size netlist layout  ## everything that exists so far

help:  ## this list
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tables: $(TABLES)  ## gm/ID tables of every device type at every corner

# the stamp is touched only after the tables, their report and their plots are all written
$(TABLES): $(TABLES_SOURCES) | $(VENV)/.installed
	$(PYTHON) -m cowlregsizer --build $(BUILD) tables --plot
	touch $@

accuracy: $(TABLES) | $(VENV)/.installed  ## table lookups beside ngspice at points off the grid
	$(PYTHON) -m cowlregsizer --build $(BUILD) accuracy

size: $(SIZING)  ## size the block from its specification and the tables

$(SIZING): $(TABLES) $(SIZING_SOURCES) | $(VENV)/.installed
	$(PYTHON) -m cowlregsizer --build $(BUILD) size spec/prereg.toml

netlist: $(NETLISTS)  ## cell netlists and benches, from the sizing

$(NETLISTS) &: $(SIZING) $(NETLIST_SOURCES) | $(VENV)/.installed
	$(PYTHON) -m cowlregsizer --build $(BUILD) netlist

layout: $(GDS)  ## cell layouts as GDS, from the sizing

$(GDS): $(SIZING) $(LAYOUT_SOURCES) | $(VENV)/.installed
	$(PYTHON) -m cowlregsizer --build $(BUILD) layout

signoff: all  ## the whole sign-off run
	signoff run signoff/prereg.toml

compare: $(TABLES) $(NETLISTS) | $(VENV)/.installed  ## predictions beside ngspice at every corner
	$(PYTHON) -m cowlregsizer --build $(BUILD) compare

crossings: $(NETLISTS)  ## the dc bench at the PVT crossings beyond the locked corners, on the schematic
	signoff sim signoff/prereg.crossings.toml dc --schematic --samples 0

slope: $(NETLISTS) | $(VENV)/.installed  ## the dc rows at the locked corners and the crossings with res_xhigh_po's slope
	$(PYTHON) -m cowlregsizer --build $(BUILD) slope

# pytest runs a worker a core that this process may use (nproc reads the affinity that taskset sets)
CORES ?= $(shell nproc)

test: all  ## pytest, on the build just made, a worker a core
	$(PYTHON) -m pytest -q -n $(CORES)

clean:  ## remove the build folder
	rm -rf $(BUILD)
