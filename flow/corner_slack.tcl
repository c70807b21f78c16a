# The final metrics keep only the worst corner, so each corner's worst slack is written here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
close $report
