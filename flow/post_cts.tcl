# Timing repair once the tree is built, against the SDC read again with propagated clocks.
source $::env(SEQ_FLOW_DIR)/pad_ties.tcl
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
