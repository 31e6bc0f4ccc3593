# SLACK AT EACH CORNER
proc worst_slack_at {corner delay} {
  set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    error "corners: no $delay path at corner $corner"
  }
  return [format %.3f [get_property [lindex $paths 0] slack]]
}

proc report_corners {channel rc} {
  foreach corner $::env(CORNERS) {
    puts $channel "setup $corner $rc [worst_slack_at $corner max]"
    puts $channel "hold $corner $rc [worst_slack_at $corner min]"
  }
}

# DERATE AS TIMED
# OpenSTA has no command that reports the derate, so its own SDC writer gives back what it applies.
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "# check corner rc slack_ns"
report_corners $report typical

# SLOW WITH MAXIMUM RC, FAST WITH MINIMUM
# The kit has one typical rule set, so its extraction is scaled by 11 % each way, about the
# spread of the minimum and maximum rules that sign-off extracts with. adjust_rc scales by the
# ratio to the last factor it was given, even across a fresh extraction, so the factor goes back
# to 1 after each SPEF is written.
foreach {corner factor} {slow 1.11 fast 0.89} {
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
  adjust_rc -res_factor 1.0 -cc_factor 1.0 -gndc_factor 1.0
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}
report_corners $report scaled
close $report
