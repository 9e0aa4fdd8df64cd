// Logic of the munodt DQ slice: the pull-up and pull-down calibration loops on one comparator, their hold
// registers, the pins' mode, the bring-up sequencer, read bursts with their gate training, the PRBS7 checker, write
// bursts and the register port. clk (750 MHz) runs all but the transmit side, which runs on tx_clk (1.5 GHz, from
// the serializer's dividers, in read and write mode): the write bursts, and in read mode the read gate's stream on
// td, the demux's reset and the read-out of its latches (e, o). Each clock domain has its own reset synchroniser.
// Every read is a burst: the controller's read command (read_command, one clk pulse, in DONE and read mode with the
// gate stream running) or the sequencer's own, sent to the DRAM as dram_read; in write mode a write command
// (write_command, one clk pulse) sends a write burst. A controller's read that is not sent is flagged (MODE's READ
// REFUSED). The turnaround between read and write mode waits for the serializer's reset and the read gate low
// (rtl/mode.sv); the TX_CLK count and GATE carry over it, so a read after it needs no new training.
module munodt_logic #(
  // differs from each of its rotations in at least 8 bits; bit 0 is sent first
  parameter logic [15:0] TRAINING = 16'hED14,
  // the gate's training word: TRAINING rotated by two bits, its last two bits 0
  parameter logic [15:0] GATE_WORD = 16'h3B45,
  // UI from a td register's edge to GATE_T for position 0 of its word (the gate timing bench measures it)
  parameter int          LATENCY = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  // demux latches: e[k] = E_k (even slicer), o[k] = O_k (odd slicer), static
  input  logic [7:0]  e,
  input  logic [7:0]  o,
  input  logic        cmp_out,
  input  logic        read_command,
  output logic        dram_read,
  // tx_clk from the serializer, which runs while tck_en is high (read and write mode); the controller's words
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
  logic [3:0]  burst_words;
  logic [5:0]  burst_delay;
  logic        burst_long;
  logic [5:0]  gate_position;
  logic [1:0]  mode_requested;
  logic        hundred_requested;
  logic        write_start, flags_clear;
  logic [7:0]  write_words;
  logic [1:0]  write_source;
  logic [3:0]  write_preamble, write_postamble;

  // resets
  logic reset_n;
  logic receiver_reset;
  reset_sync clk_reset (.clk(clk), .reset_in_n(rst_n), .reset_out_n(reset_n));

  // the transmit side is held in reset while its clock is off, and its read side also by a load
  logic tx_reset_n, read_reset_n;
  reset_sync tx_reset (.clk(tx_clk), .reset_in_n(rst_n && tck_en), .reset_out_n(tx_reset_n));
  reset_sync read_reset (.clk(tx_clk), .reset_in_n(rst_n && tck_en && !receiver_reset), .reset_out_n(read_reset_n));

  // internal
  logic       up_run, up_start, up_settled, up_left, up_clk;
  logic       down_run, down_start, down_settled, down_left, down_clk, down_decided;
  logic       up_decided, up_above, down_above;
  logic [5:0] up_start_count, down_start_count;
  logic [6:0] up_word, down_word;
  logic       hold_load, loaded, drive_loaded;
  logic       check_clear, check_enable, locked, finished;
  logic [15:0] errors, bits;
  logic [2:0] state;
  logic [3:0] cause;
  logic       down_run_on;
  logic       mode_change, bring_up, hundred, mode_pending;
  logic       stream, streaming, reads_open, read_refused;
  logic [1:0] mode_active;
  logic       write_busy, write_ready, write_refused, write_underflow;
  logic [7:0] write_bursts;

  // reads
  logic        train_start, train_read, check_read, sweeping, set_gate, gate_trained, gate_none;
  logic        gate_aligned, gate_misaligned;
  logic [5:0]  gate_value, gate_first, gate_last;
  logic        launch, reading, read_finished;
  logic [3:0]  stamp, count_gray;
  logic [5:0]  position;
  logic [4:0]  words_sent;
  logic signed [9:0] closes_sent;
  logic [5:0]  first_sent, chunks_sent;
  logic [2:0]  shift_sent;
  logic [3:0]  rotate_sent;
  logic        tx_ready, tx_error, fifo_write, fifo_valid, fifo_error;
  logic [17:0] fifo_write_data, fifo_word;
  logic [7:0]  gate_td;
  logic [1:0]  ready_sync, error_sync;
  wire         read_error = fifo_error || error_sync[1];

  // a read to the DRAM: the controller's in DONE with reads open (read mode, the gate stream running), or the
  // sequencer's; a read on its way holds a mode change off as one in flight does
  wire read_taken = read_command && state == 3'd5 && reads_open;
  wire read_next  = read_taken || train_read || check_read;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dram_read    <= 1'b0;
      read_refused <= 1'b0;
    end else begin
      dram_read <= read_next;
      if (flags_clear)
        read_refused <= 1'b0;
      else if (read_command && !read_taken)
        read_refused <= 1'b1;
    end

  gate #(.LATENCY(LATENCY)) read_commands (
    .clk          (clk),
    .rst_n        (reset_n),
    .clear        (receiver_reset),
    .command      (dram_read),
    .delay        (burst_delay),
    .gate_position(gate_position),
    .sweeping     (sweeping),
    .training     (state == 3'd3),
    .words        (burst_words),
    .long         (burst_long),
    .finished     (read_finished),
    .launch       (launch),
    .stamp        (stamp),
    .position     (position),
    .burst_words  (words_sent),
    .closes       (closes_sent),
    .first        (first_sent),
    .chunks       (chunks_sent),
    .shift        (shift_sent),
    .rotate       (rotate_sent),
    .count_gray   (count_gray),
    .busy         (reading)
  );

  read read_side (
    .tx_clk     (tx_clk),
    .rst_n      (read_reset_n),
    .read_mode  (stream),
    .launch     (launch),
    .stamp      (stamp),
    .position   (position),
    .burst_words(words_sent),
    .closes_at  (closes_sent),
    .first      (first_sent),
    .chunks     (chunks_sent),
    .shift_at   (shift_sent),
    .rotate_at  (rotate_sent),
    .count_gray (count_gray),
    .e          (e),
    .o          (o),
    .rx_rst     (rx_rst),
    .gate_td    (gate_td),
    .ready      (tx_ready),
    .finished   (read_finished),
    .error      (tx_error),
    .write      (fifo_write),
    .write_data (fifo_write_data)
  );

  rx_fifo read_fifo (
    .tx_clk    (tx_clk),
    .tx_rst_n  (read_reset_n),
    .write     (fifo_write),
    .write_data(fifo_write_data),
    .clk       (clk),
    .rst_n     (reset_n),
    // the write side is in reset with TX_CLK stopped
    .clear     (receiver_reset || !tck_en),
    .valid     (fifo_valid),
    .read_data (fifo_word),
    .error     (fifo_error)
  );

  // the read side's state into clk
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ready_sync <= 2'b00;
      error_sync <= 2'b00;
      word       <= 16'd0;
      word_valid <= 1'b0;
    end else begin
      ready_sync <= {ready_sync[0], tx_ready};
      error_sync <= {error_sync[0], tx_error};
      word_valid <= fifo_valid;
      if (fifo_valid)
        word <= fifo_word[15:0];
    end

  train #(.WORD(GATE_WORD)) gate_training (
    .clk       (clk),
    .rst_n     (reset_n),
    .start     (train_start),
    .stop      (state != 3'd3),
    .word_valid(fifo_valid),
    .word      (fifo_word),
    .read      (train_read),
    .sweeping  (sweeping),
    .set_gate  (set_gate),
    .gate_value(gate_value),
    .first_pass(gate_first),
    .last_pass (gate_last),
    .trained   (gate_trained),
    .none      (gate_none),
    .aligned   (gate_aligned),
    .misaligned(gate_misaligned)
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
    .ser_rst          (ser_rst),
    .streaming        (streaming),
    .odt_en           (odt_en),
    .drive_en         (drive_en),
    .tck_en           (tck_en),
    .ctle_en          (ctle_en),
    .hundred          (hundred),
    .odt_code         (odt_code),
    .active           (mode_active),
    .pending          (mode_pending),
    .stream           (stream),
    .reads_open       (reads_open)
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
    .burst_words    (burst_words),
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
    .writing        (write_busy),
    .mode_change    (mode_change),
    .bring_up       (bring_up),
    .read_ready     (ready_sync[1] && reads_open),
    .reading        (reading || dram_read || read_next),
    .read_error     (read_error),
    .gate_none      (gate_none),
    .gate_aligned   (gate_aligned),
    .gate_misaligned(gate_misaligned),
    .check_finished (finished),
    .check_errors   (errors != 16'd0),
    .receiver_reset (receiver_reset),
    .train_start    (train_start),
    .check_read     (check_read),
    .pattern        (pattern),
    .check_clear    (check_clear),
    .check_enable   (check_enable),
    .state          (state),
    .cause          (cause),
    .done           (done),
    .fail           (fail)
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
    .write_mode (mode_active == 2'd2),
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
    .stream     (stream),
    .gate_td    (gate_td),
    .streaming  (streaming),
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
    .burst_words    (burst_words),
    .burst_delay    (burst_delay),
    .burst_long     (burst_long),
    .gate_position  (gate_position),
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
    // read mode with the gate stream not running: starting, or parked for a change out of read mode
    .stream_wait    (odt_en && !reads_open),
    .read_refused   (read_refused),
    .done           (done),
    .fail           (fail),
    .aligned        (gate_aligned),
    .locked         (locked),
    .reading        (reading),
    .cal_en         (cal_en),
    .loaded         (loaded),
    .fifo_error     (read_error),
    .code           (code),
    .count          (rep_count),
    .drive_code     (drive_code),
    .down_count     (pd_count),
    .errors         (errors),
    .bits           (bits),
    .set_gate       (set_gate),
    .gate_value     (gate_value),
    .gate_first     (gate_first),
    .gate_last      (gate_last),
    .gate_trained   (gate_trained),
    .gate_none      (gate_none),
    .word           (word),
    .write_busy     (write_busy),
    .write_ready    (write_ready),
    .write_refused  (write_refused),
    .write_underflow(write_underflow),
    .tck_en         (tck_en),
    .write_bursts   (write_bursts)
  );

endmodule
