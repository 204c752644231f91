// ==============================================================================
// rx_logic.sv -- receiver slice logic at 750 MHz
// ==============================================================================
module rx_logic
  import rx_pkg::*;
(
  input  logic        clk_logic,
  input  logic        rst,
  input  logic [7:0]  data_word,
  input  logic [7:0]  edge_word,
  input  logic [7:0]  err_word,
  output logic [6:0]  pi_d,
  output logic [6:0]  pi_x,
  output logic [4:0]  tap,
  output logic [2:0]  boost1,
  output logic [2:0]  boost2,
  output logic [7:0]  trim_d0,
  output logic [7:0]  trim_d1,
  output logic [7:0]  trim_e0,
  output logic [7:0]  trim_e1,
  output logic [7:0]  trim_x0,
  output logic [7:0]  trim_x1,
  output logic        cal,
  output logic        pd,
  input  logic        reg_write,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0]  state,
  output logic [3:0]  status
);

  // ----------------------------------------------------------------------------
  // Reset
  // ----------------------------------------------------------------------------
  // The deserialiser holds clk_logic still while rst is high, so reset asserts
  // asynchronously and is released two clock edges after rst falls.
  logic [1:0] release_sync;
  logic       reset;

  always_ff @(posedge clk_logic or posedge rst)
    if (rst) release_sync <= 2'b11;
    else     release_sync <= {release_sync[0], 1'b0};

  assign reset = release_sync[1];

  // ----------------------------------------------------------------------------
  // Words
  // ----------------------------------------------------------------------------
  logic [15:0] data;
  logic [15:0] edges;
  logic [15:0] errors;

  rx_gearbox gearbox (
    .clk       (clk_logic),
    .reset     (reset),
    .data_word (data_word),
    .edge_word (edge_word),
    .err_word  (err_word),
    .data      (data),
    .edges     (edges),
    .errors    (errors)
  );

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  logic                    train;
  logic                    hold;
  logic                    idle_request;
  logic                    skip_check;
  logic                    adapt_mission;
  logic                    cdr_freeze;
  logic                    lms_freeze;
  logic                    counter_clear;
  logic [10:0]             overrides;
  logic [6:0]              force_pi_d;
  logic [6:0]              force_pi_x;
  logic [4:0]              force_tap;
  logic                    force_cal;
  logic                    force_pd;
  logic [SLICERS-1:0][7:0] force_trim;
  logic [2:0]              boost1_setting;
  logic [2:0]              boost2_setting;
  logic [15:0]             kp;
  logic [15:0]             ki;
  logic [2:0]              acq_shift;
  logic [15:0]             acq_length;
  logic [4:0]              depth;
  logic                    sep_write;
  logic [6:0]              sep_value;
  logic [15:0]             dwell;
  logic [15:0]             cal_window;
  logic [15:0]             lms_window;
  logic [7:0]              lms_block;
  logic [7:0]              lms_tolerance;
  logic [7:0]              lock_periods;
  logic [3:0]              scan_level;
  logic [5:0]              scan_span;
  logic [15:0]             scan_window;
  logic [15:0]             scan_limit;
  logic [15:0]             check_length;
  logic                    prbs_long;
  logic                    prbs_invert;
  logic [15:0]             timeout_cal;
  logic [15:0]             timeout_lock;
  logic [15:0]             timeout_adapt;
  logic [15:0]             timeout_centre;
  logic [15:0]             timeout_check;
  logic [15:0]             timeout_wake;

  // Block outputs
  state_t                        seq_state;
  logic                          seq_cal;
  logic                          seq_pd;
  logic                          cdr_own;
  logic                          cdr_run;
  logic                          cdr_coast;
  logic                          lms_run;
  logic                          prbs_enable;
  logic                          cal_start;
  logic                          cal_run;
  logic                          lms_clear;
  logic                          lms_load;
  logic                          cdr_acquire;
  logic                          centre_start;
  logic                          centre_run;
  logic [6:0]                    separation;
  logic [4:0]                    early;
  logic [4:0]                    late;
  logic                          period_end;
  logic [2:0]                    shift;
  logic [15:0]                   phase_high;
  logic signed [INTEGRAL_W-1:0]  integral;
  logic [SLICERS-1:0][7:0]       cal_codes;
  logic                          cal_done;
  logic [SLICERS-1:0]            cal_range;
  logic [4:0]                    lms_tap;
  logic [7:0]                    dlev0;
  logic [7:0]                    dlev1;
  logic [7:0]                    zero_e0;
  logic [7:0]                    zero_e1;
  logic                          lms_settled;
  logic [1:0]                    lms_range;
  logic                          scan;
  logic [7:0]                    scan_e0;
  logic [7:0]                    scan_e1;
  logic                          sep_up;
  logic                          sep_down;
  logic                          centre_done;
  logic                          no_eye;
  logic [6:0]                    first_open;
  logic [6:0]                    last_open;
  logic                          prbs_locked;
  logic [4:0]                    prbs_word_errors;
  logic [31:0]                   prbs_bits;
  logic [31:0]                   prbs_errors;

  rx_regs regs (
    .clk            (clk_logic),
    .reset          (reset),
    .reg_write      (reg_write),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .train          (train),
    .hold           (hold),
    .idle_request   (idle_request),
    .skip_check     (skip_check),
    .adapt_mission  (adapt_mission),
    .cdr_freeze     (cdr_freeze),
    .lms_freeze     (lms_freeze),
    .counter_clear  (counter_clear),
    .overrides      (overrides),
    .force_pi_d     (force_pi_d),
    .force_pi_x     (force_pi_x),
    .force_tap      (force_tap),
    .force_cal      (force_cal),
    .force_pd       (force_pd),
    .force_trim     (force_trim),
    .boost1         (boost1_setting),
    .boost2         (boost2_setting),
    .kp             (kp),
    .ki             (ki),
    .acq_shift      (acq_shift),
    .acq_length     (acq_length),
    .depth          (depth),
    .sep_write      (sep_write),
    .sep_value      (sep_value),
    .dwell          (dwell),
    .cal_window     (cal_window),
    .lms_window     (lms_window),
    .lms_block      (lms_block),
    .lms_tolerance  (lms_tolerance),
    .lock_periods   (lock_periods),
    .scan_level     (scan_level),
    .scan_span      (scan_span),
    .scan_window    (scan_window),
    .scan_limit     (scan_limit),
    .check_length   (check_length),
    .prbs_long      (prbs_long),
    .prbs_invert    (prbs_invert),
    .timeout_cal    (timeout_cal),
    .timeout_lock   (timeout_lock),
    .timeout_adapt  (timeout_adapt),
    .timeout_centre (timeout_centre),
    .timeout_check  (timeout_check),
    .timeout_wake   (timeout_wake),
    .state          (state),
    .status         (status),
    .prbs_locked    (prbs_locked),
    .cal_done       (cal_done),
    .cal_range      (cal_range),
    .lms_settled    (lms_settled),
    .lms_range      (lms_range),
    .no_eye         (no_eye),
    .shift          (shift),
    .pi_d           (pi_d),
    .pi_x           (pi_x),
    .tap            (tap),
    .cal            (cal),
    .pd             (pd),
    .trim           ({trim_x1, trim_x0, trim_e1, trim_e0, trim_d1, trim_d0}),
    .dlev0          (to_trim(dlev0)),
    .dlev1          (to_trim(dlev1)),
    .separation     (separation),
    .first_open     (first_open),
    .last_open      (last_open),
    .early          (early),
    .late           (late),
    .prbs_bits      (prbs_bits),
    .prbs_errors    (prbs_errors),
    .phase_high     (phase_high),
    .integral       (integral)
  );

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------
  rx_seq sequencer (
    .clk              (clk_logic),
    .reset            (reset),
    .train            (train),
    .hold             (hold),
    .idle_request     (idle_request),
    .skip_check       (skip_check),
    .adapt_mission    (adapt_mission),
    .cdr_freeze       (cdr_freeze),
    .lms_freeze       (lms_freeze),
    .timeout_cal      (timeout_cal),
    .timeout_lock     (timeout_lock),
    .timeout_adapt    (timeout_adapt),
    .timeout_centre   (timeout_centre),
    .timeout_check    (timeout_check),
    .timeout_wake     (timeout_wake),
    .check_length     (check_length),
    .lock_periods     (lock_periods),
    .dwell            (dwell),
    .period_end       (period_end),
    .early            (early),
    .late             (late),
    .acquiring        (shift != 3'd0),
    .cal_done         (cal_done),
    .cal_range        (|cal_range),
    .lms_settled      (lms_settled),
    .lms_range        (|lms_range),
    .centre_done      (centre_done),
    .no_eye           (no_eye),
    .prbs_locked      (prbs_locked),
    .prbs_word_errors (prbs_word_errors),
    .state            (seq_state),
    .status           (status),
    .cal              (seq_cal),
    .pd               (seq_pd),
    .cdr_own          (cdr_own),
    .cdr_run          (cdr_run),
    .cdr_coast        (cdr_coast),
    .lms_run          (lms_run),
    .prbs_enable      (prbs_enable),
    .cal_start        (cal_start),
    .cal_run          (cal_run),
    .lms_clear        (lms_clear),
    .lms_load         (lms_load),
    .cdr_acquire      (cdr_acquire),
    .centre_start     (centre_start),
    .centre_run       (centre_run)
  );

  assign state = seq_state;

  // ----------------------------------------------------------------------------
  // Timing loop
  // ----------------------------------------------------------------------------
  cdr_loop timing (
    .clk              (clk_logic),
    .reset            (reset),
    .data             (data),
    .edges            (edges),
    .own              (cdr_own),
    .run              (cdr_run && !overrides[OVR_PI_D]),
    .coast            (cdr_coast && !overrides[OVR_PI_D]),
    .acquire          (cdr_acquire),
    .kp               (kp),
    .ki               (ki),
    .acq_shift        (acq_shift),
    .acq_length       (acq_length),
    .depth            (depth),
    .sep_write        (sep_write),
    .sep_value        (sep_value),
    .sep_up           (sep_up),
    .sep_down         (sep_down),
    .force_pi_d       (overrides[OVR_PI_D]),
    .force_pi_d_value (force_pi_d),
    .force_pi_x       (overrides[OVR_PI_X]),
    .force_pi_x_value (force_pi_x),
    .pi_d             (pi_d),
    .pi_x             (pi_x),
    .separation       (separation),
    .early            (early),
    .late             (late),
    .period_end       (period_end),
    .shift            (shift),
    .phase_high       (phase_high),
    .integral         (integral)
  );

  // ----------------------------------------------------------------------------
  // Offset calibration
  // ----------------------------------------------------------------------------
  offset_cal calibration (
    .clk        (clk_logic),
    .reset      (reset),
    .start      (cal_start),
    .run        (cal_run),
    .data       (data),
    .edges      (edges),
    .errors     (errors),
    .dwell      (dwell),
    .window     (cal_window),
    .force_on   (overrides[OVR_D0 +: SLICERS]),
    .force_trim (force_trim),
    .codes      (cal_codes),
    .done       (cal_done),
    .range_end  (cal_range)
  );

  // ----------------------------------------------------------------------------
  // Equalisation
  // ----------------------------------------------------------------------------
  dfe_lms adaptation (
    .clk             (clk_logic),
    .reset           (reset),
    .clear           (lms_clear),
    .load            (lms_load),
    .e0_start        (cal_codes[2]),
    .e1_start        (cal_codes[3]),
    .run             (lms_run),
    .data            (data),
    .errors          (errors),
    .dwell           (dwell),
    .window          (lms_window),
    .block           (lms_block),
    .tolerance       (lms_tolerance),
    .force_tap       (overrides[OVR_TAP]),
    .force_tap_value (force_tap),
    .force_e0        (overrides[OVR_D0 + 2]),
    .force_e0_trim   (force_trim[2]),
    .force_e1        (overrides[OVR_D0 + 3]),
    .force_e1_trim   (force_trim[3]),
    .tap             (lms_tap),
    .dlev0           (dlev0),
    .dlev1           (dlev1),
    .settled         (lms_settled),
    .range_end       (lms_range)
  );

  // ----------------------------------------------------------------------------
  // Eye centring
  // ----------------------------------------------------------------------------
  // The calibrated codes of the error slicers are latched on the edge that
  // enters lock, because a trim forced later also overwrites the search's
  // codes.
  always_ff @(posedge clk_logic or posedge reset)
    if (reset) begin
      zero_e0 <= '0;
      zero_e1 <= '0;
    end else if (lms_load) begin
      zero_e0 <= cal_codes[2];
      zero_e1 <= cal_codes[3];
    end

  eye_centre centring (
    .clk        (clk_logic),
    .reset      (reset),
    .start      (centre_start),
    .run        (centre_run),
    .data       (data),
    .errors     (errors),
    .dwell      (dwell),
    .window     (scan_window),
    .limit      (scan_limit),
    .span       (scan_span),
    .level      (scan_level),
    .dlev0      (dlev0),
    .dlev1      (dlev1),
    .zero0      (zero_e0),
    .zero1      (zero_e1),
    .separation (separation),
    .scan       (scan),
    .scan_e0    (scan_e0),
    .scan_e1    (scan_e1),
    .sep_up     (sep_up),
    .sep_down   (sep_down),
    .done       (centre_done),
    .no_eye     (no_eye),
    .first_open (first_open),
    .last_open  (last_open)
  );

  // ----------------------------------------------------------------------------
  // PRBS checker
  // ----------------------------------------------------------------------------
  prbs_check pattern (
    .clk          (clk_logic),
    .reset        (reset),
    .data         (data),
    .long_pattern (prbs_long),
    .invert       (prbs_invert),
    .enable       (prbs_enable),
    .clear        (counter_clear),
    .locked       (prbs_locked),
    .word_errors  (prbs_word_errors),
    .bits         (prbs_bits),
    .errors       (prbs_errors)
  );

  // ----------------------------------------------------------------------------
  // Codes to the analog blocks
  // ----------------------------------------------------------------------------
  logic [7:0] level_e0;
  logic [7:0] level_e1;

  always_comb begin
    if (seq_state == STATE_CALIBRATE) begin
      level_e0 = cal_codes[2];
      level_e1 = cal_codes[3];
    end else if (scan) begin
      level_e0 = scan_e0;
      level_e1 = scan_e1;
    end else begin
      level_e0 = dlev0;
      level_e1 = dlev1;
    end
  end

  always_ff @(posedge clk_logic or posedge reset) begin
    if (reset) begin
      tap     <= '0;
      trim_d0 <= '0;
      trim_d1 <= '0;
      trim_e0 <= '0;
      trim_e1 <= '0;
      trim_x0 <= '0;
      trim_x1 <= '0;
      cal     <= 1'b0;
      pd      <= 1'b0;
      boost1  <= BOOST1_RESET;
      boost2  <= BOOST2_RESET;
    end else begin
      tap     <= overrides[OVR_TAP]    ? force_tap     : lms_tap;
      trim_d0 <= overrides[OVR_D0]     ? force_trim[0] : to_trim(cal_codes[0]);
      trim_d1 <= overrides[OVR_D0 + 1] ? force_trim[1] : to_trim(cal_codes[1]);
      trim_e0 <= overrides[OVR_D0 + 2] ? force_trim[2] : to_trim(level_e0);
      trim_e1 <= overrides[OVR_D0 + 3] ? force_trim[3] : to_trim(level_e1);
      trim_x0 <= overrides[OVR_D0 + 4] ? force_trim[4] : to_trim(cal_codes[4]);
      trim_x1 <= overrides[OVR_D0 + 5] ? force_trim[5] : to_trim(cal_codes[5]);
      cal     <= overrides[OVR_CAL]    ? force_cal     : seq_cal;
      pd      <= overrides[OVR_PD]     ? force_pd      : seq_pd;
      boost1  <= boost1_setting;
      boost2  <= boost2_setting;
    end
  end

  // ----------------------------------------------------------------------------
  // Assertions
  // ----------------------------------------------------------------------------
  // A code moves on a clock edge only when the state before and after that
  // edge is the state that owns it. Forced values, the tap's return to 0 as
  // training starts and dlev's load from the calibrated codes as lock starts
  // are the only exceptions.
`ifndef SYNTHESIS
  logic checking;
  always_ff @(posedge clk_logic or posedge reset)
    if (reset) checking <= 1'b0;
    else       checking <= 1'b1;

  flags_clear_on_entry: assert property (@(posedge clk_logic) disable iff (!checking)
    (!(seq_state == STATE_CALIBRATE && $past(seq_state) != STATE_CALIBRATE)
     || (!cal_done && cal_range == '0))
    && (!(seq_state == STATE_ADAPT && $past(seq_state) != STATE_ADAPT)
        || (!lms_settled && lms_range == '0))
    && (!(seq_state == STATE_CENTRE && $past(seq_state) != STATE_CENTRE)
        || (!centre_done && !no_eye)))
    else $error("a state's first word sees flags of an earlier run");

  for (genvar s = 0; s < SLICERS; s++) begin : g_trim_owner
    trim_only_in_calibration: assert property (@(posedge clk_logic) disable iff (!checking)
      cal_codes[s] == $past(cal_codes[s]) || $past(overrides[OVR_D0 + s])
      || (seq_state == STATE_CALIBRATE && $past(seq_state) == STATE_CALIBRATE))
      else $error("slicer %0d trim moved outside calibration", s);
  end

  separation_only_in_centring: assert property (@(posedge clk_logic) disable iff (!checking)
    separation == $past(separation) || $past(sep_write)
    || (seq_state == STATE_CENTRE && $past(seq_state) == STATE_CENTRE))
    else $error("separation moved outside centring");

  tap_only_in_adaptation: assert property (@(posedge clk_logic) disable iff (!checking)
    lms_tap == $past(lms_tap) || $past(overrides[OVR_TAP])
    || (seq_state == STATE_ADAPT && $past(seq_state) == STATE_ADAPT)
    || (seq_state == STATE_MISSION && $past(seq_state) == STATE_MISSION && $past(adapt_mission))
    || ($past(lms_clear) && lms_tap == 5'd0 && seq_state == STATE_CALIBRATE))
    else $error("tap moved outside adaptation");

  dlev_only_in_adaptation: assert property (@(posedge clk_logic) disable iff (!checking)
    (seq_state == STATE_ADAPT && $past(seq_state) == STATE_ADAPT)
    || (seq_state == STATE_MISSION && $past(seq_state) == STATE_MISSION && $past(adapt_mission))
    || ((dlev0 == $past(dlev0) || $past(overrides[OVR_D0 + 2])
         || ($past(lms_load) && dlev0 == $past(cal_codes[2]) && seq_state == STATE_LOCK))
     && (dlev1 == $past(dlev1) || $past(overrides[OVR_D0 + 3])
         || ($past(lms_load) && dlev1 == $past(cal_codes[3]) && seq_state == STATE_LOCK))))
    else $error("dlev moved outside adaptation");

  pi_d_only_in_timing: assert property (@(posedge clk_logic) disable iff (!checking)
    pi_d == $past(pi_d) || $past(overrides[OVR_PI_D])
    || (loop_owns(seq_state) && loop_owns($past(seq_state))))
    else $error("pi_d moved outside the timing loop's states");

  integral_held_in_idle: assert property (@(posedge clk_logic) disable iff (!checking)
    $past(seq_state) != STATE_IDLE || integral == $past(integral))
    else $error("integral changed in idle");

  pi_d_on_held_frequency: assert property (@(posedge clk_logic) disable iff (!checking)
    $past(seq_state) != STATE_IDLE || $past(overrides[OVR_PI_D]) || pi_d == $past(pi_d)
    || ($past(integral) > 0 && pi_d == $past(pi_d) + 7'd1)
    || ($past(integral) < 0 && pi_d == $past(pi_d) - 7'd1))
    else $error("pi_d moved against the held frequency in idle");

  cal_only_in_calibration: assert property (@(posedge clk_logic) disable iff (!checking)
    cal == ($past(overrides[OVR_CAL]) ? $past(force_cal) : $past(seq_state) == STATE_CALIBRATE))
    else $error("cal asserted outside calibration");

  pd_only_in_idle: assert property (@(posedge clk_logic) disable iff (!checking)
    pd == ($past(overrides[OVR_PD]) ? $past(force_pd) : $past(seq_state) == STATE_IDLE))
    else $error("pd asserted outside idle");
`endif

endmodule
