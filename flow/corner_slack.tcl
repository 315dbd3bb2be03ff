# SLACK AT EACH CORNER
# The flow's own metrics give only the worst slack over both corners, so the
# worst path to every endpoint is listed for each corner apart. Max paths
# include recovery checks and min paths removal checks. PathEnd slack is in
# seconds.
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
      -group_path_count 100000 -endpoint_path_count 1]
    foreach end $ends {
      puts $slack_file [format "%s %s %s %.4f %s" $corner $delay [string map {" " _} [$end check_role]] \
        [expr {[$end slack] * 1e9}] [get_full_name [[$end path] pin]]]
    }
  }
}
close $slack_file

# PATHS FOR THE RECORD
file delete $::env(REPORTS_DIR)/6_corner_checks.rpt
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -digits 4 >> $::env(REPORTS_DIR)/6_corner_checks.rpt
}
