# Band search: 32 MHz reference and the VCO divided by 16
current_design band_search

# fdiv runs near 150 MHz; 200 MHz gives it margin
create_clock -name clk -period 31.25 [get_ports clk]
create_clock -name fdiv -period 5.0 [get_ports fdiv]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports in the clk domain
set clk_inputs [list [get_ports start] [get_ports pd] [get_ports target*]]
set_input_delay 6.0 -clock clk $clk_inputs
set_input_delay 6.0 -clock clk [get_ports rst_n]
set_output_delay 6.0 -clock clk [all_outputs]

# Crossings through the two-flop synchronisers, and the count that is read once frozen
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fdiv]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk]

# rst_n asserts the fdiv flops asynchronously and is released through their own synchroniser.
# Its bound includes the input delay, so it takes its own, longer limit than the crossings above.
set_max_delay 12.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fdiv]
