// ==============================================================================
// eye_centre_cases.sv -- separation scan on scripted counts
// ==============================================================================
`timescale 1ps / 1ps

module eye_centre_cases;
  import rx_pkg::*;

  localparam int SPAN      = 6;
  localparam int POSITIONS = 2 * SPAN + 1;
  localparam int WINDOW    = 4;
  localparam int DWELL     = 4;
  localparam int START_SEP = 40;
  localparam int CASES     = 9;

  // Ones below the level in each word, per scan position, and the limit
  // over a window
  int counts [CASES][POSITIONS] = '{
    '{9, 9, 2, 0, 0, 0, 0, 0, 0, 1, 9, 9, 9},
    '{9, 9, 1, 0, 0, 0, 0, 0, 0, 2, 9, 9, 9},
    '{9, 9, 3, 0, 0, 0, 0, 0, 0, 3, 9, 9, 9},
    '{9, 9, 1, 0, 0, 0, 0, 0, 0, 0, 5, 9, 9},
    '{0, 0, 0, 0, 5, 9, 9, 9, 9, 9, 9, 9, 9},
    '{0, 0, 0, 7, 9, 0, 0, 0, 0, 0, 0, 2, 9},
    '{9, 0, 0, 0, 0, 0, 0, 3, 0, 0, 1, 9, 9},
    '{9, 9, 2, 1, 0, 0, 0, 0, 1, 2, 9, 9, 9},
    '{9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9}
  };
  int limits [CASES] = '{0, 0, 0, 0, 0, 0, 0, 4, 0};

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        reset = 1'b1;
  logic        start = 1'b0;
  logic [15:0] data  = 16'hFFFF;
  logic [15:0] errors;
  logic [15:0] limit;
  logic [6:0]  separation;
  logic        scan;
  logic [7:0]  scan_e0;
  logic [7:0]  scan_e1;
  logic        sep_up;
  logic        sep_down;
  logic        done;
  logic        no_eye;
  logic [6:0]  first_open;
  logic [6:0]  last_open;
  int          which;

  eye_centre dut (
    .clk        (clk),
    .reset      (reset),
    .start      (start),
    .data       (data),
    .errors     (errors),
    .dwell      (16'(DWELL)),
    .window     (16'(WINDOW)),
    .limit      (limit),
    .span       (6'(SPAN)),
    .level      (4'd8),
    .dlev0      (8'd40),
    .dlev1      (8'd44),
    .zero0      (8'd0),
    .zero1      (8'd2),
    .separation (separation),
    .scan       (scan),
    .scan_e0    (scan_e0),
    .scan_e1    (scan_e1),
    .sep_up     (sep_up),
    .sep_down   (sep_down),
    .done       (done),
    .no_eye     (no_eye),
    .first_open (first_open),
    .last_open  (last_open)
  );

  always #500 clk = !clk;

  // The separation follows the steps, as the timing loop's register does
  always_ff @(posedge clk)
    if (sep_up)        separation <= separation + 7'd1;
    else if (sep_down) separation <= separation - 7'd1;

  // Words of the position the separation now sits at
  int position;
  int below;

  always_comb begin
    position = int'(separation) - (START_SEP - SPAN);
    below    = (position >= 0 && position < POSITIONS) ? counts[which][position] : 16;
    errors   = 16'hFFFF << below;
  end

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  initial begin
    which      = 0;
    separation = 7'(START_SEP);
    limit      = '0;
    repeat (3) @(posedge clk);
    reset = 1'b0;

    for (int k = 0; k < CASES; k++) begin
      @(negedge clk);
      which      = k;
      limit      = 16'(limits[k]);
      separation = 7'(START_SEP);
      start      = 1'b1;
      @(negedge clk);
      start = 1'b0;
      for (int w = 0; w < 2000 && !done && !no_eye; w++) @(negedge clk);
      $display("case %0d done %0d no_eye %0d first %0d last %0d separation %0d",
               k, done, no_eye, first_open, last_open, separation);
    end
    $finish;
  end

endmodule
