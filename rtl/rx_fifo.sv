// Four-word FIFO from the receive clock into clk, with a Gray write pointer. Both clocks come from the same
// source at exactly 2:1, so the receive side writes every word and the read side, once it sees two words
// ahead, reads one word every clock. The synchronised distance then stays at two; a distance of zero or
// four or more means a slipped word and sets the error flag.
// In burst mode a burst writes its words + 1 at one a clock, the first one tagged. The read side starts a
// run at a distance of two and reads exactly that many, one a clock while the read gate is open; with the
// gate low it stops, and the write side stops with the receive clock, so both pointers hold over any gap.
// A word read at a distance of zero or four or more sets the error flag, as a burst that ends short does.
module rx_fifo (
  input  logic        rx_clk,
  input  logic        rx_rst_n,
  input  logic        write,
  input  logic [16:0] write_data,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        burst,
  input  logic        gate,
  input  logic [6:0]  words,
  output logic        running,
  output logic        valid,
  output logic [15:0] read_data,
  output logic        read_first,
  output logic        error
);

  logic [3:0][16:0] memory;
  logic [2:0] write_binary;
  logic [2:0] write_gray;
  logic [2:0] gray_first;
  logic [2:0] gray_second;
  logic [2:0] read_binary;

  // receive side
  wire [2:0] write_next = write_binary + 3'd1;

  always_ff @(posedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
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
  logic       in_run;
  logic [6:0] run_left;    // words of the run still to read after this one

  wire [16:0] head       = memory[read_binary[1:0]];
  wire        burst_read = gate && (in_run || distance >= 3'd2);
  wire        read       = burst ? burst_read : (running || distance >= 3'd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      valid       <= 1'b0;
      read_binary <= 3'd0;
      read_data   <= 16'd0;
      read_first  <= 1'b0;
      error       <= 1'b0;
      in_run      <= 1'b0;
      run_left    <= 7'd0;
    end else if (clear) begin
      running     <= 1'b0;
      valid       <= 1'b0;
      read_binary <= 3'd0;
      read_first  <= 1'b0;
      error       <= 1'b0;
      in_run      <= 1'b0;
      run_left    <= 7'd0;
    end else begin
      valid <= read;
      if (read) begin
        running     <= 1'b1;
        read_data   <= head[15:0];
        read_first  <= head[16];
        read_binary <= read_binary + 3'd1;
        if ((running || burst) && (distance == 3'd0 || distance >= 3'd4))
          error <= 1'b1;
        if (in_run) begin
          run_left <= run_left - 7'd1;
          in_run   <= run_left != 7'd1;
        end else begin
          run_left <= words;
          in_run   <= burst && words != 7'd0;
        end
      end
    end

endmodule
