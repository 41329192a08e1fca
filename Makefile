# ------------------------------------------------------------------------------
# Makefile   build, extract and sign off the muthra library
# ------------------------------------------------------------------------------

CELLS   := muthra_maj3_1 muthra_fa_1 muthra_xor3_1 muthra_fat_1
CONFIG  := signoff/muthra.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
JOBS    ?= 2

GDS     := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEFS    := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
SPICE   := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)

export PDK := ihp-sg13g2

.PHONY: all library venv rules cells lef extract pins char datasheets kit-built kit-extract study study-install block block-cells block-report block-kit margins mc test check-leakage signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: library

library: cells lef extract char datasheets

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Rule table and row template
# ------------------------------------------------------------------------------

rules: venv
	$(PYTHON) rules/extract_rules.py
	$(PYTHON) rules/measure_template.py

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

cells: build/gds/muthra.gds

build/gds/%.gds: cells/%/layout.py cells/%/sizing.json muthra/draw.py rules/sg13g2_rules.json $(VENV)/.done
	$(PYTHON) cells/$*/layout.py $@

build/gds/muthra.gds: $(GDS)
	$(PYTHON) -m muthra.merge $(GDS) --out $@

lef: build/lef/muthra.lef

build/lef/muthra.lef: $(GDS) muthra/lef.py
	$(PYTHON) -m muthra.lef $(GDS) --out-dir build/lef --library $@

extract: $(SPICE)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl build/lef/muthra.lef
	signoff extract $(CONFIG) $*

# via positions of every signal pin; short pins must stand in signoff/pending
pins: cells
	$(PYTHON) -m muthra.pins $(GDS)

# ------------------------------------------------------------------------------
# Characterisation and Liberty
# ------------------------------------------------------------------------------

# make char -j N: N ngspice processes at once, one thread each
JOBS_GIVEN := $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(JOBS))
TIMED      := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS       := $(foreach corner,$(TIMED),build/lib/muthra_$(corner).lib)
CHAR_DEPS  := $(SPICE) muthra/char.py muthra/logic.py muthra/spice.py $(wildcard cells/*/cell.toml) $(CONFIG)

MODELS     := $(foreach cell,$(CELLS),build/verilog/$(cell).v) build/verilog/muthra.v

char: $(LIBS) $(MODELS)

build/char/.done: $(CHAR_DEPS) $(VENV)/.done
	rm -rf build/char
	$(PYTHON) -m muthra.char --jobs $(JOBS_GIVEN)
	touch $@

$(LIBS) &: build/char/.done muthra/liberty.py build/lef/muthra.lef
	$(PYTHON) -m muthra.liberty

$(MODELS) &: build/char/.done muthra/verilog.py muthra/liberty.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	$(PYTHON) -m muthra.verilog

# every Liberty leakage state against a fresh operating point on the extracted netlist
check-leakage: venv extract
	$(PYTHON) -m muthra.check_leakage lib/muthra_*.lib

# ------------------------------------------------------------------------------
# Datasheets
# ------------------------------------------------------------------------------

# one page a cell from the committed views, with the layout picture from the built GDS
SHEET_DEPS := muthra/datasheet.py muthra/liberty_tables.py muthra/lef.py muthra/mc.py $(wildcard lib/*.lib) lef/muthra.lef \
              doc/margins_tables.rst doc/datasheets/kit_built.json $(wildcard cells/*/cell.toml) $(CONFIG)

datasheets: build/doc/.datasheets

build/doc/.datasheets: $(SHEET_DEPS) $(GDS) $(VENV)/.done
	$(PYTHON) -m muthra.datasheet --out build/doc/datasheets
	touch $@

# worst delay of each cell and of its kit-built equivalent at typ and slow, for the datasheets
kit-built: venv extract kit-extract
	$(PYTHON) -m muthra.kit_built --jobs $(JOBS_GIVEN)

# ------------------------------------------------------------------------------
# Implementability study
# ------------------------------------------------------------------------------

# make study -j N: N ngspice processes at once, one thread each
KIT_CELLS  := sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_inv_1 sg13g2_a21o_1 sg13g2_nand2_1 sg13g2_o21ai_1
KIT_SPICE  := $(foreach cell,$(KIT_CELLS),build/extracted/$(cell).spice)

kit-extract: $(KIT_SPICE)

$(KIT_SPICE): build/lef/muthra.lef
	signoff extract $(CONFIG) $(basename $(notdir $@))

study: venv extract kit-extract
	$(PYTHON) -m muthra.study run --jobs $(JOBS_GIVEN)

study-install: venv
	$(PYTHON) -m muthra.study install

# ------------------------------------------------------------------------------
# Internal-node margins on the extracted cells (doc/margins.rst)
# ------------------------------------------------------------------------------

# muthra_fat_1, muthra_fa_1 and the kit's a21o_1 and xor2_1 at every locked corner
margins: venv extract kit-extract
	$(PYTHON) benches/margin.py table --jobs $(JOBS_GIVEN)

# 300 mismatch samples of muthra_fat_1 at typ_1p20V_25C and fs_1p08V_25C, outside CI
MC_SAMPLES ?= 300
mc: venv extract
	$(PYTHON) benches/margin.py mc --samples $(MC_SAMPLES) --jobs $(JOBS_GIVEN) --doc doc/margins_mc.rst

# ------------------------------------------------------------------------------
# Block muthra_demo in the ORFS flow
# ------------------------------------------------------------------------------

# runs on the views that make library wrote, and fails on a missing one
block: venv
	$(PYTHON) -m muthra.block

block-cells: venv
	$(PYTHON) -m muthra.block_cells

block-report: venv
	$(PYTHON) -m muthra.block_report

# the same RTL from kit cells alone, outside CI
block-kit: venv
	$(PYTHON) -m muthra.block --kit-only
	$(PYTHON) -m muthra.block_report --kit-only

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# the block tests read the routed block, so make block runs before them
test: library kit-extract
	$(PYTHON) -m pytest -q tests

signoff: library
	signoff run $(CONFIG)

# the block needs the built library, and every later step the routed block
check:
	$(MAKE) library kit-extract margins kit-built
	$(MAKE) block
	$(MAKE) block-cells block-report test pins check-leakage signoff
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/gds build/lef build/extracted build/char build/lib build/verilog build/check_leakage build/signoff build/review build/study build/block build/margin build/mc build/doc build/kit_built
