# SLACK BY CORNER
# The stock report gives only the worst slack over all corners, so each
# corner's own worst setup and hold slack is written here as well. Recovery
# counts as setup. worst_slack_scene is internal to the timer, so a release
# that renames it stops the flow instead of leaving the report out.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    puts $report "corner $corner $check slack $slack"
  }
}
close $report
