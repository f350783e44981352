# CORNER SLACK
# The final report's metrics hold the worst slack over every corner, so this writes each corner's own.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "time_unit_ns %.6g" [expr {[sta::time_ui_sta 1.0] * 1e9}]]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.6f" $check $corner [expr {[sta::worst_slack_scene $scene $side] * 1e9}]]
  }
}
close $report
