// ==============================================================================
// gain_decoder.sv -- registered thermometer decoder for the gain word
// ==============================================================================

module gain_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  gain,
  output logic [17:0] en
);

  localparam int unsigned CODE_MAX = 17;

  // Clamp
  logic [4:0] code;
  assign code = (gain > 5'(CODE_MAX)) ? 5'(CODE_MAX) : gain;

  // Thermometer decode
  logic [17:0] word;
  always_comb begin
    for (int i = 0; i <= CODE_MAX; i++)
      word[i] = (5'(i) <= code);
  end

  // Output register
  logic        base_q;
  logic [17:1] step_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step_q <= '0;
    else        step_q <= word[17:1];
  end

  // en[0] never changes after reset, but it keeps its own flip-flop so that
  // every enable leaves through the same clock-to-output path. Synthesis maps
  // kept flip-flops before optimisation, which would fold this one away.
  (* keep *)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) base_q <= 1'b1;
    else        base_q <= word[0];
  end

  assign en = {step_q, base_q};

endmodule
