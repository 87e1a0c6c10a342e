# artrim build

PYTHON ?= python3
BUILD := build
CELLS := trimpair nfetrow bufcore trimladder trimbuf
DRAWN := trimpair nfetrow
SOURCES := $(wildcard artrim/*.py artrim/layout/*.py) spec.toml
INSTALLED := $(BUILD)/.installed

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(DRAWN:%=$(BUILD)/gds/%.gds)
BENCHES := $(BUILD)/benches/loop.sp $(BUILD)/benches/supply.sp
TABLES := $(BUILD)/tables/.swept
TABLE_SOURCES := artrim/tables.py artrim/models.py artrim/ngspice.py artrim/lookup.py artrim/rawfile.py \
	templates/sweep.sp.j2 spec.toml
DESIGN := design/sizes.toml design/predictions.toml
SIZING_SOURCES := artrim/sizing.py artrim/amplifier.py artrim/resistor.py artrim/ladder.py artrim/ladderdevices.py \
	artrim/block.py artrim/trimcode.py artrim/ngspice.py artrim/models.py artrim/curves.py artrim/design.py \
	artrim/lookup.py templates/ladder_devices.sp.j2 spec.toml

.PHONY: all install netlist gds benches tables size check-predictions figures ladder-figure trim-figure spec signoff test \
	clean

all: netlist gds benches

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p $(BUILD)
	touch $@

netlist: $(NETLISTS)

gds: $(LAYOUTS)

$(BUILD)/netlist/%.spice: templates/%.sch.j2 templates/cell.sch.j2 templates/cell.sym.j2 $(SOURCES) design/sizes.toml | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) netlist $*

benches: $(BENCHES)

$(BENCHES) &: templates/loop.sp.j2 templates/loop_trimbuf.sp.j2 templates/supply.sp.j2 templates/opcheck.sp.j2 \
		artrim/benches.py artrim/cells.py artrim/trimcode.py design/predictions.toml spec.toml | $(INSTALLED)
	$(PYTHON) -m artrim benches --output $(BUILD)/benches

$(BUILD)/gds/%.gds: $(SOURCES) design/sizes.toml | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) layout $*

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES) | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) tables
	touch $@

size: $(DESIGN)

# The sizes and predictions are committed; make writes them again from the tables.
$(DESIGN) &: $(TABLES) $(SIZING_SOURCES) | $(INSTALLED)
	$(PYTHON) -m artrim --build $(BUILD) size

check-predictions: $(DESIGN) $(BUILD)/netlist/bufcore.spice $(BUILD)/netlist/trimpair.spice
	$(PYTHON) -m artrim check-predictions --run $(BUILD)/predictions

figures: doc/figures/pfet_01v8_tables.png

doc/figures/pfet_01v8_tables.png: $(TABLES) artrim/figures.py
	$(PYTHON) -m artrim --build $(BUILD) figures

# The tap figure compares tt with sf, the corner of least cover in the sizing, both at the highest supply.
LADDER_RUNS := tt sf
LADDER_VDD := 1.98
LADDER_TABLES := $(LADDER_RUNS:%=$(BUILD)/ladder/%_$(LADDER_VDD)v/ladder_taps.csv)

ladder-figure: doc/figures/ladder_taps.png

$(BUILD)/ladder/%_$(LADDER_VDD)v/ladder_taps.csv: $(DESIGN) $(BUILD)/netlist/trimladder.spice artrim/ladderbench.py \
		artrim/taptable.py artrim/ngspice.py artrim/models.py templates/ladder.sp.j2
	$(PYTHON) -m artrim ladder-bench --corner $* --vdd $(LADDER_VDD) --run $(@D)

doc/figures/ladder_taps.png: $(LADDER_TABLES) artrim/figures.py artrim/taptable.py
	$(PYTHON) -m artrim figures $(foreach run,$(LADDER_RUNS),--ladder "$(run) $(LADDER_VDD) V=$(BUILD)/ladder/$(run)_$(LADDER_VDD)v/ladder_taps.csv")

# The offset figure comes from one run of the trim testbench at tt and 1.8 V.
TRIM_RUN := $(BUILD)/trim/tt_1.8v
TRIM_NETLISTS := $(BUILD)/netlist/trimpair.spice $(BUILD)/netlist/bufcore.spice $(BUILD)/netlist/trimladder.spice \
	$(BUILD)/netlist/trimbuf.spice

trim-figure: doc/figures/trim_offsets.png

$(TRIM_RUN)/trim_offsets.csv: $(DESIGN) $(TRIM_NETLISTS) artrim/trimbench.py artrim/benches.py artrim/ngspice.py \
		artrim/models.py templates/trim.sp.j2 templates/opcheck.sp.j2
	$(PYTHON) -m artrim trim-bench --corner tt --vdd 1.8 --netlists $(BUILD)/netlist --run $(@D)

doc/figures/trim_offsets.png: $(TRIM_RUN)/trim_offsets.csv artrim/figures.py
	$(PYTHON) -m artrim figures --trim "tt 1.8 V=$<"

spec: $(INSTALLED)
	$(PYTHON) -m artrim spec

signoff: netlist gds benches
	signoff run signoff/trimbuf.toml

# pytest-xdist's -n auto counts the machine's cores through psutil, not the ones that taskset leaves. The
# tests go out one at a time, so that the sizing runs of a few minutes each do not queue on one worker.
test: $(TABLES) $(DESIGN) netlist
	$(PYTHON) -m pytest -v -n $$($(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))') --maxschedchunk 1

clean:
	rm -rf $(BUILD)
