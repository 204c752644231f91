// ==============================================================================
// offset_cal.sv -- trim search of the six slicers with cal asserted
// ==============================================================================
module offset_cal
  import rx_pkg::*;
(
  input  logic                        clk,
  input  logic                        reset,
  input  logic                        start,
  input  logic                        run,
  input  logic [15:0]                 data,
  input  logic [15:0]                 edges,
  input  logic [15:0]                 errors,
  input  logic [15:0]                 dwell,
  input  logic [15:0]                 window,
  input  logic [SLICERS-1:0]          force_on,
  input  logic [SLICERS-1:0][7:0]     force_trim,
  output logic [SLICERS-1:0][7:0]     codes,
  output logic                        done,
  output logic [SLICERS-1:0]          range_end
);

  // ----------------------------------------------------------------------------
  // Slicer bits of a word
  // ----------------------------------------------------------------------------
  logic [SLICERS-1:0][7:0] slicer_bits;
  logic [SLICERS-1:0][4:0] word_ones;

  assign slicer_bits[0] = even_bits(data);
  assign slicer_bits[1] = odd_bits(data);
  assign slicer_bits[2] = even_bits(errors);
  assign slicer_bits[3] = odd_bits(errors);
  assign slicer_bits[4] = even_bits(edges);
  assign slicer_bits[5] = odd_bits(edges);

  // Counts reach the window one word later
  always_ff @(posedge clk or posedge reset)
    if (reset) word_ones <= '0;
    else       for (int s = 0; s < SLICERS; s++) word_ones[s] <= popcount8(slicer_bits[s]);

  // ----------------------------------------------------------------------------
  // Shared schedule of dwell and window
  // ----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    PHASE_IDLE,
    PHASE_START,
    PHASE_SETTLE,
    PHASE_COUNT,
    PHASE_FINISHED
  } phase_t;

  phase_t      phase;
  logic [15:0] timer;
  logic        last_word;
  logic        settled;

  phase_t after_change;

  always_comb
    if (dwell == 16'd0) after_change = PHASE_COUNT;
    else                after_change = PHASE_SETTLE;

  assign last_word = phase == PHASE_COUNT && timer + 16'd1 >= window;
  assign settled   = phase == PHASE_SETTLE && timer + 16'd1 >= dwell;
  assign done      = phase == PHASE_FINISHED;

  // ----------------------------------------------------------------------------
  // Per-slicer search
  // ----------------------------------------------------------------------------
  logic [19:0]              half;
  logic [19:0]              tolerance;
  logic [SLICERS-1:0][19:0] ones;
  logic [SLICERS-1:0][19:0] ones_total;
  logic [SLICERS-1:0][19:0] deviation;
  logic [SLICERS-1:0][19:0] last_deviation;
  logic [SLICERS-1:0]       too_many;
  logic [SLICERS-1:0]       moved;
  logic [SLICERS-1:0]       upward;
  logic [SLICERS-1:0]       finished;

  assign half      = {2'b00, window, 2'b00};
  assign tolerance = {5'd0, window[15:1]};

  always_comb begin
    for (int s = 0; s < SLICERS; s++) begin
      ones_total[s] = ones[s] + 20'(word_ones[s]);
      too_many[s]   = ones_total[s] > half;
      deviation[s]  = too_many[s] ? ones_total[s] - half : half - ones_total[s];
    end
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase          <= PHASE_IDLE;
      timer          <= '0;
      codes          <= '0;
      ones           <= '0;
      last_deviation <= '0;
      moved          <= '0;
      upward         <= '0;
      finished       <= '0;
      range_end      <= '0;
    end else if (start) begin
      phase          <= PHASE_START;
      timer          <= '0;
      ones           <= '0;
      last_deviation <= '0;
      moved          <= '0;
      upward         <= '0;
      finished       <= '0;
      range_end      <= '0;
    end else begin
      // Abort on leaving calibration, codes and flags kept
      if (!run) begin
        if (phase != PHASE_FINISHED) begin
          phase <= PHASE_IDLE;
          timer <= '0;
          ones  <= '0;
        end
      end else begin
        case (phase)
          // Codes return to 0 in the state's first word, not on the edge that
          // enters it, so they change only inside calibration
          PHASE_START: begin
            phase <= after_change;
            codes <= '0;
          end

          PHASE_SETTLE: begin
            timer <= timer + 16'd1;
            if (settled) begin
              if (&finished) phase <= PHASE_FINISHED;
              else           phase <= PHASE_COUNT;
              timer <= '0;
            end
          end

          PHASE_COUNT: if (&finished) begin
            phase <= PHASE_FINISHED;
          end else begin
            timer <= timer + 16'd1;
            for (int s = 0; s < SLICERS; s++) ones[s] <= ones_total[s];
            if (last_word) begin
              phase <= after_change;
              timer <= '0;
              ones  <= '0;
              for (int s = 0; s < SLICERS; s++) begin
                if (!finished[s]) begin
                  if (deviation[s] <= tolerance) begin
                    finished[s] <= 1'b1;
                  end else if (moved[s] && too_many[s] != upward[s]) begin
                    // Threshold crossed, better-balanced code kept
                    finished[s] <= 1'b1;
                    if (last_deviation[s] < deviation[s])
                      codes[s] <= too_many[s] ? codes[s] + 8'd1 : codes[s] - 8'd1;
                  end else if (too_many[s] ? $signed(codes[s]) == 8'sd127
                                           : $signed(codes[s]) == -8'sd127) begin
                    finished[s]  <= 1'b1;
                    range_end[s] <= 1'b1;
                  end else begin
                    codes[s]          <= too_many[s] ? codes[s] + 8'd1 : codes[s] - 8'd1;
                    moved[s]          <= 1'b1;
                    upward[s]         <= too_many[s];
                    last_deviation[s] <= deviation[s];
                  end
                end
              end
            end
          end

          default: ;
        endcase
      end

      // A forced slicer takes the register's code and leaves the search
      for (int s = 0; s < SLICERS; s++) begin
        if (force_on[s]) begin
          codes[s] <= from_trim(force_trim[s]);
          if (phase != PHASE_IDLE) finished[s] <= 1'b1;
        end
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

  flags_clear_on_start: assert property (@(posedge clk) disable iff (!checking)
    !$past(start) || (!done && range_end == '0))
    else $error("offset search flags not cleared by the start");

  for (genvar s = 0; s < SLICERS; s++) begin : g_check
    code_in_range: assert property (@(posedge clk) disable iff (!checking)
      codes[s] != 8'h80)
      else $error("slicer %0d trim code left -127..127", s);

    one_code_a_decision: assert property (@(posedge clk) disable iff (!checking)
      $past(force_on[s]) || $past(phase == PHASE_START)
      || 8'(codes[s] - $past(codes[s]) + 8'd1) <= 8'd2)
      else $error("slicer %0d trim moved more than one code", s);

    search_only_while_run: assert property (@(posedge clk) disable iff (!checking)
      $past(run) || $past(force_on[s]) || codes[s] == $past(codes[s]))
      else $error("slicer %0d trim moved with the search stopped", s);

    range_only_at_end: assert property (@(posedge clk) disable iff (!checking)
      !$rose(range_end[s]) || codes[s] == 8'h7F || codes[s] == 8'h81)
      else $error("slicer %0d flagged its range away from the end", s);
  end
`endif

endmodule
