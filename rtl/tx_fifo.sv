// Eight-word FIFO from clk into the transmit clock, the other way from rx_fifo. clk writes 16-bit words, each
// tagged as a burst's last or not; the transmit side takes each word as two 8-bit halves, low half first, one a
// TX_CLK period, so at exactly 2:1 both sides move one word a clk. Each side sees the other's Gray pointer through
// two registers of its own clock, so it judges late and safe: the write side sees the FIFO fuller than it is and
// the read side emptier. clear holds the clk side empty outside write mode, and flush the transmit side in read mode,
// where TX_CLK runs on for the read gate's stream.
module tx_fifo (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        write,
  input  logic [16:0] write_data,   // {last, word}
  output logic        full,
  input  logic        tx_clk,
  input  logic        tx_rst_n,
  input  logic        flush,
  input  logic        take,         // the half at the head leaves on this edge
  output logic        available,    // a word at the head
  output logic [7:0]  half,         // the head's low half, then its high half
  output logic        last          // the head is the high half of a burst's last word
);

  logic [7:0][16:0] memory;
  logic [3:0] write_binary;
  logic [3:0] write_gray;
  logic [3:0] read_first;     // read pointer into clk
  logic [3:0] read_second;
  logic [3:0] gray_first;     // write pointer into the transmit clock
  logic [3:0] gray_second;
  logic [3:0] read_binary;
  logic [3:0] read_gray;
  logic       high;

  // clk side
  wire [3:0] write_next = write_binary + 4'd1;
  // eight ahead: the Gray codes differ in their two top bits only
  assign full = write_gray == {~read_second[3:2], read_second[1:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      memory       <= '0;
      write_binary <= 4'd0;
      write_gray   <= 4'd0;
    end else if (clear) begin
      write_binary <= 4'd0;
      write_gray   <= 4'd0;
    end else if (write && !full) begin
      memory[write_binary[2:0]] <= write_data;
      write_binary              <= write_next;
      write_gray                <= write_next ^ (write_next >> 1);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_first  <= 4'd0;
      read_second <= 4'd0;
    end else if (clear) begin
      read_first  <= 4'd0;
      read_second <= 4'd0;
    end else begin
      read_first  <= read_gray;
      read_second <= read_first;
    end

  // transmit side: equal Gray pointers are an empty FIFO, with no conversion before the compare
  wire [16:0] head      = memory[read_binary[2:0]];
  wire [3:0]  read_next = read_binary + 4'd1;
  assign available = gray_second != read_gray;
  assign half      = high ? head[15:8] : head[7:0];
  assign last      = high && head[16];

  always_ff @(posedge tx_clk or negedge tx_rst_n)
    if (!tx_rst_n) begin
      gray_first  <= 4'd0;
      gray_second <= 4'd0;
      read_binary <= 4'd0;
      read_gray   <= 4'd0;
      high        <= 1'b0;
    end else if (flush) begin
      gray_first  <= 4'd0;
      gray_second <= 4'd0;
      read_binary <= 4'd0;
      read_gray   <= 4'd0;
      high        <= 1'b0;
    end else begin
      gray_first  <= write_gray;
      gray_second <= gray_first;
      if (take && available) begin
        high <= !high;
        if (high) begin
          read_binary <= read_next;
          read_gray   <= read_next ^ (read_next >> 1);
        end
      end
    end

endmodule
