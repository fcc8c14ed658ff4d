# ============================================================================
# flow.mk   stock OpenROAD flow of the SAR control
# ============================================================================

export FLOW_HOME ?= /opt/orfs/flow

FLOW_BUILD := build/flow

.PHONY: flow flow-clean

# The flow bench as signoff runs it, into a folder of its own
flow:
	tclsh scripts/flow_bench.tcl $(FLOW_BUILD)

flow-clean:
	rm -rf $(FLOW_BUILD)
