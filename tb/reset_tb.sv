// Reset test: every input driven, reset asserted and released, then every output bit checked for X or Z
`timescale 1ps / 1fs
module reset_tb;

  logic        clk = 1'b0;
  logic        tx_clk = 1'b0;
  logic        write_command = 1'b0;
  logic [15:0] wdata = 16'h5A3C;
  logic        wvalid = 1'b1;
  logic        wready, tck_en, ser_rst, ts;
  logic [7:0]  td;
  logic        rst_n = 1'b0;
  logic [7:0]  e = 8'hA5;
  logic [7:0]  o = 8'h3C;
  logic        cmp_out = 1'b1;
  logic        read_command = 1'b0;
  logic [4:0]  reg_addr = 5'h01;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;
  logic        cmp_clk, cal_en, dram_read, rx_rst, pattern, word_valid, settled, left, done, fail;
  logic        pd_en, cmp_sel, odt_en, drive_en, ctle_en;
  logic [5:0]  rep_count, pd_count;
  logic [6:0]  code, pd_ref, drive_code, odt_code;
  logic [15:0] word, reg_rdata;

  munodt_logic dut (
    .clk(clk), .rst_n(rst_n), .e(e), .o(o), .cmp_out(cmp_out), .read_command(read_command),
    .dram_read(dram_read),
    .cmp_clk(cmp_clk), .cal_en(cal_en),
    .rep_count(rep_count), .code(code), .pd_en(pd_en), .cmp_sel(cmp_sel), .pd_count(pd_count), .pd_ref(pd_ref),
    .drive_code(drive_code), .odt_code(odt_code), .odt_en(odt_en), .drive_en(drive_en), .ctle_en(ctle_en), .rx_rst(rx_rst), .pattern(pattern), .word(word),
    .word_valid(word_valid), .settled(settled), .left(left), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .done(done), .fail(fail), .tx_clk(tx_clk),
    .write_command(write_command), .wdata(wdata), .wvalid(wvalid), .wready(wready), .tck_en(tck_en),
    .ser_rst(ser_rst), .ts(ts), .td(td)
  );

  // clk and tx_clk at exactly 2:1
  always #666.666 clk = !clk;
  always #333.333 tx_clk = !tx_clk;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int total = 0;
    for (int index = 0; index < width; index++)
      if ($isunknown(value[index]))
        total++;
    return total;
  endfunction

  int unknown;

  task automatic check(input string when);
    int found;
    found = unknown_bits(cmp_clk, 1) + unknown_bits(cal_en, 1) + unknown_bits(rep_count, 6) + unknown_bits(code, 7)
          + unknown_bits(dram_read, 1) + unknown_bits(rx_rst, 1) + unknown_bits(pattern, 1)
          + unknown_bits(word, 16) + unknown_bits(word_valid, 1) + unknown_bits(settled, 1) + unknown_bits(left, 1)
          + unknown_bits(reg_rdata, 16) + unknown_bits(done, 1) + unknown_bits(fail, 1)
          + unknown_bits(pd_en, 1) + unknown_bits(cmp_sel, 1) + unknown_bits(pd_count, 6) + unknown_bits(pd_ref, 7)
          + unknown_bits(drive_code, 7) + unknown_bits(odt_code, 7) + unknown_bits(odt_en, 1)
          + unknown_bits(drive_en, 1) + unknown_bits(ctle_en, 1) + unknown_bits(wready, 1) + unknown_bits(tck_en, 1)
          + unknown_bits(ser_rst, 1) + unknown_bits(ts, 1) + unknown_bits(td, 8);
    if (found)
      $display("%0d unknown output bits %s", found, when);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    #(5 * 1333.332);
    check("with reset asserted");
    #(0.3 * 1333.332);
    rst_n = 1'b1;
    #(20 * 1333.332);
    check("after reset");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
