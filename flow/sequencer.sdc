current_design sequencer

create_clock -name clk -period 8.0 [get_ports clk]

# jitter of the converter's clock source
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# The comparators are strobed by ck, which leaves the sequencer 2.1 ns after the clk edge at the
# slow corner, and must decide within 4 ns of their strobe, so dhi and dlo settle by 6.1 ns. Their
# latches hold the last decision until the next strobe, so the inputs change no earlier than ck
# itself, which leaves 0.7 ns after the edge at the fast corner.
set_input_delay -clock clk -max 6.1 [get_ports {dhi dlo}]
set_input_delay -clock clk -min 0.5 [get_ports {dhi dlo}]

# enable and test_hold come from registers of the chip's control logic on the same clk
set_input_delay -clock clk -max 2.0 [get_ports {enable test_hold}]
set_input_delay -clock clk -min 0.0 [get_ports {enable test_hold}]

# rst_n is asserted asynchronously and may be released at any time. Its tree is bounded to half
# a period so that every register leaves reset within one edge of the others, and it has no hold
# check because the release has no clock.
set_max_delay 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The switch drivers and the code's reader take the outputs by the next edge. A quarter of the
# period is left for the drivers and their wires.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# eq falls from the falling-edge register. It must only land before the next set makes, which
# leaves a register at the next rising edge through a driver like its own, so it keeps 1 ns.
set_output_delay -clock clk -max 1.0 [get_ports eq]
