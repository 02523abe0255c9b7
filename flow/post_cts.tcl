# Timing repair after the clock tree: the SDC again with the tree built, so that the clocks
# are propagated, then repair and legalisation
set ::clock_tree_built 1
read_sdc $::env(SSCG_SDC)
source $::env(SSCG_FLOW_DIR)/padding.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
