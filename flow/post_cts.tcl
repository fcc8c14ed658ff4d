# ============================================================================
# post_cts.tcl   timing repair against the built clock tree
# ============================================================================

# The flow has unset SDC_FILE by this step, so the SDC comes under a name
# of the design's own.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
