// Write bursts. A write command (write_command, or CTRL's WRITE bit) is taken in write mode with no mode change
// pending, the transmit side ready and no burst in progress, and WORDS not 0; any other is refused and flagged. The
// clk side then pushes WORDS words of the chosen source into the FIFO, one a clock while it has room, the last one
// tagged; on the port a word moves on a clock with wvalid and wready. The transmit side waits with the serializer
// in reset (ser_rst high, ts low, td parked high) until it sees a word, then releases the serializer for one
// lead-in period (ts low, td parked: DQ's post slice leaves the reset's full high for the repeated-high level a
// period before the preamble), then PREAMBLE periods of ts high with td parked, the words' halves (low half first,
// td[0] the first bit), POSTAMBLE periods of ts high, and the serializer in reset again. The data follow the
// lead-in and the preamble (the lead-in alone with PREAMBLE 0), so they leave a fixed time after the release, and a
// burst's first bit a fixed time after its command. A word that the port delivers late is an underflow: its period
// sends the park value and the words keep their order, later. The burst is busy until the clk side sees its end, and
// PREAMBLE and POSTAMBLE may change only while no burst is busy. In read mode, while the pins' mode asks for it
// (stream), the same registers carry the read side's gate stream: ser_rst low, ts low, td the gate inverted (the
// read gate opens on the serializer's output low, so that the serializer's reset, which parks it high, keeps the
// gate shut); when stream falls the serializer goes back to reset, parked, on the fourth TX_CLK edge at the
// latest, and streaming tells the clk side which of the two it launched last (rtl/mode.sv). Every output in
// TX_CLK is a register.
module write #(
  parameter logic [15:0] TRAINING = 16'h0000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write_mode,   // write mode in effect; low holds the clk side empty
  input  logic        enabled,      // write mode in effect, no change pending
  input  logic        command,
  input  logic [7:0]  words,
  input  logic [1:0]  select,
  input  logic [3:0]  preamble,
  input  logic [3:0]  postamble,
  input  logic        flags_clear,
  input  logic [15:0] wdata,
  input  logic        wvalid,
  output logic        wready,
  output logic        busy,
  output logic        ready,
  output logic        refused,
  output logic        underflow,
  output logic [7:0]  bursts,
  input  logic        tx_clk,
  input  logic        tx_rst_n,
  input  logic        stream,       // clk level: the gate stream takes the serializer
  input  logic [7:0]  gate_td,
  output logic        streaming,    // the last edge launched a gate-stream period
  output logic        ser_rst,
  output logic        ts,
  output logic [7:0]  td
);

  localparam logic [1:0] PRBS = 2'd0;     // 2 and 3 are the port
  localparam logic [7:0] PARK = 8'hFF;    // DQ high, as the serializer parks it

  // ---------------------------------------------------------------- clk side

  logic [7:0]  left;           // words still to push
  logic [1:0]  selected;
  logic        full;
  logic [15:0] word;
  logic        word_valid;
  logic        ended_first, ended_second, ended_seen;
  logic        missing_first, missing_second;
  logic        ready_first;
  logic        ended, missing;  // transmit side

  wire pushing = left != 8'd0 && !full;
  wire push    = pushing && word_valid;
  wire accept  = command && enabled && ready && !busy && words != 8'd0;
  wire end_seen = ended_second != ended_seen;
  assign wready = pushing && selected[1];

  source #(.TRAINING(TRAINING)) pattern (
    .clk   (clk),
    .rst_n (rst_n),
    .select(selected),
    .take  (push),
    .wdata (wdata),
    .wvalid(wvalid),
    .word  (word),
    .valid (word_valid)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left      <= 8'd0;
      selected  <= PRBS;
      busy      <= 1'b0;
      ended_seen <= 1'b0;
      bursts    <= 8'd0;
    end else if (!write_mode) begin
      left       <= 8'd0;
      busy       <= 1'b0;
      ended_seen <= 1'b0;
    end else if (accept) begin
      left     <= words;
      selected <= select;
      busy     <= 1'b1;
    end else begin
      if (push)
        left <= left - 8'd1;
      if (end_seen) begin
        ended_seen <= ended_second;
        busy       <= 1'b0;
        bursts     <= bursts + 8'd1;
      end
    end

  // flags: sticky until CLEAR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      refused   <= 1'b0;
      underflow <= 1'b0;
    end else if (flags_clear) begin
      refused   <= 1'b0;
      underflow <= 1'b0;
    end else begin
      if (command && !accept)
        refused <= 1'b1;
      if (write_mode && end_seen && missing_second)
        underflow <= 1'b1;
    end

  // the transmit side's state into clk: out of reset, the burst's end (a toggle) and its underflow
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready_first    <= 1'b0;
      ready          <= 1'b0;
      ended_first    <= 1'b0;
      ended_second   <= 1'b0;
      missing_first  <= 1'b0;
      missing_second <= 1'b0;
    end else if (!write_mode) begin
      ready_first    <= 1'b0;
      ready          <= 1'b0;
      ended_first    <= 1'b0;
      ended_second   <= 1'b0;
      missing_first  <= 1'b0;
      missing_second <= 1'b0;
    end else begin
      ready_first    <= tx_rst_n;
      ready          <= ready_first;
      ended_first    <= ended;
      ended_second   <= ended_first;
      missing_first  <= missing;
      missing_second <= missing_first;
    end

  // ---------------------------------------------------------------- transmit side

  logic       available, last;
  logic [1:0] reading_sync;
  logic       reading;        // stream as seen in TX_CLK
  logic [7:0] half;
  logic [2:0] phase;
  logic [3:0] count;           // preamble or postamble periods still to send

  localparam logic [2:0] IDLE = 3'd0, LEAD = 3'd1, PREAMBLE = 3'd2, DATA = 3'd3, POSTAMBLE = 3'd4;

  // a data period takes the head's half on the edge that launches it
  wire data_period = (phase == LEAD && preamble == 4'd0) || (phase == PREAMBLE && count == 4'd0) || phase == DATA;
  wire take        = data_period && available;

  tx_fifo fifo (
    .clk       (clk),
    .rst_n     (rst_n),
    .clear     (!write_mode),
    .write     (push),
    .write_data({left == 8'd1, word}),
    .full      (full),
    .tx_clk    (tx_clk),
    .tx_rst_n  (tx_rst_n),
    .flush     (reading),
    .take      (take),
    .available (available),
    .half      (half),
    .last      (last)
  );


  always_ff @(posedge tx_clk or negedge tx_rst_n)
    if (!tx_rst_n) begin
      reading_sync <= 2'b00;
      streaming    <= 1'b0;
    end else begin
      reading_sync <= {reading_sync[0], stream};
      streaming    <= reading_sync[1];
    end

  assign reading = reading_sync[1];

  always_ff @(posedge tx_clk or negedge tx_rst_n)
    if (!tx_rst_n) begin
      phase   <= IDLE;
      count   <= 4'd0;
      ser_rst <= 1'b1;
      ts      <= 1'b0;
      td      <= PARK;
      ended   <= 1'b0;
      missing <= 1'b0;
    end else if (reading) begin
      ser_rst <= 1'b0;
      ts      <= 1'b0;
      td      <= ~gate_td;
      phase   <= IDLE;
      ended   <= 1'b0;
      missing <= 1'b0;
    end else if (data_period) begin
      ser_rst <= 1'b0;
      ts      <= 1'b1;
      td      <= available ? half : PARK;
      if (!available)
        missing <= 1'b1;
      if (take && last) begin
        phase <= POSTAMBLE;
        count <= postamble;
      end else
        phase <= DATA;
    end else
      case (phase)
        IDLE:
          if (available) begin
            // the lead-in releases the serializer, DQS still parked
            ser_rst <= 1'b0;
            td      <= PARK;
            missing <= 1'b0;
            phase   <= LEAD;
          end else begin
            ser_rst <= 1'b1;
            ts      <= 1'b0;
            td      <= PARK;
          end
        LEAD: begin
          ts    <= 1'b1;
          td    <= PARK;
          phase <= PREAMBLE;
          count <= preamble - 4'd1;
        end
        PREAMBLE: begin
          td    <= PARK;
          count <= count - 4'd1;
        end
        POSTAMBLE:
          if (count != 4'd0) begin
            td    <= PARK;
            count <= count - 4'd1;
          end else begin
            ser_rst <= 1'b1;
            ts      <= 1'b0;
            td      <= PARK;
            ended   <= !ended;
            phase   <= IDLE;
          end
        default: ;
      endcase

endmodule
