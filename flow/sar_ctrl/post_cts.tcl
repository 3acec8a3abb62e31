# the SDC propagates the clocks once the tree is built
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
