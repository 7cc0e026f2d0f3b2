create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set quasi_static [get_ports {strong_range holdoff[*]}]
set_input_delay -clock clk -max 2.0 $quasi_static
set_input_delay -clock clk -min 0.0 $quasi_static

# The asynchronous inputs get a clock only so that no input is left unclocked.
# The exceptions below replace their checks.
set asynchronous [get_ports {stop_a stop_b rst_n}]
set_input_delay -clock clk 0.0 $asynchronous

set_output_delay -clock clk -max 2.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RST moves on both clock edges, so the channel sees it against the falling edge too
set_output_delay -clock clk -clock_fall -add_delay -max 2.5 [get_ports {rst_a rst_b}]
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 [get_ports {rst_a rst_b}]

# EXCEPTIONS
# STOP rises at any time and lands on the weak-range synchroniser and on both sampling flops.
# The bound keeps the skew between those flops small, and a hold check would mean nothing.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {stop_a stop_b}]
set_false_path -hold -from [get_ports {stop_a stop_b}]

# rst_n asserts at any time and reaches only the reset synchroniser, which retimes its release
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
