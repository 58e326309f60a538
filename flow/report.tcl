source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# ROUTED PARASITICS
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts [format "setup_%s_ns = %.3f" $corner $setup]
  puts [format "hold_%s_ns = %.3f" $corner $hold]
}

# ROUTING VIOLATIONS
set metrics [open $::env(LOG_DIR)/5_2_route.json]
if { ![regexp {"detailedroute__route__drc_errors": *([0-9]+)} [read $metrics] -> drc] } {
  error "5_2_route.json holds no count of routing errors"
}
close $metrics
set antenna [check_antennas]
puts "route_violations = [expr {$drc + $antenna}]"
