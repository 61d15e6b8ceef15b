# Timing repair limit

# Stop every timing repair after the clock tree after THURLO_REPAIR_ITERATIONS iterations, so that
# the flow's time stays bounded where the logic misses timing by more than repair can mend.
if {[info commands orfs_repair_timing_helper] eq ""} {
  rename repair_timing_helper orfs_repair_timing_helper
  proc repair_timing_helper {args} {
    orfs_repair_timing_helper -max_iterations $::env(THURLO_REPAIR_ITERATIONS) {*}$args
  }
}
