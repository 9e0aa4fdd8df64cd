// Register port: 16-bit registers, written on reg_we, read one clock after reg_addr
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  // control
  output logic        idle,
  output logic        recal_command,
  output logic        restart_command,
  output logic        write_start,
  output logic        flags_clear,
  output logic [15:0] timeout_cal,
  output logic [15:0] timeout_pull_down,
  output logic [15:0] timeout_hold,
  output logic [15:0] timeout_load,
  output logic [15:0] timeout_align,
  output logic [15:0] timeout_check,
  output logic [15:0] recal_interval,
  output logic [15:0] check_bits,
  output logic [3:0]  burst_words,
  output logic [5:0]  burst_delay,
  output logic        burst_long,
  output logic [5:0]  gate_position,
  output logic [1:0]  mode_requested,
  output logic        hundred_requested,
  output logic [7:0]  write_words,
  output logic [1:0]  write_source,
  output logic [3:0]  write_preamble,
  output logic [3:0]  write_postamble,
  // status
  input  logic [2:0]  state,
  input  logic [3:0]  cause,
  input  logic        up_settled,
  input  logic        up_left,
  input  logic        down_settled,
  input  logic        down_left,
  input  logic [1:0]  mode_active,
  input  logic        hundred,
  input  logic        mode_pending,
  input  logic        stream_wait,
  input  logic        read_refused,
  input  logic        done,
  input  logic        fail,
  input  logic        aligned,
  input  logic        locked,
  input  logic        reading,
  input  logic        cal_en,
  input  logic        loaded,
  input  logic        fifo_error,
  input  logic [6:0]  code,
  input  logic [5:0]  count,
  input  logic [6:0]  drive_code,
  input  logic [5:0]  down_count,
  input  logic [15:0] errors,
  input  logic [15:0] bits,
  input  logic        set_gate,
  input  logic [5:0]  gate_value,
  input  logic [5:0]  gate_first,
  input  logic [5:0]  gate_last,
  input  logic        gate_trained,
  input  logic        gate_none,
  input  logic [15:0] word,
  input  logic        write_busy,
  input  logic        write_ready,
  input  logic        write_refused,
  input  logic        write_underflow,
  input  logic        tck_en,
  input  logic [7:0]  write_bursts
);

  localparam logic [4:0] CTRL = 5'h00, STATUS = 5'h01, CODE = 5'h02, TIMEOUT_CAL = 5'h03, TIMEOUT_HOLD = 5'h04,
                         TIMEOUT_LOAD = 5'h05, TIMEOUT_ALIGN = 5'h06, TIMEOUT_CHECK = 5'h07, RECAL_INTERVAL = 5'h08,
                         CHECK_BITS = 5'h09, ERRCNT = 5'h0A, BITCNT = 5'h0B, LEFTCNT = 5'h0C, GATE_TRAIN = 5'h0D,
                         WORD = 5'h0E, BURST = 5'h0F, GATE = 5'h10, MODE = 5'h11, TIMEOUT_PULL_DOWN = 5'h12,
                         DRIVE = 5'h13, WRITE = 5'h14, WRITE_STROBE = 5'h15, WRITE_STATUS = 5'h16;
  localparam logic [1:0] READ = 2'd1;

  logic        left_seen;
  logic [15:0] left_count;

  wire write_ctrl = reg_we && reg_addr == CTRL;
  wire clear      = write_ctrl && reg_wdata[3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle            <= 1'b1;
      recal_command   <= 1'b0;
      restart_command <= 1'b0;
      write_start     <= 1'b0;
      flags_clear     <= 1'b0;
      timeout_cal     <= 16'd2048;
      timeout_pull_down <= 16'd2048;
      timeout_hold    <= 16'hFFFF;
      timeout_load    <= 16'd256;
      timeout_align   <= 16'd1024;
      timeout_check   <= 16'd4096;
      recal_interval  <= 16'd0;
      check_bits      <= 16'd1024;
      burst_words     <= 4'd1;
      burst_delay     <= 6'd8;
      burst_long      <= 1'b0;
      gate_position   <= 6'd0;
      mode_requested  <= READ;
      hundred_requested <= 1'b0;
      write_words     <= 8'd1;
      write_source    <= 2'd0;
      write_preamble  <= 4'd1;
      write_postamble <= 4'd1;
    end else begin
      recal_command   <= write_ctrl && reg_wdata[1];
      restart_command <= write_ctrl && reg_wdata[2];
      flags_clear     <= clear;
      write_start     <= write_ctrl && reg_wdata[4];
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
          BURST:          {burst_long, burst_delay, burst_words} <= {reg_wdata[14:8], reg_wdata[3:0]};
          GATE:           gate_position  <= reg_wdata[5:0];
          TIMEOUT_PULL_DOWN: timeout_pull_down <= reg_wdata;
          // mode 3 is off
          MODE:           {hundred_requested, mode_requested} <= {reg_wdata[2], reg_wdata[1:0] & {2{reg_wdata[1:0] != 2'd3}}};
          WRITE:          {write_source, write_words}        <= reg_wdata[9:0];
          WRITE_STROBE:   {write_postamble, write_preamble}  <= {reg_wdata[11:8], reg_wdata[3:0]};
          default: ;
        endcase
      // the training's result
      if (set_gate)
        gate_position <= gate_value;
    end

  // left events of either loop since the last clear; one loop runs at a time
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left_seen  <= 1'b0;
      left_count <= 16'd0;
    end else if (clear) begin
      left_seen  <= 1'b0;
      left_count <= 16'd0;
    end else if (up_left || down_left) begin
      left_seen  <= 1'b1;
      left_count <= (left_count == 16'hFFFF) ? left_count : left_count + 16'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 16'd0;
    else
      case (reg_addr)
        CTRL:           reg_rdata <= {15'd0, idle};
        STATUS:         reg_rdata <= {fifo_error, loaded, cal_en, reading, locked, aligned, fail, done, left_seen,
                                      cause, state};
        CODE:           reg_rdata <= {1'b0, up_settled, count, 1'b0, code};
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
        GATE_TRAIN:     reg_rdata <= {gate_none, gate_trained, gate_last, 2'd0, gate_first};
        WORD:           reg_rdata <= word;
        BURST:          reg_rdata <= {1'b0, burst_long, burst_delay, 4'd0, burst_words};
        GATE:           reg_rdata <= {10'd0, gate_position};
        MODE:           reg_rdata <= {6'd0, read_refused, stream_wait, mode_pending, hundred, mode_active, 1'b0,
                                      hundred_requested, mode_requested};
        TIMEOUT_PULL_DOWN: reg_rdata <= timeout_pull_down;
        DRIVE:          reg_rdata <= {1'b0, down_settled, down_count, 1'b0, drive_code};
        WRITE:          reg_rdata <= {6'd0, write_source, write_words};
        WRITE_STROBE:   reg_rdata <= {4'd0, write_postamble, 4'd0, write_preamble};
        WRITE_STATUS:   reg_rdata <= {write_bursts, 3'd0, tck_en, write_underflow, write_refused, write_ready,
                                      write_busy};
        default:        reg_rdata <= 16'd0;
      endcase

endmodule
