# artrim build

PYTHON ?= python3
BUILD := build
CELLS := trimpair nfetrow
SOURCES := $(wildcard artrim/*.py artrim/layout/*.py) spec.toml
INSTALLED := $(BUILD)/.installed

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
TABLES := $(BUILD)/tables/.swept
TABLE_SOURCES := artrim/tables.py artrim/lookup.py artrim/rawfile.py templates/sweep.sp.j2 spec.toml

.PHONY: all install netlist gds tables figures spec signoff test clean

all: netlist gds

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p $(BUILD)
	touch $@

netlist: $(NETLISTS)

gds: $(LAYOUTS)

$(BUILD)/netlist/%.spice: templates/%.sch.j2 templates/cell.sch.j2 $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) netlist $*

$(BUILD)/gds/%.gds: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) layout $*

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES) | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) tables
	touch $@

figures: doc/figures/pfet_01v8_tables.png

doc/figures/pfet_01v8_tables.png: $(TABLES) artrim/figures.py
	$(PYTHON) -m artrim --build $(BUILD) figures

spec: $(INSTALLED)
	$(PYTHON) -m artrim spec

signoff: netlist gds
	signoff run signoff/trimbuf.toml

test: $(TABLES)
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
