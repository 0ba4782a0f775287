# Trisub build

PYTHON3 ?= python3.11
VENV := .venv
TRISUB := $(VENV)/bin/trisub
CONFIG := signoff/ota.toml

.PHONY: all venv schematic netlist layout check-layout signoff sweep test clean

all: netlist layout check-layout

venv: $(TRISUB)

$(TRISUB): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Write the committed schematic from the sizes
schematic: $(TRISUB)
	$(TRISUB) schematic

netlist: $(TRISUB)
	$(TRISUB) netlist

layout: $(TRISUB)
	$(TRISUB) layout

check-layout: layout
	$(TRISUB) check-layout

signoff: netlist layout check-layout
	signoff run $(CONFIG)

sweep: $(TRISUB)
	$(TRISUB) sweep

test: netlist layout
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
