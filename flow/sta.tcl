# gorkey sequencer sign-off timing, one corner

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the figures of this corner
# Convert from the timer's seconds to ns
puts "corner_setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner_hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "corner_max_slew_violations = [sta::max_slew_violation_count]"
puts "corner_max_cap_violations = [sta::max_capacitance_violation_count]"
puts "corner_max_fanout_violations = [sta::max_fanout_violation_count]"
puts "corner_antenna_violations = [check_antennas]"

# Count a failed placement check as one violation
puts "corner_placement_violations = [catch {check_placement -verbose}]"
