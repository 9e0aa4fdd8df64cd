// Gate training, clk side. From start, SWEEP training reads of BL16, one every SPACING clocks, with gate positions
// 0, 1, ... SWEEP - 1 UI in turn (the commands' own counter, in gate.sv); each burst's word comes back in order
// and passes when it is the training word with the preamble's mark. The first and last passing positions are kept;
// GATE is set to their middle, rounded down (toward the earlier position) when they are an odd number apart. With
// no passing position the sweep ends in none. Then CHECKS reads at the new GATE must each pass (aligned), or
// the check fails (misaligned).
module train #(
  parameter logic [15:0] WORD = 16'h3B45,
  parameter int          SWEEP = 48,
  parameter int          CHECKS = 2,
  parameter int          SPACING = 8       // clocks between training reads: 7 + 1 word
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,       // one clock: a new sweep
  input  logic        stop,        // leaving the state that trains
  input  logic        word_valid,
  input  logic [17:0] word,        // {mark, first, word}
  output logic        read,        // one clock: a training read
  output logic        sweeping,
  output logic        set_gate,    // one clock: GATE takes gate_value
  output logic [5:0]  gate_value,
  output logic [5:0]  first_pass,
  output logic [5:0]  last_pass,
  output logic        trained,     // the last sweep set GATE
  output logic        none,        // the last sweep found no passing position
  output logic        aligned,
  output logic        misaligned
);

  localparam logic [1:0] IDLE = 2'd0, SWEEPING = 2'd1, CHECKING = 2'd2;

  logic [1:0] phase;
  logic [5:0] issued, judged;
  logic [3:0] wait_count;
  logic       passed_any, failed_one;

  wire due    = wait_count == 4'd0;
  wire limit  = phase == SWEEPING ? issued == 6'(SWEEP) : issued == 6'(CHECKS);
  wire result = word_valid && word[16];
  wire passes = word[17] && word[15:0] == WORD;
  wire [6:0] middle = {1'b0, first_pass} + {1'b0, last_pass};

  assign sweeping = phase == SWEEPING;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      issued     <= 6'd0;
      judged     <= 6'd0;
      wait_count <= 4'd0;
      passed_any <= 1'b0;
      failed_one <= 1'b0;
      read       <= 1'b0;
      set_gate   <= 1'b0;
      gate_value <= 6'd0;
      first_pass <= 6'd0;
      last_pass  <= 6'd0;
      trained    <= 1'b0;
      none       <= 1'b0;
      aligned    <= 1'b0;
      misaligned <= 1'b0;
    end else begin
      read     <= 1'b0;
      set_gate <= 1'b0;
      if (stop) begin
        phase      <= IDLE;
        aligned    <= 1'b0;
        misaligned <= 1'b0;
      end else if (start) begin
        phase      <= SWEEPING;
        issued     <= 6'd0;
        judged     <= 6'd0;
        wait_count <= 4'd0;
        passed_any <= 1'b0;
        failed_one <= 1'b0;
        trained    <= 1'b0;
        none       <= 1'b0;
        aligned    <= 1'b0;
        misaligned <= 1'b0;
      end else if (phase != IDLE) begin
        // reads at a fixed spacing
        if (!limit) begin
          wait_count <= due ? 4'(SPACING - 1) : wait_count - 4'd1;
          if (due) begin
            read   <= 1'b1;
            issued <= issued + 6'd1;
          end
        end
        if (result) begin
          judged <= judged + 6'd1;
          if (phase == SWEEPING) begin
            if (passes) begin
              if (!passed_any)
                first_pass <= judged;
              last_pass  <= judged;
              passed_any <= 1'b1;
            end
          end else if (!passes)
            failed_one <= 1'b1;
        end
        // the sweep's last result: GATE at the middle of the passing range
        if (phase == SWEEPING && judged == 6'(SWEEP)) begin
          issued     <= 6'd0;
          judged     <= 6'd0;
          wait_count <= 4'd0;
          if (passed_any) begin
            set_gate   <= 1'b1;
            gate_value <= middle[6:1];
            trained    <= 1'b1;
            phase      <= CHECKING;
          end else begin
            none  <= 1'b1;
            phase <= IDLE;
          end
        end
        if (phase == CHECKING && judged == 6'(CHECKS)) begin
          aligned    <= !failed_one;
          misaligned <= failed_one;
          phase   <= IDLE;
        end
      end
    end

endmodule
