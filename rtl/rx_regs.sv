// ==============================================================================
// rx_regs.sv -- register file, counters and readback
// ==============================================================================
module rx_regs
  import rx_pkg::*;
(
  input  logic                    clk,
  input  logic                    reset,

  // Register port
  input  logic                    reg_write,
  input  logic [5:0]              reg_addr,
  input  logic [15:0]             reg_wdata,
  output logic [15:0]             reg_rdata,

  // Control
  output logic                    train,
  output logic                    hold,
  output logic                    idle_request,
  output logic                    skip_check,
  output logic                    adapt_mission,
  output logic                    cdr_freeze,
  output logic                    lms_freeze,
  output logic                    counter_clear,
  output logic [10:0]             overrides,
  output logic [6:0]              force_pi_d,
  output logic [6:0]              force_pi_x,
  output logic [4:0]              force_tap,
  output logic                    force_cal,
  output logic                    force_pd,
  output logic [SLICERS-1:0][7:0] force_trim,

  // Settings
  output logic [2:0]              boost1,
  output logic [2:0]              boost2,
  output logic [15:0]             kp,
  output logic [15:0]             ki,
  output logic [2:0]              acq_shift,
  output logic [15:0]             acq_length,
  output logic [4:0]              depth,
  output logic                    sep_write,
  output logic [6:0]              sep_value,
  output logic [15:0]             dwell,
  output logic [15:0]             cal_window,
  output logic [15:0]             lms_window,
  output logic [7:0]              lms_block,
  output logic [7:0]              lms_tolerance,
  output logic [7:0]              lock_periods,
  output logic [3:0]              scan_level,
  output logic [5:0]              scan_span,
  output logic [15:0]             scan_window,
  output logic [15:0]             scan_limit,
  output logic [15:0]             check_length,
  output logic                    prbs_long,
  output logic                    prbs_invert,
  output logic [15:0]             timeout_cal,
  output logic [15:0]             timeout_lock,
  output logic [15:0]             timeout_adapt,
  output logic [15:0]             timeout_centre,
  output logic [15:0]             timeout_check,
  output logic [15:0]             timeout_wake,

  // Live values
  input  logic [3:0]              state,
  input  logic [3:0]              status,
  input  logic                    prbs_locked,
  input  logic                    cal_done,
  input  logic [SLICERS-1:0]      cal_range,
  input  logic                    lms_settled,
  input  logic [1:0]              lms_range,
  input  logic                    no_eye,
  input  logic [2:0]              shift,
  input  logic [6:0]              pi_d,
  input  logic [6:0]              pi_x,
  input  logic [4:0]              tap,
  input  logic                    cal,
  input  logic                    pd,
  input  logic [SLICERS-1:0][7:0] trim,
  input  logic [7:0]              dlev0,
  input  logic [7:0]              dlev1,
  input  logic [6:0]              separation,
  input  logic [6:0]              first_open,
  input  logic [6:0]              last_open,
  input  logic [4:0]              early,
  input  logic [4:0]              late,
  input  logic [31:0]             prbs_bits,
  input  logic [31:0]             prbs_errors,
  input  logic [15:0]             phase_high,
  input  logic [INTEGRAL_W-1:0]   integral
);

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  logic [6:0] control;
  logic       capture;

  assign train         = control[0];
  assign hold          = control[1];
  assign idle_request  = control[2];
  assign skip_check    = control[3];
  assign adapt_mission = control[4];
  assign cdr_freeze    = control[5];
  assign lms_freeze    = control[6];

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      control        <= 7'b000_0001;
      counter_clear  <= 1'b0;
      capture        <= 1'b0;
      overrides      <= '0;
      force_pi_d     <= '0;
      force_pi_x     <= '0;
      force_tap      <= '0;
      force_cal      <= 1'b0;
      force_pd       <= 1'b0;
      force_trim     <= '0;
      boost1         <= BOOST1_RESET;
      boost2         <= BOOST2_RESET;
      kp             <= KP_RESET;
      ki             <= KI_RESET;
      acq_shift      <= ACQ_SHIFT_RESET;
      acq_length     <= ACQ_LENGTH_RESET;
      depth          <= DITHER_RESET;
      sep_write      <= 1'b0;
      sep_value      <= SEPARATION_RESET;
      dwell          <= DWELL_RESET;
      cal_window     <= CAL_WINDOW_RESET;
      lms_window     <= LMS_WINDOW_RESET;
      lms_block      <= LMS_BLOCK_RESET;
      lms_tolerance  <= LMS_TOLERANCE_RESET;
      lock_periods   <= LOCK_WINDOW_RESET;
      scan_level     <= SCAN_LEVEL_RESET;
      scan_span      <= SCAN_SPAN_RESET;
      scan_window    <= SCAN_WINDOW_RESET;
      scan_limit     <= SCAN_LIMIT_RESET;
      check_length   <= CHECK_LENGTH_RESET;
      prbs_long      <= 1'b0;
      prbs_invert    <= 1'b0;
      timeout_cal    <= TIMEOUT_CAL_RESET;
      timeout_lock   <= TIMEOUT_LOCK_RESET;
      timeout_adapt  <= TIMEOUT_ADAPT_RESET;
      timeout_centre <= TIMEOUT_CENTRE_RESET;
      timeout_check  <= TIMEOUT_CHECK_RESET;
      timeout_wake   <= TIMEOUT_WAKE_RESET;
    end else begin
      counter_clear <= 1'b0;
      capture       <= 1'b0;
      sep_write     <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL:        control        <= reg_wdata[6:0];
          ADDR_COMMAND: begin
            counter_clear <= reg_wdata[0];
            capture       <= reg_wdata[1];
          end
          ADDR_OVERRIDE:       overrides      <= reg_wdata[10:0];
          ADDR_FORCE_PI: begin
            force_pi_d <= reg_wdata[6:0];
            force_pi_x <= reg_wdata[14:8];
          end
          ADDR_FORCE_TAP: begin
            force_tap <= reg_wdata[4:0];
            force_cal <= reg_wdata[8];
            force_pd  <= reg_wdata[9];
          end
          ADDR_FORCE_D:        force_trim[1:0] <= reg_wdata;
          ADDR_FORCE_E:        force_trim[3:2] <= reg_wdata;
          ADDR_FORCE_X:        force_trim[5:4] <= reg_wdata;
          ADDR_BOOST: begin
            boost1 <= reg_wdata[2:0];
            boost2 <= reg_wdata[6:4];
          end
          ADDR_KP:             kp             <= reg_wdata;
          ADDR_KI:             ki             <= reg_wdata;
          ADDR_ACQ_SHIFT:      acq_shift      <= reg_wdata[2:0];
          ADDR_ACQ_LENGTH:     acq_length     <= reg_wdata;
          ADDR_DITHER:         depth          <= reg_wdata[4:0];
          ADDR_SEPARATION: begin
            sep_write <= 1'b1;
            sep_value <= reg_wdata[6:0];
          end
          ADDR_DWELL:          dwell          <= reg_wdata;
          ADDR_CAL_WINDOW:     cal_window     <= reg_wdata;
          ADDR_LMS_WINDOW:     lms_window     <= reg_wdata;
          ADDR_LMS_SETTLE: begin
            lms_block     <= reg_wdata[7:0];
            lms_tolerance <= reg_wdata[15:8];
          end
          ADDR_LOCK_WINDOW:    lock_periods   <= reg_wdata[7:0];
          ADDR_SCAN_LEVEL:     scan_level     <= reg_wdata[3:0];
          ADDR_SCAN_SPAN:      scan_span      <= reg_wdata[5:0];
          ADDR_SCAN_WINDOW:    scan_window    <= reg_wdata;
          ADDR_SCAN_LIMIT:     scan_limit     <= reg_wdata;
          ADDR_CHECK_LENGTH:   check_length   <= reg_wdata;
          ADDR_PRBS_MODE: begin
            prbs_long   <= reg_wdata[0];
            prbs_invert <= reg_wdata[1];
          end
          ADDR_TIMEOUT_CAL:    timeout_cal    <= reg_wdata;
          ADDR_TIMEOUT_LOCK:   timeout_lock   <= reg_wdata;
          ADDR_TIMEOUT_ADAPT:  timeout_adapt  <= reg_wdata;
          ADDR_TIMEOUT_CENTRE: timeout_centre <= reg_wdata;
          ADDR_TIMEOUT_CHECK:  timeout_check  <= reg_wdata;
          ADDR_TIMEOUT_WAKE:   timeout_wake   <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Counters
  // ----------------------------------------------------------------------------
  logic [31:0] words;
  logic [31:0] early_total;
  logic [31:0] late_total;

  function automatic logic [31:0] bump(input logic [31:0] count, input logic [4:0] amount);
    logic [32:0] sum;
    sum = {1'b0, count} + 33'(amount);
    return sum[32] ? '1 : sum[31:0];
  endfunction

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      words       <= '0;
      early_total <= '0;
      late_total  <= '0;
    end else if (counter_clear) begin
      words       <= '0;
      early_total <= '0;
      late_total  <= '0;
    end else begin
      words       <= bump(words, 5'd1);
      early_total <= bump(early_total, early);
      late_total  <= bump(late_total, late);
    end
  end

  // ----------------------------------------------------------------------------
  // Snapshots
  // ----------------------------------------------------------------------------
  logic [31:0]           words_held;
  logic [31:0]           bits_held;
  logic [31:0]           errors_held;
  logic [31:0]           early_held;
  logic [31:0]           late_held;
  logic [15:0]           phase_held;
  logic [INTEGRAL_W-1:0] integral_held;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      words_held    <= '0;
      bits_held     <= '0;
      errors_held   <= '0;
      early_held    <= '0;
      late_held     <= '0;
      phase_held    <= '0;
      integral_held <= '0;
    end else if (capture) begin
      words_held    <= words;
      bits_held     <= prbs_bits;
      errors_held   <= prbs_errors;
      early_held    <= early_total;
      late_held     <= late_total;
      phase_held    <= phase_high;
      integral_held <= integral;
    end
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:        reg_rdata = {9'd0, control};
      ADDR_OVERRIDE:       reg_rdata = {5'd0, overrides};
      ADDR_FORCE_PI:       reg_rdata = {1'b0, force_pi_x, 1'b0, force_pi_d};
      ADDR_FORCE_TAP:      reg_rdata = {6'd0, force_pd, force_cal, 3'd0, force_tap};
      ADDR_FORCE_D:        reg_rdata = force_trim[1:0];
      ADDR_FORCE_E:        reg_rdata = force_trim[3:2];
      ADDR_FORCE_X:        reg_rdata = force_trim[5:4];
      ADDR_BOOST:          reg_rdata = {9'd0, boost2, 1'b0, boost1};
      ADDR_KP:             reg_rdata = kp;
      ADDR_KI:             reg_rdata = ki;
      ADDR_ACQ_SHIFT:      reg_rdata = {13'd0, acq_shift};
      ADDR_ACQ_LENGTH:     reg_rdata = acq_length;
      ADDR_DITHER:         reg_rdata = {11'd0, depth};
      ADDR_SEPARATION:     reg_rdata = {9'd0, separation};
      ADDR_DWELL:          reg_rdata = dwell;
      ADDR_CAL_WINDOW:     reg_rdata = cal_window;
      ADDR_LMS_WINDOW:     reg_rdata = lms_window;
      ADDR_LMS_SETTLE:     reg_rdata = {lms_tolerance, lms_block};
      ADDR_LOCK_WINDOW:    reg_rdata = {8'd0, lock_periods};
      ADDR_SCAN_LEVEL:     reg_rdata = {12'd0, scan_level};
      ADDR_SCAN_SPAN:      reg_rdata = {10'd0, scan_span};
      ADDR_SCAN_WINDOW:    reg_rdata = scan_window;
      ADDR_SCAN_LIMIT:     reg_rdata = scan_limit;
      ADDR_CHECK_LENGTH:   reg_rdata = check_length;
      ADDR_PRBS_MODE:      reg_rdata = {14'd0, prbs_invert, prbs_long};
      ADDR_TIMEOUT_CAL:    reg_rdata = timeout_cal;
      ADDR_TIMEOUT_LOCK:   reg_rdata = timeout_lock;
      ADDR_TIMEOUT_ADAPT:  reg_rdata = timeout_adapt;
      ADDR_TIMEOUT_CENTRE: reg_rdata = timeout_centre;
      ADDR_TIMEOUT_CHECK:  reg_rdata = timeout_check;
      ADDR_TIMEOUT_WAKE:   reg_rdata = timeout_wake;
      ADDR_STATUS:         reg_rdata = {cal_range, 1'b0, prbs_locked, state, status};
      ADDR_FLAGS:          reg_rdata = {5'd0, shift, 3'd0, no_eye, lms_range, lms_settled, cal_done};
      ADDR_CODE_PI:        reg_rdata = {1'b0, pi_x, 1'b0, pi_d};
      ADDR_CODE_TAP:       reg_rdata = {6'd0, pd, cal, 3'd0, tap};
      ADDR_CODE_D:         reg_rdata = trim[1:0];
      ADDR_CODE_E:         reg_rdata = trim[3:2];
      ADDR_CODE_X:         reg_rdata = trim[5:4];
      ADDR_DLEV:           reg_rdata = {dlev1, dlev0};
      ADDR_EYE:            reg_rdata = {1'b0, last_open, 1'b0, first_open};
      ADDR_WORDS_LO:       reg_rdata = words_held[15:0];
      ADDR_WORDS_HI:       reg_rdata = words_held[31:16];
      ADDR_BITS_LO:        reg_rdata = bits_held[15:0];
      ADDR_BITS_HI:        reg_rdata = bits_held[31:16];
      ADDR_ERRORS_LO:      reg_rdata = errors_held[15:0];
      ADDR_ERRORS_HI:      reg_rdata = errors_held[31:16];
      ADDR_EARLY_LO:       reg_rdata = early_held[15:0];
      ADDR_EARLY_HI:       reg_rdata = early_held[31:16];
      ADDR_LATE_LO:        reg_rdata = late_held[15:0];
      ADDR_LATE_HI:        reg_rdata = late_held[31:16];
      ADDR_PHASE:          reg_rdata = phase_held;
      ADDR_INTEGRAL_LO:    reg_rdata = integral_held[15:0];
      ADDR_INTEGRAL_MID:   reg_rdata = integral_held[31:16];
      ADDR_INTEGRAL_HI:    reg_rdata = 16'($signed(integral_held[INTEGRAL_W-1:32]));
      default:             reg_rdata = '0;
    endcase
  end

endmodule
