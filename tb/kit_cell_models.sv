// ==============================================================================
// kit_cell_models.sv -- output-stage kit cells for the RTL testbenches
// ==============================================================================

`timescale 1ns / 1ps

// The kit's Verilog models have zero delay, so the lowering and the raising
// part of a change would arrive together. This model gives the delay cell a
// nominal 0.2 ns, about the kit's typical figure, so the testbenches can see
// the order.
module sg13g2_dlygate4sd1_1 (
  output wire X,
  input  wire A
);

  localparam real DELAY_NS = 0.2;

  assign #(DELAY_NS) X = A;

endmodule

module sg13g2_and2_2 (
  output wire X,
  input  wire A,
  input  wire B
);

  assign X = A & B;

endmodule

module sg13g2_buf_8 (
  output wire X,
  input  wire A
);

  assign X = A;

endmodule
