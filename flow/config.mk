# ============================================================================
# config.mk   OpenROAD flow configuration of sar_ctrl
# ============================================================================

SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SAR_FLOW)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(SAR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 12500

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair works on the slow and the fast library together. The 5% derate
# is set in the SDC.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(SAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(SAR_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on the clock net too, hence the small
# clusters. Timing is repaired once the SDC has been read against the
# built tree (post_cts.tcl).

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SAR_FLOW)/post_cts.tcl
export SAR_CTRL_SDC       = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
