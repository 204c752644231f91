# ==============================================================================
# corner_report.tcl -- worst setup and hold slack of each corner
# ==============================================================================
# Times are printed in ns, whatever the library's unit.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# corner check slack endpoint"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    puts $report [format "%-6s %-5s %10.4f ns  %s" $corner $check \
      [expr {[$path slack] * 1e9}] [get_full_name [$path pin]]]
  }
}
close $report
