# ==============================================================================
# tight_last.sdc -- one output with a longer budget, at index 41
# ==============================================================================
# y[41] has 1.5 ns of output delay, so its setup slack of 2.5 ns is the
# worst, while hold stays at 2.0 ns on the other outputs.

create_clock -name clk -period 5.0 [get_ports clk]

set_input_delay  1.0 -clock clk [get_ports a]
set_output_delay 1.0 -clock clk [all_outputs]
set_output_delay 1.5 -clock clk [get_ports {y[41]}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
