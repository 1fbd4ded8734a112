PYTHON ?= python3
CELLS := aon_buf_x2 iso_and_x1
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

LIB_tt := orc_typ_1p20V_25C
LIB_ss := orc_slow_1p08V_125C
LIBS := build/lib/$(LIB_tt).lib build/lib/$(LIB_ss).lib
CHAR_INPUTS := $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cells/%/cell.toml) \
	orc/characterise.py orc/liberty.py orc/spice.py orc/cells.py orc/files.py orc/limits.py signoff/cells.limits.toml

.PHONY: all setup layout extract lef lib models views compare datasheets unit signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup layout extract lef lib models

# python packages the tests import
setup: build/.setup
build/.setup:
	mkdir -p build
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	touch $@

# layout
layout: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: cells/%/layout.py orc/magic.py orc/template.py orc/files.py tech/template.toml
	$(PYTHON) cells/$*/layout.py --out $@

# extraction
extract: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/cells.toml
	signoff extract signoff/cells.toml $*

# abstract
lef: $(CELLS:%=build/lef/%.lef)
build/lef/%.lef: build/gds/%.gds cells/%/cell.toml orc/lef.py orc/cells.py orc/files.py tech/template.toml
	$(PYTHON) -m orc.lef --gds build/gds/$*.gds --cell cells/$*/cell.toml --out $@

# characterisation
lib: $(LIBS)
build/lib/$(LIB_tt).lib: $(CHAR_INPUTS)
	$(PYTHON) -m orc.characterise --corner tt --jobs $(JOBS) --out $@ $(CELLS)
build/lib/$(LIB_ss).lib: $(CHAR_INPUTS)
	$(PYTHON) -m orc.characterise --corner ss --jobs $(JOBS) --out $@ $(CELLS)

# verilog specify blocks from the committed Liberty
MODELS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
models: $(MODELS)
$(MODELS): lib/$(LIB_tt).lib orc/specify.py
	$(PYTHON) -m orc.specify --lib lib/$(LIB_tt).lib $@
	touch $@

# copy the built views over the committed ones
views: lib lef
	mkdir -p lib lef
	cp $(LIBS) lib/
	cp $(CELLS:%=build/lef/%.lef) lef/

compare:
	$(PYTHON) -m orc.compare --out doc/kit_comparison.md $(CELLS)

# needs the figures of a finished signoff run
datasheets:
	$(PYTHON) -m orc.datasheet $(CELLS)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cells.toml

test: all unit signoff

clean:
	rm -rf build
