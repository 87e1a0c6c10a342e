# artrim build

PYTHON ?= python3
BUILD := build
CELLS := trimpair nfetrow
SOURCES := $(wildcard artrim/*.py artrim/layout/*.py) spec.toml
INSTALLED := $(BUILD)/.installed

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all install netlist gds spec signoff test clean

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

spec: $(INSTALLED)
	$(PYTHON) -m artrim spec

signoff: netlist gds
	signoff run signoff/trimbuf.toml

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
