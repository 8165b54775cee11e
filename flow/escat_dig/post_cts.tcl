# ============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ============================================================================

# The stock repair after CTS is skipped, because it still times the clock
# as ideal. Sourcing the SDC again with ::clock_tree_built set propagates
# the clock, so that repair sees the latencies of the built tree.
set ::clock_tree_built 1
source $::env(ESCAT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
