# Worst slack of each corner after extraction
# Runs at the end of the flow's final report, on the routed and extracted
# design, and writes one line a check and corner for flow/run.sh.
set slack_file $::env(REPORTS_DIR)/6_slack.rpt
set out [open $slack_file w]
foreach corner $::env(CORNERS) {
  # Take the worst path of each check
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $out [format "setup %s %.4f" $corner $setup]
  puts $out [format "hold %s %.4f" $corner $hold]
}
close $out
puts "wrote $slack_file"

# Keep the worst paths of each corner beside it
set paths_file $::env(REPORTS_DIR)/6_slack_paths.rpt
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 3 -fields {slew cap} >> $paths_file
  report_checks -scenes $corner -path_delay min -group_path_count 3 -fields {slew cap} >> $paths_file
}
check_setup -verbose >> $paths_file
