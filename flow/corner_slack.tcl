# SLACK AT EACH CORNER
# The worst path of each check at each corner, on the extracted parasitics.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded >> $report
  }
}
