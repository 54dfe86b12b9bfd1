# Final-report hook: the worst setup and hold slack at each corner, for flow/run.tcl.
set fh [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $fh [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $fh
