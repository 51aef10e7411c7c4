# Figures of the extracted design at each corner

# Time with the 5% derate, as the SDC does
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the worst slacks and the electrical violations
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "setup_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report

# Keep the worst paths beside them
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} > $::env(REPORTS_DIR)/6_corners_paths.rpt
