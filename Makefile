# ===========================================================================
#  Makefile               Tables, sizes, schematics, layouts and sign-off
# ===========================================================================

PYTHON ?= python3
JOBS   ?= $(shell nproc)
BUILD   = build

# Every cell with a schematic, and the cells drawn on their own. A cell's
# sizes file is $(BUILD)/sizes/<cell>.json.
CELLS        = cgm_bias
LAYOUT_CELLS = cgm_bias

SIZES_FILES = $(foreach cell,$(CELLS),$(BUILD)/sizes/$(cell).json)
NETLISTS    = $(foreach cell,$(CELLS),$(BUILD)/xschem/$(cell).spice)

.PHONY: all setup tables tables-accuracy sizes schematics layouts signoff test xschem clean

all: signoff

# ---------------------------------------------------------------------------
#  Set-up
# ---------------------------------------------------------------------------
# pip installs into the interpreter that runs the tool, so a fresh machine
# needs no other step.

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
#  Tool flow
# ---------------------------------------------------------------------------

tables: $(BUILD)/tables/.done

$(BUILD)/tables/.done: $(BUILD)/.setup nahwake/tables.py nahwake/spice.py nahwake/kit.py signoff/ldo.limits.toml
	$(PYTHON) -m nahwake.tables --out $(BUILD)/tables --jobs $(JOBS)
	touch $@

# Lookups against direct operating points between the axis points; not in CI.
tables-accuracy: tables
	$(PYTHON) -m nahwake.tables_accuracy --tables $(BUILD)/tables --work $(BUILD)/tables_accuracy --jobs $(JOBS)

sizes: $(SIZES_FILES)

$(BUILD)/sizes/cgm_bias.json: $(BUILD)/tables/.done designs/ldo.toml nahwake/bias.py nahwake/design.py nahwake/tables.py
	$(PYTHON) -m nahwake.bias designs/ldo.toml $(BUILD)/tables $(BUILD)/sizes

# One writer run covers every cell, so each child is written before the
# cells that instantiate it are netlisted.
schematics: $(NETLISTS)

$(NETLISTS) &: $(SIZES_FILES) nahwake/xschem.py
	$(PYTHON) -m nahwake.xschem $(SIZES_FILES) $(BUILD)/xschem $(BUILD)/xschem $(BUILD)/home

layouts: $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/samples/.done

$(BUILD)/samples/.done: $(BUILD)/.setup $(wildcard nahwake/layout/*.py)
	$(PYTHON) -m nahwake.layout.samples $(BUILD)/gds $(BUILD)/samples
	touch $@

$(BUILD)/gds/cgm_bias.gds: $(BUILD)/sizes/cgm_bias.json $(wildcard nahwake/layout/*.py)
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m nahwake.layout.cgm_bias $< $@

# The committed schematics and symbols in xschem/ are copies of the built
# ones; signoff's rebuilt check holds them equal.
xschem: schematics
	cp $(foreach cell,$(CELLS),$(BUILD)/xschem/$(cell).sch $(BUILD)/xschem/$(cell).sym) xschem/

# ---------------------------------------------------------------------------
#  Sign-off and tests
# ---------------------------------------------------------------------------

signoff: schematics layouts
	signoff run signoff/ldo.toml

# The tests read the tables, the sizes and the generated netlist.
test: $(BUILD)/.setup schematics
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
