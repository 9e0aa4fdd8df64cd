// The logic's read gate training on a model of the read path: reset, calibration on fixed replica answers, the load,
// then ALIGN's sweep and its check at the trained GATE, each read answered by a bench DRAM at the DRAM's burst
// timing (BL16 of the gate's training word). The gate stream goes through a model of the serializer path (GATE_T for
// stream bit k of the word launched at TX_CLK rise n changes at t_n + (LATENCY + k) UI + d, the reset's parked high
// while ser_rst is high, AND read mode); the DQS receiver passes DQS_T, delayed by +strobe_ps to its output, while
// the gate is high and the pins are driven, holds while they are released, and rests low while the gate is low;
// the demux rings follow the brief (counter A on CLK_E falling, B on CLK_O falling, both held at 0 by rx_rst; E_A
// and O_(B-1) open; a decision final 0.7 UI after its pad edge). Plusargs: +round_trip_ps (the clk edge that
// launches dram_read to S at the pads), +residual_ps (d), +strobe_ps, +tx_phase_ps (TX_CLK's first rise after
// reset release, in ps), +delay (BURST DELAY, clk cycles); parameter LATENCY (UI).
// Prints: gate, first, last, time_ps (the load of the held words to the edge on which GATE takes the trained
// value), launch_ps (the check read's command edge to the TX_CLK edge that launches its stream positions 0 to 7),
// opens_ps (the check read's GATE_T rise less S less strobe_ps: the opening in the static cycle at the receiver's
// output), aligned; or fail CAUSE, or stuck CLOCKS.
`timescale 1ps / 1fs
module gate_train_tb;

  parameter int LATENCY = 7;

  localparam real CLOCK = 1333.332;
  localparam real UI = CLOCK / 16.0;
  localparam int  LIMIT = 4000;
  localparam logic [15:0] WORD = 16'h3B45;

  logic        clk = 1'b0;
  logic        tx_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_out = 1'b0;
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
    .clk(clk), .rst_n(rst_n), .e(e), .o(o), .cmp_out(cmp_out), .read_command(1'b0), .dram_read(dram_read),
    .cmp_clk(cmp_clk), .cal_en(cal_en), .rep_count(rep_count), .code(code), .pd_en(pd_en), .cmp_sel(cmp_sel),
    .pd_count(pd_count), .pd_ref(pd_ref), .drive_code(drive_code), .odt_code(odt_code), .odt_en(odt_en),
    .drive_en(drive_en), .ctle_en(ctle_en), .rx_rst(rx_rst), .pattern(pattern), .word(word),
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

  // ------------------------------------------------------------ bench DRAM: pads driven, DQS_T and DQ
  logic driven = 1'b0, dqs = 1'b0, dq = 1'b1;
  realtime command_at = 0, check_command = 0;

  task automatic burst(input logic [15:0] value);
    #(round_trip);
    driven = 1'b1; dqs = 1'b0; dq = 1'b1;
    #(2.0 * UI) dqs = 1'b1;
    #(UI) dqs = 1'b0;
    for (int index = 0; index < 16; index++) begin
      #(UI);
      dqs = !index[0];
      dq  = value[index];
    end
    #(UI) dqs = 1'b0; dq = 1'b1;
    #(UI) driven = 1'b0;
  endtask

  // on the clk edge that launches it
  always @(posedge dram_read) begin
      command_at = $realtime;
      if (dut.gate_training.phase == 2'd2 && check_command == 0)
        check_command = $realtime;
      fork
        burst(pattern ? 16'h0000 : WORD);
      join_none
    end

  // ------------------------------------------------------------ serializer path: GATE_T
  logic gate_t = 1'b0;
  realtime launched [0:1];
  realtime launch_at = 0, opens_at = 0;

  `include "read_path_model.svh"

  // the check read's stream: its first TX_CLK edge that fires it, and its gate's rise
  always @(posedge gate_t)
    if (check_command != 0 && opens_at == 0 && $realtime > check_command)
      opens_at = $realtime;
  always @(posedge tx_clk)
    if (check_command != 0 && launch_at == 0 && $realtime > check_command && dut.read_side.fire)
      launch_at = $realtime + CLOCK / 2.0;

  // ------------------------------------------------------------ run
  `include "register_port.svh"

  int          clocks = 0;
  realtime     loaded_at = 0, set_at = 0;
  logic [15:0] value;

  always @(posedge clk) begin
    if (rst_n)
      clocks <= clocks + 1;
    if (loaded_at == 0 && dut.hold_load && dut.idle)
      loaded_at = $realtime;
    if (set_at == 0 && dut.set_gate)
      set_at = $realtime;
  end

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
    write_register(5'h00, 16'h0001);
    write_register(5'h0F, {2'b00, delay[5:0], 8'h01});

    wait (dut.sequencer.state == 3'd4 || fail || clocks >= LIMIT);
    if (dut.sequencer.state == 3'd4) begin
      read_register(5'h10, value);
      $display("gate %0d", value[5:0]);
      read_register(5'h0D, value);
      $display("first %0d", value[5:0]);
      $display("last %0d", value[13:8]);
      $display("time_ps %0.3f", set_at - loaded_at);
      $display("launch_ps %0.3f", launch_at - check_command);
      $display("opens_ps %0.3f", opens_at - check_command - round_trip - strobe);
      $display("aligned 1");
    end else if (fail) begin
      read_register(5'h01, value);
      $display("fail %0d", value[6:3]);
    end else
      $display("stuck %0d", clocks);
    $finish;
  end

endmodule
