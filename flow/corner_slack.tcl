# ------------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner, after the final report
# ------------------------------------------------------------------------------

# The flow's own reports give one worst slack over both corners: this splits it,
# in the final report's session, with its parasitics and the SDC's derate.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fileId [open $corner_report a]
    puts $fileId "corner $corner $check"
    close $fileId
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $corner_report
  }
}
