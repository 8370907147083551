# POST_FINAL_REPORT_TCL: after the flow's final report (routed design, the
# extracted SPEF, propagated clocks, the SDC's 5% derates), the worst setup
# and hold slack at each of the flow's corners, one table of path groups
# each, into reports/.../6_corner_slack.rpt for the measure (measure/flow.py).
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $rpt w]
close $out
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $rpt a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
  }
}
