# ---------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
# ---------------------------------------------------------------------------

# SDC_FILE is no longer set at this step, so the path comes under its own name
set ::clock_tree_built 1
source $::env(ST_CONTROLLER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
