// Read window of burst mode. A read command, one clk pulse, opens a window DELAY clocks after the edge that
// samples it, for LENGTH clocks. opening is high in the clock before a window begins and holding while one
// goes on; the sequencer makes the read gate from them. A command that opens a window while one is still
// open restarts it, so commands must lie at least LENGTH + 1 clocks apart for the gate to drop between them.
module gate (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       read_command,
  input  logic [5:0] delay,
  input  logic [7:0] length,
  output logic       opening,
  output logic       holding
);

  // commands[k]: the command sampled k + 1 edges ago
  logic [62:0] commands;
  logic [7:0]  left;

  wire due = (delay == 6'd0) ? read_command : commands[delay - 6'd1];

  assign opening = due && length != 8'd0;
  assign holding = left != 8'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      commands <= '0;
      left     <= 8'd0;
    end else begin
      commands <= {commands[61:0], read_command};
      if (opening)
        left <= length - 8'd1;
      else if (holding)
        left <= left - 8'd1;
    end

endmodule
