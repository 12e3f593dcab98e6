# The stock report gives the worst slack over both corners only, so each corner is added here
# under its own heading, with the time unit of the numbers in seconds.
set report_file $::env(REPORTS_DIR)/6_finish.rpt
foreach corner [sta::corners] {
  set name [$corner name]
  set report [open $report_file a]
  puts $report "\n=========================================================================="
  puts $report "finish report_worst_slack corner $name"
  puts $report "--------------------------------------------------------------------------"
  puts $report [format "time_unit_s %.6g" [sta::unit_scale time]]
  close $report
  report_worst_slack -max -corner $name -digits 4 >> $report_file
  report_worst_slack -min -corner $name -digits 4 >> $report_file
}
