# ============================================================================
# logic.mk   build rules of the SAR control logic
# ============================================================================

PDK_ROOT      ?= /opt/pdk

LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/sar_ctrl.sv
LOGIC_WRAPPER := rtl/sar_ctrl_cosim.sv
LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE   := $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: logic logic-cosim logic-netlist logic-spice logic-clean

logic: logic-cosim logic-spice

logic-cosim: $(LOGIC_BUILD)/sar_ctrl_cosim.so

logic-netlist: $(LOGIC_BUILD)/sar_ctrl.v

logic-spice: $(LOGIC_BUILD)/sar_ctrl_cells.spice

logic-clean:
	rm -rf $(LOGIC_BUILD)

# ----------------------------------------------------------------------------
# Verilator library for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first source ending in .v, so the .sv
# sources give a library called .so, which is renamed. ngspice exits with 0
# even when Verilator fails, so the rename is the check of the build.

$(LOGIC_BUILD)/sar_ctrl_cosim.so: $(LOGIC_WRAPPER) $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/cosim $@
	mkdir -p $(LOGIC_BUILD)/cosim
	verilator --lint-only -Wall --top-module sar_ctrl_cosim $^
	cd $(LOGIC_BUILD)/cosim && ngspice vlnggen -- \
	  --top-module sar_ctrl_cosim $(abspath $^) > vlnggen.log 2>&1
	mv $(LOGIC_BUILD)/cosim/.so $@

# ----------------------------------------------------------------------------
# Kit-cell netlist and its SPICE subcircuit
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/sar_ctrl.v: $(LOGIC_RTL) scripts/synth_sar.tcl $(LOGIC_LIBERTY)
	rm -f $@
	mkdir -p $(LOGIC_BUILD)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth_sar.log \
	  -c scripts/synth_sar.tcl

$(LOGIC_BUILD)/sar_ctrl_cells.spice: $(LOGIC_BUILD)/sar_ctrl.v \
                                     scripts/netlist_to_spice.tcl $(LOGIC_SPICE)
	tclsh scripts/netlist_to_spice.tcl $< $(LOGIC_SPICE) $@
