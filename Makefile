# ------------------------------------------------------------------------------
# Makefile   build, extract and sign off the muthra library
# ------------------------------------------------------------------------------

CELLS   := muthra_maj3_1
CONFIG  := signoff/muthra.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
JOBS    ?= 2

GDS     := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEFS    := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
SPICE   := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)

export PDK := ihp-sg13g2

.PHONY: all library venv rules cells lef extract test signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: library

library: cells lef extract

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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: library
	$(PYTHON) -m pytest -q tests

signoff: library
	signoff run $(CONFIG)

check: test signoff
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/gds build/lef build/extracted build/signoff build/review
