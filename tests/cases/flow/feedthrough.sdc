# ==============================================================================
# feedthrough.sdc -- port budgets with a known slack
# ==============================================================================
# No driver, load or parasitics, so every path is exactly its two budgets:
# setup slack 5.0 - 1.0 - 1.0 = 3.0 ns and hold slack 1.0 + 1.0 = 2.0 ns.

create_clock -name clk -period 5.0 [get_ports clk]

set_input_delay  1.0 -clock clk [get_ports a]
set_output_delay 1.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
