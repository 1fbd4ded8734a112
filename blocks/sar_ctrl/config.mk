# SAR control block in the stock flow, with our cells and our power grid
export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(ORC_ROOT)/blocks/sar_ctrl
export VERILOG_FILES = $(BLOCK_DIR)/rtl/sar_ctrl.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our cells: site first, then the cells
ORC_CELLS ?= aon_buf_x2 iso_and_x1
export ADDITIONAL_LEFS = $(ORC_ROOT)/lef/orc_sites.lef $(foreach cell,$(ORC_CELLS),$(ORC_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(ORC_ROOT)/lib/orc_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ORC_ROOT)/lib/orc_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach cell,$(ORC_CELLS),$(ORC_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS += $(ORC_CELLS)
export ADDITIONAL_SITES = CoreSite_2h

# floorplan: whole row pairs, VSS on the bottom line
export DIE_AREA = 0 0 134.40 136.08
export CORE_AREA = 30.72 30.24 103.68 105.84
export PLACE_DENSITY = 0.60

# power intent: nothing may buffer or remove the always-on and isolated nets
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/vdd_cuts.tcl

# The final report's IR analysis stops the flow on a supply pin that reaches no grid, such as
# a VDD track whose cuts are missing.
export PWR_NETS_VOLTAGES = VDD 1.2 VDDV 1.2

# Fillers come after detailed routing, and the router's Via1 pads may sit 0.035 um inside a
# cell's edge. The kit's decap cells draw Metal1 0.13 um from their edge, which then breaks
# M1.b, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# strap test of the grid: a double-height cell fixed under every VSS strap
ifeq ($(FLOW_VARIANT),straps)
export POST_PDN_TCL = $(BLOCK_DIR)/under_straps.tcl
endif
