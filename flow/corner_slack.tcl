# Worst setup and hold slack of each corner, in ns
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $corner_report [format "%s setup %.4f" $corner $setup]
  puts $corner_report [format "%s hold %.4f" $corner $hold]
}
close $corner_report
