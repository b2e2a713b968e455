# Monitor timing and routing report
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(MONITOR_FIGURES) w]

# Worst slack of each corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -scene $corner]
  set hold [sta::worst_slack -min -scene $corner]
  puts $out [format "slack %s setup %.4f" $corner $setup]
  puts $out [format "slack %s hold %.4f" $corner $hold]
}

# Antenna violations on the routed wires
puts $out "antenna_nets [check_antennas]"

# Signal nets without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $out "unrouted_nets $unrouted"
close $out
