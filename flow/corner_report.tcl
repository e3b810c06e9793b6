#------------------------------------------------------------------------------
# corner_report.tcl  Worst slack of each corner after routing
#------------------------------------------------------------------------------

# worst_slack_scene returns seconds, written here in ns.
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach name [sta::scenes] {
  set scene [sta::find_scene $name]
  foreach {check path_delay} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $path_delay]
    puts $channel [format "%-6s %-6s %.5f" $check $name [expr {$slack * 1e9}]]
  }
}

close $channel
