// Register port: 16-bit registers, written on reg_we, read one clock after reg_addr
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  // control
  output logic        idle,
  output logic        recal_command,
  output logic        restart_command,
  output logic [15:0] timeout_cal,
  output logic [15:0] timeout_hold,
  output logic [15:0] timeout_load,
  output logic [15:0] timeout_align,
  output logic [15:0] timeout_check,
  output logic [15:0] recal_interval,
  output logic [15:0] check_bits,
  // status
  input  logic [2:0]  state,
  input  logic [2:0]  cause,
  input  logic        settled,
  input  logic        left,
  input  logic        done,
  input  logic        fail,
  input  logic        aligned,
  input  logic        locked,
  input  logic        read_gate,
  input  logic        cal_en,
  input  logic        loaded,
  input  logic        fifo_error,
  input  logic [6:0]  code,
  input  logic [5:0]  count,
  input  logic [15:0] errors,
  input  logic [15:0] bits,
  input  logic [3:0]  slip,
  input  logic [15:0] word
);

  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, CODE = 4'h2, TIMEOUT_CAL = 4'h3, TIMEOUT_HOLD = 4'h4,
                         TIMEOUT_LOAD = 4'h5, TIMEOUT_ALIGN = 4'h6, TIMEOUT_CHECK = 4'h7, RECAL_INTERVAL = 4'h8,
                         CHECK_BITS = 4'h9, ERRCNT = 4'hA, BITCNT = 4'hB, LEFTCNT = 4'hC, ALIGNMENT = 4'hD,
                         WORD = 4'hE;

  logic        left_seen;
  logic [15:0] left_count;

  wire write_ctrl = reg_we && reg_addr == CTRL;
  wire clear      = write_ctrl && reg_wdata[3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle            <= 1'b1;
      recal_command   <= 1'b0;
      restart_command <= 1'b0;
      timeout_cal     <= 16'd2048;
      timeout_hold    <= 16'hFFFF;
      timeout_load    <= 16'd256;
      timeout_align   <= 16'd1024;
      timeout_check   <= 16'd4096;
      recal_interval  <= 16'd0;
      check_bits      <= 16'd1024;
    end else begin
      recal_command   <= write_ctrl && reg_wdata[1];
      restart_command <= write_ctrl && reg_wdata[2];
      if (reg_we)
        case (reg_addr)
          CTRL:           idle           <= reg_wdata[0];
          TIMEOUT_CAL:    timeout_cal    <= reg_wdata;
          TIMEOUT_HOLD:   timeout_hold   <= reg_wdata;
          TIMEOUT_LOAD:   timeout_load   <= reg_wdata;
          TIMEOUT_ALIGN:  timeout_align  <= reg_wdata;
          TIMEOUT_CHECK:  timeout_check  <= reg_wdata;
          RECAL_INTERVAL: recal_interval <= reg_wdata;
          CHECK_BITS:     check_bits     <= reg_wdata;
          default: ;
        endcase
    end

  // left events since the last clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left_seen  <= 1'b0;
      left_count <= 16'd0;
    end else if (clear) begin
      left_seen  <= 1'b0;
      left_count <= 16'd0;
    end else if (left) begin
      left_seen  <= 1'b1;
      left_count <= (left_count == 16'hFFFF) ? left_count : left_count + 16'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 16'd0;
    else
      case (reg_addr)
        CTRL:           reg_rdata <= {15'd0, idle};
        STATUS:         reg_rdata <= {fifo_error, loaded, cal_en, read_gate, locked, aligned, fail, done, left_seen,
                                      settled, cause, state};
        CODE:           reg_rdata <= {2'd0, count, 1'b0, code};
        TIMEOUT_CAL:    reg_rdata <= timeout_cal;
        TIMEOUT_HOLD:   reg_rdata <= timeout_hold;
        TIMEOUT_LOAD:   reg_rdata <= timeout_load;
        TIMEOUT_ALIGN:  reg_rdata <= timeout_align;
        TIMEOUT_CHECK:  reg_rdata <= timeout_check;
        RECAL_INTERVAL: reg_rdata <= recal_interval;
        CHECK_BITS:     reg_rdata <= check_bits;
        ERRCNT:         reg_rdata <= errors;
        BITCNT:         reg_rdata <= bits;
        LEFTCNT:        reg_rdata <= left_count;
        ALIGNMENT:      reg_rdata <= {12'd0, slip};
        WORD:           reg_rdata <= word;
        default:        reg_rdata <= 16'd0;
      endcase

endmodule
