# ===========================================================================
#  Makefile               Tables, sizes, schematics, layouts, benches and sign-off
# ===========================================================================

PYTHON ?= python3
JOBS   ?= $(shell nproc)
BUILD   = build

# Every cell with a schematic, and the cells drawn on their own. A cell's
# sizes file is $(BUILD)/sizes/<cell>.json.
REGULATOR_CELLS = error_amp pass_device divider ccomp cload gate_boost ldo
CELLS           = cgm_bias $(REGULATOR_CELLS) bitcell8t
LAYOUT_CELLS    = cgm_bias error_amp gate_boost cload ccomp pass_device divider ldo

SIZES_FILES     = $(foreach cell,$(CELLS),$(BUILD)/sizes/$(cell).json)
REGULATOR_SIZES = $(foreach cell,$(REGULATOR_CELLS),$(BUILD)/sizes/$(cell).json)
NETLISTS        = $(foreach cell,$(CELLS),$(BUILD)/xschem/$(cell).spice)

.PHONY: all setup tables tables-accuracy sizes schematics transient layouts rules benches sram-cell sram-array sram-rail sram-cost accuracy accuracy-one signoff schematic-rows test xschem clean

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

# One regulator run sizes every cell of the regulator around the bias.
# The idle SRAM array on VOUT joins the loop cases, from its rail report.
$(REGULATOR_SIZES) &: $(BUILD)/sizes/cgm_bias.json $(BUILD)/sram/sram_rail_report.json nahwake/regulator.py nahwake/loop.py nahwake/design.py
	$(PYTHON) -m nahwake.regulator designs/ldo.toml $(BUILD)/tables $(BUILD)/sizes/cgm_bias_report.json $(BUILD)/sram/sram_rail_report.json $(BUILD)/sizes

# The bitcell and the array come from one generator run.
$(BUILD)/sizes/bitcell8t.json $(BUILD)/sizes/sram8t_array.json &: nahwake/bitcell.py
	$(PYTHON) -m nahwake.bitcell $(BUILD)/sizes

# One writer run covers every cell, so each child is written before the
# cells that instantiate it are netlisted.
schematics: $(NETLISTS)

$(NETLISTS) &: $(SIZES_FILES) nahwake/xschem.py
	$(PYTHON) -m nahwake.xschem $(SIZES_FILES) $(BUILD)/xschem $(BUILD)/xschem $(BUILD)/home

layouts: $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/samples/.done

$(BUILD)/samples/.done: $(BUILD)/.setup $(wildcard nahwake/layout/*.py)
	$(PYTHON) -m nahwake.layout.samples $(BUILD)/gds $(BUILD)/samples
	touch $@

# LU.b and the wide-metal spaces on the GDS of every cell that the sign-off
# configuration lists; a violation fails the target.
rules: layouts
	$(PYTHON) -m nahwake.rules.cells signoff/ldo.toml > $(BUILD)/rules.txt; \
	  status=$$?; cat $(BUILD)/rules.txt; exit $$status

# Every subcell is drawn from its own sizes file by the module of its name.
$(BUILD)/gds/%.gds: $(BUILD)/sizes/%.json $(wildcard nahwake/layout/*.py)
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m nahwake.layout.$* $< $@

# The regulator is drawn from every subcell, so it reads the whole folder.
$(BUILD)/gds/ldo.gds: $(REGULATOR_SIZES) $(BUILD)/sizes/cgm_bias.json $(wildcard nahwake/layout/*.py)
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m nahwake.layout.ldo $(BUILD)/sizes $@

# The transient model of the load step, the release and the wake, over
# every corner and the boost's variations; its start-up terms simulate the
# generated cgm_bias netlist.
transient: $(BUILD)/sizes/ldo_transient.json

$(BUILD)/sizes/ldo_transient.json: $(REGULATOR_SIZES) $(NETLISTS) nahwake/transient.py
	$(PYTHON) -m nahwake.transient designs/ldo.toml $(BUILD)/tables $(BUILD)/sizes/cgm_bias_report.json \
	    $(BUILD)/sizes/ldo_report.json $(BUILD)/xschem/cgm_bias.spice $(BUILD)/sizes --jobs $(JOBS)

# ---------------------------------------------------------------------------
#  SRAM load
# ---------------------------------------------------------------------------
# The array has its own writer run and folder, because its schematic and
# netlist stay in build/ and are never committed.

SRAM = $(BUILD)/sram

sram-cell: $(BUILD)/xschem/bitcell8t.spice

sram-array: $(SRAM)/xschem/sram8t_array.spice

$(SRAM)/xschem/sram8t_array.spice: $(BUILD)/sizes/bitcell8t.json $(BUILD)/sizes/sram8t_array.json nahwake/xschem.py
	$(PYTHON) -m nahwake.xschem $(BUILD)/sizes/bitcell8t.json $(BUILD)/sizes/sram8t_array.json $(SRAM)/xschem $(SRAM)/xschem $(BUILD)/home

sram-rail: $(SRAM)/sram_rail_tt_27.spice $(SRAM)/sram_rail_bench.spice $(SRAM)/sram_rail_wake_bench.spice

$(SRAM)/sram_rail_tt_27.spice $(SRAM)/sram_rail_report.json &: $(SRAM)/xschem/sram8t_array.spice nahwake/sram.py nahwake/spice.py nahwake/kit.py signoff/ldo.limits.toml
	$(PYTHON) -m nahwake.sram $< $(SRAM) --jobs $(JOBS)

# The benches with the array read one model for every corner, because a
# deck does not learn its corner: the stb benches the standby model and the
# enable bench the wake model.
$(SRAM)/sram_rail_bench.spice $(SRAM)/sram_rail_wake_bench.spice &: $(SRAM)/sram_rail_report.json nahwake/sram.py
	$(PYTHON) -m nahwake.sram $(SRAM)/xschem/sram8t_array.spice $(SRAM) --bench

# One 3 us transient of the whole array, for the CI time; not in CI.
sram-cost: $(SRAM)/xschem/sram8t_array.spice
	$(PYTHON) -m nahwake.sram $< $(SRAM) --cost

# ---------------------------------------------------------------------------
#  Testbenches
# ---------------------------------------------------------------------------
# The committed testbenches are netlisted, with the committed symbols.
# signoff replaces the cells' copies in a deck with the netlist under test.
LDO_BENCHES = dc stb stb_retention stb_array stb_retention_array psrr load_step enable mode_change

# The stb_array, stb_retention_array, mode_change and enable decks include
# the SRAM rail's bench models, so these come with the benches.
benches: $(BUILD)/benches/bias.sch $(BUILD)/benches/bias.spice \
         $(foreach bench,$(LDO_BENCHES),$(BUILD)/benches/$(bench).sch $(BUILD)/benches/$(bench).spice) \
         $(SRAM)/sram_rail_bench.spice $(SRAM)/sram_rail_wake_bench.spice

$(BUILD)/benches/bias.sch: $(BUILD)/sizes/cgm_bias.json benches/bias.py nahwake/xschem.py
	$(PYTHON) -m benches.bias write $< $@

$(BUILD)/benches/bias.spice: benches/bias.sch xschem/cgm_bias.sym xschem/cgm_bias.sch nahwake/xschem.py
	$(PYTHON) -m nahwake.xschem --top $< $(BUILD)/benches $(BUILD)/home

$(foreach bench,$(LDO_BENCHES),$(BUILD)/benches/$(bench).sch) &: $(BUILD)/sizes/ldo.json benches/ldo_benches.py nahwake/xschem.py
	$(PYTHON) -m benches.ldo_benches write $< $(BUILD)/benches

$(BUILD)/benches/%.spice: benches/%.sch $(foreach cell,$(CELLS),xschem/$(cell).sym xschem/$(cell).sch) nahwake/xschem.py
	$(PYTHON) -m nahwake.xschem --top $< $(BUILD)/benches $(BUILD)/home xschem

# The committed schematics and symbols in xschem/ and the testbench in
# benches/ are copies of the built ones; signoff's rebuilt check holds them
# equal.
xschem: schematics $(BUILD)/benches/bias.sch $(foreach bench,$(LDO_BENCHES),$(BUILD)/benches/$(bench).sch)
	cp $(foreach cell,$(CELLS),$(BUILD)/xschem/$(cell).sch $(BUILD)/xschem/$(cell).sym) xschem/
	cp $(BUILD)/benches/bias.sch $(foreach bench,$(LDO_BENCHES),$(BUILD)/benches/$(bench).sch) benches/

# ---------------------------------------------------------------------------
#  Prediction study
# ---------------------------------------------------------------------------
# Every variant of designs/accuracy.toml is sized, netlisted and simulated
# in its own folder; the report and the pending rows are rewritten only
# when every figure of every variant stands. accuracy-one runs the first
# variant alone and writes neither.

ACCURACY = $(PYTHON) -m benches.accuracy designs/ldo.toml designs/accuracy.toml $(BUILD)/tables \
           $(SRAM)/sram_rail_report.json $(BUILD)/accuracy --jobs $(JOBS)

accuracy: $(BUILD)/tables/.done $(SRAM)/sram_rail_report.json
	$(ACCURACY) --doc doc/accuracy.rst --pending signoff/pending

accuracy-one: $(BUILD)/tables/.done $(SRAM)/sram_rail_report.json
	$(ACCURACY) --variant main

# ---------------------------------------------------------------------------
#  Sign-off and tests
# ---------------------------------------------------------------------------

signoff: schematics layouts rules benches $(SRAM)/sram_rail_bench.spice $(SRAM)/sram_rail_wake_bench.spice
	signoff run signoff/ldo.toml

# The rows on the schematic of ldo, beside signoff's rows on its extracted
# netlist: every bench at every corner and sample, one bench after another.
# Not in CI; each bench's table is in build/signoff/ldo.sim.BENCH/spec.
schematic-rows: schematics benches
	mkdir -p $(BUILD)/schematic_rows
	for bench in $(LDO_BENCHES); do \
	  signoff sim signoff/ldo.toml $$bench --schematic > $(BUILD)/schematic_rows/$$bench.txt || exit 1; \
	done

# The tests read the tables, the sizes, the generated netlists, the
# layouts (tests/test_extracted.py extracts ldo's) and the rail's bench
# model, so the target builds them all on a fresh clone.
test: $(BUILD)/.setup schematics transient layouts benches $(SRAM)/sram_rail_bench.spice $(SRAM)/sram_rail_wake_bench.spice
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
