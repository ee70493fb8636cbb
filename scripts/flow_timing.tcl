# worst setup and hold slack of the routed trim_logic at one corner, 5 % derate
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
