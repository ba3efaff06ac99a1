# Repair after the clock tree
# SDC_FILE is unset at this stage, so the SDC comes in as SEQ_SDC.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
