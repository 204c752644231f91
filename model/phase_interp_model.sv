// ==============================================================================
// phase_interp_model.sv -- interpolator and clock buffer: code to instant
// ==============================================================================
// A slicer on this clock samples in 6 GHz cycle n at
//   t = clock_first_rise + (n + turns) * 2*UI + inst_u(code)
// where inst_u is the characterised instant unwrapped over the 128 codes
// and turns counts the wraps of the code, so a code that steps from 127 to
// 0 moves the clock one step later rather than a cycle earlier.
module phase_interp_model #(
  parameter string NAME = "data"
);
  import model_pkg::*;

  real ui;
  real first_rise;
  real step;
  real even_u [STEPS];
  real odd_u  [STEPS];
  int  unwrapped;
  real dnl_worst;
  real spacing_low;
  real spacing_high;
  real wrap_gap;
  real shift_even;
  real shift_odd;
  real end_shift [2][2];

  // ----------------------------------------------------------------------------
  // Loading
  // ----------------------------------------------------------------------------
  function automatic real wrap(input real x, input real low);
    real period;
    real y;
    period = 2.0 * ui;
    y = x - period * $floor((x - low) / period);
    return y;
  endfunction

  function automatic void load();
    real even_raw;
    real odd_raw;
    real spacing;
    real delta;

    ui         = scalar("ui");
    first_rise = scalar("clock_first_rise");
    step       = 2.0 * ui / real'(STEPS);
    void'(need({"inst_", NAME, "_even"}, STEPS));
    void'(need({"inst_", NAME, "_odd"}, STEPS));

    dnl_worst    = 0.0;
    spacing_low  = 1.0;
    spacing_high = -1.0;
    for (int c = 0; c < STEPS; c++) begin
      even_raw = value({"inst_", NAME, "_even"}, c);
      odd_raw  = value({"inst_", NAME, "_odd"}, c);
      if (c == 0) even_u[c] = wrap(even_raw, 0.0);
      else        even_u[c] = even_u[c - 1] + wrap(even_raw - even_u[c - 1], -ui);
      if (c > 0) begin
        delta = even_u[c] - even_u[c - 1];
        assert (delta > -0.5 * step && delta < 8.0 * step)
          else $fatal(1, "model: %s interpolator is not monotonic at code %0d (%g ps)", NAME, c, delta * 1.0e12);
        if ((delta - step) / step > dnl_worst || (step - delta) / step > dnl_worst)
          dnl_worst = delta > step ? (delta - step) / step : (step - delta) / step;
      end

      // odd phase about one UI after the even one
      spacing = wrap(odd_raw - even_u[c], 0.0);
      assert (spacing > ui - 25.0e-12 && spacing < ui + 25.0e-12)
        else $fatal(1, "model: %s odd phase sits %g ps after the even one at code %0d", NAME, spacing * 1.0e12, c);
      odd_u[c] = even_u[c] + spacing;
      if (spacing < spacing_low)  spacing_low  = spacing;
      if (spacing > spacing_high) spacing_high = spacing;
    end

    wrap_gap = even_u[0] + 2.0 * ui - even_u[STEPS - 1];
    assert (wrap_gap > -0.5 * step && wrap_gap < 8.0 * step)
      else $fatal(1, "model: %s interpolator does not close its turn (%g ps from code 127 to 0)", NAME, wrap_gap * 1.0e12);
    unwrapped  = 0;
    shift_even = 0.0;
    shift_odd  = 0.0;
  endfunction

  // Common shift of the instants at each end of the wake trajectory: data
  // even, data odd, edge even, edge odd
  function automatic void load_ends();
    int first;
    first = NAME == "data" ? 0 : 2;
    for (int e = 0; e < 2; e++) begin
      void'(need(e == 0 ? "start_clock_shift" : "end_clock_shift", 4));
      end_shift[e][0] = value(e == 0 ? "start_clock_shift" : "end_clock_shift", first);
      end_shift[e][1] = value(e == 0 ? "start_clock_shift" : "end_clock_shift", first + 1);
      assert (end_shift[e][0] > -ui && end_shift[e][0] < ui && end_shift[e][1] > -ui && end_shift[e][1] < ui)
        else $fatal(1, "model: %s clock shift of %g ps is a UI or more", NAME, end_shift[e][0] * 1.0e12);
    end
  endfunction

  function automatic void blend(input real b);
    shift_even = (1.0 - b) * end_shift[0][0] + b * end_shift[1][0];
    shift_odd  = (1.0 - b) * end_shift[0][1] + b * end_shift[1][1];
  endfunction

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------
  function automatic int code();
    return unwrapped - STEPS * floor_div(unwrapped, STEPS);
  endfunction

  // A new code moves the clock by the shorter way round
  function automatic void set(input logic [6:0] new_code);
    int delta;
    delta = int'(new_code) - code();
    if (delta > STEPS / 2 - 1) delta -= STEPS;
    if (delta < -STEPS / 2)    delta += STEPS;
    unwrapped += delta;
  endfunction

  // Start at a code on a given turn
  function automatic void place(input logic [6:0] new_code, input int turns);
    unwrapped = int'(new_code) + STEPS * turns;
  endfunction

  function automatic real instant(input longint cycle, input bit odd);
    int c;
    int turns;
    c     = code();
    turns = floor_div(unwrapped, STEPS);
    return first_rise + real'(cycle + longint'(turns)) * 2.0 * ui + (odd ? odd_u[c] + shift_odd : even_u[c] + shift_even);
  endfunction

  // Phase of the even clock in UI against the nominal grid
  function automatic real phase_ui(input longint cycle);
    return (instant(cycle, 1'b0) - first_rise - real'(cycle) * 2.0 * ui) / ui;
  endfunction

endmodule
