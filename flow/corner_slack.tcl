# ============================================================================
# corner_slack.tcl    Worst setup and hold slack at each corner
# ============================================================================

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]

foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts $stream [format "corner %-6s setup %12.4f hold %12.4f" $corner $setup $hold]
}

close $stream
