# one corner a session, so that no clock latency mixes corners
set results $env(FLOW_RESULTS)
set check $env(FLOW_CHECK)

read_liberty $env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_spef $results/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "liberty [file tail $env(FLOW_LIBERTY)]"
puts "check $check"
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_tns -$check -digits 3
report_worst_slack -$check -digits 3
