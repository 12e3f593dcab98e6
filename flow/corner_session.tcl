# The routed logic is timed here at one library corner (SESSION_CORNER, slow or fast). The flow's
# own session holds both corners, and there a generated clock takes its early arrival from one
# library and its late arrival from the other, so clk_word reached its registers at the fast
# corner about as late as at the slow one.
source [file join [file dirname [info script]] report_lines.tcl]
set corner $::env(SESSION_CORNER)

# DESIGN AT ONE CORNER
if { [info exists ::env(PLATFORM_TCL)] } {
  source $::env(PLATFORM_TCL)
}
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# REPORT
set unit [sta::unit_scale time]
set path $::env(REPORTS_DIR)/6_session_$corner.rpt
set report [open $path w]
puts $report "=========================================================================="
puts $report "finish report_worst_slack corner $corner"
puts $report "--------------------------------------------------------------------------"
puts $report [format "time_unit_s %.6g" $unit]
puts $report "worst slack max [slack_text [sta::worst_slack_cmd max] $unit]"
puts $report "worst slack min [slack_text [sta::worst_slack_cmd min] $unit]"
foreach clock {clk_2g clk_word} {
  puts $report [latency_text $clock]
}
puts $report "=========================================================================="
close $report

report_checks -path_delay max -format full_clock_expanded >> $path
report_checks -path_delay min -format full_clock_expanded >> $path
