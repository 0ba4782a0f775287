# Trisub build

PYTHON3 ?= python3.11
VENV := .venv
TRISUB := $(VENV)/bin/trisub
CONFIG := signoff/ota.toml

.PHONY: all venv tables size schematic netlist layout check-layout signoff characterise datasheet sweep test clean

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

# Parts that later issues bring
tables size characterise datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

sweep: $(TRISUB)
	$(TRISUB) sweep

test: netlist layout
	$(VENV)/bin/python -m pytest -v --capture=tee-sys

clean:
	rm -rf build
