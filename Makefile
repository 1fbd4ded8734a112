PYTHON ?= python3
# rdffr_x1 joins once its layout is drawn; its schematic, characteriser and model are in place
CELLS := aon_buf_x2 iso_and_x1
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

SITE_LEF := orc_sites.lef

LIB_tt := orc_typ_1p20V_25C
LIB_ss := orc_slow_1p08V_125C
LIBS := build/lib/$(LIB_tt).lib build/lib/$(LIB_ss).lib
CHAR_INPUTS := $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cells/%/cell.toml) \
	orc/characterise.py orc/sequential.py orc/liberty.py orc/lef.py orc/spice.py orc/cells.py orc/files.py orc/limits.py \
	signoff/cells.limits.toml

.PHONY: all setup layout extract lef lib lib-check models block views peers compare-check compare datasheets unit signoff \
	block-check block-report delay-sweep test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup layout extract lef lib models block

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

# second simulation of the flip-flop's constraints and pulse widths against the built tables
lib-check: build/char_check/rdffr_x1_tt.json build/char_check/rdffr_x1_ss.json
build/char_check/rdffr_x1_%.json: build/lib/orc_$$(PROCESS_$$*).lib build/extracted/rdffr_x1.spice cells/rdffr_x1/cell.toml orc/seqcheck.py
	$(PYTHON) -m orc.seqcheck --corner $* --lib $< --jobs $(JOBS) --out $@ rdffr_x1
PROCESS_tt := typ_1p20V_25C
PROCESS_ss := slow_1p08V_125C

# feedback-delay sweep of the retention latch on the schematic, about 16 minutes on 3 jobs; not part of make test
delay-sweep:
	$(PYTHON) -m orc.delay_sweep --jobs $(JOBS) --out doc/rdffr_delay_sweep.md

# Verilog models: the committed model with its specify delays filled from the built Liberty
models: $(CELLS:%=build/verilog/%.v)
build/verilog/%.v: cells/$$*/$$*.v build/lib/$(LIB_tt).lib orc/specify.py
	$(PYTHON) -m orc.specify --lib build/lib/$(LIB_tt).lib --out-dir build/verilog cells/$*/$*.v

# SAR control block through the stock OpenROAD flow, from the committed views and the built GDS.
# Any change of an input runs the whole flow again in a clean folder.
FLOW_HOME ?= $(error FLOW_HOME is not set: the block needs OpenROAD-flow-scripts)
SAR_DIR := blocks/sar_ctrl
SAR_WORK := build/sar_ctrl
SAR_RESULTS := $(SAR_WORK)/results/ihp-sg13g2/sar_ctrl
SAR_INPUTS := $(SAR_DIR)/rtl/sar_ctrl.v $(SAR_DIR)/config.mk $(SAR_DIR)/constraint.sdc $(wildcard $(SAR_DIR)/*.tcl) \
	lib/$(LIB_tt).lib lib/$(LIB_ss).lib lef/$(SITE_LEF) $(CELLS:%=lef/%.lef) $(CELLS:%=build/gds/%.gds)
ORFS = env -u OMP_NUM_THREADS $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/$(SAR_DIR)/config.mk WORK_HOME=$(CURDIR)/$(SAR_WORK) ORC_ROOT=$(CURDIR)

block: $(SAR_RESULTS)/base/6_final.odb $(SAR_RESULTS)/straps/6_final.odb
$(SAR_RESULTS)/%/6_final.odb: $(SAR_INPUTS)
	rm -rf $(foreach folder,results logs objects reports,$(SAR_WORK)/$(folder)/ihp-sg13g2/sar_ctrl/$*)
	mkdir -p $(SAR_WORK)
	$(ORFS) FLOW_VARIANT=$* > $(SAR_WORK)/flow_$*.log 2>&1 || { tail -40 $(SAR_WORK)/flow_$*.log; exit 1; }
	test -f $(SAR_RESULTS)/$*/6_final.gds

include $(SAR_DIR)/sim.mk

# the block's own checks: gate-level runs, always-on nets, double-height cells under the straps
block-check: block
	$(MAKE) --no-print-directory sim-rtl sim-synth sim-routed
	$(PYTHON) -m orc.always_on $(SAR_RESULTS)/base/6_final.odb
	$(PYTHON) -m orc.always_on $(SAR_RESULTS)/straps/6_final.odb
	$(PYTHON) -m orc.block_report --odb $(SAR_RESULTS)/base/6_final.odb --logs $(SAR_WORK)/logs/ihp-sg13g2/sar_ctrl/base --check
	signoff run signoff/cells.toml -D block=straps --only routed

block-report: block
	$(PYTHON) -m orc.block_report --odb $(SAR_RESULTS)/base/6_final.odb --logs $(SAR_WORK)/logs/ihp-sg13g2/sar_ctrl/base \
		--out doc/sar_ctrl.md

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
	orc/characterise.py orc/sequential.py orc/liberty.py orc/lef.py orc/spice.py orc/cells.py orc/files.py orc/limits.py \
	signoff/cells.limits.toml
COMPARE_INPUTS := $(PEER_LIBS) lib/$(LIB_tt).lib lib/$(LIB_ss).lib $(CELLS:%=lef/%.lef) $(CELLS:%=cells/%/cell.toml) \
	$(PEERS:%=tech/peers/%.toml) orc/compare.py orc/specify.py orc/lef.py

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
	$(PYTHON) -m orc.compare --out doc/kit_comparison.md --check build/compare/check.json $(CELLS)

# needs the figures of a finished signoff run
datasheets: $(COMPARE_INPUTS) signoff/pending orc/datasheet.py
	$(PYTHON) -m orc.datasheet $(CELLS)

# the tests read the built layouts and views
unit: all
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cells.toml

test: all unit block-check signoff compare-check

clean:
	rm -rf build
