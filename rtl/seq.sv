// Bring-up sequencer, CAL -> PULL_DOWN -> HOLD -> LOAD -> ALIGN -> CHECK -> DONE, with a time-out on every
// state into FAIL and a cause code. CAL runs the pull-up loop on RCAL until it settles; its word then stays on the
// second PMOS replica as pd_ref, and PULL_DOWN runs the pull-down loop on its own node against it. The hold
// registers take E (pd_ref) and F together, inside the idle window, on the same edge that puts the read side in
// reset, and LOAD releases it LOAD_WAIT clocks later, so that the arrays and the strobe settle while everything they
// clock is held; LOAD then waits for the read side's TX_CLK count and the gate stream (read_ready). ALIGN trains
// the read gate (train.sv) over read bursts of the gate's training word and checks the word at the trained GATE;
// CHECK counts PRBS7 bursts, one read every 7 + WORDS clocks. From DONE a RECAL command or the recalibration
// interval re-enters CAL, both loops starting from their held counts, and the load trains the gate again.
// HOLD waits for the idle window with the one comparator on the pull-down node: the pull-down loop keeps tracking
// against the stopped pull-up word, so the F that loads always matches the E that loads with it. The pull-up
// loop is stopped with its count and word kept; a drift of the pull-up during a long wait is left to the next
// recalibration.
// The sequencer lets a requested mode change take effect (mode_change) only in DONE or FAIL with no read in flight
// or on its way to the DRAM and no write burst busy (rtl/mode.sv then waits for the serializer), and puts the pins
// in read mode for the bring-up on a load or a RESTART; a load waits for a write burst's end, a RESTART cuts it.
module seq (
  input  logic        clk,
  input  logic        rst_n,
  // commands and registers
  input  logic        idle,
  input  logic        recal_command,
  input  logic        restart_command,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_pull_down,
  input  logic [15:0] timeout_hold,
  input  logic [15:0] timeout_load,
  input  logic [15:0] timeout_align,
  input  logic [15:0] timeout_check,
  input  logic [15:0] recal_interval,
  input  logic [3:0]  burst_words,
  // loops and hold registers
  input  logic        up_settled,
  input  logic        down_settled,
  input  logic        down_evaluating,
  input  logic [6:0]  code,
  input  logic [6:0]  drive_code,
  output logic        cal_en,
  output logic        up_run,
  output logic        up_start,
  output logic [5:0]  up_start_count,
  output logic        down_run,
  output logic        down_on,
  output logic        down_start,
  output logic [5:0]  down_start_count,
  output logic        hold_load,
  // pins' mode
  input  logic        writing,
  output logic        mode_change,
  output logic        bring_up,
  // reads
  input  logic        read_ready,      // the read side counts TX_CLK and the gate stream runs
  input  logic        reading,         // a read in flight, or sent or being sent to the DRAM
  input  logic        read_error,
  input  logic        gate_none,
  input  logic        gate_aligned,
  input  logic        gate_misaligned,
  input  logic        check_finished,
  input  logic        check_errors,
  output logic        receiver_reset,
  output logic        train_start,
  output logic        check_read,
  output logic        pattern,
  output logic        check_clear,
  output logic        check_enable,
  // state
  output logic [2:0]  state,
  output logic [3:0]  cause,
  output logic        done,
  output logic        fail
);

  // PULL_DOWN took the one free code, so the earlier states keep theirs
  localparam logic [2:0] CAL = 3'd0, HOLD = 3'd1, LOAD = 3'd2, ALIGN = 3'd3, CHECK = 3'd4, DONE = 3'd5,
                         FAIL = 3'd6, PULL_DOWN = 3'd7;
  localparam logic [3:0] NONE = 4'd0, CAL_TIMEOUT = 4'd1, HOLD_TIMEOUT = 4'd2, LOAD_TIMEOUT = 4'd3,
                         ALIGN_TIMEOUT = 4'd4, CHECK_TIMEOUT = 4'd5, CHECK_ERRORS = 4'd6, FIFO_SLIP = 4'd7,
                         PULL_DOWN_TIMEOUT = 4'd8, GATE_NONE = 4'd9, GATE_CHECK = 4'd10;
  localparam logic [5:0]  COUNT_START = 6'd32;
  localparam logic [15:0] LOAD_WAIT = 16'd8;      // E settles in the arrays with the receiver in reset
  localparam int          INTERVAL_UNIT = 1024;   // clocks per step of the recalibration interval

  logic [15:0] timer;
  logic [15:0] interval_count;
  logic [9:0]  interval_prescale;

  // The load happens on the very edge that samples the idle bit. It waits while the settle rule runs on a
  // fresh decision of the pull-down loop, which may be the one that leaves.
  wire calibrating = state == PULL_DOWN || state == HOLD;
  assign hold_load = calibrating && down_settled && !down_evaluating && idle && !down_start && !restart_command
                  && !writing;

  // a loop's time-out ends in FAIL on this edge
  wire up_timeout   = state == CAL && !up_settled && timer >= timeout_cal;
  wire down_timeout = (state == PULL_DOWN && !down_settled && timer >= timeout_pull_down)
                   || (state == HOLD && timer >= timeout_hold);
  wire up_done      = state == CAL && up_settled;

  // A loop stops on the edge that ends its state, so that the comparator is never clocked with its supply off
  // or on the other node; up_run and down_run are the loops' enables.
  wire up_stop   = !restart_command && (up_done || up_timeout);
  wire down_stop = restart_command || hold_load || down_timeout;
  logic up_on;
  assign up_run   = up_on && !up_stop;
  assign down_run = down_on && !down_stop;

  // pins' mode: changes only with no read in flight and no write burst, after bring-up; a load or a RESTART sets
  // read mode
  assign bring_up    = restart_command || hold_load;
  assign mode_change = (state == DONE || state == FAIL) && !reading && !writing;

  // the load's reset of the read side, with its next value
  wire receiver_stop    = restart_command || hold_load;
  wire receiver_release = state == LOAD && timer == LOAD_WAIT;
  wire reset_next       = receiver_stop ? 1'b1 : (receiver_release ? 1'b0 : receiver_reset);

  // CHECK's reads, one every 7 + WORDS clocks
  logic [4:0] check_wait;
  wire  [4:0] spacing = 5'd7 + {burst_words == 4'd0, burst_words};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      receiver_reset <= 1'b1;
      check_wait     <= 5'd0;
      check_read     <= 1'b0;
    end else begin
      receiver_reset <= reset_next;
      check_read     <= 1'b0;
      if (state != CHECK || restart_command)
        check_wait <= 5'd0;
      else if (check_wait != 5'd0)
        check_wait <= check_wait - 5'd1;
      else begin
        check_wait <= spacing - 5'd1;
        check_read <= 1'b1;
      end
    end

  wire timer_top = timer == 16'hFFFF;
  wire interval_due = (recal_interval != 16'd0) && (interval_count >= recal_interval);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= CAL;
      cause        <= NONE;
      timer        <= 16'd0;
      cal_en       <= 1'b1;
      up_on        <= 1'b1;
      up_start     <= 1'b0;
      up_start_count   <= COUNT_START;
      down_on      <= 1'b0;
      down_start   <= 1'b0;
      down_start_count <= COUNT_START;
      pattern      <= 1'b0;
      train_start  <= 1'b0;
      check_clear  <= 1'b0;
      check_enable <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      timer       <= timer_top ? timer : timer + 16'd1;
      up_start    <= 1'b0;
      down_start  <= 1'b0;
      check_clear <= 1'b0;
      train_start <= 1'b0;

      if (restart_command) begin
        state        <= CAL;
        cause        <= NONE;
        timer        <= 16'd0;
        cal_en       <= 1'b1;
        up_on        <= 1'b1;
        up_start     <= 1'b1;
        up_start_count   <= COUNT_START;
        down_on      <= 1'b0;
        down_start_count <= COUNT_START;
        pattern      <= 1'b0;
        check_enable <= 1'b0;
        done         <= 1'b0;
        fail         <= 1'b0;
      end else begin
        case (state)
          CAL: begin
            if (up_done) begin
              state      <= PULL_DOWN;
              timer      <= 16'd0;
              up_on      <= 1'b0;
              down_on    <= 1'b1;
              down_start <= 1'b1;
            end else if (up_timeout) begin
              state  <= FAIL;
              cause  <= CAL_TIMEOUT;
              cal_en <= 1'b0;
              up_on  <= 1'b0;
              fail   <= 1'b1;
            end
          end

          PULL_DOWN, HOLD: begin
            if (hold_load) begin
              state   <= LOAD;
              timer   <= 16'd0;
              cal_en  <= 1'b0;
              down_on <= 1'b0;
              pattern <= 1'b0;
            end else if (state == PULL_DOWN && down_settled) begin
              state <= HOLD;
              timer <= 16'd0;
            end else if (down_timeout) begin
              state   <= FAIL;
              cause   <= state == PULL_DOWN ? PULL_DOWN_TIMEOUT : HOLD_TIMEOUT;
              cal_en  <= 1'b0;
              down_on <= 1'b0;
              fail    <= 1'b1;
            end
          end

          LOAD: begin
            if (timer > LOAD_WAIT + 16'd1 && read_ready) begin
              state       <= ALIGN;
              timer       <= 16'd0;
              train_start <= 1'b1;
            end else if (timer >= timeout_load) begin
              state <= FAIL;
              cause <= LOAD_TIMEOUT;
              fail  <= 1'b1;
            end
          end

          // the training's flags are its last run's until the clock after train_start
          ALIGN: if (!train_start) begin
            if (read_error) begin
              state <= FAIL;
              cause <= FIFO_SLIP;
              fail  <= 1'b1;
            end else if (gate_none) begin
              state <= FAIL;
              cause <= GATE_NONE;
              fail  <= 1'b1;
            end else if (gate_misaligned) begin
              state <= FAIL;
              cause <= GATE_CHECK;
              fail  <= 1'b1;
            end else if (gate_aligned) begin
              state        <= CHECK;
              timer        <= 16'd0;
              pattern      <= 1'b1;
              check_clear  <= 1'b1;
              check_enable <= 1'b1;
            end else if (timer >= timeout_align) begin
              state <= FAIL;
              cause <= ALIGN_TIMEOUT;
              fail  <= 1'b1;
            end
          end

          CHECK: begin
            if (read_error) begin
              state        <= FAIL;
              cause        <= FIFO_SLIP;
              fail         <= 1'b1;
              check_enable <= 1'b0;
            end else if (check_finished && !check_clear) begin
              state        <= check_errors ? FAIL : DONE;
              cause        <= check_errors ? CHECK_ERRORS : NONE;
              fail         <= check_errors;
              done         <= !check_errors;
              timer        <= 16'd0;
              check_enable <= 1'b0;
            end else if (timer >= timeout_check) begin
              state        <= FAIL;
              cause        <= CHECK_TIMEOUT;
              fail         <= 1'b1;
              check_enable <= 1'b0;
            end
          end

          DONE: begin
            if (recal_command || interval_due) begin
              state            <= CAL;
              timer            <= 16'd0;
              cal_en           <= 1'b1;
              up_on            <= 1'b1;
              up_start         <= 1'b1;
              up_start_count   <= code[6:1];
              down_start_count <= drive_code[6:1];
              done             <= 1'b0;
            end
          end

          default: ;
        endcase
      end
    end

  // recalibration interval, counted in DONE only
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      interval_count    <= 16'd0;
      interval_prescale <= 10'd0;
    end else if (state != DONE || recal_command || restart_command) begin
      interval_count    <= 16'd0;
      interval_prescale <= 10'd0;
    end else begin
      interval_prescale <= interval_prescale + 10'd1;
      if (interval_prescale == 10'(INTERVAL_UNIT - 1) && interval_count != 16'hFFFF)
        interval_count <= interval_count + 16'd1;
    end

endmodule
