PYTHON ?= python3
CELLS := aon_buf_x2 iso_and_x1
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

SITE_LEF := orc_sites.lef

LIB_tt := orc_typ_1p20V_25C
LIB_ss := orc_slow_1p08V_125C
LIBS := build/lib/$(LIB_tt).lib build/lib/$(LIB_ss).lib
CHAR_INPUTS := $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cells/%/cell.toml) \
	orc/characterise.py orc/liberty.py orc/spice.py orc/cells.py orc/files.py orc/limits.py signoff/cells.limits.toml

.PHONY: all setup layout extract lef lib models views peers compare-check compare datasheets unit signoff test clean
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

# abstracts, and the double-height site that the two-row cells name
lef: build/lef/$(SITE_LEF) $(CELLS:%=build/lef/%.lef)
build/lef/$(SITE_LEF): orc/lef.py orc/template.py tech/template.toml
	$(PYTHON) -m orc.lef --sites --out $@
build/lef/%.lef: build/gds/%.gds cells/%/cell.toml orc/lef.py orc/cells.py orc/files.py orc/template.py tech/template.toml
	$(PYTHON) -m orc.lef --gds build/gds/$*.gds --cell cells/$*/cell.toml --out $@

# characterisation
lib: $(LIBS)
build/lib/$(LIB_tt).lib: $(CHAR_INPUTS)
	$(PYTHON) -m orc.characterise --corner tt --jobs $(JOBS) --out $@ $(CELLS)
build/lib/$(LIB_ss).lib: $(CHAR_INPUTS)
	$(PYTHON) -m orc.characterise --corner ss --jobs $(JOBS) --out $@ $(CELLS)

# Verilog models: the committed model with its specify delays filled from the built Liberty
models: $(CELLS:%=build/verilog/%.v)
build/verilog/%.v: cells/$$*/$$*.v build/lib/$(LIB_tt).lib orc/specify.py
	$(PYTHON) -m orc.specify --lib build/lib/$(LIB_tt).lib --out-dir build/verilog cells/$*/$*.v

# copy the built views over the committed ones
views: lib lef models
	mkdir -p lib lef
	cp $(LIBS) lib/
	cp build/lef/$(SITE_LEF) $(CELLS:%=build/lef/%.lef) lef/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# kit peers, extracted and characterised on our bench
PEERS := sg13g2_buf_2 sg13g2_and2_1
PEER_LIBS := build/compare/peers_tt.lib build/compare/peers_ss.lib
PEER_INPUTS := $(PEERS:%=build/extracted/%.spice) $(PEERS:%=tech/peers/%.toml) \
	orc/characterise.py orc/liberty.py orc/spice.py orc/cells.py orc/files.py orc/limits.py signoff/cells.limits.toml
COMPARE_INPUTS := $(PEER_LIBS) lib/$(LIB_tt).lib lib/$(LIB_ss).lib $(CELLS:%=lef/%.lef) $(CELLS:%=cells/%/cell.toml) \
	orc/compare.py orc/specify.py orc/lef.py

$(PEERS:%=build/extracted/%.spice): build/extracted/%.spice: signoff/cells.toml
	signoff extract signoff/cells.toml $*

peers: $(PEER_LIBS)
build/compare/peers_%.lib: $(PEER_INPUTS)
	$(PYTHON) -m orc.characterise --corner $* --jobs $(JOBS) --out $@ --cell-toml 'tech/peers/{cell}.toml' \
		--netlist 'build/extracted/{cell}.spice' --lef '$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef' \
		--work build/compare/char $(PEERS)

# second simulation of one ratio of the comparison
compare-check: $(COMPARE_INPUTS) $(CELLS:%=build/extracted/%.spice) orc/crosscheck.py
	$(PYTHON) -m orc.crosscheck --corner tt --point 'largest load' --out build/compare/check.json iso_and_x1

compare: compare-check
	$(PYTHON) -m orc.compare --out doc/kit_comparison.md $(CELLS)

# needs the figures of a finished signoff run
datasheets: $(COMPARE_INPUTS)
	$(PYTHON) -m orc.datasheet $(CELLS)

# the tests read the built layouts and views
unit: all
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cells.toml

test: all unit signoff compare-check

clean:
	rm -rf build
