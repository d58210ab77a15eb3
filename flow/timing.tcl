# Worst slack of the routed controller at each Liberty corner, 5% derate
set results $::env(CONTROLLER_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# The kit has one extraction rule set, so both corners take the same parasitics.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}

check_antennas
