# The flow's own report takes the worst over both corners in one session. Each corner is
# reported alone here, with the extracted parasitics already read.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $corner_report a]
    puts $handle "corner $corner $delay"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $corner_report
  }
}
