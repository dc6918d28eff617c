# After the flow's final report (POST_FINAL_REPORT_TCL, OpenRCX parasitics loaded): each corner's worst setup and
# hold paths apart, one path a path group (recovery and removal of RSTN are the group "asynchronous"), and the worst
# slack over both corners, into reports/.../6_corners.rpt for python/baciq/flow_report.py.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "baciq_seq corners: $::env(CORNERS)"
puts $f "\n==== all corners"
close $f
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set f [open $rpt a]
    puts $f "\n==== corner $corner $delay"
    close $f
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $rpt
  }
}
set f [open $rpt a]
puts $f "\n==== end"
close $f
