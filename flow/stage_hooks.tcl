# ORFS hooks after the floorplan, after clock tree synthesis and after the final report

# Each stage runs in its own openroad session, and ORFS unsets the other stages'
# variables, so the hook that is set tells us which stage sourced us.

# worst slack for each corner
proc write_corner_slack { report_file } {
  set channel [open $report_file w]
  puts $channel "time unit [sta::unit_scale_suffix time]"
  foreach corner $::env(CORNERS) {
    puts $channel "corner $corner"
    foreach side {max min} {
      set slack [sta::worst_slack -$side -corner $corner]
      puts $channel "worst slack $side [format %.3f $slack]"
    }
  }
  close $channel
}

if {[info exists ::env(POST_FLOORPLAN_TCL)]} {
  # Slack after the floorplan's own setup repair, with ideal clocks and no wires.
  # The bench stops the flow here when setup already fails.
  write_corner_slack $::env(REPORTS_DIR)/2_corner_slack.rpt
} elseif {[info exists ::env(POST_CTS_TCL)]} {
  set ::clock_tree_built 1
  read_sdc $::env(CONTROLLER_SDC)
  estimate_parasitics -placement
  repair_timing_helper
  detailed_placement
  check_placement -verbose
} else {
  write_corner_slack $::env(REPORTS_DIR)/6_corner_slack.rpt
  set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
  file delete -force $paths_file
  foreach corner $::env(CORNERS) {
    foreach side {max min} {
      report_checks -path_delay $side -corner $corner -format full_clock_expanded \
        >> $paths_file
    }
  }

  # derates as applied
  write_sdc -no_timestamp $::env(REPORTS_DIR)/6_applied.sdc
}
