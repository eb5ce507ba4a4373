# worst slack at each corner alone, written beside the flow's own final report,
# which gives only the worst over both corners
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $corner_report a]
    puts $out "corner $corner $delay"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
