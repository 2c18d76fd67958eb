# ----------------------------------------------------------------------------
# corner_slack.tcl     Routed slack of each corner on its own
# ----------------------------------------------------------------------------
# The final step runs this after its own report. With both corners in one
# session, OpenSTA gives clk_logic the source latency of the other corner up
# to the divider flop, so each corner is timed again in a session of its own.
if {![info exists ::env(SLACK_CORNER)]} {
  foreach corner $::env(CORNERS) {
    set ::env(SLACK_CORNER) $corner
    exec $::env(OPENROAD_EXE) -no_init -no_splash -exit [info script] >@ stdout 2>@ stderr
  }
  unset ::env(SLACK_CORNER)
  return
}

set corner  $::env(SLACK_CORNER)
set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/6_corner_$corner.rpt

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db   $results/6_final.odb
read_spef $results/6_final.spef
# The design's own SDC, since the flow's copy carries its latency override
read_sdc  [file join [file dirname [info script]] pll_ctrl.sdc]
set_propagated_clock [all_clocks]

set channel [open $report w]
puts $channel "corner $corner"
puts $channel "liberty $::env([string toupper $corner]_LIB_FILES)"
close $channel
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_tns -digits 3 >> $report
report_checks -path_delay max -group_path_count 1 -format end >> $report
report_checks -path_delay min -group_path_count 1 -format end >> $report
report_checks -path_delay max -fields {slew cap fanout} >> $report
report_checks -path_delay min -fields {slew cap fanout} >> $report
