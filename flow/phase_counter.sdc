# Phase counter constraints, 100 MHz

current_design phase_counter

# The platform's synthesis reads the period for abc from a line 'set clk_period'.
set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set synchronous_inputs [get_ports {rst_n threshold[*]}]
set_input_delay -max $io_delay -clock clk $synchronous_inputs
set_input_delay -min 0.0 -clock clk $synchronous_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The ring phases and the enable come from the analog core with no relation
# to clk and land on two-register synchronisers. Their wires are only kept
# short, and hold means nothing for them.
set asynchronous_inputs [get_ports {ph[*] en}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 3.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# on-chip variation, 5 % on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
