# After the clock tree

# split clock nets to the fanout limit
source $::env(THURLO_ROOT)/flow/clock_fanout.tcl

# Read the constraints again with the tree built, so that the port budgets count from the tree's
# mean clock arrival.
set ::clock_tree_built 1
source $::env(THURLO_SDC)

# repair timing at both corners
estimate_parasitics -placement
source $::env(THURLO_ROOT)/flow/repair_limit.tcl
repair_timing_helper
detailed_placement
