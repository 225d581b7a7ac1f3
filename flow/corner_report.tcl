set report [open $::env(REPORTS_DIR)/corner_report.rpt w]

# SLACK AT EACH CORNER
# worst_slack_scene returns seconds, so the figures are scaled to ns here.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report [format "%s setup %.4f ns" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $report [format "%s hold %.4f ns" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}

# ROUTING VIOLATIONS
# The router keeps its last count under DRC, and its interim ones under other names.
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category eq "NULL" || $category eq "" } {
  puts $report "route_violations missing"
} else {
  puts $report "route_violations [$category getMarkerCount]"
}

close $report
