# Final layout at one corner: worst slacks, electrical limits and leakage

foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

set sta_recovery_removal_checks_enabled 1
report_checks -path_delay min_max -format full_clock_expanded -digits 4
check_setup -verbose
puts "setup_slack_ns = [format %.6f [worst_slack -max]]"
puts "hold_slack_ns = [format %.6f [worst_slack -min]]"

# The counts crash before the timing is updated, so they follow the slacks.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "drv_violations = $drv"

report_power -digits 6
puts "leakage_w = [lindex [sta::design_power [sta::cmd_scene]] 2]"
