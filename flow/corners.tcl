# After the flow's final report: the worst setup and hold path at each corner, on the routed block with its
# extracted parasitics, into corners.rpt beside the flow's reports.
set corners_file $::env(REPORTS_DIR)/corners.rpt
set corners_out [open $corners_file w]
close $corners_out
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set corners_out [open $corners_file a]
    puts $corners_out "corner $corner path_delay $delay"
    close $corners_out
    report_checks -corner $corner -path_delay $delay -format end >> $corners_file
  }
}
