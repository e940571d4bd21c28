# WORST SLACK AT EACH CORNER
# The flow's own report gives only the worst over both corners, so each
# corner's worst setup and hold path is written here, in the same session and
# with the same parasitics.
set slack_report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if {$path_end == ""} {
      error "no $check path at corner $corner"
    }
    puts $slack_report [format "slack %s %s %s %s" $corner $check \
      [sta::format_time [$path_end slack] 4] [get_full_name [$path_end pin]]]
  }
}

# CLOCKS AS TIMED
foreach clock [all_clocks] {
  puts $slack_report [format "period %s %.4f" [get_name $clock] [get_property $clock period]]
}

close $slack_report
