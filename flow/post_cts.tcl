# After the clock tree (POST_CTS_TCL): the SDC read again with the tree in place, the clock
# propagated, then timing repair at both corners (setup, and hold with HOLD_SLACK_MARGIN) and legal
# placement. The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
