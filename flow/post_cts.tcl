# ------------------------------------------------------------------------------
# post_cts.tcl             timing repair after the clock tree
# ------------------------------------------------------------------------------

# The port budgets count from the tree's mean clock arrival, which the SDC
# finds only once the tree exists, so it is read again before repair.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
