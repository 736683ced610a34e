# ============================================================================
# corner_slack.tcl    Worst setup and hold slack at each corner
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts $report [format "%-6s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
