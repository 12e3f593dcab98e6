# The stock report gives the worst slack over both corners only, so each corner is added here
# under its own heading, with the time unit of the numbers in seconds.
source [file join [file dirname [info script]] report_lines.tcl]

set unit [sta::unit_scale time]
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  puts $report "\n=========================================================================="
  puts $report "finish report_worst_slack corner $name"
  puts $report "--------------------------------------------------------------------------"
  puts $report [format "time_unit_s %.6g" $unit]
  puts $report "worst slack max [slack_text [sta::worst_slack_scene $scene max] $unit]"
  puts $report "worst slack min [slack_text [sta::worst_slack_scene $scene min] $unit]"
}
close $report
