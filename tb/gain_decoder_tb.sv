// ==============================================================================
// gain_decoder_tb.sv -- self-checking testbench of the gain decoder
// ==============================================================================

`timescale 1ns / 1ps

module gain_decoder_tb;

  localparam real PERIOD_NS    = 5.0;
  localparam int  SEED         = 24681;
  localparam int  RANDOM_WORDS = 96;
  localparam int  REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  gain;
  logic [17:0] en;

  gain_decoder dut (.clk(clk), .rst_n(rst_n), .gain(gain), .en(en));

  always #(PERIOD_NS / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Counts up the enabled cells one by one instead of decoding a word, so it
  // shares no expression with the design.

  function automatic logic [17:0] enables_for(input logic [4:0] word);
    logic [17:0] enables;
    int          count;
    count = int'(word) + 1;
    if (count > 18) count = 18;
    enables = '0;
    for (int index = 0; index < count; index++)
      enables[index] = 1'b1;
    return enables;
  endfunction

  localparam logic [17:0] RESET_ENABLES = 18'h00001;

  logic [17:0] expected;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) expected <= RESET_ENABLES;
    else        expected <= enables_for(gain);

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(input string where);
    checks++;
    if (en !== expected) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0.1f ns (%s): gain %0d, en %b, expected %b",
                 $realtime, where, gain, en, expected);
    end
  endtask

  // Both edges, once the outputs have settled
  always @(posedge clk) begin
    #1;
    check("after rising edge");
  end

  always @(negedge clk) begin
    #1;
    check("after falling edge");
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // A new word is applied on the falling edge, half a period ahead of the
  // rising edge that captures it.

  task automatic apply(input logic [4:0] word);
    @(negedge clk);
    gain = word;
  endtask

  int order[32];
  int seed = SEED;

  task automatic shuffle();
    int pick, held;
    for (int index = 0; index < 32; index++)
      order[index] = index;
    for (int index = 31; index > 0; index--) begin
      pick = $unsigned($random(seed)) % (index + 1);
      held = order[index];
      order[index] = order[pick];
      order[pick] = held;
    end
  endtask

  // Reset pulse between clock edges
  // Asserted 1.3 ns after a rising edge and released 1.2 ns after a falling
  // edge, so both the asynchronous clear and the recovery are away from the
  // edge that captures gain.
  task automatic reset_pulse(input int held_cycles);
    @(posedge clk);
    #1.3;
    rst_n = 1'b0;
    #0.1;
    checks++;
    if (en !== RESET_ENABLES) begin
      failures++;
      $display("mismatch at %0.1f ns: en %b while reset is asserted, expected %b",
               $realtime, en, RESET_ENABLES);
    end
    gain = 5'd31;
    repeat (held_cycles) @(posedge clk);
    @(negedge clk);
    #1.2;
    rst_n = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    gain  = 5'd0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Ascending and descending
    for (int word = 0; word < 32; word++) apply(5'(word));
    for (int word = 31; word >= 0; word--) apply(5'(word));

    // Every word in a fixed-seed random order
    shuffle();
    for (int index = 0; index < 32; index++) apply(5'(order[index]));

    // Reset in the middle of a random sequence
    shuffle();
    for (int index = 0; index < 16; index++) apply(5'(order[index]));
    reset_pulse(3);
    for (int index = 16; index < 32; index++) apply(5'(order[index]));

    // Random words with repeats
    for (int index = 0; index < RANDOM_WORDS; index++)
      apply(5'($unsigned($random(seed)) % 32));

    // Full-range jumps and the clamp
    apply(5'd17);
    apply(5'd0);
    apply(5'd31);
    apply(5'd18);
    apply(5'd16);
    apply(5'd0);

    repeat (2) @(posedge clk);
    #2;
    $display("gain_decoder_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
