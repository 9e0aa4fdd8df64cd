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

# The write side's outputs to the serializer: the latest and the earliest path from the rising tx_clk at its port
# to td, ts and ser_rst at theirs, at each corner, into tx_outputs.rpt (read for the datasheet, not a figure)
set tx_file $::env(REPORTS_DIR)/tx_outputs.rpt
set tx_out [open $tx_file w]
close $tx_out
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set tx_out [open $tx_file a]
    puts $tx_out "corner $corner path_delay $delay"
    close $tx_out
    report_checks -corner $corner -path_delay $delay -to [get_ports {td[*] ts ser_rst}] \
      -format full_clock_expanded >> $tx_file
  }
}
