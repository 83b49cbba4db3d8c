# After the final report (POST_FINAL_REPORT_TCL): the worst setup and hold slack at each Liberty corner
# on the routed layout's extracted parasitics, one line each, for flow/run.py. The final report's own
# report_worst_slack gives only the worst over both corners.
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts $rpt [format "%s %s %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}
close $rpt
