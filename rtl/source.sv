// Write data: PRBS7 (x^7 + x^6 + 1, the read side's checker's polynomial and bit order: bit 0 of a word is sent
// first, and the generator's bit 0 is its newest bit), the training word, or the controller's words on wdata. The
// generator starts from all ones, the model's seed, and steps 16 bits on each word taken, so its words run on
// across bursts as one sequence.
module source #(
  parameter logic [15:0] TRAINING = 16'h0000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  select,     // 0 PRBS7, 1 training word, 2 and 3 the port
  input  logic        take,
  input  logic [15:0] wdata,
  input  logic        wvalid,
  output logic [15:0] word,
  output logic        valid
);

  localparam logic [1:0] PRBS = 2'd0, TRAINING_WORD = 2'd1;
  localparam logic [6:0] SEED = 7'h7F;

  logic [6:0] state;

  wire [22:0] next = lfsr_pkg::prbs7_run16(state);

  wire port = select[1];
  assign valid = port ? wvalid : 1'b1;
  assign word  = port ? wdata : (select == TRAINING_WORD ? TRAINING : next[15:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= SEED;
    else if (take && select == PRBS)
      state <= next[22:16];

endmodule
