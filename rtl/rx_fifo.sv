// Four-word FIFO from the transmit clock's read side into clk, with a Gray write pointer that two clk registers
// take. The read side reads one word a clock whenever it sees one; the read side of TX_CLK writes at most one word
// in two TX_CLK periods, one a clk, so the FIFO never holds more than two. A distance of five or more (a word
// overwritten) sets the error flag.
module rx_fifo (
  input  logic        tx_clk,
  input  logic        tx_rst_n,
  input  logic        write,
  input  logic [17:0] write_data,   // {mark, first, word}
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  output logic        valid,
  output logic [17:0] read_data,
  output logic        error
);

  logic [3:0][17:0] memory;
  logic [2:0] write_binary;
  logic [2:0] write_gray;
  logic [2:0] gray_first;
  logic [2:0] gray_second;
  logic [2:0] read_binary;

  // write side
  wire [2:0] write_next = write_binary + 3'd1;

  always_ff @(posedge tx_clk or negedge tx_rst_n)
    if (!tx_rst_n) begin
      memory       <= '0;
      write_binary <= 3'd0;
      write_gray   <= 3'd0;
    end else if (write) begin
      memory[write_binary[1:0]] <= write_data;
      write_binary              <= write_next;
      write_gray                <= write_next ^ (write_next >> 1);
    end

  // write pointer into clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_first  <= 3'd0;
      gray_second <= 3'd0;
    end else if (clear) begin
      gray_first  <= 3'd0;
      gray_second <= 3'd0;
    end else begin
      gray_first  <= write_gray;
      gray_second <= gray_first;
    end

  wire [2:0] write_seen = {gray_second[2], gray_second[2] ^ gray_second[1],
                           gray_second[2] ^ gray_second[1] ^ gray_second[0]};
  wire [2:0] distance   = write_seen - read_binary;

  // read side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid       <= 1'b0;
      read_binary <= 3'd0;
      read_data   <= 18'd0;
      error       <= 1'b0;
    end else if (clear) begin
      valid       <= 1'b0;
      read_binary <= 3'd0;
      error       <= 1'b0;
    end else begin
      valid <= distance != 3'd0;
      if (distance != 3'd0) begin
        read_data   <= memory[read_binary[1:0]];
        read_binary <= read_binary + 3'd1;
      end
      if (distance >= 3'd5)
        error <= 1'b1;
    end

endmodule
