# Counter constraints for the flow and for the routed timing

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# PULSE clocks the Gray counter alone. Its edges come no closer than the channel's
# dead time, which is longer than 2 ns at every corner.
create_clock -name pulse -period 2.0 [get_ports pulse]

# The Gray code crosses to clk through two flip-flops, and the synchronised reset
# releases the pulse domain with an edge that is either counted or lost, so the two
# clocks have no timed path between them.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks pulse]

# rst_n is asserted at once and released through its own two flip-flops.
set_false_path -from [get_ports rst_n]

# ports
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {window[*] threshold[*] rst_n}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {count[*] decision valid}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {window[*] threshold[*] rst_n}]
set_load 0.01 [all_outputs]
