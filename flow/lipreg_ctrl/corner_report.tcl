proc append_line { path text } {
  set handle [open $path a]
  puts $handle $text
  close $handle
}

set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
append_line $report "time 1[sta::unit_scale_abbreviation time][sta::unit_suffix time]"

# CONSTRAINTS
append_line $report "== check_setup"
check_setup -verbose >> $report

# WORST PATHS AT EACH CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    append_line $report "== $check $corner"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $report
  }
}
