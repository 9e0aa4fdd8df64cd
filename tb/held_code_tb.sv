// The logic alone on a replica curve: calibration from reset until the hold register loads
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
  logic        cmp_clk, cal_en, read_gate, rx_rst, pattern, word_valid, settled, left, done, fail;
  logic [5:0]  rep_count;
  logic [6:0]  code;
  logic [15:0] word, reg_rdata;

  // comparator answers for 0..127 replica fins, 1: replica node above the threshold; one row of 128 for each
  // decision in turn (+rows=N, the last row standing for every later decision), or one row for all (no noise)
  localparam int ROWS_MAX = 1024;
  logic        above [0:ROWS_MAX * 128 - 1];
  int          rows = 1;
  int          decision = 0;

  munodt_logic dut (
    .clk(clk), .rst_n(rst_n), .rx_clk(1'b0), .d(8'd0), .cmp_out(cmp_out), .read_command(1'b0), .cmp_clk(cmp_clk),
    .cal_en(cal_en),
    .rep_count(rep_count), .code(code), .read_gate(read_gate), .rx_rst(rx_rst), .pattern(pattern), .word(word),
    .word_valid(word_valid), .settled(settled), .left(left), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .done(done), .fail(fail)
  );

  always #(HALF_PERIOD) clk = !clk;

  always @(posedge cmp_clk) begin
    cmp_out  <= above[(decision < rows ? decision : rows - 1) * 128 + {rep_count, 1'b0}];
    decision <= decision + 1;
  end

  // trace: one line a decision, after the settle rule has run on it
  int     trace;
  int     clocks = 0;
  logic   evaluated = 1'b0;
  realtime released, loaded_at;
  logic   loaded = 1'b0;

  always @(posedge clk) begin
    if (rst_n)
      clocks <= clocks + 1;
    evaluated <= dut.loop.decided;
    if (!loaded && dut.hold_load && dut.idle) begin
      loaded    <= 1'b1;
      loaded_at = $realtime;
    end
  end

  always @(negedge clk)
    if (evaluated)
      $fdisplay(trace, "decision %0d %0d %0d %0d %0d %0d", clocks - 1, rep_count, dut.loop.above, settled, left,
                dut.loop.word);

  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] value);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    value = reg_rdata;
  endtask

  string       above_file, trace_file;
  int          timeout_cal;
  logic [15:0] value;

  initial begin
    if (!$value$plusargs("above=%s", above_file) || !$value$plusargs("trace=%s", trace_file)) begin
      $display("error: +above=FILE and +trace=FILE are needed");
      $finish;
    end
    if (!$value$plusargs("timeout_cal=%d", timeout_cal))
      timeout_cal = 2048;
    if (!$value$plusargs("rows=%d", rows))
      rows = 1;
    if (rows < 1 || rows > ROWS_MAX) begin
      $display("error: +rows=%0d outside 1..%0d", rows, ROWS_MAX);
      $finish;
    end
    $readmemb(above_file, above, 0, rows * 128 - 1);
    trace = $fopen(trace_file, "w");

    #(10 * HALF_PERIOD + 100.0);
    rst_n    = 1'b1;
    released = $realtime;

    // registers: idle window open, CAL time-out
    write_register(4'h0, 16'h0001);
    write_register(4'h3, timeout_cal[15:0]);

    wait (loaded || fail || clocks >= LIMIT);
    if (loaded) begin
      read_register(4'h2, value);
      $display("code %0d", value[6:0]);
      $display("count %0d", value[13:8]);
      $display("time_ps %0.3f", loaded_at - released);
    end else if (fail) begin
      read_register(4'h1, value);
      $display("fail %0d", value[5:3]);
      $display("count %0d", rep_count);
    end else
      $display("stuck %0d", clocks);
    $fclose(trace);
    $finish;
  end

endmodule
