// PRBS7 checker (x^7 + x^6 + 1) on the aligned words. Unlocked, it seeds its generator from the last seven
// bits of each word and predicts the next word; three correct predictions in a row lock it. Locked, the
// generator runs free and every bit that differs from it counts as one error, until the bit count reaches
// the number asked for. An all-zero seed is refused, so a dead input never locks.
// The count runs two clocks behind the comparison, so that no 750 MHz clock holds the prediction, a 16-bit
// ones count and a 16-bit add at once (the flow's slow corner missed that by 330 ps): the differing bits are
// registered, then their number, and only then added. finished follows the last word's count.
module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic [15:0] word,
  input  logic        word_valid,
  input  logic [15:0] bits_wanted,
  output logic        locked,
  output logic        finished,
  output logic [15:0] errors,
  output logic [15:0] bits
);

  localparam logic [1:0] LOCK_WORDS = 2'd3;

  logic [6:0]  state;
  logic        seeded;
  logic [1:0]  good;

  function automatic logic [4:0] ones(input logic [15:0] value);
    logic [4:0] total;
    total = 5'd0;
    for (int index = 0; index < 16; index++)
      total = total + {4'd0, value[index]};
    return total;
  endfunction

  wire [22:0] predicted  = lfsr_pkg::prbs7_run16(state);
  wire [15:0] difference = word ^ predicted[15:0];
  // seed: word[15] is the newest bit
  wire [6:0]  seed       = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
  wire [16:0] bits_next  = {1'b0, bits} + 17'd16;

  // the count's pipeline
  logic [15:0] difference_held;
  logic        difference_counts;
  logic [4:0]  ones_held;
  logic        ones_count;
  logic        compared_all;
  logic        compared_all_held;
  wire  [16:0] errors_next = {1'b0, errors} + {12'd0, ones_held};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= 7'd0;
      seeded            <= 1'b0;
      good              <= 2'd0;
      locked            <= 1'b0;
      compared_all      <= 1'b0;
      bits              <= 16'd0;
      difference_held   <= 16'd0;
      difference_counts <= 1'b0;
    end else if (clear) begin
      seeded            <= 1'b0;
      good              <= 2'd0;
      locked            <= 1'b0;
      compared_all      <= 1'b0;
      bits              <= 16'd0;
      difference_counts <= 1'b0;
    end else begin
      difference_counts <= 1'b0;
      if (enable && word_valid && !compared_all) begin
        if (locked) begin
          state             <= predicted[22:16];
          difference_held   <= difference;
          difference_counts <= 1'b1;
          bits              <= bits_next[16] ? 16'hFFFF : bits_next[15:0];
          compared_all      <= bits_next >= {1'b0, bits_wanted};
        end else if (seeded && difference == 16'd0) begin
          state  <= predicted[22:16];
          good   <= good + 2'd1;
          locked <= good == LOCK_WORDS - 2'd1;
        end else begin
          state  <= seed;
          seeded <= seed != 7'd0;
          good   <= 2'd0;
        end
      end
    end

  // the count: ones of the registered difference, then the saturating add
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ones_held         <= 5'd0;
      ones_count        <= 1'b0;
      errors            <= 16'd0;
      compared_all_held <= 1'b0;
      finished          <= 1'b0;
    end else if (clear) begin
      ones_count        <= 1'b0;
      errors            <= 16'd0;
      compared_all_held <= 1'b0;
      finished          <= 1'b0;
    end else begin
      ones_held         <= ones(difference_held);
      ones_count        <= difference_counts;
      compared_all_held <= compared_all;
      finished          <= compared_all_held;
      if (ones_count)
        errors <= errors_next[16] ? 16'hFFFF : errors_next[15:0];
    end

endmodule
