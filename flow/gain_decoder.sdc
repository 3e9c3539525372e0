# ==============================================================================
# gain_decoder.sdc -- clock, port budgets and derates of the gain decoder
# ==============================================================================

# Clock
create_clock -name clk -period 5.0 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
# Each enable drives up to 76 fF of gate in the transconductor array, and
# the lines run across it, so every output is given 150 fF. The taps drive
# the switch inverters of the input network, which is less.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.15 [all_outputs]

# Port budgets
# The enables and the taps must settle within 1.5 ns of the clock edge, so
# every output gets 3.5 ns of the 5 ns period as its output delay.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  1.0 -clock clk $data_inputs
set_output_delay 3.5 -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
