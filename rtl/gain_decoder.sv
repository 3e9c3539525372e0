// ==============================================================================
// gain_decoder.sv -- registered gain and coarse tap decoder
// ==============================================================================

module gain_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  gain,
  input  logic [1:0]  att,
  output logic [17:0] en,
  output logic [2:0]  tap
);

  localparam int unsigned CODE_MAX  = 17;
  localparam int unsigned STATE_MAX = 2;

  // Clamp
  logic [4:0] code;
  assign code = (gain > 5'(CODE_MAX)) ? 5'(CODE_MAX) : gain;

  logic [1:0] state;
  assign state = (att > 2'(STATE_MAX)) ? 2'(STATE_MAX) : att;

  // Thermometer decode
  logic [17:0] word;
  always_comb begin
    for (int i = 0; i <= CODE_MAX; i++)
      word[i] = (5'(i) <= code);
  end

  // One-hot tap select
  logic [2:0] select;
  always_comb begin
    for (int n = 0; n <= STATE_MAX; n++)
      select[n] = (state == 2'(n));
  end

  // Output registers
  // Reset selects code 0 and the deepest tap.
  logic        base_q;
  logic [17:1] step_q;
  logic [2:0]  tap_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q <= '0;
      tap_q  <= 3'b100;
    end else begin
      step_q <= word[17:1];
      tap_q  <= select;
    end
  end

  // en[0] never changes after reset, but it keeps its own flip-flop so that
  // every enable leaves through the same clock-to-output path. Synthesis maps
  // kept flip-flops before optimisation, which would fold this one away.
  (* keep *)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) base_q <= 1'b1;
    else        base_q <= word[0];
  end

  // Lower before raise
  // Each output is its register ANDed with the same register through one
  // delay cell, so an output that turns a cell or a tap path off leaves at
  // once and one that turns it on follows one delay later. Both gate inputs
  // move the same way, so no output can pulse. The kit cells are instantiated
  // because synthesis would fold the AND of a net with its own delayed copy.
  localparam int unsigned OUTPUTS = 21;

  logic [OUTPUTS-1:0] held;
  logic [OUTPUTS-1:0] late;
  logic [OUTPUTS-1:0] gated;
  logic [OUTPUTS-1:0] ordered;

  assign held = {tap_q, step_q, base_q};

  // The delayed input goes on pin A, the faster input of the gate's stack.
  // A buffer drives the 150 fF of each line, which keeps the edges fast and
  // gains about 0.13 ns of setup slack at the slow corner over the gate alone.
  for (genvar index = 0; index < OUTPUTS; index++) begin : order
    sg13g2_dlygate4sd1_1 delay (.A(held[index]), .X(late[index]));
    sg13g2_and2_2        gate  (.A(late[index]), .B(held[index]), .X(gated[index]));
    sg13g2_buf_8         drive (.A(gated[index]), .X(ordered[index]));
  end

  assign en  = ordered[17:0];
  assign tap = ordered[20:18];

endmodule
