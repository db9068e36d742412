# ---------------------------------------------------------------------------
# slack.tcl  Routed setup and hold slack at the slow and fast corners
# ---------------------------------------------------------------------------

set results $::env(ST_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

# the project's own SDC, so that its derate is certain to apply
set ::clock_tree_built 1
source $::env(ST_SDC)

# ---------------------------------------------------------------------------
# Worst slack per corner, seconds to ns
# ---------------------------------------------------------------------------

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts [format "slack %s setup %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
    puts [format "slack %s hold %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}
