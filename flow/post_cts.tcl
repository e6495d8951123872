# The phase-one clocks join the constraints once the tree is built, and timing is repaired here
# against the whole set instead of in the stock step. SDC_FILE is no longer set at this step, so
# the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
