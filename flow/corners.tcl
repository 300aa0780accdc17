# Worst slack of every path group at each corner, after the final report

set corners_report $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $corners_report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corners_report a]
    puts $stream "\ncorner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corners_report
  }
}
