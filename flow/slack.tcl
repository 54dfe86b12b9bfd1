# POST_FINAL_REPORT hook of the stock flow (set in flow/config.mk): the worst setup and hold slack at each corner
# of the final timing (extracted parasitics, propagated clock, the SDC's 5 % derate), one line a corner, in
# REPORTS_DIR/6_corner_slack.rpt, which flow/run.tcl reads:
#   corner slow setup_slack_ns 43.1019 hold_slack_ns 0.4021
set fh [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $fh [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $fh
