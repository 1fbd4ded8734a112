# Icarus runs of the sar_ctrl testbench on the RTL and on the flow's netlists
SAR_SYNTH_V ?= build/sar_ctrl/results/ihp-sg13g2/sar_ctrl/base/1_2_yosys.v
SAR_ROUTED_V ?= build/sar_ctrl/results/ihp-sg13g2/sar_ctrl/base/6_final.v
SAR_RTL_V ?= blocks/sar_ctrl/rtl/sar_ctrl.v
SAR_TB ?= blocks/sar_ctrl/tb/sar_ctrl_tb.v
SAR_COMP ?= tests/cases/sar_ctrl/comp.mem
SAR_EXPECTED ?= tests/cases/sar_ctrl/code.mem
SAR_SIM_DIR ?= build/sim

SAR_CELL_MODELS := cells/aon_buf_x2/aon_buf_x2.v cells/iso_and_x1/iso_and_x1.v
SAR_KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

# -gspecify puts the Liberty delays of our cells' specify blocks on every run (the kit's are all zero)
SAR_IVERILOG := iverilog -g2012 -gspecify -s sar_ctrl_tb

# Icarus warns once for every timing check and edge-sensitive ifnone path of the kit models.
# Those warnings stay in compile.log, and every other line of it is printed.
SAR_KIT_WARNINGS := -e 'sorry: ifnone with an edge-sensitive path is not supported' -e 'warning: Timing checks are not supported'

.PHONY: sim-rtl sim-synth sim-routed

# $(call sar_sim,run name,design file,further models)
# A missing design file stops the run with an error, never a skip.
define sar_sim
	@test -f '$(2)' || { echo "sim-$(1): $(2) does not exist" >&2; exit 1; }
	mkdir -p $(SAR_SIM_DIR)/$(1)
	$(SAR_IVERILOG) -o $(SAR_SIM_DIR)/$(1)/sar_ctrl_tb.vvp $(SAR_TB) $(2) $(SAR_CELL_MODELS) $(3) \
		2> $(SAR_SIM_DIR)/$(1)/compile.log; status=$$?; grep -v $(SAR_KIT_WARNINGS) $(SAR_SIM_DIR)/$(1)/compile.log >&2; exit $$status
	vvp -n $(SAR_SIM_DIR)/$(1)/sar_ctrl_tb.vvp +comp=$(SAR_COMP) +expected=$(SAR_EXPECTED) \
		> $(SAR_SIM_DIR)/$(1)/sim.log 2>&1; status=$$?; cat $(SAR_SIM_DIR)/$(1)/sim.log; exit $$status
	@grep -q '^PASS sar_ctrl_tb' $(SAR_SIM_DIR)/$(1)/sim.log || { echo "sim-$(1): no PASS line" >&2; exit 1; }
endef

sim-rtl:
	$(call sar_sim,rtl,$(SAR_RTL_V))

sim-synth:
	$(call sar_sim,synth,$(SAR_SYNTH_V),$(SAR_KIT_MODELS))

sim-routed:
	$(call sar_sim,routed,$(SAR_ROUTED_V),$(SAR_KIT_MODELS))
