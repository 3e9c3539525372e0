// ==============================================================================
// feedthrough_short.v -- 36 outputs, fewer than the decoder has
// ==============================================================================

module feedthrough_short (clk, a, y);
  input         clk;
  input         a;
  output [35:0] y;

  assign y[0] = a;
  assign y[1] = a;
  assign y[2] = a;
  assign y[3] = a;
  assign y[4] = a;
  assign y[5] = a;
  assign y[6] = a;
  assign y[7] = a;
  assign y[8] = a;
  assign y[9] = a;
  assign y[10] = a;
  assign y[11] = a;
  assign y[12] = a;
  assign y[13] = a;
  assign y[14] = a;
  assign y[15] = a;
  assign y[16] = a;
  assign y[17] = a;
  assign y[18] = a;
  assign y[19] = a;
  assign y[20] = a;
  assign y[21] = a;
  assign y[22] = a;
  assign y[23] = a;
  assign y[24] = a;
  assign y[25] = a;
  assign y[26] = a;
  assign y[27] = a;
  assign y[28] = a;
  assign y[29] = a;
  assign y[30] = a;
  assign y[31] = a;
  assign y[32] = a;
  assign y[33] = a;
  assign y[34] = a;
  assign y[35] = a;

endmodule
