// ==============================================================================
// logic_functions.sv -- rx_logic cases on a behavioural lane
// ==============================================================================
`timescale 1ps / 1ps

module logic_functions;
  import rx_pkg::*;

  localparam int HALF_PERIOD = 667;
  localparam int LATENCY     = 2;

  localparam logic [15:0] IDLE_DATA = 16'h5555;

  // ----------------------------------------------------------------------------
  // Behavioural lane settings (changed by the cases)
  // ----------------------------------------------------------------------------
  real lsb_mv          = 2.5;    // trim step, threshold against code
  real curvature       = 0.0;    // expansive trim, extra mV per code cubed
  real h0_mv           = 200.0;
  real h1_mv           = 40.0;
  real tap_mv          = 2.5;    // h1 cancelled per tap code
  real edge_mv         = 150.0;
  real edge_ramp       = 20.0;   // steps from zero to full swing at a transition
  real noise_mv        = 2.0;
  real edge_jitter     = 1.0;    // steps rms
  real input_phase     = 50.5;   // steps, transition of bit 0 in a word
  real drift           = 0.0;    // steps a word
  real summer_delay    = 8.0;    // steps the data eye trails the edges
  real eye_half        = 28.0;   // steps from the eye centre to closure
  real trim_tau        = 4.0;    // words
  real offset_mv [SLICERS] = '{12.0, -20.0, 7.0, -3.0, 30.0, -15.0};
  bit  transitions_on  = 1'b1;
  bit  long_pattern    = 1'b0;   // PRBS31 in place of PRBS7
  bit  invert_pattern  = 1'b0;
  int  flips           = 0;      // single data-bit errors still to send

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------
  logic        clk_logic = 1'b0;
  logic        rst       = 1'b1;
  logic [7:0]  data_word = '0;
  logic [7:0]  edge_word = '0;
  logic [7:0]  err_word  = '0;
  logic        reg_write = 1'b0;
  logic [5:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;

  logic [6:0]  pi_d;
  logic [6:0]  pi_x;
  logic [4:0]  tap;
  logic [2:0]  boost1;
  logic [2:0]  boost2;
  logic [7:0]  trim_d0;
  logic [7:0]  trim_d1;
  logic [7:0]  trim_e0;
  logic [7:0]  trim_e1;
  logic [7:0]  trim_x0;
  logic [7:0]  trim_x1;
  logic        cal;
  logic        pd;
  logic [15:0] reg_rdata;
  logic [3:0]  state;
  logic [3:0]  status;

  rx_logic dut (
    .clk_logic (clk_logic),
    .rst       (rst),
    .data_word (data_word),
    .edge_word (edge_word),
    .err_word  (err_word),
    .pi_d      (pi_d),
    .pi_x      (pi_x),
    .tap       (tap),
    .boost1    (boost1),
    .boost2    (boost2),
    .trim_d0   (trim_d0),
    .trim_d1   (trim_d1),
    .trim_e0   (trim_e0),
    .trim_e1   (trim_e1),
    .trim_x0   (trim_x0),
    .trim_x1   (trim_x1),
    .cal       (cal),
    .pd        (pd),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .state     (state),
    .status    (status)
  );

  always #HALF_PERIOD clk_logic = !clk_logic;

  // ----------------------------------------------------------------------------
  // Random numbers (xorshift32, fixed seed)
  // ----------------------------------------------------------------------------
  int unsigned seed = 32'h1234_5678;

  function automatic real uniform();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return (real'(seed >> 8) + 0.5) / 16777216.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // ----------------------------------------------------------------------------
  // Lane
  // ----------------------------------------------------------------------------
  logic [6:0]  prbs_state = 7'h7F;
  logic [30:0] long_state = 31'h7FFF_FFFF;
  int          word_count = 0;
  logic        next_bit;
  logic        bit_before = 1'b0;
  real         threshold [SLICERS] = '{default: 0.0};

  logic [6:0]  pi_d_seen  [LATENCY];
  logic [6:0]  pi_x_seen  [LATENCY];
  logic [4:0]  tap_seen   [LATENCY];
  logic        cal_seen   [LATENCY];
  logic        pd_seen    [LATENCY];
  logic [7:0]  trim_seen  [LATENCY][SLICERS];

  function automatic logic tx_bit();
    logic b;
    if (!transitions_on) return 1'b0;
    if (long_pattern) begin
      b          = long_state[30] ^ long_state[27];
      long_state = {long_state[29:0], b};
    end else begin
      b          = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], b};
    end
    return b ^ invert_pattern;
  endfunction

  function automatic real wrap(input real steps, input real period);
    real folded;
    folded = steps - period * $floor(steps / period + 0.5);
    return folded;
  endfunction

  function automatic real trim_level(input logic [7:0] code);
    real n;
    n = real'(from_trim(code));
    return lsb_mv * n + curvature * n * n * n;
  endfunction

  function automatic real level(input logic b);
    return b ? 1.0 : -1.0;
  endfunction

  logic [15:0] next_data;
  logic [15:0] next_edges;
  logic [15:0] next_errors;
  real         adapt_opening   = 1.0;
  real         mission_opening = 1.0;

  task automatic lane_word();
    logic [6:0]  use_pi_d;
    logic [6:0]  use_pi_x;
    logic [4:0]  use_tap;
    logic        use_cal;
    logic        use_pd;
    logic [16:0] tx;
    real         sample_error;
    real         edge_error;
    real         opening;
    real         residual;
    real         y;
    real         v;
    int          data_slicer;
    int          error_slicer;
    int          edge_slicer;

    use_pi_d = pi_d_seen[LATENCY - 1];
    use_pi_x = pi_x_seen[LATENCY - 1];
    use_tap  = tap_seen[LATENCY - 1];
    use_cal  = cal_seen[LATENCY - 1];
    use_pd   = pd_seen[LATENCY - 1];
    for (int s = 0; s < SLICERS; s++)
      threshold[s] += (trim_level(trim_seen[LATENCY - 1][s]) - threshold[s]) * (1.0 - $exp(-1.0 / trim_tau));

    tx[0] = next_bit;
    for (int k = 1; k <= 16; k++) tx[k] = tx_bit();
    next_bit = tx[16];

    input_phase  = input_phase + drift;
    sample_error = wrap(real'(use_pi_d) - input_phase - 32.0 - summer_delay, 64.0);
    edge_error   = wrap(real'(use_pi_x) - input_phase - 64.0, 64.0);
    opening      = 1.0 - (sample_error < 0.0 ? -sample_error : sample_error) / eye_half;
    if (opening < 0.0) opening = 0.0;
    residual     = h1_mv - tap_mv * real'(use_tap);
    if (state == STATE_ADAPT)   adapt_opening   += (opening - adapt_opening) / 256.0;
    if (state == STATE_MISSION) mission_opening += (opening - mission_opening) / 256.0;

    for (int k = 0; k < 16; k++) begin
      data_slicer  = k % 2;
      error_slicer = 2 + k % 2;
      edge_slicer  = 4 + k % 2;

      // Summer output, isolated from the line while cal is asserted
      if (use_cal) y = 0.0;
      else         y = opening * (h0_mv * level(tx[k]) + residual * level(k == 0 ? bit_before : tx[k - 1]));
      next_data[k]   = y + noise_mv * gaussian() + offset_mv[data_slicer] > threshold[data_slicer];
      next_errors[k] = y + noise_mv * gaussian() + offset_mv[error_slicer] > threshold[error_slicer];

      // Edge slicer on the CTLE output between bits k and k+1
      if (use_cal)              v = 0.0;
      else if (tx[k] == tx[k + 1]) v = edge_mv * level(tx[k]);
      else begin
        v = (edge_error + edge_jitter * gaussian()) / edge_ramp;
        if (v > 1.0)  v = 1.0;
        if (v < -1.0) v = -1.0;
        v = edge_mv * level(tx[k + 1]) * v;
      end
      next_edges[k] = v + noise_mv * gaussian() + offset_mv[edge_slicer] > threshold[edge_slicer];
    end
    bit_before = tx[15];

    // Gated slicers hold their decisions and the edge word freezes. The held
    // pattern is the worst case, every edge voting early in every word.
    if (use_pd) begin
      next_data   = IDLE_DATA;
      next_edges  = IDLE_DATA;
      next_errors = '0;
    end

    // Isolated bit errors, one every 64 words
    word_count++;
    if (flips > 0 && word_count % 64 == 0) begin
      next_data[5] = !next_data[5];
      flips--;
    end
  endtask

  // Codes reach the lane LATENCY words after the logic launches them
  always @(posedge clk_logic) begin
    #10;
    for (int n = LATENCY - 1; n > 0; n--) begin
      pi_d_seen[n] = pi_d_seen[n - 1];
      pi_x_seen[n] = pi_x_seen[n - 1];
      tap_seen[n]  = tap_seen[n - 1];
      cal_seen[n]  = cal_seen[n - 1];
      pd_seen[n]   = pd_seen[n - 1];
      trim_seen[n] = trim_seen[n - 1];
    end
    pi_d_seen[0] = pi_d;
    pi_x_seen[0] = pi_x;
    tap_seen[0]  = tap;
    cal_seen[0]  = cal;
    pd_seen[0]   = pd;
    trim_seen[0] = '{trim_d0, trim_d1, trim_e0, trim_e1, trim_x0, trim_x1};

    lane_word();
    data_word = next_data[7:0];
    edge_word = next_edges[7:0];
    err_word  = next_errors[7:0];
  end

  always @(negedge clk_logic) begin
    #10;
    data_word = next_data[15:8];
    edge_word = next_edges[15:8];
    err_word  = next_errors[15:8];
  end

  // ----------------------------------------------------------------------------
  // Offset search decisions, printed for the replay of the search rule
  // ----------------------------------------------------------------------------
  bit trace_search = 1'b0;
  bit decided      = 1'b0;

  always @(negedge clk_logic) begin
    if (trace_search) begin
      if (decided) begin
        for (int s = 0; s < SLICERS; s++)
          $display("result %0d %0d %0d %0d", s, $signed(dut.calibration.codes[s]),
                   dut.calibration.finished[s], dut.calibration.range_end[s]);
      end
      decided = dut.calibration.last_word;
      if (decided) begin
        for (int s = 0; s < SLICERS; s++)
          $display("search %0d %0d %0d %0d %0d", word_count, s, dut.calibration.ones_total[s],
                   $signed(dut.calibration.codes[s]), dut.calibration.finished[s]);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // LMS windows and eye-scan levels, printed for the replay of their rules
  // ----------------------------------------------------------------------------
  bit trace_lms  = 1'b0;
  bit trace_scan = 1'b0;
  bit averaged   = 1'b0;
  bit scanning   = 1'b0;

  function automatic int sign_of(input logic signed [23:0] total);
    return total > 0 ? 1 : (total < 0 ? -1 : 0);
  endfunction

  always @(negedge clk_logic) begin
    if (trace_lms) begin
      if (averaged)
        $display("mean %0d %0d %0d %0d", dut.adaptation.tap, $signed(dut.adaptation.dlev0),
                 $signed(dut.adaptation.dlev1), dut.adaptation.settled);
      averaged = dut.adaptation.run && dut.adaptation.mean_ready
              && !dut.adaptation.clear && !dut.adaptation.load;
      if (dut.adaptation.run && dut.adaptation.phase == dut.adaptation.PHASE_IDLE
          && !dut.adaptation.clear && !dut.adaptation.load)
        $display("start %0d %0d", dut.adaptation.windows, dut.adaptation.tolerance);
      if (dut.adaptation.run && dut.adaptation.last_word && !dut.adaptation.clear && !dut.adaptation.load)
        $display("window %0d %0d %0d %0d %0d %0d %0d", word_count, dut.adaptation.tap,
                 $signed(dut.adaptation.dlev0), $signed(dut.adaptation.dlev1),
                 sign_of(dut.adaptation.total_tap), sign_of(dut.adaptation.total_e0),
                 sign_of(dut.adaptation.total_e1));
    end

    if (trace_scan) begin
      if (dut.centring.scan && !scanning)
        $display("scan %0d %0d %0d %0d %0d %0d %0d %0d %0d", dut.centring.level,
                 $signed(dut.calibration.codes[2]), $signed(dut.centring.zero0),
                 $signed(dut.centring.dlev0), $signed(dut.centring.scan_e0),
                 $signed(dut.calibration.codes[3]), $signed(dut.centring.zero1),
                 $signed(dut.centring.dlev1), $signed(dut.centring.scan_e1));
      scanning = dut.centring.scan;
    end
  end

  // ----------------------------------------------------------------------------
  // Register port
  // ----------------------------------------------------------------------------
  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_logic);
    #100;
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_logic);
    #100;
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_logic);
    #100;
    reg_addr = address;
    #10;
    value = reg_rdata;
  endtask

  function automatic int signed_byte(input logic [7:0] code);
    return int'(from_trim(code));
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  int failures = 0;

  task automatic expect_near(input string name, input real seen, input real wanted, input real margin);
    $display("%s = %0.3f", name, seen);
    if (seen > wanted + margin || seen < wanted - margin) begin
      failures++;
      $display("FAIL %s is %0.3f, expected %0.3f +- %0.3f", name, seen, wanted, margin);
    end
  endtask

  task automatic expect_equal(input string name, input int seen, input int wanted);
    $display("%s = %0d", name, seen);
    if (seen != wanted) begin
      failures++;
      $display("FAIL %s is %0d, expected %0d", name, seen, wanted);
    end
  endtask

  task automatic wait_for_state(input state_t wanted, input int words, output bit reached);
    reached = 1'b0;
    for (int n = 0; n < words && !reached; n++) begin
      @(posedge clk_logic);
      reached = state == wanted;
    end
  endtask

  task automatic wait_for_end(input int words);
    for (int n = 0; n < words; n++) begin
      @(posedge clk_logic);
      if (state == STATE_MISSION || state == STATE_FAILED) break;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Words in each state and codes moved, sampled between clock edges
  // ----------------------------------------------------------------------------
  typedef struct packed {
    logic [6:0]              pi_d;
    logic [6:0]              separation;
    logic [4:0]              tap;
    logic [7:0]              dlev0;
    logic [7:0]              dlev1;
    logic [SLICERS-1:0][7:0] trims;
  } codes_t;

  bit     tally_on = 1'b0;
  state_t state_before;
  codes_t codes_before;
  int     state_words [16];
  int     failed_moves;
  int     mission_separation_moves;
  int     idle_words;
  int     idle_up;
  int     idle_down;
  int     idle_jumps;

  function automatic codes_t codes_now();
    codes_t now;
    now.pi_d       = pi_d;
    now.separation = dut.separation;
    now.tap        = dut.lms_tap;
    now.dlev0      = dut.dlev0;
    now.dlev1      = dut.dlev1;
    now.trims      = dut.cal_codes;
    return now;
  endfunction

  task automatic clear_tally();
    state_words              = '{default: 0};
    failed_moves             = 0;
    mission_separation_moves = 0;
    idle_words               = 0;
    idle_up                  = 0;
    idle_down                = 0;
    idle_jumps               = 0;
  endtask

  always @(negedge clk_logic) begin
    codes_t now;
    now = codes_now();
    if (tally_on) begin
      state_words[state]++;
      if (state_before == STATE_FAILED && state == STATE_FAILED && now != codes_before)
        failed_moves++;
      if (state_before == STATE_MISSION && state == STATE_MISSION
          && now.separation != codes_before.separation)
        mission_separation_moves++;
      if (state_before == STATE_IDLE) begin
        idle_words++;
        if (now.pi_d == codes_before.pi_d + 7'd1)      idle_up++;
        else if (now.pi_d == codes_before.pi_d - 7'd1) idle_down++;
        else if (now.pi_d != codes_before.pi_d)        idle_jumps++;
      end
    end
    state_before = state_t'(state);
    codes_before = now;
  end

  // Short settings, so a whole training takes about ten thousand words
  task automatic quick_settings();
    write_register(ADDR_DWELL, 16'd8);
    write_register(ADDR_CAL_WINDOW, 16'd32);
    write_register(ADDR_LMS_WINDOW, 16'd32);
    write_register(ADDR_SCAN_WINDOW, 16'd16);
    write_register(ADDR_CHECK_LENGTH, 16'd256);
    write_register(ADDR_ACQ_LENGTH, 16'd512);
  endtask

  task automatic start_training();
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_CONTROL, 16'h0001);
  endtask

  // Equalisation runs before the eye centring, so the trained levels belong
  // to the eye opening where the data clock sat during equalisation.
  task automatic check_trained();
    logic [15:0] value;
    int          total;
    real         opening;

    opening = adapt_opening;
    $display("adapt_opening = %0.3f", opening);

    expect_equal("state", state, STATE_MISSION);
    expect_equal("status", status, STATUS_TRAINED);
    expect_near("trim_d0_mv", trim_level(trim_d0), offset_mv[0], lsb_mv);
    expect_near("trim_d1_mv", trim_level(trim_d1), offset_mv[1], lsb_mv);
    expect_near("trim_x0_mv", trim_level(trim_x0), offset_mv[4], lsb_mv);
    expect_near("trim_x1_mv", trim_level(trim_x1), offset_mv[5], lsb_mv);
    expect_near("dlev_e0_mv", trim_level(trim_e0), opening * h0_mv + offset_mv[2], 3.0 * lsb_mv);
    expect_near("dlev_e1_mv", trim_level(trim_e1), opening * h0_mv + offset_mv[3], 3.0 * lsb_mv);
    expect_near("tap", real'(tap), h1_mv / tap_mv, 2.0);
    read_register(ADDR_SEPARATION, value);
    expect_near("separation", real'(value), 32.0 - summer_delay, 2.0);

    // Error-free in mission
    write_register(ADDR_COMMAND, 16'h0001);
    repeat (2000) @(posedge clk_logic);
    write_register(ADDR_COMMAND, 16'h0002);
    read_register(ADDR_BITS_LO, value);
    total = int'(value);
    read_register(ADDR_BITS_HI, value);
    total += int'(value) << 16;
    expect_near("mission_bits", real'(total), 32000.0, 200.0);
    read_register(ADDR_ERRORS_LO, value);
    expect_equal("mission_errors", int'(value), 0);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  task automatic case_train();
    start_training();
    wait_for_end(40000);
    check_trained();

    // Adaptation left on in mission moves the levels to the centred eye, whose
    // opening is short of 1 by the separation's distance from the ideal centre
    write_register(ADDR_CONTROL, 16'h0011);
    repeat (8000) @(posedge clk_logic);
    $display("mission_opening = %0.3f", mission_opening);
    expect_near("mission_dlev_e0_mv", trim_level(trim_e0), mission_opening * h0_mv + offset_mv[2], 3.0 * lsb_mv);
    expect_near("mission_dlev_e1_mv", trim_level(trim_e1), mission_opening * h0_mv + offset_mv[3], 3.0 * lsb_mv);
    expect_near("mission_tap", real'(tap), h1_mv / tap_mv, 2.0);
    expect_equal("mission_state", state, STATE_MISSION);
  endtask

  // Trim steps of about 6 mV near the ones level, as the characterised table
  task automatic case_expansive_trim();
    curvature = 2.0e-4;
    case_train();
  endtask

  task automatic case_frequency_offset();
    logic [15:0] low;
    logic [15:0] middle;
    logic [15:0] high;
    real         integral;

    drift = 300e-6 * 16.0 * 64.0;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_ACQ_LENGTH, ACQ_LENGTH_RESET);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(60000);
    check_trained();
    write_register(ADDR_COMMAND, 16'h0002);
    read_register(ADDR_INTEGRAL_LO, low);
    read_register(ADDR_INTEGRAL_MID, middle);
    read_register(ADDR_INTEGRAL_HI, high);
    integral = (real'($signed(high)) * 4294967296.0 + real'(middle) * 65536.0 + real'(low)) / 4294967296.0;
    expect_near("integral_steps_per_word", integral, drift, 0.05 * drift);
  endtask

  task automatic case_calibration_range();
    logic [15:0] value;
    offset_mv[1] = 400.0;
    start_training();
    wait_for_end(40000);
    expect_equal("state", state, STATE_FAILED);
    expect_equal("status", status, STATUS_CAL_RANGE);
    read_register(ADDR_STATUS, value);
    expect_equal("range_flags", int'(value[15:10]), 6'b000010);
    expect_equal("trim_d1_code", signed_byte(trim_d1), 127);
  endtask

  task automatic case_no_transitions();
    transitions_on = 1'b0;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_TIMEOUT_LOCK, 16'd64);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    expect_equal("state", state, STATE_FAILED);
    expect_equal("status", status, STATUS_LOCK_TIMEOUT);
  endtask

  // The tap and both levels start from their upper rails in equalisation
  task automatic case_lms_from_rails();
    bit reached;
    start_training();
    wait_for_state(STATE_ADAPT, 40000, reached);
    expect_equal("adapt_reached", int'(reached), 1);
    write_register(ADDR_CONTROL, 16'h0003);
    write_register(ADDR_FORCE_TAP, 16'h001F);
    write_register(ADDR_FORCE_E, 16'h7F7F);
    write_register(ADDR_OVERRIDE, 16'h0064);
    repeat (4) @(posedge clk_logic);
    write_register(ADDR_OVERRIDE, 16'h0000);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    check_trained();
  endtask

  task automatic case_idle_wake();
    logic [6:0] held_d0;
    logic [4:0] held_tap;
    logic [7:0] held_e0;
    bit         reached;

    start_training();
    wait_for_end(40000);
    expect_equal("trained_state", state, STATE_MISSION);
    held_d0  = 7'(trim_d0);
    held_tap = tap;
    held_e0  = trim_e0;
    write_register(ADDR_CONTROL, 16'h0005);
    repeat (4) @(posedge clk_logic);
    expect_equal("idle_state", state, STATE_IDLE);
    expect_equal("idle_pd", int'(pd), 1);
    repeat (300) @(posedge clk_logic);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_state(STATE_MISSION, 2000, reached);
    expect_equal("woke", int'(reached), 1);
    expect_equal("wake_pd", int'(pd), 0);
    expect_equal("held_trim_d0", int'(7'(trim_d0)), int'(held_d0));
    expect_equal("held_tap", int'(tap), int'(held_tap));
    expect_equal("held_trim_e0", int'(trim_e0), int'(held_e0));
    expect_equal("status", status, STATUS_TRAINED);
  endtask

  // Training, then CONTROL cleared and set again: every state runs in full
  task automatic case_retrain_after_mission();
    logic [15:0] value;
    start_training();
    wait_for_end(40000);
    expect_equal("first_state", state, STATE_MISSION);
    write_register(ADDR_CONTROL, 16'h0000);
    repeat (4) @(posedge clk_logic);
    clear_tally();
    tally_on = 1'b1;
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    repeat (4000) @(posedge clk_logic);
    tally_on = 1'b0;
    read_register(ADDR_SCAN_SPAN, value);
    expect_equal("calibrate_words_over_two_rounds", int'(state_words[STATE_CALIBRATE] > 2 * (8 + 32)), 1);
    expect_equal("centre_words_over_scan", int'(state_words[STATE_CENTRE] > 2 * int'(value) * (8 + 16)), 1);
    expect_equal("mission_separation_moves", mission_separation_moves, 0);
    check_trained();
  endtask

  // A calibration that failed on a slicer's range, then a retrain once the
  // offset is within reach
  task automatic case_retrain_after_cal_range();
    offset_mv[1] = 400.0;
    start_training();
    wait_for_end(40000);
    expect_equal("first_status", status, STATUS_CAL_RANGE);
    offset_mv[1] = -20.0;
    write_register(ADDR_CONTROL, 16'h0000);
    repeat (4) @(posedge clk_logic);
    write_register(ADDR_CONTROL, 16'h0001);
    repeat (4) @(posedge clk_logic);
    wait_for_end(40000);
    check_trained();
  endtask

  // Time-outs in calibration and in the eye scan, each held in the failed
  // state, then a full retrain
  task automatic case_timeout_holds();
    clear_tally();
    tally_on = 1'b1;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_TIMEOUT_CAL, 16'd6);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    expect_equal("cal_status", status, STATUS_CAL_TIMEOUT);
    repeat (2000) @(posedge clk_logic);
    expect_equal("cal_failed_moves", failed_moves, 0);

    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_TIMEOUT_CAL, TIMEOUT_CAL_RESET);
    write_register(ADDR_TIMEOUT_CENTRE, 16'd40);
    write_register(ADDR_CONTROL, 16'h0001);
    repeat (4) @(posedge clk_logic);
    wait_for_end(40000);
    expect_equal("centre_status", status, STATUS_CENTRE_TIMEOUT);
    repeat (2000) @(posedge clk_logic);
    expect_equal("centre_failed_moves", failed_moves, 0);
    expect_equal("failed_words_counted", int'(state_words[STATE_FAILED] > 4000), 1);
    tally_on = 1'b0;

    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_TIMEOUT_CENTRE, TIMEOUT_CENTRE_RESET);
    write_register(ADDR_CONTROL, 16'h0001);
    repeat (4) @(posedge clk_logic);
    wait_for_end(40000);
    check_trained();
  endtask

  // Idle of 1 us at +300 ppm on held slicers: pi_d follows the held integral
  // alone, and the loop relocks within the 512 words of the wake row
  task automatic case_idle_frequency();
    real integral_before;
    real integral_after;
    int  errors;
    bit  reached;

    drift = 300e-6 * 16.0 * 64.0;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_ACQ_LENGTH, ACQ_LENGTH_RESET);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(60000);
    expect_equal("trained_state", state, STATE_MISSION);

    clear_tally();
    write_register(ADDR_CONTROL, 16'h0005);
    repeat (8) @(posedge clk_logic);
    read_integral(integral_before);
    tally_on = 1'b1;
    repeat (750) @(posedge clk_logic);
    tally_on = 1'b0;
    read_integral(integral_after);
    expect_equal("idle_state", state, STATE_IDLE);
    expect_near("idle_integral_change", integral_after - integral_before, 0.0, 0.0);
    expect_near("idle_steps", real'(idle_up), integral_before * real'(idle_words), 2.0);
    expect_equal("idle_down_steps", idle_down, 0);
    expect_equal("idle_jumps", idle_jumps, 0);

    clear_tally();
    tally_on = 1'b1;
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_state(STATE_MISSION, 512, reached);
    tally_on = 1'b0;
    $display("wake_words = %0d", state_words[STATE_WAKE]);
    expect_equal("woke_within_512", int'(reached), 1);
    write_register(ADDR_COMMAND, 16'h0001);
    repeat (2000) @(posedge clk_logic);
    write_register(ADDR_COMMAND, 16'h0002);
    read_count(ADDR_ERRORS_LO, errors);
    expect_equal("wake_errors", errors, 0);
  endtask

  task automatic read_count(input logic [5:0] low_address, output int count);
    logic [15:0] low;
    logic [15:0] high;
    read_register(low_address, low);
    read_register(low_address + 6'd1, high);
    count = int'({high, low});
  endtask

  // Integral in steps a word, from a capture
  task automatic read_integral(output real steps);
    logic [15:0] low;
    logic [15:0] middle;
    logic [15:0] high;
    write_register(ADDR_COMMAND, 16'h0002);
    read_register(ADDR_INTEGRAL_LO, low);
    read_register(ADDR_INTEGRAL_MID, middle);
    read_register(ADDR_INTEGRAL_HI, high);
    steps = (real'($signed(high)) * 4294967296.0 + real'(middle) * 65536.0 + real'(low)) / 4294967296.0;
  endtask

  // Every isolated error counted once
  task automatic case_prbs_errors();
    int bits;
    int errors;
    start_training();
    wait_for_end(40000);
    expect_equal("state", state, STATE_MISSION);
    write_register(ADDR_COMMAND, 16'h0001);
    flips = 5;
    repeat (1000) @(posedge clk_logic);
    write_register(ADDR_COMMAND, 16'h0002);
    read_count(ADDR_BITS_LO, bits);
    read_count(ADDR_ERRORS_LO, errors);
    expect_near("counted_bits", real'(bits), 16000.0, 200.0);
    expect_equal("counted_errors", errors, 5);
  endtask

  // PRBS31, inverted, with the checker set to match
  task automatic case_prbs31();
    long_pattern   = 1'b1;
    invert_pattern = 1'b1;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_PRBS_MODE, 16'h0003);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    check_trained();
  endtask

  // A checker set to PRBS7 never locks on PRBS31, so the check times out
  task automatic case_check_timeout();
    long_pattern = 1'b1;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_TIMEOUT_CHECK, 16'd64);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    expect_equal("state", state, STATE_FAILED);
    expect_equal("status", status, STATUS_CHECK_TIMEOUT);
  endtask

  // Calibration with the search traced, one slicer beyond its range
  task automatic case_offset_trace();
    offset_mv    = '{40.8, -25.6, 3.0, -61.1, 330.0, 0.4};
    noise_mv     = 1.0;
    trace_search = 1'b1;
    start_training();
    wait_for_end(40000);
    trace_search = 1'b0;
    expect_equal("status", status, STATUS_CAL_RANGE);
  endtask

  // Training and mission adaptation with the LMS windows traced, a block of
  // 13 windows first (no halves in the mean), then of 16
  task automatic case_lms_trace();
    trace_lms = 1'b1;
    write_register(ADDR_CONTROL, 16'h0000);
    quick_settings();
    write_register(ADDR_LMS_SETTLE, 16'h020D);
    write_register(ADDR_CONTROL, 16'h0001);
    wait_for_end(40000);
    expect_equal("state", state, STATE_MISSION);
    write_register(ADDR_CONTROL, 16'h0011);
    repeat (10000) @(posedge clk_logic);
    write_register(ADDR_CONTROL, 16'h0001);
    write_register(ADDR_LMS_SETTLE, 16'h0210);
    write_register(ADDR_CONTROL, 16'h0011);
    repeat (10000) @(posedge clk_logic);
    trace_lms = 1'b0;
    expect_equal("mission_state", state, STATE_MISSION);
  endtask

  // A small eye with a large error-slicer offset, so the scan level must be
  // taken above the slicer's calibrated code
  task automatic case_error_offset();
    h0_mv        = 100.0;
    offset_mv[2] = 60.0;
    offset_mv[3] = -120.0;
    trace_scan   = 1'b1;
    start_training();
    wait_for_end(40000);
    trace_scan = 1'b0;
    check_trained();
  endtask

  // Dither seen on the edge code with pi_d forced and training stopped
  task automatic case_dither();
    logic [15:0] value;
    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_FORCE_PI, 16'h0028);
    write_register(ADDR_OVERRIDE, 16'h0001);
    read_register(ADDR_SEPARATION, value);
    repeat (4) @(posedge clk_logic);
    for (int n = 0; n < 120; n++) begin
      @(posedge clk_logic);
      #20;
      $display("dither %0d = %0d", n, int'($signed(7'(pi_x - pi_d - 7'(value)))));
      if (pi_d != 7'd40) failures++;
    end
  endtask

  // Every writable field takes two patterns and reads them back
  typedef struct {
    logic [5:0]  address;
    logic [15:0] mask;
  } field_t;

  task automatic case_registers();
    field_t      fields [30];
    logic [15:0] value;
    logic [15:0] pattern;

    fields = '{
      '{ADDR_OVERRIDE, 16'h07FF},    '{ADDR_FORCE_PI, 16'h7F7F},
      '{ADDR_FORCE_TAP, 16'h031F},   '{ADDR_FORCE_D, 16'hFFFF},
      '{ADDR_FORCE_E, 16'hFFFF},     '{ADDR_FORCE_X, 16'hFFFF},
      '{ADDR_BOOST, 16'h0077},       '{ADDR_KP, 16'hFFFF},
      '{ADDR_KI, 16'hFFFF},          '{ADDR_ACQ_SHIFT, 16'h0007},
      '{ADDR_ACQ_LENGTH, 16'hFFFF},  '{ADDR_DITHER, 16'h001F},
      '{ADDR_DWELL, 16'hFFFF},       '{ADDR_CAL_WINDOW, 16'hFFFF},
      '{ADDR_LMS_WINDOW, 16'hFFFF},  '{ADDR_LMS_SETTLE, 16'hFFFF},
      '{ADDR_LOCK_WINDOW, 16'h00FF}, '{ADDR_SCAN_LEVEL, 16'h000F},
      '{ADDR_SCAN_SPAN, 16'h003F},   '{ADDR_SCAN_WINDOW, 16'hFFFF},
      '{ADDR_SCAN_LIMIT, 16'hFFFF},  '{ADDR_CHECK_LENGTH, 16'hFFFF},
      '{ADDR_PRBS_MODE, 16'h0003},   '{ADDR_TIMEOUT_CAL, 16'hFFFF},
      '{ADDR_TIMEOUT_LOCK, 16'hFFFF},'{ADDR_TIMEOUT_ADAPT, 16'hFFFF},
      '{ADDR_TIMEOUT_CENTRE, 16'hFFFF}, '{ADDR_TIMEOUT_CHECK, 16'hFFFF},
      '{ADDR_TIMEOUT_WAKE, 16'hFFFF}, '{ADDR_SEPARATION, 16'h007F}
    };

    write_register(ADDR_CONTROL, 16'h0000);
    read_register(ADDR_CONTROL, value);
    expect_equal("control_cleared", int'(value), 0);
    write_register(ADDR_CONTROL, 16'h007A);
    read_register(ADDR_CONTROL, value);
    expect_equal("control_pattern", int'(value), 16'h007A);
    write_register(ADDR_CONTROL, 16'h0000);

    for (int pass = 0; pass < 2; pass++) begin
      pattern = pass == 0 ? 16'hA5A5 : 16'h5A5A;
      foreach (fields[i]) begin
        write_register(fields[i].address, pattern);
        repeat (2) @(posedge clk_logic);
        read_register(fields[i].address, value);
        if (value !== (pattern & fields[i].mask)) begin
          failures++;
          $display("FAIL register 0x%02h reads %h after %h", fields[i].address, value, pattern);
        end
      end
    end

    write_register(ADDR_COMMAND, 16'h0003);
    read_register(ADDR_COMMAND, value);
    expect_equal("command_reads_zero", int'(value), 0);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  string name;

  initial begin
    for (int n = 0; n < LATENCY; n++) begin
      pi_d_seen[n] = '0;
      pi_x_seen[n] = '0;
      tap_seen[n]  = '0;
      cal_seen[n]  = 1'b0;
      pd_seen[n]   = 1'b0;
      trim_seen[n] = '{default: 8'd0};
    end
    next_bit = tx_bit();

    if (!$value$plusargs("case=%s", name)) name = "train";
    #5000;
    rst = 1'b0;
    repeat (4) @(posedge clk_logic);

    case (name)
      "train":            case_train();
      "frequency_offset": case_frequency_offset();
      "expansive_trim":   case_expansive_trim();
      "calibration_range": case_calibration_range();
      "no_transitions":   case_no_transitions();
      "lms_from_rails":   case_lms_from_rails();
      "idle_wake":        case_idle_wake();
      "idle_frequency":   case_idle_frequency();
      "retrain_after_mission":   case_retrain_after_mission();
      "retrain_after_cal_range": case_retrain_after_cal_range();
      "timeout_holds":    case_timeout_holds();
      "dither":           case_dither();
      "offset_trace":     case_offset_trace();
      "lms_trace":        case_lms_trace();
      "error_offset":     case_error_offset();
      "prbs_errors":      case_prbs_errors();
      "prbs31":           case_prbs31();
      "check_timeout":    case_check_timeout();
      "registers":        case_registers();
      default: begin
        failures++;
        $display("FAIL unknown case %s", name);
      end
    endcase

    $display("case = %s", name);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
