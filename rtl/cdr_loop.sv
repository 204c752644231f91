// ==============================================================================
// cdr_loop.sv -- dithered bang-bang timing loop, second order
// ==============================================================================
module cdr_loop
  import rx_pkg::*;
(
  input  logic                         clk,
  input  logic                         reset,
  input  logic [15:0]                  data,
  input  logic [15:0]                  edges,
  input  logic                         own,
  input  logic                         run,
  input  logic                         coast,
  input  logic                         acquire,
  input  logic [15:0]                  kp,
  input  logic [15:0]                  ki,
  input  logic [2:0]                   acq_shift,
  input  logic [15:0]                  acq_length,
  input  logic [4:0]                   depth,
  input  logic                         sep_write,
  input  logic [6:0]                   sep_value,
  input  logic                         sep_up,
  input  logic                         sep_down,
  input  logic                         force_pi_d,
  input  logic [6:0]                   force_pi_d_value,
  input  logic                         force_pi_x,
  input  logic [6:0]                   force_pi_x_value,
  output logic [6:0]                   pi_d,
  output logic [6:0]                   pi_x,
  output logic [6:0]                   separation,
  output logic [4:0]                   early,
  output logic [4:0]                   late,
  output logic                         period_end,
  output logic [2:0]                   shift,
  output logic [15:0]                  phase_high,
  output logic signed [INTEGRAL_W-1:0] integral
);

  // ----------------------------------------------------------------------------
  // Alexander votes
  // ----------------------------------------------------------------------------
  // Edge 0 lies between the last data bit of the previous cycle and data[0].
  logic        data_last;
  logic        edge_last;
  logic [15:0] bit_before;
  logic [15:0] sample;
  logic [15:0] transition;
  logic [15:0] early_bits;
  logic [15:0] late_bits;

  assign bit_before = {data[14:0], data_last};
  assign sample     = {edges[14:0], edge_last};
  assign transition = bit_before ^ data;
  assign early_bits = transition & ~(sample ^ bit_before);
  assign late_bits  = transition & (sample ^ bit_before);

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      data_last <= 1'b0;
      edge_last <= 1'b0;
      early     <= '0;
      late      <= '0;
    end else begin
      data_last <= data[15];
      edge_last <= edges[15];
      early     <= popcount16(early_bits);
      late      <= popcount16(late_bits);
    end
  end

  // ----------------------------------------------------------------------------
  // Gains and acquisition schedule
  // ----------------------------------------------------------------------------
  logic [15:0] shift_count;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      shift       <= '0;
      shift_count <= '0;
    end else if (acquire) begin
      shift       <= acq_shift;
      shift_count <= '0;
    end else if (run && shift != 3'd0) begin
      if (shift_count + 16'd1 >= acq_length) begin
        shift       <= shift - 3'd1;
        shift_count <= '0;
      end else begin
        shift_count <= shift_count + 16'd1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Proportional and integral increments
  // ----------------------------------------------------------------------------
  // KP is held in 2^-20 and KI in 2^-32 steps a vote, and both paths land
  // in 2^-32 steps. Each gain shift doubles KP and quadruples KI, so the
  // acquisition setting keeps the damping of the design.
  logic signed [5:0] vote;
  logic [4:0]        vote_size;
  logic [22:0]       kp_scaled;
  logic [29:0]       ki_scaled;
  logic [27:0]       kp_product;
  logic [34:0]       ki_product;

  assign vote       = $signed({1'b0, early}) - $signed({1'b0, late});
  assign vote_size  = vote[5] ? 5'(-vote) : vote[4:0];
  assign kp_scaled  = {7'd0, kp} << shift;
  assign ki_scaled  = {14'd0, ki} << {shift, 1'b0};
  assign kp_product = 28'(kp_scaled) * 28'(vote_size);
  assign ki_product = 35'(ki_scaled) * 35'(vote_size);

  // Magnitudes, with the vote's sign beside them
  logic [39:0] proportional;
  logic [34:0] increment;
  logic        lower;

  // Votes of idle words are dropped, because the gated slicers hold their
  // last decisions against a frozen edge word
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      proportional <= '0;
      increment    <= '0;
      lower        <= 1'b0;
    end else if (coast) begin
      proportional <= '0;
      increment    <= '0;
      lower        <= 1'b0;
    end else begin
      proportional <= {kp_product, 12'd0};
      increment    <= ki_product;
      lower        <= vote[5];
    end
  end

  // ----------------------------------------------------------------------------
  // Integral path and phase accumulator
  // ----------------------------------------------------------------------------
  // The integral and the step of the accumulator are held within one step a
  // word, as fast as pi_d can follow. An accumulator allowed to run further
  // ahead winds up during acquisition, and once it leads pi_d by half a cycle
  // pi_d turns the short way round and the loop slips.
  localparam logic [PHASE_W-1:0] ONE_STEP = PHASE_W'(1) << PHASE_FRAC;

  function automatic logic signed [INTEGRAL_W-1:0] limited(input logic signed [41:0] value);
    if (!value[41] && |value[40:PHASE_FRAC])   return INTEGRAL_W'((42'sd1 <<< PHASE_FRAC) - 42'sd1);
    if (value[41] && !(&value[40:PHASE_FRAC])) return INTEGRAL_W'(-(42'sd1 <<< PHASE_FRAC));
    return INTEGRAL_W'(value);
  endfunction

  logic [PHASE_W-1:0]           phase;
  logic signed [41:0]           integral_sum;
  logic signed [41:0]           step_sum;
  logic signed [INTEGRAL_W-1:0] step;
  logic [PHASE_W-1:0]           phase_next;
  logic [PHASE_W-1:0]           step_back;
  logic                         step_up;
  logic                         step_down;

  assign step_up   = sep_up && !sep_down && !sep_write;
  assign step_down = sep_down && !sep_up && !sep_write;
  assign step_back = step_up   ? -ONE_STEP
                   : step_down ? ONE_STEP
                   :             '0;

  // The step takes the integral of the word before
  assign integral_sum = lower ? 42'(integral) - $signed({7'd0, increment})
                              : 42'(integral) + $signed({7'd0, increment});
  assign step_sum     = lower ? 42'(integral) - $signed({2'd0, proportional})
                              : 42'(integral) + $signed({2'd0, proportional});

  // A separation step moves the data clock alone. pi_d and the accumulator
  // shift against the separation, so pi_x keeps its place on the edges.
  // Coasting, the accumulator advances by the held integral alone.
  always_comb begin
    phase_next = phase + step_back;
    if (run || coast) phase_next = phase_next + PHASE_W'(step);
  end

  assign phase_high = phase[PHASE_W-1:PHASE_W-16];

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase    <= {PI_D_RESET, PHASE_FRAC'(0)};
      integral <= '0;
      step     <= '0;
    end else if (force_pi_d) begin
      phase    <= {force_pi_d_value, PHASE_FRAC'(0)};
      step     <= '0;
    end else begin
      phase <= phase_next;
      if (run)        step <= limited(step_sum);
      else if (coast) step <= integral;
      else            step <= '0;
      if (run) integral <= limited(integral_sum);
    end
  end

  // ----------------------------------------------------------------------------
  // Dither triangle
  // ----------------------------------------------------------------------------
  // The triangle holds one extra word at each end, so every offset of -D..+D
  // is visited equally often and the detector slope is 2/(2D+1) a transition.
  logic signed [5:0] offset;
  logic signed [5:0] offset_next;
  logic              rising;
  logic              rising_next;
  logic signed [5:0] limit;

  assign limit = $signed({1'b0, depth});

  always_comb begin
    offset_next = offset;
    rising_next = rising;
    if (rising) begin
      if (offset >= limit) rising_next = 1'b0;
      else                 offset_next = offset + 6'sd1;
    end else begin
      if (offset <= -limit) rising_next = 1'b1;
      else                  offset_next = offset - 6'sd1;
    end
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      offset     <= -$signed({1'b0, DITHER_RESET});
      rising     <= 1'b1;
      period_end <= 1'b0;
    end else begin
      offset     <= offset_next;
      rising     <= rising_next;
      period_end <= !rising && rising_next;
    end
  end

  // ----------------------------------------------------------------------------
  // Interpolator codes
  // ----------------------------------------------------------------------------
  // pi_d follows the accumulator only while the loop owns it. Without votes
  // it follows only in the direction of the held integral, so an idle pi_d
  // never steps back toward a proportional step taken before idle.
  logic [6:0] target;
  logic [6:0] distance;
  logic       follow;
  logic [6:0] pi_d_next;
  logic [6:0] separation_next;

  assign target   = phase[PHASE_W-1:PHASE_FRAC];
  assign distance = target - pi_d;

  always_comb begin
    if (!own || distance == 7'd0) follow = 1'b0;
    else if (run)                 follow = 1'b1;
    else if (distance[6])         follow = integral < 0;
    else                          follow = integral > 0;
  end

  always_comb begin
    separation_next = separation;
    if (sep_write)      separation_next = sep_value;
    else if (step_up)   separation_next = separation + 7'd1;
    else if (step_down) separation_next = separation - 7'd1;

    if (force_pi_d)       pi_d_next = force_pi_d_value;
    else if (step_up)     pi_d_next = pi_d - 7'd1;
    else if (step_down)   pi_d_next = pi_d + 7'd1;
    else if (!follow)     pi_d_next = pi_d;
    else if (distance[6]) pi_d_next = pi_d - 7'd1;
    else                  pi_d_next = pi_d + 7'd1;
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      pi_d       <= PI_D_RESET;
      pi_x       <= PI_X_RESET;
      separation <= SEPARATION_RESET;
    end else begin
      pi_d       <= pi_d_next;
      pi_x       <= force_pi_x ? force_pi_x_value
                               : pi_d_next + separation_next + 7'(offset_next);
      separation <= separation_next;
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

  pi_d_one_step: assert property (@(posedge clk) disable iff (!checking)
    $past(force_pi_d) || 7'(pi_d - $past(pi_d) + 7'd1) <= 7'd2)
    else $error("pi_d moved more than one step in a word");

  pi_x_follows: assert property (@(posedge clk) disable iff (!checking)
    $past(force_pi_x) || pi_x == 7'(pi_d + separation + 7'(offset)))
    else $error("pi_x is not pi_d + separation + dither");

  dither_one_step: assert property (@(posedge clk) disable iff (!checking)
    6'(offset - $past(offset) + 6'sd1) <= 6'd2)
    else $error("dither moved more than one step in a word");

  coast_on_integral: assert property (@(posedge clk) disable iff (!checking)
    !$past(coast) || $past(force_pi_d)
    || (integral == $past(integral) && step == $past(integral)))
    else $error("coasting loop moved off its held integral");

  votes_bounded: assert property (@(posedge clk) disable iff (!checking)
    (6'(early) + 6'(late)) <= 6'd16)
    else $error("more votes than edges");
`endif

endmodule
