# Slack at each corner
foreach corner {slow fast} {
  # Write the worst setup and hold paths of each group
  foreach {check path_delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/lna_seq_${corner}_${check}.rpt
    puts "corner_slack: $corner $check -> $report"
    report_checks -path_delay $path_delay -scenes $corner -group_path_count 5 \
      -format full_clock_expanded -digits 4 > $report
  }
}
