# Worst slack at each corner, read by benches/flow.py. This OpenSTA's report_worst_slack takes no corner, so each
# scene is asked on its own.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $report "$corner $check [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]]"
  }
}
close $report
