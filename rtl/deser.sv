// Receiver words: two 8-bit groups of the receive clock make a 16-bit word, which crosses into clk through
// the FIFO. A 32-bit window of the last two words and a slip of 0 to 15 bits give the aligned word. While
// align is asserted, every word that differs from the training word moves the slip on by one bit; four
// matching words in a row lock it. The training word differs from each of its 15 rotations, so only the
// true word boundary can lock.
// In burst mode the receive clock restarts a fixed number of DQS edges into each burst's preamble, so the
// groups are counted from that restart by counters held at zero while the demux is in reset, when the receive
// clock stands still. Groups FIRST to FIRST + 2 WORDS + 1 are data, paired straight from d so that the last
// one reaches the FIFO on the edge that brings it, and each burst's first word is tagged; the slip window
// never spans a tag, so no word mixes two bursts and the checker sees the bursts' data as one stream.
module deser #(
  parameter logic [15:0] TRAINING = 16'h0000
) (
  input  logic        rx_clk,
  input  logic        rx_rst_n,
  input  logic        rx_hold_n,
  input  logic [7:0]  d,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        align,
  input  logic        burst,
  input  logic        gate,
  input  logic [6:0]  words,
  input  logic [3:0]  first,
  output logic        running,
  output logic        fifo_error,
  output logic        aligned,
  output logic [3:0]  slip,
  output logic [15:0] word,
  output logic        word_valid
);

  localparam logic [2:0] LOCK_STREAK = 3'd4;

  // receive side: d[i] is bit i in time order
  logic [7:0] group;
  logic [7:0] earlier;
  logic       second;

  // burst mode: groups since the restart, up to 16, and data groups taken. The first data group is known an
  // edge ahead (starts), or at the restart itself for FIRST 0, so no compare sits before the FIFO's write.
  logic [4:0] position;
  logic       restart;
  logic       starts;
  logic [7:0] taken;
  logic       in_data;

  wire       taking   = burst && (in_data || starts || (restart && first == 4'd0));
  wire [7:0] incoming = burst ? d : group;
  wire       pair_end = burst ? taking && taken[0] : second;
  wire       pair_new = burst ? taking && !taken[0] : !second;
  wire       leading  = burst && taken == 8'd1;

  always_ff @(posedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
      group   <= 8'd0;
      earlier <= 8'd0;
      second  <= 1'b0;
    end else begin
      group  <= d;
      second <= !second;
      if (pair_new)
        earlier <= incoming;
    end

  wire [4:0] position_next = (position == 5'd16) ? position : position + 5'd1;

  always_ff @(posedge rx_clk or negedge rx_hold_n)
    if (!rx_hold_n) begin
      position <= 5'd0;
      restart  <= 1'b1;
      starts   <= 1'b0;
      taken    <= 8'd0;
      in_data  <= 1'b0;
    end else begin
      position <= position_next;
      restart  <= 1'b0;
      starts   <= position_next == {1'b0, first};
      if (taking) begin
        taken   <= taken + 8'd1;
        in_data <= taken != {words, 1'b1};
      end
    end

  logic        fifo_valid;
  logic        fifo_first;
  logic [15:0] fifo_word;

  rx_fifo fifo (
    .rx_clk    (rx_clk),
    .rx_rst_n  (rx_rst_n),
    .write     (pair_end),
    .write_data({leading, incoming, earlier}),
    .clk       (clk),
    .rst_n     (rst_n),
    .clear     (clear),
    .burst     (burst),
    .gate      (gate),
    .words     (words),
    .running   (running),
    .valid     (fifo_valid),
    .read_data (fifo_word),
    .read_first(fifo_first),
    .error     (fifo_error)
  );

  // bit slip
  logic [15:0] previous;
  logic        previous_valid;
  wire  [31:0] window = {fifo_word, previous} >> slip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous       <= 16'd0;
      previous_valid <= 1'b0;
      word           <= 16'd0;
      word_valid     <= 1'b0;
    end else if (clear) begin
      previous_valid <= 1'b0;
      word_valid     <= 1'b0;
    end else if (fifo_valid) begin
      previous       <= fifo_word;
      previous_valid <= 1'b1;
      word           <= window[15:0];
      word_valid     <= previous_valid && !fifo_first;
    end else
      word_valid <= 1'b0;

  // training-word search
  logic [2:0] streak;
  logic       settling;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slip     <= 4'd0;
      streak  <= 3'd0;
      settling <= 1'b0;
      aligned  <= 1'b0;
    end else if (clear) begin
      slip     <= 4'd0;
      streak  <= 3'd0;
      settling <= 1'b0;
      aligned  <= 1'b0;
    end else if (align && !aligned && word_valid) begin
      if (settling)
        settling <= 1'b0;
      else if (word == TRAINING) begin
        streak <= streak + 3'd1;
        aligned <= streak == LOCK_STREAK - 3'd1;
      end else begin
        slip     <= slip + 4'd1;
        streak  <= 3'd0;
        settling <= 1'b1;
      end
    end

endmodule
