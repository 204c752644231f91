// ==============================================================================
// eye_centre.sv -- separation scan that centres the data clock
// ==============================================================================
module eye_centre
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        run,
  input  logic [15:0] data,
  input  logic [15:0] errors,
  input  logic [15:0] dwell,
  input  logic [15:0] window,
  input  logic [15:0] limit,
  input  logic [5:0]  span,
  input  logic [3:0]  level,
  input  logic [7:0]  dlev0,
  input  logic [7:0]  dlev1,
  input  logic [7:0]  zero0,
  input  logic [7:0]  zero1,
  input  logic [6:0]  separation,
  output logic        scan,
  output logic [7:0]  scan_e0,
  output logic [7:0]  scan_e1,
  output logic        sep_up,
  output logic        sep_down,
  output logic        done,
  output logic        no_eye,
  output logic [6:0]  first_open,
  output logic [6:0]  last_open
);

  // ----------------------------------------------------------------------------
  // Scan level, a fraction of each error level above the slicer's own zero
  // ----------------------------------------------------------------------------
  // The level is taken from the calibrated code rather than from code 0,
  // because the trained code also carries the slicer's offset. The part is
  // rounded toward the calibrated code.
  function automatic logic [7:0] scaled(input logic [7:0] code, input logic [7:0] zero,
                                        input logic [3:0] sixteenths);
    logic signed [8:0] above;
    logic [7:0]        magnitude;
    logic [7:0]        part;
    above     = 9'($signed(code)) - 9'($signed(zero));
    magnitude = above[8] ? 8'(-above) : above[7:0];
    part      = 8'((12'(magnitude) * 12'(sixteenths)) >> 4);
    return above[8] ? zero - part : zero + part;
  endfunction

  assign scan_e0 = scaled(dlev0, zero0, level);
  assign scan_e1 = scaled(dlev1, zero1, level);

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    STEP_IDLE,
    STEP_LEVEL,
    STEP_OUT,
    STEP_SETTLE,
    STEP_COUNT,
    STEP_IN,
    STEP_RELEASE,
    STEP_DONE
  } step_t;

  step_t       step;
  logic        move_up;
  logic        move_down;
  logic [15:0] timer;
  logic [6:0]  moves;
  logic [6:0]  position;
  logic [6:0]  last_position;
  logic [6:0]  base;
  logic [20:0] below;
  logic [20:0] below_total;
  logic        open;
  logic        dwell_over;
  logic        window_over;
  logic [4:0]  word_below;

  // A step decided in the last word of the state is dropped, so the
  // separation never moves on the edge that leaves centring
  assign sep_up   = move_up && run;
  assign sep_down = move_down && run;

  // Counts reach the window one word later
  always_ff @(posedge clk or posedge reset)
    if (reset) word_below <= '0;
    else       word_below <= popcount16(data & ~errors);

  assign last_position = {span, 1'b0};
  assign below_total   = below + 21'(word_below);
  assign open          = below_total <= 21'(limit);
  assign dwell_over    = timer + 16'd1 >= dwell;
  assign window_over   = timer + 16'd1 >= window;

  // Longest run of open positions
  logic [6:0] run_start;
  logic [7:0] run_length;
  logic [6:0] best_start;
  logic [7:0] best_length;
  logic [6:0] centre;
  logic [6:0] start_now;
  logic [7:0] length_now;

  assign start_now  = run_length == 8'd0 ? position : run_start;
  assign length_now = run_length + 8'd1;
  assign centre     = best_start + 7'((best_length - 8'd1) >> 1);

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      step        <= STEP_IDLE;
      timer       <= '0;
      moves       <= '0;
      position    <= '0;
      base        <= '0;
      below       <= '0;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
      scan        <= 1'b0;
      move_up     <= 1'b0;
      move_down   <= 1'b0;
      done        <= 1'b0;
      no_eye      <= 1'b0;
      first_open  <= '0;
      last_open   <= '0;
    end else begin
      move_up   <= 1'b0;
      move_down <= 1'b0;

      if (start) begin
        step        <= STEP_LEVEL;
        timer       <= '0;
        position    <= '0;
        below       <= '0;
        run_length  <= '0;
        best_length <= '0;
        scan        <= 1'b1;
        done        <= 1'b0;
        no_eye      <= 1'b0;
      end else if (!run) begin
        // Abort on leaving centring, the separation kept where it stands
        if (step != STEP_DONE) begin
          step <= STEP_IDLE;
          scan <= 1'b0;
        end
      end else begin
        case (step)
          STEP_LEVEL: begin
            timer <= timer + 16'd1;
            if (dwell_over) begin
              step  <= STEP_OUT;
              moves <= {1'b0, span};
              base  <= separation - {1'b0, span};
            end
          end

          // One separation step a word, out to the low end of the scan
          STEP_OUT: begin
            if (moves == 7'd0) begin
              step  <= STEP_SETTLE;
              timer <= '0;
            end else begin
              move_down <= 1'b1;
              moves     <= moves - 7'd1;
            end
          end

          STEP_SETTLE: begin
            timer <= timer + 16'd1;
            if (dwell_over) begin
              step  <= STEP_COUNT;
              timer <= '0;
              below <= '0;
            end
          end

          STEP_COUNT: begin
            timer <= timer + 16'd1;
            below <= below_total;
            if (window_over) begin
              if (open) begin
                run_start  <= start_now;
                run_length <= length_now;
                if (length_now > best_length) begin
                  best_start  <= start_now;
                  best_length <= length_now;
                end
              end else begin
                run_length <= '0;
              end

              if (position == last_position) begin
                step <= STEP_IN;
              end else begin
                step     <= STEP_SETTLE;
                timer    <= '0;
                position <= position + 7'd1;
                move_up  <= 1'b1;
              end
            end
          end

          // Back from the high end to the midpoint of the longest open run
          STEP_IN: begin
            if (best_length == 8'd0) begin
              step   <= STEP_DONE;
              scan   <= 1'b0;
              no_eye <= 1'b1;
            end else if (position == centre) begin
              step       <= STEP_RELEASE;
              timer      <= '0;
              scan       <= 1'b0;
              first_open <= base + best_start;
              last_open  <= base + 7'(best_start + 7'(best_length) - 7'd1);
            end else begin
              move_down <= 1'b1;
              position  <= position - 7'd1;
            end
          end

          STEP_RELEASE: begin
            timer <= timer + 16'd1;
            if (dwell_over) begin
              step <= STEP_DONE;
              done <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Assertions
  // ----------------------------------------------------------------------------
`ifndef SYNTHESIS
  logic checking;
  always_ff @(posedge clk or posedge reset)
    if (reset) checking <= 1'b0;
    else       checking <= 1'b1;

  one_direction: assert property (@(posedge clk) disable iff (!checking)
    !(sep_up && sep_down))
    else $error("separation stepped both ways in one word");

  flags_clear_on_start: assert property (@(posedge clk) disable iff (!checking)
    !$past(start) || (!done && !no_eye && scan))
    else $error("eye scan flags not cleared by the start");

  scan_only_while_run: assert property (@(posedge clk) disable iff (!checking)
    !scan || $past(run) || $past(start))
    else $error("eye scan left running outside centring");

  centre_inside_scan: assert property (@(posedge clk) disable iff (!checking)
    step != STEP_RELEASE || centre <= last_position)
    else $error("eye centre outside the scan");

  function automatic logic between(input logic [7:0] value, input logic [7:0] zero, input logic [7:0] code);
    return ($signed(value) >= $signed(zero) && $signed(value) <= $signed(code))
        || ($signed(value) <= $signed(zero) && $signed(value) >= $signed(code));
  endfunction

  scan_inside_level: assert property (@(posedge clk) disable iff (!checking)
    between(scan_e0, zero0, dlev0) && between(scan_e1, zero1, dlev1))
    else $error("scan level outside its calibrated code and dlev");
`endif

endmodule
