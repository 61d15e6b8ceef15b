# After the clock tree
# The clock nets' fanout is split to Liberty's limit (flow/clock_fanout.tcl), then the SDC is read
# again with the tree built, so that port budgets count from the tree's mean clock arrival, and
# timing is repaired at both corners within the limit of flow/repair_limit.tcl.
source $::env(THURLO_ROOT)/flow/clock_fanout.tcl
set ::clock_tree_built 1
source $::env(THURLO_SDC)
estimate_parasitics -placement
source $::env(THURLO_ROOT)/flow/repair_limit.tcl
repair_timing_helper
detailed_placement
estimate_parasitics -placement
