// ==============================================================================
// strongarm_model.sv -- slicer with tabled trim, trim lag, offset, noise
// ==============================================================================
// The slicer decides one when its input clears the offset and the trim
// threshold, with input-referred noise:
//   q = (v + n - offset - v_trim(t)) > 0
// v_trim follows the characterised threshold of the trim code through the
// ladder's first-order lag:
//   v_trim(t) = v_table(code) + (v_trim(t_c) - v_table(code)) * exp(-(t - t_c)/tau)
module strongarm_model #(
  parameter bit EDGE = 1'b0
);
  import model_pkg::*;

  int  entries;
  int  codes  [255];
  real volts  [255];
  real tau;
  real noise;
  real offset;
  int  code;
  real target;
  real now;
  real t_last;
  real largest_step;
  rng_t rng;

  // ----------------------------------------------------------------------------
  // Loading
  // ----------------------------------------------------------------------------
  function automatic void load(input real offset_volts, input real noise_scale, input longint unsigned seed,
                               input int stream);
    string table_name;
    table_name = EDGE ? "trim_edge_v" : "trim_data_v";
    entries = need("trim_code", 0);
    void'(need(table_name, entries));
    assert (entries <= 255) else $fatal(1, "model: trim table of %0d entries", entries);
    largest_step = 0.0;
    for (int i = 0; i < entries; i++) begin
      codes[i] = int'(value("trim_code", i));
      volts[i] = value(table_name, i);
      assert (real'(codes[i]) == value("trim_code", i)) else $fatal(1, "model: trim_code %0d is not an integer", i);
      if (i > 0) begin
        assert (codes[i] > codes[i - 1]) else $fatal(1, "model: trim_code must increase");
        assert (volts[i] > volts[i - 1])
          else $fatal(1, "model: %s does not rise from code %0d to %0d", table_name, codes[i - 1], codes[i]);
        if ((volts[i] - volts[i - 1]) / real'(codes[i] - codes[i - 1]) > largest_step)
          largest_step = (volts[i] - volts[i - 1]) / real'(codes[i] - codes[i - 1]);
      end
    end
    assert (codes[0] == -127 && codes[entries - 1] == 127)
      else $fatal(1, "model: trim table must run from code -127 to 127");

    tau   = scalar("trim_tau");
    noise = scalar("slicer_noise") * noise_scale;
    assert (tau > 0.0 && tau < 1.0e-6) else $fatal(1, "model: trim_tau %g s out of range", tau);
    assert (noise >= 0.0) else $fatal(1, "model: slicer_noise is negative");
    offset = offset_volts;
    rng    = rng_seed(seed, stream);
    restart();
  endfunction

  // ----------------------------------------------------------------------------
  // Two ends of the wake trajectory
  // ----------------------------------------------------------------------------
  real end_volts [2][255];

  function automatic void load_ends();
    string table_name;
    string name;
    table_name = EDGE ? "trim_edge_v" : "trim_data_v";
    for (int e = 0; e < 2; e++) begin
      name = {e == 0 ? "start_" : "end_", table_name};
      void'(need(name, entries));
      for (int i = 0; i < entries; i++) begin
        end_volts[e][i] = value(name, i);
        if (i > 0)
          assert (end_volts[e][i] > end_volts[e][i - 1])
            else $fatal(1, "model: %s does not rise from code %0d to %0d", name, codes[i - 1], codes[i]);
      end
    end
  endfunction

  function automatic real end_threshold(input int e, input int c);
    int i;
    assert (c >= -127 && c <= 127) else $fatal(1, "model: trim code %0d out of range", c);
    i = 0;
    while (i < entries - 2 && codes[i + 1] < c) i++;
    return end_volts[e][i] + real'(c - codes[i]) * (end_volts[e][i + 1] - end_volts[e][i]) / real'(codes[i + 1] - codes[i]);
  endfunction

  // The supply and temperature move the latch's threshold at once, so the
  // settling of the ladder goes on about the moved level.
  function automatic void blend(input real b, input real t);
    real previous;
    settle(t);
    previous = target;
    for (int i = 0; i < entries; i++) volts[i] = (1.0 - b) * end_volts[0][i] + b * end_volts[1][i];
    target = threshold(code);
    now    = now + target - previous;
  endfunction

  function automatic void restart();
    code   = 0;
    target = threshold(0);
    now    = target;
    t_last = 0.0;
  endfunction

  // ----------------------------------------------------------------------------
  // Threshold
  // ----------------------------------------------------------------------------
  function automatic real threshold(input int c);
    int i;
    assert (c >= -127 && c <= 127) else $fatal(1, "model: trim code %0d out of range", c);
    i = 0;
    while (i < entries - 2 && codes[i + 1] < c) i++;
    return volts[i] + real'(c - codes[i]) * (volts[i + 1] - volts[i]) / real'(codes[i + 1] - codes[i]);
  endfunction

  function automatic void settle(input real t);
    if (t > t_last) begin
      now    = target + (now - target) * $exp(-(t - t_last) / tau);
      t_last = t;
    end
  endfunction

  // A code held from before the run starts settled
  function automatic void preset(input logic [7:0] word);
    code   = signed_trim(word);
    target = threshold(code);
    now    = target;
  endfunction

  function automatic void set_trim(input logic [7:0] word, input real t);
    int c;
    c = signed_trim(word);
    if (c == code) return;
    settle(t);
    code   = c;
    target = threshold(c);
  endfunction

  // ----------------------------------------------------------------------------
  // Decision
  // ----------------------------------------------------------------------------
  function automatic real margin(input real t, input real v);
    settle(t);
    return v - offset - now;
  endfunction

  function automatic bit decide(input real t, input real v);
    real n;
    n = noise > 0.0 ? noise * gauss(rng) : 0.0;
    return margin(t, v) + n > 0.0;
  endfunction

endmodule
