// ==============================================================================
// gain_decoder_tb.sv -- self-checking testbench of the gain decoder
// ==============================================================================

`timescale 1ns / 1ps

module gain_decoder_tb;

  localparam real PERIOD_NS    = 5.0;
  localparam int  SEED         = 24681;
  localparam int  WORDS        = 128;
  localparam int  RANDOM_WORDS = 256;
  localparam int  REPORT_LIMIT = 20;

  // Inside and well past the delay cell's time after an edge
  localparam real EARLY_NS  = 0.05;
  localparam real SETTLE_NS = 0.5;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  gain;
  logic [1:0]  att;
  logic [17:0] en;
  logic [2:0]  tap;

  gain_decoder dut (.clk(clk), .rst_n(rst_n), .gain(gain), .att(att), .en(en), .tap(tap));

  always #(PERIOD_NS / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Counts up the enabled cells one by one and walks the tap select up from
  // tap 0 instead of decoding a word, so it shares no expression with the
  // design.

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

  function automatic logic [2:0] taps_for(input logic [1:0] word);
    logic [2:0] taps;
    int         steps;
    steps = int'(word);
    if (steps > 2) steps = 2;
    taps = 3'b001;
    repeat (steps) taps = {taps[1:0], 1'b0};
    return taps;
  endfunction

  localparam logic [17:0] RESET_ENABLES = 18'h00001;
  localparam logic [2:0]  RESET_TAPS    = 3'b100;

  logic [17:0] expected_en;
  logic [2:0]  expected_tap;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      expected_en  <= RESET_ENABLES;
      expected_tap <= RESET_TAPS;
    end else begin
      expected_en  <= enables_for(gain);
      expected_tap <= taps_for(att);
    end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(input string where);
    checks++;
    if (en !== expected_en || tap !== expected_tap) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0.1f ns (%s): att %0d gain %0d, en %b tap %b, expected %b %b",
                 $realtime, where, att, gain, en, tap, expected_en, expected_tap);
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

  // Coverage of the captured words
  bit captured[WORDS];

  logic [6:0] held_word;

  always @(posedge clk) begin
    held_word = {att, gain};
    if (rst_n === 1'b1 && ^held_word !== 1'bx)
      captured[held_word] = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // A new word {att, gain} is applied on the falling edge, half a period ahead
  // of the rising edge that captures it.

  task automatic apply(input logic [6:0] word);
    @(negedge clk);
    {att, gain} = word;
  endtask

  int order[WORDS];
  int seed = SEED;

  task automatic shuffle();
    int pick, held;
    for (int index = 0; index < WORDS; index++)
      order[index] = index;
    for (int index = WORDS - 1; index > 0; index--) begin
      pick = $unsigned($random(seed)) % (index + 1);
      held = order[index];
      order[index] = order[pick];
      order[pick] = held;
    end
  endtask

  // Reset pulse between clock edges
  // Asserted 1.3 ns after a rising edge and released 1.2 ns after a falling
  // edge, so both the asynchronous clear and the recovery are away from the
  // edge that captures the word.
  task automatic reset_pulse(input int held_cycles);
    @(posedge clk);
    #1.3;
    rst_n = 1'b0;
    #(SETTLE_NS);
    checks++;
    if (en !== RESET_ENABLES || tap !== RESET_TAPS) begin
      failures++;
      $display("mismatch at %0.1f ns: en %b tap %b while reset is asserted, expected %b %b",
               $realtime, en, tap, RESET_ENABLES, RESET_TAPS);
    end
    {att, gain} = 7'h7f;
    repeat (held_cycles) @(posedge clk);
    @(negedge clk);
    #1.2;
    rst_n = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Order of one change
  // ----------------------------------------------------------------------------
  // Shortly after the edge every output that turns off has left and every
  // output that turns on still waits for its delay cell. The outputs then
  // read the AND of the old and the new word: the lowering part holds its new
  // value, the raising part its old one, and no tap is on.

  int order_checks = 0;

  function automatic int fine_of(input logic [4:0] word);
    return (word > 5'd17) ? 17 : int'(word);
  endfunction

  function automatic int coarse_of(input logic [1:0] word);
    return (word > 2'd2) ? 2 : int'(word);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic check_order(input logic [6:0] source, input logic [6:0] target);
    logic [17:0] old_en, new_en;
    logic [2:0]  old_tap, new_tap;
    string       kind;
    old_en  = enables_for(source[4:0]);
    new_en  = enables_for(target[4:0]);
    old_tap = taps_for(source[6:5]);
    new_tap = taps_for(target[6:5]);
    kind    = (fine_of(target[4:0]) > fine_of(source[4:0])) ? "fine up, coarse down"
                                                            : "fine down, coarse up";

    apply(source);
    apply(target);
    @(posedge clk);

    #(EARLY_NS);
    order_checks++;
    if (en !== (old_en & new_en) || tap !== (old_tap & new_tap)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("order at %0.2f ns (%s, word %0d to %0d): en %b tap %b, expected %b %b",
                 $realtime, kind, source, target, en, tap, old_en & new_en, old_tap & new_tap);
    end

    #(SETTLE_NS - EARLY_NS);
    order_checks++;
    if (en !== new_en || tap !== new_tap) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("not settled at %0.2f ns (%s, word %0d to %0d): en %b tap %b, expected %b %b",
                 $realtime, kind, source, target, en, tap, new_en, new_tap);
    end
  endtask

  // Each word from a word that raises the fine part and lowers the coarse
  // part, and from one that does the opposite, where such words exist
  task automatic order_sweep();
    int fine, coarse;
    for (int word = 0; word < WORDS; word++) begin
      fine   = fine_of(5'(word % 32));
      coarse = coarse_of(2'(word / 32));
      if (fine > 0 && coarse > 0)
        check_order({2'(pick(0, coarse - 1)), 5'(pick(0, fine - 1))}, 7'(word));
      if (fine < 17 && coarse < 2)
        check_order({2'(pick(coarse + 1, 3)), 5'(pick(fine + 1, 31))}, 7'(word));
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    att   = 2'd0;
    gain  = 5'd0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Ascending and descending
    for (int word = 0; word < WORDS; word++) apply(7'(word));
    for (int word = WORDS - 1; word >= 0; word--) apply(7'(word));

    // Every word in a fixed-seed random order
    shuffle();
    for (int index = 0; index < WORDS; index++) apply(7'(order[index]));

    // Reset in the middle of a random sequence
    shuffle();
    for (int index = 0; index < WORDS / 2; index++) apply(7'(order[index]));
    reset_pulse(3);
    for (int index = WORDS / 2; index < WORDS; index++) apply(7'(order[index]));

    // Random words with repeats
    for (int index = 0; index < RANDOM_WORDS; index++)
      apply(7'($unsigned($random(seed)) % WORDS));

    // Full-range jumps and both clamps
    apply({2'd0, 5'd17});
    apply({2'd2, 5'd0});
    apply({2'd3, 5'd31});
    apply({2'd1, 5'd18});
    apply({2'd3, 5'd16});
    apply({2'd0, 5'd9});
    apply({2'd2, 5'd0});

    // Lowering part first on every mixed change
    order_sweep();

    repeat (2) @(posedge clk);
    #2;

    for (int word = 0; word < WORDS; word++)
      if (!captured[word]) begin
        failures++;
        $display("word att %0d gain %0d was never captured", word / 32, word % 32);
      end

    if (order_checks == 0) begin
      failures++;
      $display("no order was checked");
    end

    $display("gain_decoder_tb: %0d checks, %0d of them on the order", checks + order_checks,
             order_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
