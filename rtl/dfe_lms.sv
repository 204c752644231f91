// ==============================================================================
// dfe_lms.sv -- sign-sign LMS of the tap and error levels
// ==============================================================================
module dfe_lms
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        clear,
  input  logic        load,
  input  logic [7:0]  e0_start,
  input  logic [7:0]  e1_start,
  input  logic        run,
  input  logic [15:0] data,
  input  logic [15:0] errors,
  input  logic [15:0] dwell,
  input  logic [15:0] window,
  input  logic [7:0]  block,
  input  logic [7:0]  tolerance,
  input  logic        force_tap,
  input  logic [4:0]  force_tap_value,
  input  logic        force_e0,
  input  logic [7:0]  force_e0_trim,
  input  logic        force_e1,
  input  logic [7:0]  force_e1_trim,
  output logic [4:0]  tap,
  output logic [7:0]  dlev0,
  output logic [7:0]  dlev1,
  output logic        settled,
  output logic [1:0]  range_end
);

  // ----------------------------------------------------------------------------
  // Sign sums of a word, d = +1 bits only
  // ----------------------------------------------------------------------------
  // s_k is +1 when the error slicer reads 1 (the sample lies above dlev).
  // The tap term s_k * d_(k-1) is +1 when the error bit equals the bit before.
  logic              data_last;
  logic [15:0]       bit_before;
  logic [15:0]       level_agree;
  logic [15:0]       tap_agree;
  logic signed [5:0] word_e0;
  logic signed [5:0] word_e1;
  logic signed [6:0] word_tap;
  logic signed [5:0] last_e0;
  logic signed [5:0] last_e1;
  logic signed [6:0] last_tap;

  assign bit_before  = {data[14:0], data_last};
  assign level_agree = data & errors;
  assign tap_agree   = data & ~(errors ^ bit_before);

  assign word_e0  = $signed({popcount8(even_bits(level_agree)), 1'b0})
                  - $signed({1'b0, popcount8(even_bits(data))});
  assign word_e1  = $signed({popcount8(odd_bits(level_agree)), 1'b0})
                  - $signed({1'b0, popcount8(odd_bits(data))});
  assign word_tap = $signed({1'b0, popcount16(tap_agree), 1'b0})
                  - $signed({2'b00, popcount16(data)});

  // The sums reach the window one word later, which keeps the popcounts out
  // of the accumulators' path.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      data_last <= 1'b0;
      last_e0   <= '0;
      last_e1   <= '0;
      last_tap  <= '0;
    end else begin
      data_last <= data[15];
      last_e0   <= word_e0;
      last_e1   <= word_e1;
      last_tap  <= word_tap;
    end
  end

  // ----------------------------------------------------------------------------
  // Window schedule
  // ----------------------------------------------------------------------------
  typedef enum logic [1:0] {
    PHASE_IDLE,
    PHASE_SETTLE,
    PHASE_COUNT,
    PHASE_MEAN
  } phase_t;

  phase_t      phase;
  logic [15:0] timer;
  logic        last_word;
  logic        settle_done;

  assign last_word   = phase == PHASE_COUNT && timer + 16'd1 >= window;
  assign settle_done = phase == PHASE_SETTLE && timer + 16'd1 >= dwell;

  // ----------------------------------------------------------------------------
  // Accumulated signs and the step of each code
  // ----------------------------------------------------------------------------
  logic signed [23:0] sum_e0;
  logic signed [23:0] sum_e1;
  logic signed [23:0] sum_tap;
  logic signed [23:0] total_e0;
  logic signed [23:0] total_e1;
  logic signed [23:0] total_tap;

  assign total_e0  = sum_e0 + 24'(last_e0);
  assign total_e1  = sum_e1 + 24'(last_e1);
  assign total_tap = sum_tap + 24'(last_tap);

  logic signed [1:0] move_e0;
  logic signed [1:0] move_e1;
  logic signed [1:0] move_tap;
  logic [1:0]        blocked;

  always_comb begin
    move_e0  = 2'sd0;
    move_e1  = 2'sd0;
    move_tap = 2'sd0;
    blocked  = 2'b00;

    if (total_e0 > 0) begin
      if ($signed(dlev0) == 8'sd127) blocked[0] = 1'b1;
      else                           move_e0 = 2'sd1;
    end else if (total_e0 < 0) begin
      if ($signed(dlev0) == -8'sd127) blocked[0] = 1'b1;
      else                            move_e0 = -2'sd1;
    end

    if (total_e1 > 0) begin
      if ($signed(dlev1) == 8'sd127) blocked[1] = 1'b1;
      else                           move_e1 = 2'sd1;
    end else if (total_e1 < 0) begin
      if ($signed(dlev1) == -8'sd127) blocked[1] = 1'b1;
      else                            move_e1 = -2'sd1;
    end

    // The tap saturates at both ends without a flag
    if (total_tap > 0 && tap != 5'd31)     move_tap = 2'sd1;
    else if (total_tap < 0 && tap != 5'd0) move_tap = -2'sd1;
  end

  // ----------------------------------------------------------------------------
  // Net movement over a block of windows
  // ----------------------------------------------------------------------------
  logic [7:0]        block_count;
  logic signed [9:0] net_e0;
  logic signed [9:0] net_e1;
  logic signed [9:0] net_tap;
  logic signed [9:0] next_e0;
  logic signed [9:0] next_e1;
  logic signed [9:0] next_tap;
  logic signed [9:0] limit;
  logic              block_end;
  logic              quiet;

  assign next_e0   = net_e0 + 10'(move_e0);
  assign next_e1   = net_e1 + 10'(move_e1);
  assign next_tap  = net_tap + 10'(move_tap);
  assign limit     = $signed({2'b00, tolerance});
  assign block_end = block_count + 8'd1 >= block;
  assign quiet     = next_e0 <= limit && next_e0 >= -limit
                  && next_e1 <= limit && next_e1 >= -limit
                  && next_tap <= limit && next_tap >= -limit;

  // ----------------------------------------------------------------------------
  // Mean codes of a settled block
  // ----------------------------------------------------------------------------
  // Each code is summed over the windows of a block as counted, the levels in
  // offset binary so that the sums stay unsigned. A sum starts from half the
  // window count, so the restoring division that ends a quiet block rounds
  // the mean to the nearest code, halves up.
  localparam int MEAN_W = 16;

  logic [2:0][MEAN_W-1:0] code_sum;
  logic [2:0][MEAN_W-1:0] held;
  logic [2:0][7:0]        remainder;
  logic [7:0]             windows;
  logic [MEAN_W-1:0]      half;
  logic                   block_quiet;
  logic                   mean_ready;
  logic [4:0]             mean_tap;
  logic [7:0]             mean_e0;
  logic [7:0]             mean_e1;
  logic                   mean_moved;

  assign held[0]     = MEAN_W'(tap);
  assign held[1]     = MEAN_W'({~dlev0[7], dlev0[6:0]});
  assign held[2]     = MEAN_W'({~dlev1[7], dlev1[6:0]});
  assign windows     = block == 8'd0 ? 8'd1 : block;
  assign half        = MEAN_W'(windows[7:1]);
  assign block_quiet = last_word && block_end && quiet;
  assign mean_ready  = phase == PHASE_MEAN && timer == 16'(MEAN_W);
  assign mean_tap    = code_sum[0][4:0];
  assign mean_e0     = {~code_sum[1][7], code_sum[1][6:0]};
  assign mean_e1     = {~code_sum[2][7], code_sum[2][6:0]};
  assign mean_moved  = mean_tap != tap || mean_e0 != dlev0 || mean_e1 != dlev1;

  function automatic logic [8+MEAN_W-1:0] divide_step(input logic [7:0] rest,
                                                      input logic [MEAN_W-1:0] quotient,
                                                      input logic [7:0] divisor);
    logic [8:0] shifted;
    logic       fits;
    shifted = {rest, quotient[MEAN_W-1]};
    fits    = shifted >= {1'b0, divisor};
    return {fits ? 8'(shifted - {1'b0, divisor}) : shifted[7:0], quotient[MEAN_W-2:0], fits};
  endfunction

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------
  logic changed;

  assign changed = move_e0 != 2'sd0 || move_e1 != 2'sd0 || move_tap != 2'sd0;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase       <= PHASE_IDLE;
      timer       <= '0;
      sum_e0      <= '0;
      sum_e1      <= '0;
      sum_tap     <= '0;
      block_count <= '0;
      net_e0      <= '0;
      net_e1      <= '0;
      net_tap     <= '0;
      code_sum    <= '0;
      remainder   <= '0;
      tap         <= '0;
      dlev0       <= '0;
      dlev1       <= '0;
      settled     <= 1'b0;
      range_end   <= '0;
    end else begin
      if (clear) tap <= '0;
      if (load) begin
        dlev0 <= e0_start;
        dlev1 <= e1_start;
      end
      if (clear || load) begin
        settled   <= 1'b0;
        range_end <= '0;
      end

      if (!run || clear || load) begin
        phase       <= PHASE_IDLE;
        timer       <= '0;
        sum_e0      <= '0;
        sum_e1      <= '0;
        sum_tap     <= '0;
        block_count <= '0;
        net_e0      <= '0;
        net_e1      <= '0;
        net_tap     <= '0;
        code_sum    <= {3{half}};
        remainder   <= '0;
      end else begin
        case (phase)
          PHASE_IDLE: begin
            if (dwell == 16'd0) phase <= PHASE_COUNT;
            else                phase <= PHASE_SETTLE;
            timer <= '0;
          end

          PHASE_SETTLE: begin
            timer <= timer + 16'd1;
            if (settle_done) begin
              phase <= PHASE_COUNT;
              timer <= '0;
            end
          end

          PHASE_COUNT: begin
            timer   <= timer + 16'd1;
            sum_e0  <= total_e0;
            sum_e1  <= total_e1;
            sum_tap <= total_tap;
            if (last_word) begin
              timer     <= '0;
              sum_e0    <= '0;
              sum_e1    <= '0;
              sum_tap   <= '0;
              range_end <= range_end | blocked;

              // A quiet block takes its mean codes in place of the last step
              for (int c = 0; c < 3; c++)
                code_sum[c] <= block_end && !block_quiet ? half : code_sum[c] + held[c];
              if (block_quiet) begin
                phase <= PHASE_MEAN;
              end else begin
                dlev0 <= 8'(dlev0 + 8'(move_e0));
                dlev1 <= 8'(dlev1 + 8'(move_e1));
                tap   <= 5'(tap + 5'(move_tap));
                if (changed && dwell != 16'd0) phase <= PHASE_SETTLE;
              end

              if (block_end) begin
                block_count <= '0;
                net_e0      <= '0;
                net_e1      <= '0;
                net_tap     <= '0;
              end else begin
                block_count <= block_count + 8'd1;
                net_e0      <= next_e0;
                net_e1      <= next_e1;
                net_tap     <= next_tap;
              end
            end
          end

          // One quotient bit a word, then the mean codes are loaded
          default: begin
            timer <= timer + 16'd1;
            if (mean_ready) begin
              timer     <= '0;
              tap       <= mean_tap;
              dlev0     <= mean_e0;
              dlev1     <= mean_e1;
              settled   <= 1'b1;
              code_sum  <= {3{half}};
              remainder <= '0;
              if (mean_moved && dwell != 16'd0) phase <= PHASE_SETTLE;
              else                              phase <= PHASE_COUNT;
            end else begin
              for (int c = 0; c < 3; c++)
                {remainder[c], code_sum[c]} <= divide_step(remainder[c], code_sum[c], windows);
            end
          end
        endcase
      end

      // A forced code is loaded, so adaptation continues from it when released
      if (force_tap) tap   <= force_tap_value;
      if (force_e0)  dlev0 <= from_trim(force_e0_trim);
      if (force_e1)  dlev1 <= from_trim(force_e1_trim);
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

  logic took_mean;
  assign took_mean = run && !clear && !load && mean_ready;

  tap_one_step: assert property (@(posedge clk) disable iff (!checking)
    $past(force_tap) || $past(clear) || $past(took_mean) || 5'(tap - $past(tap) + 5'd1) <= 5'd2)
    else $error("tap moved more than one code");

  dlev_one_step: assert property (@(posedge clk) disable iff (!checking)
    $past(force_e0) || $past(force_e1) || $past(load) || $past(took_mean)
    || (8'(dlev0 - $past(dlev0) + 8'd1) <= 8'd2 && 8'(dlev1 - $past(dlev1) + 8'd1) <= 8'd2))
    else $error("dlev moved more than one code");

  mean_in_range: assert property (@(posedge clk) disable iff (!checking)
    !took_mean || (code_sum[0] <= MEAN_W'(31) && code_sum[1] >= MEAN_W'(1) && code_sum[1] <= MEAN_W'(255)
                   && code_sum[2] >= MEAN_W'(1) && code_sum[2] <= MEAN_W'(255)))
    else $error("mean code of a settled block out of range");

  settled_on_mean: assert property (@(posedge clk) disable iff (!checking)
    !$rose(settled) || $past(took_mean))
    else $error("settled without the mean codes");

  dlev_in_range: assert property (@(posedge clk) disable iff (!checking)
    dlev0 != 8'h80 && dlev1 != 8'h80)
    else $error("dlev left -127..127");

  dwell_after_change: assert property (@(posedge clk) disable iff (!checking)
    !$past(run && !clear && !load && dwell != 16'd0
           && ((last_word && !block_quiet && changed) || (mean_ready && mean_moved)))
    || phase == PHASE_SETTLE || !run)
    else $error("a code changed without a dwell");
`endif

endmodule
