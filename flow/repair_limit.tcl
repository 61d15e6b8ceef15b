# A limit on timing repair by count (ORFS PRE_GLOBAL_ROUTE_TCL; flow/post_cts.tcl sources it
# too): every repair_timing after the clock tree stops after THURLO_REPAIR_ITERATIONS iterations
# (flow/config.mk), so that the flow's time stays bounded when the logic misses timing by more
# than repair can mend.
if {[info commands orfs_repair_timing_helper] eq ""} {
  rename repair_timing_helper orfs_repair_timing_helper
  proc repair_timing_helper {args} {
    orfs_repair_timing_helper -max_iterations $::env(THURLO_REPAIR_ITERATIONS) {*}$args
  }
}
