# ==============================================================================
# corner_slack.tcl  Worst routed slack at each corner
# ==============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup_slack_ns %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%-6s hold_slack_ns  %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
