PYTHON ?= python3
CELLS := aon_buf_x2 iso_and_x1
CORNERS := tt ss
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS = 1

LIBS := build/lib/orc_typ_1p20V_25C.lib build/lib/orc_slow_1p08V_125C.lib

.PHONY: all setup layout extract lef lib models views test unit signoff pending clean
.DELETE_ON_ERROR:

all: setup layout extract lef lib models

# python packages the tests import
setup: build/.setup
build/.setup:
	mkdir -p build
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	touch $@

# layout
layout: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: cells/%/layout.py orc/magic.py tech/template.toml
	$(PYTHON) cells/$*/layout.py --out $@

# extraction
extract: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds cells/%/%.cdl signoff/cells.toml
	signoff extract signoff/cells.toml $*

# abstract
lef: $(CELLS:%=build/lef/%.lef)
build/lef/%.lef: build/gds/%.gds cells/%/cell.toml orc/lef.py tech/template.toml
	$(PYTHON) -m orc.lef --gds build/gds/$*.gds --cell cells/$*/cell.toml --out $@

# characterisation
lib: $(LIBS)
build/lib/orc_typ_1p20V_25C.lib: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) orc/characterise.py orc/liberty.py
	$(PYTHON) -m orc.characterise --corner tt --jobs $(JOBS) --out $@ $(CELLS)
build/lib/orc_slow_1p08V_125C.lib: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) orc/characterise.py orc/liberty.py
	$(PYTHON) -m orc.characterise --corner ss --jobs $(JOBS) --out $@ $(CELLS)

# verilog specify blocks from the committed Liberty
models:
	$(PYTHON) -m orc.specify --lib lib/orc_typ_1p20V_25C.lib $(CELLS:%=cells/%/%.v)

# copy the built views over the committed ones
views: lib lef
	mkdir -p lib lef
	cp build/lib/*.lib lib/
	cp build/lef/*.lef lef/

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cells.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build
