# ==============================================================================
# keep_order.tcl -- output-stage cells kept as drawn
# ==============================================================================
# Buffer removal reads a delay cell or an output buffer as a plain buffer, and
# repair would size the gates or buffer one branch of a register's net, which
# moves the gap between an output's falling and rising edges. The cells and
# their input nets are therefore marked dont-touch once the netlist is loaded.

set order_cells [concat \
  [get_cells -filter "ref_name == sg13g2_dlygate4sd1_1" *] \
  [get_cells -filter "ref_name == sg13g2_and2_2" *] \
  [get_cells -filter "ref_name == sg13g2_buf_8" *]]

if {[llength $order_cells] != 63} {
  error "expected 21 delay cells, AND gates and buffers each, found [llength $order_cells] cells"
}

set order_nets [get_nets -of_objects \
  [get_pins -of_objects $order_cells -filter "direction == input"]]

set_dont_touch $order_cells
set_dont_touch $order_nets
puts "dont-touch: [llength $order_cells] cells, [llength $order_nets] nets"
