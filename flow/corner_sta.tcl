# One corner's final timing

# Load one corner alone: with two corners in one session OpenSTA gives the divided clock wck the
# other corner's latency up to its divider.
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# read the constraints with the tree built
set ::clock_tree_built 1
source $::env(THURLO_ROOT)/flow/thurlo_logic.sdc
set_propagated_clock [all_clocks]
puts "corner = $::env(THURLO_CORNER)"
puts "ck133_period_ns = [format %.4f [get_property [get_clocks ck133] period]]"

# slack and electrical checks
if {$::env(THURLO_CORNER) ne "typ"} {
  puts "corner_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
  puts "corner_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
  puts "max_slew_violations = [sta::max_slew_violation_count]"
  puts "max_cap_violations = [sta::max_capacitance_violation_count]"
  report_check_types -max_slew -max_capacitance -violators

  # Count fanout violators from the report, because sta::max_fanout_violation_count crashes here.
  sta::redirect_string_begin
  report_check_types -max_fanout -violators
  set fanout_report [sta::redirect_string_end]
  puts $fanout_report
  puts "max_fanout_violations = [regexp -all {\(VIOLATED\)} $fanout_report]"
  report_checks -path_delay max -group_path_count 3 -format end
  report_checks -path_delay min -group_path_count 3 -format end
  report_checks -path_delay max -format full_clock_expanded
  report_checks -path_delay min -format full_clock_expanded
  exit
}

# power with the replay's activity
read_vcd -scope activity_tb/dut $::env(VCD)
report_activity_annotation
report_power
puts "total_power_w = [format %.6e [lindex [sta::design_power [sta::cmd_scene]] 3]]"
