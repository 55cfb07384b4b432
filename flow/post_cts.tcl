# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC read again on the built
# tree, so that the port budgets take their reference pins at the mean clock arrival, then the stock repair and
# legalisation that cts.tcl would have run.
set ::clock_tree_built 1
source $::env(OSPOD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
