# one corner's liberty on the routed layout; benches/flow.tcl sets the FLOW_ variables

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)

read_db [file join $results 6_final.odb]
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]
check_setup -verbose > [file join $reports $corner.check.rpt]

# slack
report_worst_slack -max -digits 4 > [file join $reports $corner.slack.rpt]
report_worst_slack -min -digits 4 >> [file join $reports $corner.slack.rpt]
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap net} -digits 3 \
  > [file join $reports $corner.paths.rpt]

# power
report_power -format json > [file join $reports $corner.power.json]
report_power > [file join $reports $corner.power.rpt]

# layout, once
if { $corner eq "typ" } {
  check_antennas -report_file [file join $reports antenna.rpt]
  drt::check_drc -output_file [file join $reports final_drc.rpt]
  set markers 0
  foreach category [[ord::get_db_block] getMarkerCategories] {
    incr markers [$category getMarkerCount]
  }
  set channel [open [file join $reports layout.rpt] w]
  puts $channel "antenna violations [ant::antenna_violation_count]"
  puts $channel "drc markers $markers"
  close $channel
}
