// Calibration loop of the termination. A 6-bit up/down counter drives the replica (always the plain count,
// never the dither leg) and takes one comparator decision every four clocks: the comparator is clocked for
// the last two and its output is sampled on the edge that ends the fourth. The loop is settled while the last
// four counts alternate between n and n+1 away from count 0 and 63, and then offers 2n+1 to the hold
// register. While settled, the first decision that repeats the previous direction raises left in the next
// clock and re-opens settling; the word register keeps its value.
// The pull-up replica pulls its node up against RCAL, so a node above the threshold means it is too strong and
// the count steps down. The NMOS replica pulls its node down against a PMOS replica, so there the same answer
// means it is too weak and the count steps up: the 1992 paper's warning that the second loop runs the other way.
module cal #(
  parameter bit ABOVE_STEPS_DOWN = 1'b1   // 1: pull-up replica on RCAL; 0: NMOS replica under a PMOS replica
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic [5:0] start_count,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic [5:0] count,
  output logic       decided,
  output logic       above,
  output logic       settled,
  output logic       left,
  output logic [6:0] word
);

  localparam logic [5:0] COUNT_RESET = 6'd32;
  localparam logic [5:0] COUNT_TOP   = 6'd63;

  logic [1:0] phase;
  logic [3:0][5:0] history;
  logic [2:0] filled;
  logic       previous_above;
  logic       have_previous;

  // decision timing
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= 2'd0;
      cmp_clk <= 1'b0;
    end else if (!enable || start) begin
      phase   <= 2'd0;
      cmp_clk <= 1'b0;
    end else begin
      phase   <= phase + 2'd1;
      cmp_clk <= (phase == 2'd1) || (phase == 2'd2);
    end

  wire decide = enable && !start && (phase == 2'd3);

  // too strong: step down; saturating at both ends
  wire       stronger = ABOVE_STEPS_DOWN ? cmp_out : !cmp_out;
  wire [5:0] stepped  = stronger ? ((count == 6'd0) ? count : count - 6'd1)
                                 : ((count == COUNT_TOP) ? count : count + 6'd1);

  // counter and window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count          <= COUNT_RESET;
      history        <= '0;
      filled         <= 3'd0;
      above          <= 1'b0;
      previous_above <= 1'b0;
      have_previous  <= 1'b0;
      decided        <= 1'b0;
    end else if (start || !enable) begin
      if (start)
        count <= start_count;
      filled        <= 3'd0;
      have_previous <= 1'b0;
      decided       <= 1'b0;
    end else begin
      decided <= decide;
      if (decide) begin
        count          <= stepped;
        history[0]     <= stepped;
        history[1]     <= history[0];
        history[2]     <= history[1];
        history[3]     <= history[2];
        filled         <= (filled == 3'd4) ? filled : filled + 3'd1;
        previous_above <= above;
        have_previous  <= filled != 3'd0;
        above          <= cmp_out;
      end
    end

  // settle rule, one clock after each decision
  wire alternating = (history[0] == history[2]) && (history[1] == history[3]) && (history[0] != history[1]);
  wire on_rail     = (history[0] == 6'd0) || (history[1] == 6'd0) || (history[0] == COUNT_TOP)
                  || (history[1] == COUNT_TOP);
  wire repeated    = have_previous && (above == previous_above);
  wire [5:0] lower = (history[0] < history[1]) ? history[0] : history[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settled <= 1'b0;
      left    <= 1'b0;
      word    <= 7'd65;
    end else if (start || !enable) begin
      settled <= 1'b0;
      left    <= 1'b0;
    end else begin
      left <= 1'b0;
      if (decided) begin
        if (settled && repeated) begin
          settled <= 1'b0;
          left    <= 1'b1;
        end else if (!settled && filled == 3'd4 && alternating && !on_rail) begin
          settled <= 1'b1;
          word    <= {lower, 1'b1};
        end
      end
    end

endmodule
