// Read commands, clk side. A read sent to the DRAM (command, one clk pulse) waits DELAY clocks in a shift register,
// then goes to the transmit clock's read side as a toggle with its data held beside it: the stamp (the clk count at
// that edge), the gate's position in UI, the burst's words and its postamble. The read side fires the burst on the
// TX_CLK edge whose count is twice the stamp plus FIRE_CLOCKS clocks, so every read reaches TX_CLK a fixed number
// of periods after its command for as long as TX_CLK runs, whatever the phase of the two clocks. The clk count goes
// to the read side in Gray code, taken there once when it leaves reset.
// A training sweep takes its positions from a counter of the commands that leave the shift register while sweeping
// is high, from 0 up; any other read takes the GATE register's. The read side's counts are worked out here, in clk,
// so that the read side only copies them: the gate's end, P + L + 3 (or + 5), the edges from n0 to the first sample
// and the samples' number (rtl/read.sv), and the first sample's bits before b0 with its rotation.
module gate #(
  parameter int LATENCY = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,        // LOAD: commands in the shift register dropped
  input  logic       command,
  input  logic [5:0] delay,
  input  logic [5:0] gate_position,
  input  logic       sweeping,
  input  logic       training,     // BL16 of the training word, whatever BURST WORDS says
  input  logic [3:0] words,        // BURST WORDS, 0 is 16
  input  logic       long,         // 1.5-cycle postamble
  input  logic       finished,     // the read side's toggle: a burst's last word written
  output logic       launch,       // toggle
  output logic [3:0] stamp,
  output logic [5:0] position,
  output logic [4:0] burst_words,
  output logic signed [9:0] closes,    // P + L + 3, or P + L + 5 with the 1.5-cycle postamble
  output logic [5:0] first,            // edges from n0 to the first sample's chunk edge
  output logic [5:0] chunks,           // samples taken, 2 WORDS + 1
  output logic [2:0] shift,            // bits of the first sample before b0
  output logic [3:0] rotate,           // the first sample's rotation of the ring word
  output logic [3:0] count_gray,
  output logic       busy          // a read in the shift register or not yet finished on the read side
);

  // commands[k]: the command sampled k + 1 edges ago
  logic [62:0] commands;
  logic [3:0]  count;
  logic [5:0]  swept;
  logic [1:0]  outstanding;
  logic        finished_first, finished_second, finished_seen;

  wire [63:0] pipeline = {commands, command};
  wire        leaving  = pipeline[delay];
  wire [3:0]  count_next = count + 4'd1;
  wire        ends     = finished_second != finished_seen;

  assign busy = (commands != 63'd0) || outstanding != 2'd0;

  wire [5:0] chosen       = sweeping ? swept : gate_position;
  wire [4:0] chosen_words = training ? 5'd1 : {words == 4'd0, words};
  // the first bit's sample at stream position P + 6 + LATENCY or later
  wire [7:0] first_at     = {2'b00, chosen} + 8'(6 + LATENCY);
  wire [2:0] spare        = 3'(-first_at);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      commands    <= '0;
      count       <= 4'd0;
      count_gray  <= 4'd0;
      launch      <= 1'b0;
      stamp       <= 4'd0;
      position    <= 6'd0;
      burst_words <= 5'd1;
      closes      <= 10'sd0;
      first       <= 6'd0;
      chunks      <= 6'd0;
      shift       <= 3'd0;
      rotate      <= 4'd0;
      swept       <= 6'd0;
      outstanding <= 2'd0;
      finished_first  <= 1'b0;
      finished_second <= 1'b0;
      finished_seen   <= 1'b0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
      finished_first  <= finished;
      finished_second <= finished_first;
      finished_seen   <= finished_second;
      if (!sweeping)
        swept <= 6'd0;
      if (clear) begin
        commands    <= '0;
        outstanding <= 2'd0;
      end else begin
        commands <= pipeline[62:0];
        if (leaving) begin
          launch      <= !launch;
          stamp       <= count;
          position    <= chosen;
          burst_words <= chosen_words;
          closes      <= {4'd0, chosen} + {1'b0, chosen_words, 4'd0} + (long ? 10'sd5 : 10'sd3);
          first       <= 6'((first_at + 8'd7) >> 3) + 6'd1;
          chunks      <= {chosen_words, 1'b1};
          shift       <= 3'd7 - spare;
          rotate      <= 4'(spare + 4'd9);
          if (sweeping)
            swept <= swept + 6'd1;
        end
        case ({leaving, ends})
          2'b10:   outstanding <= outstanding + 2'd1;
          2'b01:   outstanding <= outstanding == 2'd0 ? 2'd0 : outstanding - 2'd1;
          default: ;
        endcase
      end
    end

endmodule
