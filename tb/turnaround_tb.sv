// The logic through one turnaround, as the stimulus of the pin slice's transistor bench: reset, calibration on fixed
// replica answers, the load, the gate's training and CHECK on the same read-path model as gate_train_tb (a bench DRAM
// at the DRAM's burst timing, the serializer path of the gate stream, the DQS receiver and the demux rings), then
// MODE write, one write burst of WRITE_WORDS words of PRBS7 from the logic's source (preamble and postamble of one
// period each), MODE read asked for while the burst is busy (so the change comes as soon as the logic allows it),
// and one controller read of READ_WORDS words at the trained GATE, sent on the first clk edge that takes it (the read
// commands open once the gate stream runs), then stop. The bench DRAM answers CHECK's
// and the last read with PRBS7 running on, and that read's words must come back as it sent them.
// Plusargs as gate_train_tb: +round_trip_ps, +residual_ps, +strobe_ps, +tx_phase_ps, +delay; parameter LATENCY.
// Prints, times in ps:
//   clk T, tx T                      every rise of clk and of tx_clk
//   out T TD TS SER_RST RX_RST TCK_EN ODT_EN DRIVE_EN CTLE_EN DRAM_READ
//                                    the logic's pin outputs after reset release and after every edge that changed
//                                    one (td in hex), at that edge's time
//   gate P, first F, last L, delay D the training's result and the coarse delay
//   write_burst WORDS PREAMBLE POSTAMBLE
//   read_command T                   the clk edge that took the last read (dram_read rises on it)
//   dram_word W, read_word W         that read's words as the DRAM sent them and as the logic read them (hex)
//   end T
// or fail CAUSE, or stuck CLOCKS.
`timescale 1ps / 1fs
module turnaround_tb;

  parameter int LATENCY = 7;

  localparam real CLOCK = 1333.332;
  localparam real UI = CLOCK / 16.0;
  localparam int  LIMIT = 8000;
  localparam logic [15:0] WORD = 16'h3B45;
  localparam int  READ_WORDS = 4;     // 64 bits
  localparam int  WRITE_WORDS = 5;    // 80 bits

  logic        clk = 1'b0;
  logic        tx_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_out = 1'b0;
  logic        read_command = 1'b0;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [7:0]  e = 8'd0, o = 8'd0;
  logic        cmp_clk, cal_en, dram_read, rx_rst, pattern, word_valid, settled, left, done, fail;
  logic        pd_en, cmp_sel, odt_en, drive_en, ctle_en, tck_en, ser_rst, ts;
  logic [5:0]  rep_count, pd_count;
  logic [6:0]  code, pd_ref, drive_code, odt_code;
  logic [7:0]  td;
  logic [15:0] word, reg_rdata;

  munodt_logic #(.LATENCY(LATENCY)) dut (
    .clk(clk), .rst_n(rst_n), .e(e), .o(o), .cmp_out(cmp_out), .read_command(read_command),
    .dram_read(dram_read), .cmp_clk(cmp_clk), .cal_en(cal_en), .rep_count(rep_count), .code(code), .pd_en(pd_en),
    .cmp_sel(cmp_sel), .pd_count(pd_count), .pd_ref(pd_ref), .drive_code(drive_code), .odt_code(odt_code),
    .odt_en(odt_en), .drive_en(drive_en), .ctle_en(ctle_en), .rx_rst(rx_rst), .pattern(pattern), .word(word),
    .word_valid(word_valid), .settled(settled), .left(left), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .done(done), .fail(fail), .tx_clk(tx_clk), .write_command(1'b0),
    .wdata(16'd0), .wvalid(1'b0), .wready(), .tck_en(tck_en), .ser_rst(ser_rst), .ts(ts), .td(td)
  );

  real round_trip = 20600.0, residual = 21.0, strobe = 20.0, tx_phase = 100.0;
  int  delay = 8;

  always #(CLOCK / 2.0) clk = !clk;

  // TX_CLK at exactly half clk's period from tx_phase on
  initial begin
    #(tx_phase);
    forever #(CLOCK / 4.0) tx_clk = !tx_clk;
  end

  // replicas: the pull-up loop holds 87 and the pull-down loop 61
  always @(posedge cmp_clk)
    cmp_out <= cmp_sel ? ({pd_count, 1'b0} < 7'd61) : ({rep_count, 1'b0} > 7'd87);

  // ------------------------------------------------------------ trace
  logic [15:0] outputs, shown;
  logic        tracing = 1'b0;

  assign outputs = {td, ts, ser_rst, rx_rst, tck_en, odt_en, drive_en, ctle_en, dram_read};

  task automatic show(input realtime at);
    $display("out %0.3f %02h %b %b %b %b %b %b %b %b", at, td, ts, ser_rst, rx_rst, tck_en, odt_en, drive_en,
             ctle_en, dram_read);
    shown = outputs;
  endtask

  // every output is a register on one of the two rising edges: read them 1 fs after it
  always @(posedge clk) begin
    realtime at;
    at = $realtime;
    $display("clk %0.3f", at);
    #0.001;
    if (tracing && outputs !== shown)
      show(at);
  end

  always @(posedge tx_clk) begin
    realtime at;
    at = $realtime;
    $display("tx %0.3f", at);
    #0.001;
    if (tracing && outputs !== shown)
      show(at);
  end

  // ------------------------------------------------------------ bench DRAM: pads driven, DQS_T and DQ
  logic       driven = 1'b0, dqs = 1'b0, dq = 1'b1;
  logic [6:0] dram_prbs = 7'h7F;
  logic       last_read = 1'b0;
  logic [15:0][15:0] last_words;

  // one burst of `words` words from the clk edge that launched its read
  task automatic burst(input int words, input logic [255:0] values);
    #(round_trip);
    driven = 1'b1; dqs = 1'b0; dq = 1'b1;
    #(2.0 * UI) dqs = 1'b1;
    #(UI) dqs = 1'b0;
    for (int index = 0; index < 16 * words; index++) begin
      #(UI);
      dqs = !index[0];
      dq  = values[index];   // word index / 16, bit 0 first
    end
    #(UI) dqs = 1'b0; dq = 1'b1;
    #(UI) driven = 1'b0;
  endtask

  // the training word in ALIGN, else BURST WORDS words of PRBS7 running on
  always @(posedge dram_read) begin
    logic [15:0][15:0] values;
    logic [22:0] next;
    int          words;
    words = pattern ? (dut.burst_words == 4'd0 ? 16 : int'(dut.burst_words)) : 1;
    for (int index = 0; index < 16; index++)
      values[index] = WORD;
    if (pattern)
      for (int index = 0; index < words; index++) begin
        next = lfsr_pkg::prbs7_run16(dram_prbs);
        dram_prbs = next[22:16];
        values[index] = next[15:0];
      end
    if (last_read)
      last_words = values;
    fork
      burst(words, values);
    join_none
  end

  // ------------------------------------------------------------ serializer path: GATE_T
  logic gate_t = 1'b0;

  `include "read_path_model.svh"

  // ------------------------------------------------------------ run
  `include "register_port.svh"

  int          clocks = 0;
  int          received = 0;
  logic [15:0] value;
  logic [15:0] read_words [0:15];

  always @(posedge clk) begin
    if (rst_n)
      clocks <= clocks + 1;
    if (last_read && word_valid && received < READ_WORDS) begin
      read_words[received] = word;
      received <= received + 1;
    end
  end

  task automatic stop_if_stuck();
    if (fail) begin
      read_register(5'h01, value);
      $display("fail %0d", value[6:3]);
      $finish;
    end
    if (clocks >= LIMIT) begin
      $display("stuck %0d", clocks);
      $finish;
    end
  endtask

  initial begin
    void'($value$plusargs("round_trip_ps=%f", round_trip));
    void'($value$plusargs("residual_ps=%f", residual));
    void'($value$plusargs("strobe_ps=%f", strobe));
    void'($value$plusargs("tx_phase_ps=%f", tx_phase));
    void'($value$plusargs("delay=%d", delay));
    if (delay < 0 || delay > 63 || round_trip <= 0.0 || residual < 0.0 || strobe < 0.0) begin
      $display("error: +delay 0..63, +round_trip_ps > 0, +residual_ps and +strobe_ps >= 0");
      $finish;
    end
    #(10.0 * CLOCK + 100.0);
    rst_n = 1'b1;
    #0.001;
    tracing = 1'b1;
    show($realtime - 0.001);
    write_register(5'h00, 16'h0001);
    // CHECK's reads and the last one of READ_WORDS words
    write_register(5'h0F, {2'b00, delay[5:0], 4'd0, 4'(READ_WORDS)});

    wait (done || fail || clocks >= LIMIT);
    stop_if_stuck();
    read_register(5'h10, value);
    $display("gate %0d", value[5:0]);
    read_register(5'h0D, value);
    $display("first %0d", value[5:0]);
    $display("last %0d", value[13:8]);
    $display("delay %0d", delay);

    // write mode, then one burst of PRBS7 as soon as the transmit side is ready
    wait (!dut.reading);
    write_register(5'h11, 16'h0002);
    do read_register(5'h16, value); while (!value[1] && clocks < LIMIT);
    stop_if_stuck();
    write_register(5'h14, 16'(WRITE_WORDS));
    $display("write_burst %0d 1 1", WRITE_WORDS);
    write_register(5'h00, 16'h0011);
    // read mode asked for during the burst: it waits for the burst's end and the serializer's reset
    write_register(5'h11, 16'h0001);
    read_register(5'h16, value);
    if (!value[0]) begin
      $display("error: the write burst was not busy when read mode was asked for");
      $finish;
    end

    // the read on the first clk edge that takes it
    @(negedge clk);
    while (!dut.reads_open && clocks < LIMIT)
      @(negedge clk);
    stop_if_stuck();
    last_read = 1'b1;
    read_command = 1'b1;
    @(posedge clk);
    $display("read_command %0.3f", $realtime);
    @(negedge clk);
    read_command = 1'b0;
    wait (received == READ_WORDS || fail || clocks >= LIMIT);
    stop_if_stuck();
    // the read side's reset up again after the last sample
    wait (rx_rst);
    repeat (4) @(posedge clk);
    for (int index = 0; index < READ_WORDS; index++)
      $display("dram_word %04h", last_words[index]);
    for (int index = 0; index < READ_WORDS; index++)
      $display("read_word %04h", read_words[index]);
    $display("end %0.3f", $realtime);
    $finish;
  end

endmodule
