set results $env(FLOW_RESULTS)

read_liberty $env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_spef $results/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# switching activity of four conversions in the routed netlist
read_vcd -scope activity_tb/dut $env(FLOW_VCD)

puts "liberty [file tail $env(FLOW_LIBERTY)]"
report_activity_annotation
report_power -digits 6
