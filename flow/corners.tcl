set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $corner_report [format "corner %s setup_slack %.4f hold_slack %.4f" $corner $setup $hold]
}
close $corner_report
