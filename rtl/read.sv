// Read bursts, TX_CLK side: the gate stream, the demux's reset and the read-out.
// Leaving reset, the side takes the clk count (Gray, two registers) once and counts TX_CLK edges from twice it, so
// its count is the clk count at that edge, doubled, within one period, for as long as TX_CLK runs. A read from the
// clk side (a toggle beside its held data) is armed and fires on the edge before the one whose count is twice its
// stamp plus FIRE_CLOCKS clocks: that edge drops rx_rst and loads the gate's counters, and the next one, n0,
// launches stream positions 0 to 7 on td, n0 + 1 positions 8 to 15, and so on (td[k] of a word is position 8j + k).
// The gate is open for positions [P, P + L + 3), or [P, P + L + 5) with the 1.5-cycle postamble.
// Read-out: e and o are sampled on every edge. The sample of edge m sits at stream position 8 (m - n0) - LATENCY;
// bit b_i (slicer i mod 2, slot ((i div 2) + 1) mod 8) is taken from the first sample at a position of at least
// P + 6 + i, so each sample gives eight bits in turn (the first fewer), which a 24-bit buffer assembles into 16-bit
// words in bit order for the FIFO. rx_rst rises on the edge after the last sample. Each burst's first word carries
// the preamble's mark: slot 0 of both slicers read 1 in the first sample, where the preamble's own decisions sit
// until b14 and b15 overwrite them; a gate that sees no edge leaves the old latches, whose slot 0 can't read both
// the preamble and a word ending in two 0s.
// The clk side (rtl/gate.sv) works out the gate's end and the read-out's counts from P, LATENCY and the burst's
// length, so that this side only copies them and counts down.
module read #(
  parameter int FIRE_CLOCKS = 4
) (
  input  logic        tx_clk,
  input  logic        rst_n,            // the read side's reset: TX_CLK stopped, or LOAD
  input  logic        read_mode,        // clk level: the gate stream on (read mode, not being left)
  // from the clk side
  input  logic        launch,
  input  logic [3:0]  stamp,
  input  logic [5:0]  position,
  input  logic [4:0]  burst_words,
  input  logic signed [9:0] closes_at,
  input  logic [5:0]  first,
  input  logic [5:0]  chunks,
  input  logic [2:0]  shift_at,
  input  logic [3:0]  rotate_at,
  input  logic [3:0]  count_gray,
  // demux
  input  logic [7:0]  e,
  input  logic [7:0]  o,
  output logic        rx_rst,
  // gate stream for td
  output logic [7:0]  gate_td,
  // to the clk side
  output logic        ready,
  output logic        finished,         // toggle: a burst's last word written
  output logic        error,            // sticky: a read that came late or over a running one
  output logic        write,
  output logic [17:0] write_data        // {mark, first, word}
);

  // synchronisers
  logic [1:0] launch_sync;
  logic       reading;
  logic       launch_seen;
  logic [1:0] mode_sync;
  logic [3:0] gray_first, gray_second;
  logic [1:0] warm;
  logic [4:0] count;

  wire [3:0] count_seen = {gray_second[3], ^gray_second[3:2], ^gray_second[3:1], ^gray_second[3:0]};
  assign reading = mode_sync[1];

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      launch_sync <= 2'b00;
      mode_sync   <= 2'b00;
      gray_first  <= 4'd0;
      gray_second <= 4'd0;
      warm        <= 2'd0;
      ready       <= 1'b0;
      count       <= 5'd0;
    end else begin
      launch_sync <= {launch_sync[0], launch};
      mode_sync   <= {mode_sync[0], read_mode};
      gray_first  <= count_gray;
      gray_second <= gray_first;
      if (!ready) begin
        warm <= warm + 2'd1;
        if (warm == 2'd3) begin
          // the count two edges ago, a clk period stale: twice it is this edge's count within one
          count <= {count_seen, 1'b0};
          ready <= 1'b1;
        end
      end else
        count <= count + 5'd1;
    end

  // ---------------------------------------------------------------- arming and firing

  logic       armed;
  logic [4:0] fire_at;          // count of the edge that loads
  logic [5:0] armed_position;
  logic [4:0] armed_words;
  logic signed [9:0] armed_closes;
  logic [5:0] armed_first, armed_chunks;
  logic [2:0] armed_shift;
  logic [3:0] armed_rotate;
  logic       active;
  logic [5:0] waiting;          // edges still to come before the first sample's chunk edge
  logic [5:0] left;             // chunk edges still to come, this one included once waiting is 0
  logic signed [9:0] opens, closes;   // gate bounds from the current word's position 0
  logic [2:0] shift;            // bits of the first sample before b0
  logic [4:0] words_left;

  // a toggle left over from before the reset is taken as seen while the count starts
  wire       arriving = ready && launch_sync[1] != launch_seen;
  wire [4:0] fire_next = {stamp, 1'b0} + 5'(2 * FIRE_CLOCKS - 1);
  // the edges still to come before the load, counted from this one
  wire [4:0] ahead = fire_next - count;
  wire       fire = armed && ready && count == fire_at;

  genvar k;
  generate
    for (k = 0; k < 8; k++) begin : stream
      assign gate_td[k] = reading && (opens <= $signed(10'(k))) && (closes > $signed(10'(k)));
    end
  endgenerate

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      launch_seen    <= 1'b0;
      armed          <= 1'b0;
      fire_at        <= 5'd0;
      armed_position <= 6'd0;
      armed_words    <= 5'd1;
      armed_closes   <= 10'sd0;
      armed_first    <= 6'd0;
      armed_chunks   <= 6'd0;
      armed_shift    <= 3'd0;
      armed_rotate   <= 4'd0;
      active         <= 1'b0;
      waiting          <= 6'd0;
      left           <= 6'd0;
      opens          <= 10'sd0;
      closes         <= 10'sd0;
      shift          <= 3'd0;
      words_left     <= 5'd1;
      rx_rst         <= 1'b1;
      error          <= 1'b0;
    end else begin
      if (closes > -10'sd8)
        closes <= closes - 10'sd8;
      if (opens > -10'sd8)
        opens <= opens - 10'sd8;

      if (fire) begin
        armed      <= 1'b0;
        active     <= 1'b1;
        rx_rst     <= 1'b0;
        opens      <= {4'd0, armed_position};
        closes     <= armed_closes;
        waiting      <= armed_first;
        left       <= armed_chunks;
        shift      <= armed_shift;
        words_left <= armed_words;
        if (active)
          error <= 1'b1;
      end else if (active) begin
        if (waiting != 6'd0)
          waiting <= waiting - 6'd1;
        else begin
          left <= left - 6'd1;
          // the edge that takes the last sample into a chunk
          if (left == 6'd1) begin
            active <= 1'b0;
            rx_rst <= 1'b1;
          end
        end
      end

      if (!ready)
        launch_seen <= launch_sync[1];
      if (arriving) begin
        launch_seen <= launch_sync[1];
        // the clk side's data have stood still for two edges
        armed          <= 1'b1;
        fire_at        <= fire_next;
        armed_position <= position;
        armed_words    <= burst_words;
        armed_closes   <= closes_at;
        armed_first    <= first;
        armed_chunks   <= chunks;
        armed_shift    <= shift_at;
        armed_rotate   <= rotate_at;
        if ((armed && !fire) || ahead == 5'd0 || ahead[4])
          error <= 1'b1;
      end

      if (!reading) begin
        armed  <= 1'b0;
        active <= 1'b0;
        rx_rst <= 1'b1;
      end
    end

  // ---------------------------------------------------------------- read-out

  logic [15:0] sample;          // {o, e} of the last edge
  logic        chunk_valid, buffered, chunk_zero;
  logic [7:0]  chunk;
  logic [3:0]  chunk_rotate;
  logic [5:0]  chunk_index, buffer_index;
  logic [23:0] buffer;
  logic        mark, mark_held;
  logic [2:0]  buffer_shift;
  logic [4:0]  buffer_words;

  // ring word of a sample: bit j is the latch of any b_i with i mod 16 = j
  function automatic logic [15:0] ring(input logic [15:0] value);
    logic [15:0] bits;
    for (int slot = 0; slot < 8; slot++) begin
      bits[2 * slot]     = value[(slot + 1) % 8];        // e
      bits[2 * slot + 1] = value[8 + (slot + 1) % 8];    // o
    end
    return bits;
  endfunction

  wire [15:0] ring_now = ring(sample);
  wire [31:0] doubled  = {ring_now, ring_now} >> chunk_rotate;
  // the edges that take a sample into a chunk, a register set on the edge before
  logic       sampling;

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n)
      sampling <= 1'b0;
    else
      sampling <= reading && active && !fire && (waiting != 6'd0 ? waiting == 6'd1 : left > 6'd1);

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      sample       <= 16'd0;
      chunk_valid  <= 1'b0;
      chunk_zero   <= 1'b0;
      chunk        <= 8'd0;
      chunk_rotate <= 4'd0;
      chunk_index  <= 6'd0;
      buffered     <= 1'b0;
      buffer_index <= 6'd0;
      buffer       <= 24'd0;
      mark         <= 1'b0;
      mark_held    <= 1'b0;
      buffer_shift <= 3'd0;
      buffer_words <= 5'd1;
      write        <= 1'b0;
      write_data   <= 18'd0;
      finished     <= 1'b0;
    end else begin
      sample <= {o, e};
      // chunk stage: the sample of the edge before, rotated to the next eight bits
      chunk_valid <= sampling;
      if (fire) begin
        chunk_rotate <= armed_rotate;
        chunk_index  <= 6'd0;
      end else if (sampling) begin
        chunk        <= doubled[7:0];
        chunk_zero   <= chunk_index == 6'd0;
        chunk_rotate <= chunk_rotate ^ 4'd8;
        chunk_index  <= chunk_index + 6'd1;
        if (chunk_index == 6'd0)
          mark <= sample[0] && sample[8];
      end
      // buffer stage
      buffered <= chunk_valid;
      if (chunk_valid) begin
        buffer       <= {chunk, buffer[23:8]};
        buffer_index <= chunk_zero ? 6'd0 : buffer_index + 6'd1;
        // the burst's own shift and length, before the next burst's load
        if (chunk_zero) begin
          mark_held    <= mark;
          buffer_shift <= shift;
          buffer_words <= words_left;
        end
      end
      // word stage: word w after chunk 2w + 2
      write <= 1'b0;
      if (buffered && buffer_index != 6'd0 && !buffer_index[0]) begin
        write      <= 1'b1;
        write_data <= {mark_held && buffer_index == 6'd2, buffer_index == 6'd2, 16'(buffer >> buffer_shift)};
        if (buffer_index == {buffer_words, 1'b0})
          finished <= !finished;
      end
    end

endmodule
