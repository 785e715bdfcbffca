set results $::env(FLOW_RESULTS)

read_db $results/5_route.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/range_ctrl.spef
read_spef $results/range_ctrl.spef

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup_slack_ns [format %.4f [worst_slack -max -corner slow]]"
puts "figure hold_slack_ns [format %.4f [worst_slack -min -corner fast]]"
puts "figure antenna_nets [check_antennas]"
