// ==============================================================================
// rx_seq.sv -- training sequencer with time-outs, idle and wake
// ==============================================================================
module rx_seq
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        train,
  input  logic        hold,
  input  logic        idle_request,
  input  logic        skip_check,
  input  logic        adapt_mission,
  input  logic        cdr_freeze,
  input  logic        lms_freeze,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_lock,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_centre,
  input  logic [15:0] timeout_check,
  input  logic [15:0] timeout_wake,
  input  logic [15:0] check_length,
  input  logic [7:0]  lock_periods,
  input  logic [15:0] dwell,
  input  logic        period_end,
  input  logic [4:0]  early,
  input  logic [4:0]  late,
  input  logic        acquiring,
  input  logic        cal_done,
  input  logic        cal_range,
  input  logic        lms_settled,
  input  logic        lms_range,
  input  logic        centre_done,
  input  logic        no_eye,
  input  logic        prbs_locked,
  input  logic [4:0]  prbs_word_errors,
  output state_t      state,
  output logic [3:0]  status,
  output logic        cal,
  output logic        pd,
  output logic        cdr_own,
  output logic        cdr_run,
  output logic        cdr_coast,
  output logic        lms_run,
  output logic        prbs_enable,
  output logic        cal_start,
  output logic        cal_run,
  output logic        lms_clear,
  output logic        lms_load,
  output logic        cdr_acquire,
  output logic        centre_start,
  output logic        centre_run
);

  // ----------------------------------------------------------------------------
  // Time in state
  // ----------------------------------------------------------------------------
  logic [19:0] timer;
  logic [15:0] timeout;
  logic        timed_out;

  always_comb begin
    case (state)
      STATE_CALIBRATE: timeout = timeout_cal;
      STATE_LOCK:      timeout = timeout_lock;
      STATE_ADAPT:     timeout = timeout_adapt;
      STATE_CENTRE:    timeout = timeout_centre;
      STATE_CHECK:     timeout = timeout_check;
      STATE_WAKE:      timeout = timeout_wake;
      default:         timeout = 16'hFFFF;
    endcase
  end

  assign timed_out = timer >= {timeout, 4'd0};

  // ----------------------------------------------------------------------------
  // Lock detection on whole dither periods
  // ----------------------------------------------------------------------------
  // Locked when, over lock_periods dither periods, the transitions average at
  // least one a word and |early - late| is at most a quarter of them.
  logic        lock_armed;
  logic        lock_counting;
  logic [7:0]  periods;
  logic [19:0] early_sum;
  logic [19:0] late_sum;
  logic [15:0] words;
  logic [20:0] votes;
  logic [20:0] imbalance;
  logic        lock_judge;
  logic        lock_seen;

  assign lock_armed = (state == STATE_LOCK && !acquiring)
                   || (state == STATE_WAKE && timer >= {4'd0, dwell});
  assign votes      = 21'(early_sum) + 21'(late_sum);
  assign imbalance  = early_sum >= late_sum ? 21'(early_sum - late_sum) : 21'(late_sum - early_sum);
  assign lock_judge = lock_armed && lock_counting && period_end && periods + 8'd1 >= lock_periods;
  assign lock_seen  = lock_judge && votes >= 21'(words) && {imbalance, 2'b00} <= 23'(votes);

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      lock_counting <= 1'b0;
      periods       <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      words         <= '0;
    end else if (!lock_armed) begin
      lock_counting <= 1'b0;
    end else if (period_end) begin
      lock_counting <= 1'b1;
      early_sum     <= 20'(early);
      late_sum      <= 20'(late);
      words         <= 16'd1;
      if (!lock_counting || lock_judge) periods <= '0;
      else                              periods <= periods + 8'd1;
      if (lock_counting && !lock_judge) begin
        early_sum <= early_sum + 20'(early);
        late_sum  <= late_sum + 20'(late);
        words     <= words + 16'd1;
      end
    end else if (lock_counting) begin
      early_sum <= early_sum + 20'(early);
      late_sum  <= late_sum + 20'(late);
      words     <= words + 16'd1;
    end
  end

  // ----------------------------------------------------------------------------
  // Error-free count of the check
  // ----------------------------------------------------------------------------
  logic [15:0] clean_words;
  logic        check_passed;

  assign check_passed = clean_words >= check_length;

  always_ff @(posedge clk or posedge reset) begin
    if (reset)                                                  clean_words <= '0;
    else if (state != STATE_CHECK)                              clean_words <= '0;
    else if (!prbs_locked || prbs_word_errors != 5'd0)          clean_words <= '0;
    else if (clean_words != 16'hFFFF)                           clean_words <= clean_words + 16'd1;
  end

  // ----------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------
  state_t     state_next;
  logic [3:0] status_next;

  always_comb begin
    state_next  = state;
    status_next = status;

    case (state)
      STATE_RESET:
        if (train) begin
          state_next  = STATE_CALIBRATE;
          status_next = STATUS_RUNNING;
        end

      STATE_CALIBRATE:
        if (cal_range) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_CAL_RANGE;
        end else if (cal_done) begin
          state_next  = STATE_LOCK;
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_CAL_TIMEOUT;
        end

      STATE_LOCK:
        if (lock_seen) begin
          state_next  = STATE_ADAPT;
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_LOCK_TIMEOUT;
        end

      STATE_ADAPT:
        if (lms_range) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_ADAPT_RANGE;
        end else if (lms_settled) begin
          state_next  = STATE_CENTRE;
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_ADAPT_TIMEOUT;
        end

      STATE_CENTRE:
        if (no_eye) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_NO_EYE;
        end else if (centre_done) begin
          if (skip_check) begin
            state_next  = STATE_MISSION;
            status_next = STATUS_TRAINED;
          end else begin
            state_next  = STATE_CHECK;
          end
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_CENTRE_TIMEOUT;
        end

      STATE_CHECK:
        if (check_passed) begin
          state_next  = STATE_MISSION;
          status_next = STATUS_TRAINED;
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_CHECK_TIMEOUT;
        end

      STATE_MISSION:
        if (idle_request) state_next = STATE_IDLE;

      STATE_IDLE:
        if (!idle_request) state_next = STATE_WAKE;

      STATE_WAKE:
        if (lock_seen) begin
          state_next  = STATE_MISSION;
        end else if (timed_out) begin
          state_next  = STATE_FAILED;
          status_next = STATUS_WAKE_TIMEOUT;
        end

      default: ;
    endcase

    if (hold) begin
      state_next  = state;
      status_next = status;
    end
    if (!train) begin
      state_next  = STATE_RESET;
      status_next = status;
    end
  end

  logic entering;

  assign entering = state_next != state;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state  <= STATE_RESET;
      status <= STATUS_RUNNING;
      timer  <= '0;
    end else begin
      state  <= state_next;
      status <= status_next;
      if (entering)                 timer <= '0;
      else if (!hold && !timed_out) timer <= timer + 20'd1;
    end
  end

  // ----------------------------------------------------------------------------
  // Controls of the blocks
  // ----------------------------------------------------------------------------
  // Starts act on the clock edge that enters a state, so a block's flags are
  // clear in the state's first word, when they are first judged. A block
  // steps only on edges that leave it in its own state, so nothing moves on
  // the edge that leaves.
  logic staying;

  assign staying = state_next == state;

  always_comb begin
    cal          = state == STATE_CALIBRATE;
    pd           = state == STATE_IDLE;
    cal_start    = entering && state_next == STATE_CALIBRATE;
    lms_clear    = entering && state_next == STATE_CALIBRATE;
    lms_load     = entering && state_next == STATE_LOCK;
    cdr_acquire  = entering && state_next == STATE_LOCK;
    centre_start = entering && state_next == STATE_CENTRE;
    cal_run      = staying && state == STATE_CALIBRATE;
    centre_run   = staying && state == STATE_CENTRE;
    cdr_own      = loop_owns(state) && loop_owns(state_next);
    cdr_run      = cdr_own && !cdr_freeze && state != STATE_IDLE;
    cdr_coast    = cdr_own && !cdr_freeze && state == STATE_IDLE;
    lms_run      = staying && !lms_freeze
                && (state == STATE_ADAPT || (state == STATE_MISSION && adapt_mission));
    prbs_enable  = state != STATE_CALIBRATE && state != STATE_IDLE;
  end

  // ----------------------------------------------------------------------------
  // Assertions
  // ----------------------------------------------------------------------------
`ifndef SYNTHESIS
  logic checking;
  always_ff @(posedge clk or posedge reset)
    if (reset) checking <= 1'b0;
    else       checking <= 1'b1;

  training_order: assert property (@(posedge clk) disable iff (!checking)
    state == $past(state)
      || state == STATE_RESET || state == STATE_FAILED
      || ($past(state) == STATE_RESET     && state == STATE_CALIBRATE)
      || ($past(state) == STATE_CALIBRATE && state == STATE_LOCK)
      || ($past(state) == STATE_LOCK      && state == STATE_ADAPT)
      || ($past(state) == STATE_ADAPT     && state == STATE_CENTRE)
      || ($past(state) == STATE_CENTRE    && (state == STATE_CHECK || state == STATE_MISSION))
      || ($past(state) == STATE_CHECK     && state == STATE_MISSION)
      || ($past(state) == STATE_MISSION   && state == STATE_IDLE)
      || ($past(state) == STATE_IDLE      && state == STATE_WAKE)
      || ($past(state) == STATE_WAKE      && state == STATE_MISSION))
    else $error("sequencer left the training order");

  failure_has_code: assert property (@(posedge clk) disable iff (!checking)
    state != STATE_FAILED || status > STATUS_TRAINED)
    else $error("failed state without a failure code");

  trained_in_mission: assert property (@(posedge clk) disable iff (!checking)
    state != STATE_MISSION || status == STATUS_TRAINED)
    else $error("mission without the trained status");

  started_on_entry: assert property (@(posedge clk) disable iff (!checking)
    ($past(cal_start) == (state == STATE_CALIBRATE && $past(state) != STATE_CALIBRATE))
    && ($past(centre_start) == (state == STATE_CENTRE && $past(state) != STATE_CENTRE))
    && ($past(cdr_acquire) == (state == STATE_LOCK && $past(state) != STATE_LOCK)))
    else $error("a block start missed the edge that entered its state");
`endif

endmodule
