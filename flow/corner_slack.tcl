# worst setup and hold slack of each corner, in ns, then each corner's worst paths
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report [format "%s setup_slack_ns %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded >> $report_file
}
