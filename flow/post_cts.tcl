# After the clock tree (the flow's POST_CTS_TCL): the SDC again, so that the port budgets follow the built tree,
# then the timing repair that the clock-tree step skips, and legal placement of what it changed.
set ::clock_tree_built 1
source $::env(WHIPCORD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
