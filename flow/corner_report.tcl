# slack at each corner and violations, on the final database with its extracted parasitics
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set figures [open $::env(FIGURES_FILE) w]
foreach corner $::env(CORNERS) {
  puts $figures "setup_ns $corner [sta::worst_slack -corner $corner -max]"
  puts $figures "hold_ns $corner [sta::worst_slack -corner $corner -min]"
}

# routing and antenna violations
set drc_report $::env(REPORTS_DIR)/6_check_drc.rpt
file delete -force $drc_report
drt::check_drc -output_file $drc_report
if {![file exists $drc_report]} {
  error "check_drc wrote no $drc_report"
}
set violations 0
set stream [open $drc_report r]
foreach line [split [read $stream] "\n"] {
  if {[string match "violation type:*" $line]} {
    incr violations
  }
}
close $stream
puts $figures "routing_drc $violations"
puts $figures "antenna_nets [check_antennas]"
close $figures

# netlist with power pins for lvs
write_verilog -include_pwr_gnd $::env(LVS_NETLIST)

set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $paths
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $paths
}
