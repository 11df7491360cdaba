# LINE ARRIVALS AND SLACK BY CORNER
# Written beside the flow's own final report, from the same session with the routed parasitics.
set outputs [get_ports {T[*] B[*]}]
set path $::env(REPORTS_DIR)/6_lines.rpt
file delete $path
foreach corner $::env(CORNERS) {
  set report [open $path a]
  puts $report "corner $corner setup_slack [worst_slack -max -corner $corner]"
  puts $report "corner $corner hold_slack [worst_slack -min -corner $corner]"
  close $report
  foreach delay {max min} {
    set report [open $path a]
    puts $report "arrivals $corner $delay"
    close $report
    report_checks -to $outputs -path_delay $delay -corner $corner -format end \
      -group_path_count 100 -digits 4 >> $path
  }
}
