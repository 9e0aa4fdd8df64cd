// Read window of burst mode. A read command, one clk pulse, opens a window DELAY clocks after the edge that
// samples it, for LENGTH clocks. opening is high in the clock before a window begins, holding while one goes
// on and lasting while it goes on for two clocks more; the sequencer makes the read gate and the demux reset
// from them. A command that opens a window while one is still open restarts it, so commands must lie at least
// LENGTH + 1 clocks apart for the gate to drop between them.
module gate (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       read_command,
  input  logic [5:0] delay,
  input  logic [7:0] length,
  output logic       opening,
  output logic       holding,
  output logic       lasting
);

  // commands[k]: the command sampled k + 1 edges ago
  logic [62:0] commands;
  logic [7:0]  left;       // clocks of the window still to come, this one included

  // DELAY selects and LENGTH loads with no arithmetic between them; with a subtraction before the mux and a
  // decrement shared by the load, the flow's global routing left 13 ps of setup slack on this path
  wire [63:0] pipeline = {commands, read_command};
  assign opening = pipeline[delay] && length != 8'd0;
  assign holding = left[7:1] != 7'd0;
  assign lasting = left[7:2] != 6'd0 || left[1:0] == 2'd3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      commands <= '0;
      left     <= 8'd0;
    end else begin
      commands <= pipeline[62:0];
      if (opening)
        left <= length;
      else if (left != 8'd0)
        left <= left - 8'd1;
    end

endmodule
