# After clock tree synthesis (ORFS POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1): the SDC is read
# again with the tree built, so that port budgets count from the tree's mean clock arrival
# ('signoff help timing'), then timing is repaired at both corners (within the limit of
# flow/repair_limit.tcl) and the placement legalised.
set ::clock_tree_built 1
source $::env(THURLO_SDC)
estimate_parasitics -placement
source $::env(THURLO_ROOT)/flow/repair_limit.tcl
repair_timing_helper
detailed_placement
estimate_parasitics -placement
