# One corner's final timing, in a session with that corner alone (run by flow/run.sh after the
# flow): with both corners in one session OpenSTA gives the divided clock wck the other corner's
# latency up to its divider ('signoff help closing'), so the flow's own final slack mixes the
# corners. Reads the flow's final database, SDC and extracted parasitics; prints
#   corner_setup_ns = X, corner_hold_ns = X   worst slack at this corner (ns)
#   wck_activity = X                          transitions a second that OpenSTA gives the word
#                                             clock's root (wck_root/X) with the activity of
#                                             flow/final_activity.tcl, for the power figure
# Environment: CORNER (slow or fast), LIB (its Liberty), RESULTS (the flow's results folder),
# THURLO_ROOT (the project's root).
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "corner = $::env(CORNER)"
puts "corner_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
source $::env(THURLO_ROOT)/flow/final_activity.tcl
puts "wck_activity = [lindex [get_property [get_pins wck_root/X] activity] 0]"
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
