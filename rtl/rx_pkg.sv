// ==============================================================================
// rx_pkg.sv -- constants, encodings and reset values of rx_logic
// ==============================================================================
package rx_pkg;

  // ----------------------------------------------------------------------------
  // Widths
  // ----------------------------------------------------------------------------
  localparam int PHASE_INT  = 7;
  localparam int PHASE_FRAC = 32;
  localparam int PHASE_W    = PHASE_INT + PHASE_FRAC;
  localparam int INTEGRAL_W = 34;

  // ----------------------------------------------------------------------------
  // Register reset values
  // ----------------------------------------------------------------------------
  // Front end
  localparam logic [2:0]  BOOST1_RESET         = 3'd0;
  localparam logic [2:0]  BOOST2_RESET         = 3'd5;

  // Timing loop (KP in 2^-20, KI in 2^-32 steps a vote)
  localparam logic [15:0] KP_RESET             = 16'd6939;
  localparam logic [15:0] KI_RESET             = 16'd1126;
  localparam logic [2:0]  ACQ_SHIFT_RESET      = 3'd4;
  localparam logic [15:0] ACQ_LENGTH_RESET     = 16'd3072;
  localparam logic [4:0]  DITHER_RESET         = 5'd13;
  localparam logic [6:0]  SEPARATION_RESET     = 7'd32;
  localparam logic [7:0]  LOCK_WINDOW_RESET    = 8'd4;

  // Trim and tap searches
  localparam logic [15:0] DWELL_RESET          = 16'd32;
  localparam logic [15:0] CAL_WINDOW_RESET     = 16'd64;
  localparam logic [15:0] LMS_WINDOW_RESET     = 16'd64;
  localparam logic [7:0]  LMS_BLOCK_RESET      = 8'd16;
  localparam logic [7:0]  LMS_TOLERANCE_RESET  = 8'd2;

  // Eye centring
  localparam logic [3:0]  SCAN_LEVEL_RESET     = 4'd8;
  localparam logic [5:0]  SCAN_SPAN_RESET      = 6'd24;
  localparam logic [15:0] SCAN_WINDOW_RESET    = 16'd64;
  localparam logic [15:0] SCAN_LIMIT_RESET     = 16'd0;

  // Check and time-outs (time-outs in units of 16 words)
  localparam logic [15:0] CHECK_LENGTH_RESET   = 16'd1024;
  localparam logic [15:0] TIMEOUT_CAL_RESET    = 16'd1024;
  localparam logic [15:0] TIMEOUT_LOCK_RESET   = 16'd4096;
  localparam logic [15:0] TIMEOUT_ADAPT_RESET  = 16'd2048;
  localparam logic [15:0] TIMEOUT_CENTRE_RESET = 16'd1024;
  localparam logic [15:0] TIMEOUT_CHECK_RESET  = 16'd256;
  localparam logic [15:0] TIMEOUT_WAKE_RESET   = 16'd64;

  // Interpolator codes right after reset
  localparam logic [6:0]  PI_D_RESET           = 7'd0;
  localparam logic [6:0]  PI_X_RESET           = SEPARATION_RESET - 7'(DITHER_RESET);

  // ----------------------------------------------------------------------------
  // Sequencer states and status codes
  // ----------------------------------------------------------------------------
  typedef enum logic [3:0] {
    STATE_RESET     = 4'd0,
    STATE_CALIBRATE = 4'd1,
    STATE_LOCK      = 4'd2,
    STATE_ADAPT     = 4'd3,
    STATE_CENTRE    = 4'd4,
    STATE_CHECK     = 4'd5,
    STATE_MISSION   = 4'd6,
    STATE_IDLE      = 4'd7,
    STATE_WAKE      = 4'd8,
    STATE_FAILED    = 4'd9
  } state_t;

  // States in which the timing loop owns pi_d, idle included
  function automatic logic loop_owns(input state_t value);
    return value == STATE_LOCK || value == STATE_ADAPT || value == STATE_CENTRE
        || value == STATE_CHECK || value == STATE_MISSION || value == STATE_IDLE
        || value == STATE_WAKE;
  endfunction

  localparam logic [3:0] STATUS_RUNNING        = 4'd0;
  localparam logic [3:0] STATUS_TRAINED        = 4'd1;
  localparam logic [3:0] STATUS_CAL_RANGE      = 4'd2;
  localparam logic [3:0] STATUS_CAL_TIMEOUT    = 4'd3;
  localparam logic [3:0] STATUS_LOCK_TIMEOUT   = 4'd4;
  localparam logic [3:0] STATUS_ADAPT_TIMEOUT  = 4'd5;
  localparam logic [3:0] STATUS_ADAPT_RANGE    = 4'd6;
  localparam logic [3:0] STATUS_CENTRE_TIMEOUT = 4'd7;
  localparam logic [3:0] STATUS_NO_EYE         = 4'd8;
  localparam logic [3:0] STATUS_CHECK_TIMEOUT  = 4'd9;
  localparam logic [3:0] STATUS_WAKE_TIMEOUT   = 4'd10;

  // ----------------------------------------------------------------------------
  // Register addresses
  // ----------------------------------------------------------------------------
  localparam logic [5:0] ADDR_CONTROL        = 6'h00;
  localparam logic [5:0] ADDR_COMMAND        = 6'h01;
  localparam logic [5:0] ADDR_OVERRIDE       = 6'h02;
  localparam logic [5:0] ADDR_FORCE_PI       = 6'h03;
  localparam logic [5:0] ADDR_FORCE_TAP      = 6'h04;
  localparam logic [5:0] ADDR_FORCE_D        = 6'h05;
  localparam logic [5:0] ADDR_FORCE_E        = 6'h06;
  localparam logic [5:0] ADDR_FORCE_X        = 6'h07;
  localparam logic [5:0] ADDR_BOOST          = 6'h08;
  localparam logic [5:0] ADDR_KP             = 6'h09;
  localparam logic [5:0] ADDR_KI             = 6'h0A;
  localparam logic [5:0] ADDR_ACQ_SHIFT      = 6'h0B;
  localparam logic [5:0] ADDR_ACQ_LENGTH     = 6'h0C;
  localparam logic [5:0] ADDR_DITHER         = 6'h0D;
  localparam logic [5:0] ADDR_SEPARATION     = 6'h0E;
  localparam logic [5:0] ADDR_DWELL          = 6'h0F;
  localparam logic [5:0] ADDR_CAL_WINDOW     = 6'h10;
  localparam logic [5:0] ADDR_LMS_WINDOW     = 6'h11;
  localparam logic [5:0] ADDR_LMS_SETTLE     = 6'h12;
  localparam logic [5:0] ADDR_LOCK_WINDOW    = 6'h13;
  localparam logic [5:0] ADDR_SCAN_LEVEL     = 6'h14;
  localparam logic [5:0] ADDR_SCAN_SPAN      = 6'h15;
  localparam logic [5:0] ADDR_SCAN_WINDOW    = 6'h16;
  localparam logic [5:0] ADDR_SCAN_LIMIT     = 6'h17;
  localparam logic [5:0] ADDR_CHECK_LENGTH   = 6'h18;
  localparam logic [5:0] ADDR_PRBS_MODE      = 6'h19;
  localparam logic [5:0] ADDR_TIMEOUT_CAL    = 6'h1A;
  localparam logic [5:0] ADDR_TIMEOUT_LOCK   = 6'h1B;
  localparam logic [5:0] ADDR_TIMEOUT_ADAPT  = 6'h1C;
  localparam logic [5:0] ADDR_TIMEOUT_CENTRE = 6'h1D;
  localparam logic [5:0] ADDR_TIMEOUT_CHECK  = 6'h1E;
  localparam logic [5:0] ADDR_TIMEOUT_WAKE   = 6'h1F;
  localparam logic [5:0] ADDR_STATUS         = 6'h20;
  localparam logic [5:0] ADDR_FLAGS          = 6'h21;
  localparam logic [5:0] ADDR_CODE_PI        = 6'h22;
  localparam logic [5:0] ADDR_CODE_TAP       = 6'h23;
  localparam logic [5:0] ADDR_CODE_D         = 6'h24;
  localparam logic [5:0] ADDR_CODE_E         = 6'h25;
  localparam logic [5:0] ADDR_CODE_X         = 6'h26;
  localparam logic [5:0] ADDR_DLEV           = 6'h27;
  localparam logic [5:0] ADDR_EYE            = 6'h28;
  localparam logic [5:0] ADDR_WORDS_LO       = 6'h2A;
  localparam logic [5:0] ADDR_WORDS_HI       = 6'h2B;
  localparam logic [5:0] ADDR_BITS_LO        = 6'h2C;
  localparam logic [5:0] ADDR_BITS_HI        = 6'h2D;
  localparam logic [5:0] ADDR_ERRORS_LO      = 6'h2E;
  localparam logic [5:0] ADDR_ERRORS_HI      = 6'h2F;
  localparam logic [5:0] ADDR_EARLY_LO       = 6'h30;
  localparam logic [5:0] ADDR_EARLY_HI       = 6'h31;
  localparam logic [5:0] ADDR_LATE_LO        = 6'h32;
  localparam logic [5:0] ADDR_LATE_HI        = 6'h33;
  localparam logic [5:0] ADDR_PHASE          = 6'h34;
  localparam logic [5:0] ADDR_INTEGRAL_LO    = 6'h35;
  localparam logic [5:0] ADDR_INTEGRAL_MID   = 6'h36;
  localparam logic [5:0] ADDR_INTEGRAL_HI    = 6'h37;

  // Override bits
  localparam int OVR_PI_D = 0;
  localparam int OVR_PI_X = 1;
  localparam int OVR_TAP  = 2;
  localparam int OVR_D0   = 3;
  localparam int OVR_CAL  = 9;
  localparam int OVR_PD   = 10;

  // ----------------------------------------------------------------------------
  // Trim codes
  // ----------------------------------------------------------------------------
  // Slicer indices: d0 d1 e0 e1 x0 x1
  localparam int SLICERS = 6;

  function automatic logic [7:0] to_trim(input logic signed [7:0] code);
    logic [6:0] magnitude;
    magnitude = code[7] ? 7'(-code) : code[6:0];
    return {code[7], magnitude};
  endfunction

  function automatic logic signed [7:0] from_trim(input logic [7:0] trim);
    logic signed [7:0] magnitude;
    magnitude = {1'b0, trim[6:0]};
    return trim[7] ? -magnitude : magnitude;
  endfunction

  function automatic logic [4:0] popcount8(input logic [7:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 8; i++) total = total + 5'(bits[i]);
    return total;
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] bits);
    return popcount8(bits[7:0]) + popcount8(bits[15:8]);
  endfunction

  // Bits of the even and odd slicers in a word
  function automatic logic [7:0] even_bits(input logic [15:0] word);
    logic [7:0] picked;
    for (int i = 0; i < 8; i++) picked[i] = word[2 * i];
    return picked;
  endfunction

  function automatic logic [7:0] odd_bits(input logic [15:0] word);
    logic [7:0] picked;
    for (int i = 0; i < 8; i++) picked[i] = word[2 * i + 1];
    return picked;
  endfunction

endpackage
