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
    PHASE_COUNT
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

          default: begin
            timer   <= timer + 16'd1;
            sum_e0  <= total_e0;
            sum_e1  <= total_e1;
            sum_tap <= total_tap;
            if (last_word) begin
              timer   <= '0;
              sum_e0  <= '0;
              sum_e1  <= '0;
              sum_tap <= '0;
              dlev0   <= 8'(dlev0 + 8'(move_e0));
              dlev1   <= 8'(dlev1 + 8'(move_e1));
              tap     <= 5'(tap + 5'(move_tap));
              range_end <= range_end | blocked;
              if (changed && dwell != 16'd0) phase <= PHASE_SETTLE;

              if (block_end) begin
                block_count <= '0;
                net_e0      <= '0;
                net_e1      <= '0;
                net_tap     <= '0;
                if (quiet) settled <= 1'b1;
              end else begin
                block_count <= block_count + 8'd1;
                net_e0      <= next_e0;
                net_e1      <= next_e1;
                net_tap     <= next_tap;
              end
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

  tap_one_step: assert property (@(posedge clk) disable iff (!checking)
    $past(force_tap) || $past(clear) || 5'(tap - $past(tap) + 5'd1) <= 5'd2)
    else $error("tap moved more than one code");

  dlev_one_step: assert property (@(posedge clk) disable iff (!checking)
    $past(force_e0) || $past(force_e1) || $past(load)
    || (8'(dlev0 - $past(dlev0) + 8'd1) <= 8'd2 && 8'(dlev1 - $past(dlev1) + 8'd1) <= 8'd2))
    else $error("dlev moved more than one code");

  dlev_in_range: assert property (@(posedge clk) disable iff (!checking)
    dlev0 != 8'h80 && dlev1 != 8'h80)
    else $error("dlev left -127..127");

  dwell_after_change: assert property (@(posedge clk) disable iff (!checking)
    !$past(run && !clear && !load && last_word && changed && dwell != 16'd0)
    || phase == PHASE_SETTLE || !run)
    else $error("a code changed without a dwell");
`endif

endmodule
