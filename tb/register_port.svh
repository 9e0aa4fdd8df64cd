// The register port's write and read, one access a clk period on the falling edge, for the plain Icarus benches
// (held_code_tb, gate_train_tb); they declare clk, reg_addr, reg_wdata, reg_we and reg_rdata.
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
