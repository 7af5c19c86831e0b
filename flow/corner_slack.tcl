# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $report
