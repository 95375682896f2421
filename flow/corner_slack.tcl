# SLACK AT EACH CORNER
# The stock reports give the worst slack over all corners together, so each corner's worst
# slack for every path group is written here as well.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $path a]
    puts $file "Corner: $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $path
  }
}
