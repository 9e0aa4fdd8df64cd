// The logic alone on replica curves: calibration from reset until the hold registers load E and F, or, with no
// pull-down table, until the pull-up loop first settles and its word goes to the pull-down pair as pd_ref
`timescale 1ps / 1fs
module held_code_tb;

  localparam real HALF_PERIOD = 666.666;   // clk 750 MHz
  localparam int  LIMIT = 70000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_out = 1'b0;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic        cmp_clk, cal_en, dram_read, rx_rst, pattern, word_valid, settled, left, done, fail;
  logic        pd_en, cmp_sel, odt_en, drive_en, ctle_en;
  logic [5:0]  rep_count, pd_count;
  logic [6:0]  code, pd_ref, drive_code, odt_code;
  logic [15:0] word, reg_rdata;

  // Comparator answers, 1: node above the threshold. The pull-up table is indexed by the pull-up replica's fins
  // (0..127), the pull-down table by the NMOS replica's fins; each has one row of 128 for each decision in turn,
  // counted over both loops (+rows=N, the last row standing for every later decision), or one row for all.
  localparam int ROWS_MAX = 1024;
  logic        above_up   [0:ROWS_MAX * 128 - 1];
  logic        above_down [0:ROWS_MAX * 128 - 1];
  int          rows = 1;
  int          decision = 0;
  logic        with_down = 1'b0;

  munodt_logic dut (
    .clk(clk), .rst_n(rst_n), .e(8'd0), .o(8'd0), .cmp_out(cmp_out), .read_command(1'b0),
    .dram_read(dram_read), .cmp_clk(cmp_clk),
    .cal_en(cal_en), .rep_count(rep_count), .code(code), .pd_en(pd_en), .cmp_sel(cmp_sel), .pd_count(pd_count),
    .pd_ref(pd_ref), .drive_code(drive_code), .odt_code(odt_code), .odt_en(odt_en), .drive_en(drive_en),
    .ctle_en(ctle_en), .rx_rst(rx_rst), .pattern(pattern), .word(word),
    .word_valid(word_valid), .settled(settled), .left(left), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .done(done), .fail(fail), .tx_clk(1'b0), .write_command(1'b0),
    .wdata(16'd0), .wvalid(1'b0), .wready(), .tck_en(), .ser_rst(), .ts(), .td()
  );

  always #(HALF_PERIOD) clk = !clk;

  always @(posedge cmp_clk) begin
    if (cmp_sel)
      cmp_out <= above_down[(decision < rows ? decision : rows - 1) * 128 + {pd_count, 1'b0}];
    else
      cmp_out <= above_up[(decision < rows ? decision : rows - 1) * 128 + {rep_count, 1'b0}];
    decision <= decision + 1;
  end

  // trace: one line a decision, after the settle rule has run on it
  int     trace;
  int     clocks = 0;
  logic   up_evaluated = 1'b0, down_evaluated = 1'b0;
  realtime released, loaded_at;
  logic   loaded = 1'b0;

  always @(posedge clk) begin
    if (rst_n)
      clocks <= clocks + 1;
    up_evaluated   <= dut.loop.decided;
    down_evaluated <= dut.down_loop.decided;
    // the hold registers load on this edge; or, with no pull-down table, pd_ref is the pull-up word from here
    if (!loaded && (with_down ? dut.hold_load && dut.idle : dut.sequencer.state == 3'd0 && dut.up_settled)) begin
      loaded    <= 1'b1;
      loaded_at = $realtime;
    end
  end

  always @(negedge clk) begin
    if (up_evaluated)
      $fdisplay(trace, "decision %0d %0d %0d %0d %0d %0d", clocks - 1, rep_count, dut.loop.above, dut.up_settled,
                dut.up_left, dut.loop.word);
    if (down_evaluated)
      $fdisplay(trace, "pull_down %0d %0d %0d %0d %0d %0d", clocks - 1, pd_count, dut.down_loop.above,
                dut.down_settled, dut.down_left, dut.down_loop.word);
  end

  `include "register_port.svh"

  string       up_file, down_file, trace_file;
  int          timeout_cal, timeout_pull_down;
  logic [15:0] value;

  initial begin
    if (!$value$plusargs("above=%s", up_file) || !$value$plusargs("trace=%s", trace_file)) begin
      $display("error: +above=FILE and +trace=FILE are needed");
      $finish;
    end
    with_down = $value$plusargs("pull_down=%s", down_file);
    if (!$value$plusargs("timeout_cal=%d", timeout_cal))
      timeout_cal = 2048;
    if (!$value$plusargs("timeout_pull_down=%d", timeout_pull_down))
      timeout_pull_down = 2048;
    if (!$value$plusargs("rows=%d", rows))
      rows = 1;
    if (rows < 1 || rows > ROWS_MAX) begin
      $display("error: +rows=%0d outside 1..%0d", rows, ROWS_MAX);
      $finish;
    end
    $readmemb(up_file, above_up, 0, rows * 128 - 1);
    if (with_down)
      $readmemb(down_file, above_down, 0, rows * 128 - 1);
    else
      for (int index = 0; index < ROWS_MAX * 128; index++)
        above_down[index] = 1'b0;
    trace = $fopen(trace_file, "w");

    #(10 * HALF_PERIOD + 100.0);
    rst_n    = 1'b1;
    released = $realtime;

    // registers: idle window open, the loops' time-outs
    write_register(5'h00, 16'h0001);
    write_register(5'h03, timeout_cal[15:0]);
    write_register(5'h12, timeout_pull_down[15:0]);

    wait (loaded || fail || clocks >= LIMIT);
    if (loaded) begin
      $display("pd_ref %0d", pd_ref);
      if (with_down) begin
        read_register(5'h02, value);
        $display("code %0d", value[6:0]);
        $display("count %0d", value[13:8]);
        read_register(5'h13, value);
        $display("drive %0d", value[6:0]);
        $display("drive_count %0d", value[13:8]);
      end else
        $display("count %0d", rep_count);
      $display("time_ps %0.3f", loaded_at - released);
    end else if (fail) begin
      read_register(5'h01, value);
      $display("fail %0d", value[6:3]);
      $display("count %0d", rep_count);
      $display("drive_count %0d", pd_count);
    end else
      $display("stuck %0d", clocks);
    $fclose(trace);
    $finish;
  end

endmodule
