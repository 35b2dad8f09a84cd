# SLACK AND ANTENNAS AT EACH CORNER
# The stock report gives setup slack only over all corners and hold slack not at all, so the
# worst path of each kind is written here for every corner of the routed, extracted design.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {kind delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $kind path at the $corner corner"
    }
    puts $report "$corner $kind [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
puts $report "antenna_nets [check_antennas]"
close $report
