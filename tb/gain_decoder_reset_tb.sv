// ==============================================================================
// gain_decoder_reset_tb.sv -- unknown-output test through reset and release
// ==============================================================================

`timescale 1ns / 1ps

module gain_decoder_reset_tb;

  // Time at which gain and att become known, after the release at 20 ns unless set
  parameter real GAIN_KNOWN_NS = 24.0;

  localparam real RELEASE_NS   = 20.0;
  localparam real CLOCK_NS     = 26.0;
  localparam real PERIOD_NS    = 5.0;
  localparam real SAMPLE_NS    = 0.25;
  localparam real END_NS       = 80.0;
  localparam int  REPORT_LIMIT = 20;

  logic        clk;
  logic        rst_n;
  logic [4:0]  gain;
  logic [1:0]  att;
  wire  [17:0] en;
  wire  [2:0]  tap;

  gain_decoder dut (.clk(clk), .rst_n(rst_n), .gain(gain), .att(att), .en(en), .tap(tap));

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int unknown_outputs = 0;
  int checks          = 0;

  task automatic check(input string where);
    int unknown;
    unknown = 0;
    for (int index = 0; index < 18; index++)
      if (en[index] === 1'bx || en[index] === 1'bz) unknown++;
    for (int index = 0; index < 3; index++)
      if (tap[index] === 1'bx || tap[index] === 1'bz) unknown++;
    checks++;
    if (unknown > 0) begin
      if (unknown_outputs == 0 || checks <= REPORT_LIMIT)
        $display("unknown at %0.2f ns (%s): en %b, tap %b, rst_n %b, clk %b, gain %b, att %b",
                 $realtime, where, en, tap, rst_n, clk, gain, att);
      unknown_outputs += unknown;
    end
  endtask

  // Every change of an output after time zero
  always @(en or tap)
    if ($realtime > 0) check("change");

  // Fixed samples catch an output that is unknown and never moves
  initial begin
    #(SAMPLE_NS);
    while ($realtime < END_NS) begin
      check("sample");
      #(SAMPLE_NS);
    end
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // Reset is asserted at time zero while clk, gain and att are unknown, as at
  // power-up, and clk stays unknown until after the release. The kit's
  // flip-flop model turns a change of D under an unknown clock, or a clock
  // step from x with an unknown D, into an unknown state, which a real
  // edge-triggered cell never does. The gate-level run therefore sets
  // GAIN_KNOWN_NS inside the reset, and the RTL run keeps both words unknown
  // until after the release.

  task automatic apply(input logic [1:0] state, input logic [4:0] code);
    @(negedge clk);
    att  = state;
    gain = code;
  endtask

  initial begin
    rst_n = 1'b0;
    clk   = 1'bx;
    gain  = 5'bx;
    att   = 2'bx;

    fork
      #(RELEASE_NS)    rst_n = 1'b1;
      #(GAIN_KNOWN_NS) {att, gain} = {2'd2, 5'd0};
      #(CLOCK_NS)      clk   = 1'b0;
    join

    fork
      forever #(PERIOD_NS / 2) clk = ~clk;
      begin
        apply(2'd0, 5'd4);
        apply(2'd0, 5'd17);
        apply(2'd2, 5'd0);
        apply(2'd3, 5'd31);
        apply(2'd1, 5'd9);
        apply(2'd1, 5'd13);
      end
    join_any

    #(END_NS - $realtime);
    $display("gain_decoder_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
