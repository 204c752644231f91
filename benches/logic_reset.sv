// ==============================================================================
// logic_reset.sv -- rx_logic reset with a stopped clock
// ==============================================================================
`timescale 1ps / 1ps

module logic_reset;
  import rx_pkg::*;

  // ----------------------------------------------------------------------------
  // Timing and run length (counts of words)
  // ----------------------------------------------------------------------------
  localparam int HALF_PERIOD   = 667;
  localparam int FIRST_WORDS   = 3000;
  localparam int RETRAIN_WORDS = 200;
  localparam int FAILED_WORDS  = 200;
  localparam int SECOND_WORDS  = 600;
  localparam int PORTS         = 15 + 64;

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------
  logic        clk_logic;
  logic        rst;
  logic [7:0]  data_word;
  logic [7:0]  edge_word;
  logic [7:0]  err_word;
  logic        reg_write;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;

  wire  [6:0]  pi_d;
  wire  [6:0]  pi_x;
  wire  [4:0]  tap;
  wire  [2:0]  boost1;
  wire  [2:0]  boost2;
  wire  [7:0]  trim_d0;
  wire  [7:0]  trim_d1;
  wire  [7:0]  trim_e0;
  wire  [7:0]  trim_e1;
  wire  [7:0]  trim_x0;
  wire  [7:0]  trim_x1;
  wire         cal;
  wire         pd;
  wire  [15:0] reg_rdata;
  wire  [3:0]  state;
  wire  [3:0]  status;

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

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  int unknown_outputs = 0;
  int failures        = 0;
  bit flagged [PORTS];

  task automatic flag_unknown(input int index, input string name, input string when);
    if (!flagged[index]) begin
      flagged[index] = 1'b1;
      unknown_outputs++;
      failures++;
      $display("unknown output %s %s at %0t ps", name, when, $time);
    end
  endtask

  task automatic check_known(input string when);
    if ($isunknown(pi_d))    flag_unknown(0, "pi_d", when);
    if ($isunknown(pi_x))    flag_unknown(1, "pi_x", when);
    if ($isunknown(tap))     flag_unknown(2, "tap", when);
    if ($isunknown(boost1))  flag_unknown(3, "boost1", when);
    if ($isunknown(boost2))  flag_unknown(4, "boost2", when);
    if ($isunknown(trim_d0)) flag_unknown(5, "trim_d0", when);
    if ($isunknown(trim_d1)) flag_unknown(6, "trim_d1", when);
    if ($isunknown(trim_e0)) flag_unknown(7, "trim_e0", when);
    if ($isunknown(trim_e1)) flag_unknown(8, "trim_e1", when);
    if ($isunknown(trim_x0)) flag_unknown(9, "trim_x0", when);
    if ($isunknown(trim_x1)) flag_unknown(10, "trim_x1", when);
    if ($isunknown(cal))     flag_unknown(11, "cal", when);
    if ($isunknown(pd))      flag_unknown(12, "pd", when);
    if ($isunknown(state))   flag_unknown(13, "state", when);
    if ($isunknown(status))  flag_unknown(14, "status", when);
    if ($isunknown(reg_rdata))
      flag_unknown(15 + int'(reg_addr), $sformatf("reg_rdata[0x%02h]", reg_addr), when);
  endtask

  task automatic expect_value(input string name, input logic [15:0] seen, input logic [15:0] wanted);
    if (seen !== wanted) begin
      failures++;
      $display("reset value of %s is %h, expected %h, at %0t ps", name, seen, wanted, $time);
    end
  endtask

  // Every output at its reset value, and every register address read back
  task automatic check_reset(input string when);
    check_known(when);
    expect_value("pi_d", 16'(pi_d), 16'(PI_D_RESET));
    expect_value("pi_x", 16'(pi_x), 16'(PI_X_RESET));
    expect_value("tap", 16'(tap), 16'd0);
    expect_value("boost1", 16'(boost1), 16'(BOOST1_RESET));
    expect_value("boost2", 16'(boost2), 16'(BOOST2_RESET));
    expect_value("trims", {trim_d0 | trim_d1 | trim_e0, trim_e1 | trim_x0 | trim_x1}, 16'd0);
    expect_value("cal", 16'(cal), 16'd0);
    expect_value("pd", 16'(pd), 16'd0);
    expect_value("state", 16'(state), 16'(STATE_RESET));
    expect_value("status", 16'(status), 16'(STATUS_RUNNING));
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #10;
      check_known(when);
      case (6'(address))
        ADDR_CONTROL:    expect_value("CONTROL", reg_rdata, 16'h0001);
        ADDR_KP:         expect_value("KP", reg_rdata, KP_RESET);
        ADDR_KI:         expect_value("KI", reg_rdata, KI_RESET);
        ADDR_DITHER:     expect_value("DITHER", reg_rdata, 16'(DITHER_RESET));
        ADDR_SEPARATION: expect_value("SEPARATION", reg_rdata, 16'(SEPARATION_RESET));
        ADDR_DWELL:      expect_value("DWELL", reg_rdata, DWELL_RESET);
        ADDR_BOOST:      expect_value("BOOST", reg_rdata, {9'd0, BOOST2_RESET, 1'b0, BOOST1_RESET});
        default: ;
      endcase
    end
  endtask

  // ----------------------------------------------------------------------------
  // Words from the deserialiser
  // ----------------------------------------------------------------------------
  // PRBS7 data, and edge and error words from a separate 16-bit LFSR.
  logic [6:0]  prbs_state = 7'h7F;
  logic [15:0] noise      = 16'hACE1;

  task automatic next_words();
    logic [7:0] word;
    for (int i = 0; i < 8; i++) begin
      word[i]    = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], word[i]};
    end
    data_word = word;
    for (int i = 0; i < 16; i++)
      noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    edge_word = noise[7:0] ^ word;
    err_word  = noise[15:8] & word;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Clock, running only while enabled as the deserialiser's divider does
  // ----------------------------------------------------------------------------
  bit clock_on = 1'b0;

  initial begin
    clk_logic = 1'b0;
    forever begin
      #HALF_PERIOD;
      if (clock_on) clk_logic = !clk_logic;
    end
  end

  // New words a quarter period after each clock edge
  initial forever begin
    @(clk_logic);
    #(HALF_PERIOD / 2);
    if (rst === 1'b0) next_words();
  end

  // Outputs checked after each rising edge, read address walking the map
  int words = 0;

  always @(posedge clk_logic) begin
    #(HALF_PERIOD / 3);
    check_known("while running");
    words++;
    if (!reg_write) reg_addr = 6'(words);
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    rst       = 1'bx;
    data_word = 'x;
    edge_word = 'x;
    err_word  = 'x;
    reg_write = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;

    // Power-up reset with the clock stopped
    #1000;
    rst = 1'b1;
    #1000;
    check_reset("in reset, clock stopped");
    #10000;

    // Release, still without a clock
    rst = 1'b0;
    #2000;
    check_reset("after release, clock stopped");
    next_words();
    reg_addr = '0;
    #2000;

    // Running, with short windows so training walks through its states
    clock_on = 1'b1;
    write_register(ADDR_DWELL, 16'd2);
    write_register(ADDR_CAL_WINDOW, 16'd4);
    write_register(ADDR_ACQ_LENGTH, 16'd16);
    write_register(ADDR_COMMAND, 16'h0003);
    repeat (FIRST_WORDS) @(posedge clk_logic);
    write_register(ADDR_COMMAND, 16'h0002);

    // Forced codes, which the blocks keep when released
    write_register(ADDR_FORCE_PI, 16'h1A2B);
    write_register(ADDR_FORCE_TAP, 16'h0007);
    write_register(ADDR_FORCE_D, 16'h8513);
    write_register(ADDR_FORCE_E, 16'h2A9C);
    write_register(ADDR_FORCE_X, 16'h0B87);
    write_register(ADDR_OVERRIDE, 16'h07FF);
    repeat (16) @(posedge clk_logic);
    write_register(ADDR_OVERRIDE, 16'h0000);

    // Retrain, then a calibration time-out held in the failed state
    write_register(ADDR_CONTROL, 16'h0000);
    repeat (8) @(posedge clk_logic);
    write_register(ADDR_CONTROL, 16'h0001);
    repeat (RETRAIN_WORDS) @(posedge clk_logic);
    write_register(ADDR_TIMEOUT_CAL, 16'd4);
    repeat (FAILED_WORDS) @(posedge clk_logic);
    expect_value("state after the time-out", 16'(state), 16'(STATE_FAILED));
    expect_value("status after the time-out", 16'(status), 16'(STATUS_CAL_TIMEOUT));
    write_register(ADDR_OVERRIDE, 16'h07FF);
    repeat (16) @(posedge clk_logic);
    write_register(ADDR_OVERRIDE, 16'h0000);
    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_TIMEOUT_CAL, TIMEOUT_CAL_RESET);
    write_register(ADDR_CONTROL, 16'h0001);
    repeat (RETRAIN_WORDS) @(posedge clk_logic);
    expect_value("state after the retrain", 16'(state), 16'(STATE_CALIBRATE));

    // Second reset, rst asserted between edges and the clock held still
    @(negedge clk_logic);
    #(HALF_PERIOD / 2);
    clock_on  = 1'b0;
    rst       = 1'b1;
    data_word = 'x;
    edge_word = 'x;
    err_word  = 'x;
    #100;
    check_reset("second reset, clock stopped");
    #10000;
    rst = 1'b0;
    #2000;
    check_reset("second release, clock stopped");
    next_words();
    #2000;
    clock_on = 1'b1;
    repeat (SECOND_WORDS) @(posedge clk_logic);
    #(HALF_PERIOD);

    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
