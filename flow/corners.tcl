# Routed sequencer at the slow and fast corners

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load the routed design, its extracted wires and both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Print each corner's worst slack and its paths
foreach corner {slow fast} {
  puts "corner $corner setup_slack_ns [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts "corner $corner hold_slack_ns [format %.3f [sta::worst_slack -corner $corner -min]]"
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# Check antenna rules on the routed nets
check_antennas
