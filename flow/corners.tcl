# SLACK AT EACH CORNER
proc worst_slack_at {corner delay args} {
  set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack {*}$args]
  if { [llength $paths] == 0 } {
    error "corners: no $delay path at corner $corner $args"
  }
  return [get_property [lindex $paths 0] slack]
}

# Paths between clk and clk_word in either direction; one direction may have none.
proc worst_slack_between {corner delay first second} {
  set slacks {}
  foreach {from to} [list $first $second $second $first] {
    if { [catch { worst_slack_at $corner $delay -from [get_clocks $from] -to [get_clocks $to] } slack] == 0 } {
      lappend slacks $slack
    }
  }
  if { [llength $slacks] == 0 } {
    error "corners: no $delay path between $first and $second at corner $corner"
  }
  return [tcl::mathfunc::min {*}$slacks]
}

proc report_corners {channel rc} {
  foreach corner $::env(CORNERS) {
    puts $channel [format "setup $corner $rc %.3f" [worst_slack_at $corner max]]
    puts $channel [format "hold $corner $rc %.3f" [worst_slack_at $corner min]]

    # PORT AND CROSSING CHECKS OF EACH END
    switch $::env(DESIGN_NAME) {
      huixt_rx {
        set din [get_ports {din[*]}]
        puts $channel [format "din_hold $corner $rc %.3f" [worst_slack_at $corner min -from $din]]
      }
      huixt_tx {
        puts $channel [format "gearbox_setup $corner $rc %.3f" [worst_slack_between $corner max clk clk_word]]
        puts $channel [format "gearbox_hold $corner $rc %.3f" [worst_slack_between $corner min clk clk_word]]
      }
    }
  }
}

# DERATE AS TIMED
# OpenSTA has no command that reports the derate or the clock uncertainty, so its own SDC writer
# gives back what it applies.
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
