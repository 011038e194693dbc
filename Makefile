PYTHON3 ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build

.PHONY: all netlist layout signoff test clean

all: netlist layout

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlist: $(VENV)/.installed  ## cell netlists and benches
	$(PYTHON) -m cowlregsizer --build $(BUILD) netlist

layout: $(VENV)/.installed  ## cell layouts as GDS
	$(PYTHON) -m cowlregsizer --build $(BUILD) layout

signoff: all  ## the whole sign-off run
	signoff run signoff/prereg.toml

test: $(VENV)/.installed  ## pytest
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
