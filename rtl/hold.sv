// Hold register of the held word E
module hold (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       idle,
  input  logic [6:0] word,
  output logic [6:0] code,
  output logic       loaded
);

  // 65 is the word of the start count; at 0 the code cells would float the strobe
  localparam logic [6:0] CODE_RESET = 7'd65;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= CODE_RESET;
      loaded <= 1'b0;
    end else if (load && idle) begin
      code   <= word;
      loaded <= 1'b1;
    end

endmodule
