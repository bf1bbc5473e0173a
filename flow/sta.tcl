# ==========================================================================
# sta.tcl    Worst slack of the routed sequencer at one corner
# ==========================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb

set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- figures
# An unconstrained design has no worst path, so INF counts as a failure.
foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        puts stderr "no $name path at $::env(FLOW_CORNER)"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $::env(FLOW_CORNER) $slack]
}
