# port delays against the built tree, then the timing repair that CTS skipped
set ::clock_tree_built 1
source $::env(TSENSE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
