// Logic of the munodt DQ slice: the pull-up and pull-down calibration loops on one comparator, their hold
// registers, the pins' mode, the bring-up sequencer, receiver words, PRBS7 checker, write bursts and the register
// port. clk (750 MHz) runs all but the receive side of deser, which runs on rx_clk (1.5 GHz) from the demux, and
// the transmit side of the write bursts, which runs on tx_clk (1.5 GHz) from the serializer. Each clock domain has
// its own reset synchroniser. In burst mode the read gate opens only in the windows of the controller's read
// commands (read_command, one clk pulse each); in write mode a write command (write_command, one clk pulse) sends
// a write burst.
module munodt_logic #(
  // differs from each of its rotations in at least 8 bits; bit 0 is sent first
  parameter logic [15:0] TRAINING = 16'hED14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rx_clk,
  input  logic [7:0]  d,
  input  logic        cmp_out,
  input  logic        read_command,
  // write side: tx_clk from the serializer, which runs while tck_en is high; the controller's words on wdata
  input  logic        tx_clk,
  input  logic        write_command,
  input  logic [15:0] wdata,
  input  logic        wvalid,
  output logic        wready,
  output logic        tck_en,
  output logic        ser_rst,
  output logic        ts,
  output logic [7:0]  td,
  output logic        cmp_clk,
  output logic        cal_en,
  output logic [5:0]  rep_count,
  output logic [6:0]  code,
  // pull-down calibration: the replica pair on, the comparator on its node, the NMOS count, the PMOS word
  output logic        pd_en,
  output logic        cmp_sel,
  output logic [5:0]  pd_count,
  output logic [6:0]  pd_ref,
  // pins: the held pull-down word F, the pull-up word, and the mode
  output logic [6:0]  drive_code,
  output logic [6:0]  odt_code,
  output logic        odt_en,
  output logic        drive_en,
  output logic        ctle_en,
  output logic        read_gate,
  output logic        rx_rst,
  output logic        pattern,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        settled,
  output logic        left,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        done,
  output logic        fail
);

  // registers
  logic        idle, recal_command, restart_command;
  logic [15:0] timeout_cal, timeout_pull_down, timeout_hold, timeout_load, timeout_align, timeout_check;
  logic [15:0] recal_interval, check_bits;
  logic        burst;
  logic [6:0]  burst_words;
  logic [3:0]  burst_first;
  logic [5:0]  gate_delay;
  logic [7:0]  gate_length;
  logic [1:0]  mode_requested;
  logic        hundred_requested;
  logic        write_start, flags_clear;
  logic [7:0]  write_words;
  logic [1:0]  write_source;
  logic [3:0]  write_preamble, write_postamble;

  // resets
  logic reset_n;
  logic receiver_reset;
  logic rx_synchronised_n;
  wire  rx_reset_request_n = rst_n && !receiver_reset;

  reset_sync clk_reset (.clk(clk), .reset_in_n(rst_n), .reset_out_n(reset_n));
  reset_sync rx_reset (.clk(rx_clk), .reset_in_n(rx_reset_request_n), .reset_out_n(rx_synchronised_n));

  // the transmit side is held in reset while its clock is off
  logic tx_reset_n;
  reset_sync tx_reset (.clk(tx_clk), .reset_in_n(rst_n && tck_en), .reset_out_n(tx_reset_n));

  // In burst mode the receive clock stands still whenever the demux is in reset, so the receive side takes
  // the load's reset and the gate's hold at once; free-running, the load's reset is synchronised.
  wire rx_reset_n = rx_synchronised_n || (burst && rx_reset_request_n);
  wire rx_hold_n  = rst_n && !rx_rst;

  // internal
  logic       up_run, up_start, up_settled, up_left, up_clk;
  logic       down_run, down_start, down_settled, down_left, down_clk, down_decided;
  logic       up_decided, up_above, down_above;
  logic [5:0] up_start_count, down_start_count;
  logic [6:0] up_word, down_word;
  logic       hold_load, loaded, drive_loaded;
  logic       running, fifo_error, aligned, align;
  logic [3:0] slip;
  logic       check_clear, check_enable, locked, finished;
  logic [15:0] errors, bits;
  logic [2:0] state;
  logic [3:0] cause;
  logic       opening, holding, lasting;
  logic       down_run_on;
  logic       reading_next, mode_change, bring_up, hundred, mode_pending;
  logic [1:0] mode_active;
  logic       write_busy, write_ready, write_refused, write_underflow;
  logic [7:0] write_bursts;

  gate read_window (
    .clk         (clk),
    .rst_n       (reset_n),
    .read_command(read_command),
    .delay       (gate_delay),
    .length      (gate_length),
    .opening     (opening),
    .holding     (holding),
    .lasting     (lasting)
  );

  // pull-up loop: the PMOS replica on RCAL
  cal #(.ABOVE_STEPS_DOWN(1'b1)) loop (
    .clk        (clk),
    .rst_n      (reset_n),
    .enable     (up_run),
    .start      (up_start),
    .start_count(up_start_count),
    .cmp_out    (cmp_out),
    .cmp_clk    (up_clk),
    .count      (rep_count),
    .decided    (up_decided),
    .above      (up_above),
    .settled    (up_settled),
    .left       (up_left),
    .word       (up_word)
  );

  // pull-down loop: the NMOS replica under the second PMOS replica at pd_ref
  cal #(.ABOVE_STEPS_DOWN(1'b0)) down_loop (
    .clk        (clk),
    .rst_n      (reset_n),
    .enable     (down_run),
    .start      (down_start),
    .start_count(down_start_count),
    .cmp_out    (cmp_out),
    .cmp_clk    (down_clk),
    .count      (pd_count),
    .decided    (down_decided),
    .above      (down_above),
    .settled    (down_settled),
    .left       (down_left),
    .word       (down_word)
  );

  // One comparator: the loops run one at a time, and each clocks it only while enabled. The pull-up loop's
  // word stays on the second PMOS replica; it changes only in CAL, with the pair off.
  assign cmp_clk = up_clk || down_clk;
  assign cmp_sel = down_run_on;
  assign pd_en   = down_run_on;
  assign pd_ref  = up_word;
  assign settled = up_settled || down_settled;
  assign left    = up_left || down_left;

  hold hold_register (
    .clk   (clk),
    .rst_n (reset_n),
    .load  (hold_load),
    .idle  (idle),
    .word  (up_word),
    .code  (code),
    .loaded(loaded)
  );

  hold drive_register (
    .clk   (clk),
    .rst_n (reset_n),
    .load  (hold_load),
    .idle  (idle),
    .word  (down_word),
    .code  (drive_code),
    .loaded(drive_loaded)
  );

  mode pins (
    .clk              (clk),
    .rst_n            (reset_n),
    .requested        (mode_requested),
    .hundred_requested(hundred_requested),
    .change           (mode_change),
    .bring_up         (bring_up),
    .code_next        ((hold_load && idle) ? up_word : code),
    .reading_next     (reading_next),
    .odt_en           (odt_en),
    .drive_en         (drive_en),
    .tck_en           (tck_en),
    .ctle_en          (ctle_en),
    .hundred          (hundred),
    .odt_code         (odt_code),
    .active           (mode_active),
    .pending          (mode_pending)
  );

  seq sequencer (
    .clk            (clk),
    .rst_n          (reset_n),
    .idle           (idle),
    .recal_command  (recal_command),
    .restart_command(restart_command),
    .timeout_cal    (timeout_cal),
    .timeout_pull_down(timeout_pull_down),
    .timeout_hold   (timeout_hold),
    .timeout_load   (timeout_load),
    .timeout_align  (timeout_align),
    .timeout_check  (timeout_check),
    .recal_interval (recal_interval),
    .burst          (burst),
    .opening        (opening),
    .holding        (holding),
    .lasting        (lasting),
    .up_settled     (up_settled),
    .down_settled   (down_settled),
    .down_evaluating(down_decided),
    .code           (code),
    .drive_code     (drive_code),
    .cal_en         (cal_en),
    .up_run         (up_run),
    .up_start       (up_start),
    .up_start_count (up_start_count),
    .down_run       (down_run),
    .down_on        (down_run_on),
    .down_start     (down_start),
    .down_start_count(down_start_count),
    .hold_load      (hold_load),
    .reading_next   (reading_next),
    .writing        (write_busy),
    .mode_change    (mode_change),
    .bring_up       (bring_up),
    .running        (running),
    .fifo_error     (fifo_error),
    .aligned        (aligned),
    .check_finished (finished),
    .check_errors   (errors != 16'd0),
    .receiver_reset (receiver_reset),
    .rx_rst         (rx_rst),
    .read_gate      (read_gate),
    .pattern        (pattern),
    .align          (align),
    .check_clear    (check_clear),
    .check_enable   (check_enable),
    .state          (state),
    .cause          (cause),
    .done           (done),
    .fail           (fail)
  );

  deser #(.TRAINING(TRAINING)) receiver (
    .rx_clk    (rx_clk),
    .rx_rst_n  (rx_reset_n),
    .rx_hold_n (rx_hold_n),
    .d         (d),
    .clk       (clk),
    .rst_n     (reset_n),
    .clear     (receiver_reset),
    .align     (align),
    .burst     (burst),
    .gate      (read_gate),
    .words     (burst_words),
    .first     (burst_first),
    .running   (running),
    .fifo_error(fifo_error),
    .aligned   (aligned),
    .slip      (slip),
    .word      (word),
    .word_valid(word_valid)
  );

  prbs pattern_checker (
    .clk        (clk),
    .rst_n      (reset_n),
    .clear      (check_clear),
    .enable     (check_enable),
    .word       (word),
    .word_valid (word_valid),
    .bits_wanted(check_bits),
    .locked     (locked),
    .finished   (finished),
    .errors     (errors),
    .bits       (bits)
  );

  write #(.TRAINING(TRAINING)) writer (
    .clk        (clk),
    .rst_n      (reset_n),
    .write_mode (tck_en),
    .enabled    (mode_active == 2'd2 && !mode_pending),
    .command    (write_command || write_start),
    .words      (write_words),
    .select     (write_source),
    .preamble   (write_preamble),
    .postamble  (write_postamble),
    .flags_clear(flags_clear),
    .wdata      (wdata),
    .wvalid     (wvalid),
    .wready     (wready),
    .busy       (write_busy),
    .ready      (write_ready),
    .refused    (write_refused),
    .underflow  (write_underflow),
    .bursts     (write_bursts),
    .tx_clk     (tx_clk),
    .tx_rst_n   (tx_reset_n),
    .ser_rst    (ser_rst),
    .ts         (ts),
    .td         (td)
  );

  regs registers (
    .clk            (clk),
    .rst_n          (reset_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .idle           (idle),
    .recal_command  (recal_command),
    .restart_command(restart_command),
    .write_start    (write_start),
    .flags_clear    (flags_clear),
    .timeout_cal    (timeout_cal),
    .timeout_pull_down(timeout_pull_down),
    .timeout_hold   (timeout_hold),
    .timeout_load   (timeout_load),
    .timeout_align  (timeout_align),
    .timeout_check  (timeout_check),
    .recal_interval (recal_interval),
    .check_bits     (check_bits),
    .burst          (burst),
    .burst_words    (burst_words),
    .burst_first    (burst_first),
    .gate_delay     (gate_delay),
    .gate_length    (gate_length),
    .mode_requested (mode_requested),
    .hundred_requested(hundred_requested),
    .write_words    (write_words),
    .write_source   (write_source),
    .write_preamble (write_preamble),
    .write_postamble(write_postamble),
    .state          (state),
    .cause          (cause),
    .up_settled     (up_settled),
    .up_left        (up_left),
    .down_settled   (down_settled),
    .down_left      (down_left),
    .mode_active    (mode_active),
    .hundred        (hundred),
    .mode_pending   (mode_pending),
    .done           (done),
    .fail           (fail),
    .aligned        (aligned),
    .locked         (locked),
    .read_gate      (read_gate),
    .cal_en         (cal_en),
    .loaded         (loaded),
    .fifo_error     (fifo_error),
    .code           (code),
    .count          (rep_count),
    .drive_code     (drive_code),
    .down_count     (pd_count),
    .errors         (errors),
    .bits           (bits),
    .slip           (slip),
    .word           (word),
    .write_busy     (write_busy),
    .write_ready    (write_ready),
    .write_refused  (write_refused),
    .write_underflow(write_underflow),
    .tck_en         (tck_en),
    .write_bursts   (write_bursts)
  );

endmodule
