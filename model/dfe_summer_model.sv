// ==============================================================================
// dfe_summer_model.sv -- DFE summer: clip after dynamics, steered tap, kick
// ==============================================================================
// The characterised pulse at the summer output carries the summer's own
// dynamics and delay on its linear part. The clip follows the dynamics
// (a Wiener model), and the tap current adds at the output:
//   x    = y_out,lin / G0 + n_in
//   main = f_dc(x)
//   out  = main - d_(k-1) * h1(tap, s),   s = clamp(-d_(k-1) * main / clip, 0, 1)
// where h1 moves from its balanced to its steered value as the main pair
// pulls down the same output as the tap.
//
// The slicers' common-mode kick at their clock edge pulls the output in by
// the same factor for every bit by the sampling instant:
//   v_instant = g_kick * out
// out is the level ahead of the kick. The trim tables were found by moving
// that level, so the slicers decide on out, and g_kick scales only the
// levels reported at the instant (the eye figures).
module dfe_summer_model;
  import model_pkg::*;

  localparam int MAX_CURVE = 4096;

  int  points;
  real curve_in  [MAX_CURVE];
  real curve_out [MAX_CURVE];
  real gain;
  real clip;
  real delay;
  real h1_balanced [32];
  real h1_steered  [32];
  real tap_dnl;
  real steer_ratio;
  real kick_gain;

  // ----------------------------------------------------------------------------
  // Loading
  // ----------------------------------------------------------------------------
  function automatic void load();
    points = need("summer_dc_in", 0);
    void'(need("summer_dc_out", points));
    void'(need("h1_balanced", 32));
    void'(need("h1_steered", 32));
    assert (points <= MAX_CURVE) else $fatal(1, "model: summer curve of %0d points is too long", points);
    delay = scalar("summer_delay");
    assert (delay > -20.0e-12 && delay < 80.0e-12) else $fatal(1, "model: summer_delay %g s out of range", delay);
    kick_gain = scalar("slicer_kick_gain");
    assert (kick_gain > 0.5 && kick_gain <= 1.05) else $fatal(1, "model: slicer_kick_gain %g out of range", kick_gain);

    for (int i = 0; i < points; i++) begin
      curve_in[i]  = value("summer_dc_in", i);
      curve_out[i] = value("summer_dc_out", i);
      if (i > 0) begin
        assert (curve_in[i] > curve_in[i - 1]) else $fatal(1, "model: summer_dc_in must increase");
        assert (curve_out[i] >= curve_out[i - 1] - 1.0e-4)
          else $fatal(1, "model: summer DC curve falls at %g V", curve_in[i]);
      end
    end
    assert (curve_in[0] < -0.05 && curve_in[points - 1] > 0.05)
      else $fatal(1, "model: summer DC curve does not span the input range");

    gain = (curve(0.005) - curve(-0.005)) / 0.01;
    assert (gain > 0.1) else $fatal(1, "model: summer small-signal gain %g is not positive", gain);
    clip = -curve_out[0] < curve_out[points - 1] ? -curve_out[0] : curve_out[points - 1];
    assert (clip > 0.0) else $fatal(1, "model: summer DC curve does not cross zero");

    tap_dnl     = 0.0;
    steer_ratio = 1.0;
    for (int c = 0; c < 32; c++) begin
      h1_balanced[c] = value("h1_balanced", c);
      h1_steered[c]  = value("h1_steered", c);
      // A steered tap may lose its whole current, so only the balanced h1 must be positive
      assert (h1_balanced[c] > -1.0e-3) else $fatal(1, "model: balanced h1 of tap code %0d is negative", c);
      assert (h1_steered[c] < 2.0 * clip && h1_steered[c] > -2.0 * clip)
        else $fatal(1, "model: steered h1 of tap code %0d is out of range", c);
      if (c > 0 && h1_balanced[c - 1] - h1_balanced[c] > tap_dnl) tap_dnl = h1_balanced[c - 1] - h1_balanced[c];
    end
    assert (h1_balanced[31] > 0.0) else $fatal(1, "model: the tap gives no h1 at full code");
    steer_ratio = h1_steered[31] / h1_balanced[31];
  endfunction

  // ----------------------------------------------------------------------------
  // Transfer
  // ----------------------------------------------------------------------------
  function automatic real curve(input real x);
    int lo;
    int hi;
    int mid;
    if (x <= curve_in[0]) return curve_out[0];
    if (x >= curve_in[points - 1]) return curve_out[points - 1];
    lo = 0;
    hi = points - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (curve_in[mid] <= x) lo = mid;
      else                    hi = mid;
    end
    return curve_out[lo] + (x - curve_in[lo]) * (curve_out[hi] - curve_out[lo]) / (curve_in[hi] - curve_in[lo]);
  endfunction

  function automatic real slope(input real x);
    return (curve(x + 0.002) - curve(x - 0.002)) / 0.004;
  endfunction

  // Input equivalent of the linear summer output
  function automatic real input_of(input real y_out_linear);
    return y_out_linear / gain;
  endfunction

  function automatic real tap_h1(input int tap, input real steer);
    real s;
    s = steer < 0.0 ? 0.0 : (steer > 1.0 ? 1.0 : steer);
    return h1_balanced[tap] + (h1_steered[tap] - h1_balanced[tap]) * s;
  endfunction

  // d_previous is the opposite data slicer's last decision, +1 or -1
  function automatic real out(input real y_out_linear, input real noise_in, input int d_previous, input int tap);
    real main;
    main = curve(input_of(y_out_linear) + noise_in);
    return main - real'(d_previous) * tap_h1(tap, -real'(d_previous) * main / clip);
  endfunction

  function automatic real at_instant(input real v_ahead);
    return kick_gain * v_ahead;
  endfunction

endmodule
