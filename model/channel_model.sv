// ==============================================================================
// channel_model.sv -- bench transmitter, channel and front end
// ==============================================================================
// The signal at the summer inputs (and at the summer output, linear part) is
// the superposition of characterised step responses, one per transition:
//   y(t) = sum_k (a_k - a_(k-1)) * s(t - t_k),   s(t) = sum_(m>=0) p(t - m*UI)
// with p the pulse response per unit bit of +-1 and t_k the jittered edge:
//   t_k = tx_start + k*UI_tx + tau(k*UI_tx) + rj_k
//   tau(t) = (1/(2*pi*R_d)) * (dF_PJ/F_JR) * sin(2*pi*F_JR*t)
module channel_model;
  import model_pkg::*;

  localparam int RING = 2048;
  localparam int SENT = 16384;

  localparam int SUMMER_IN  = 0;
  localparam int SUMMER_OUT = 1;

  // ----------------------------------------------------------------------------
  // Characterised responses
  // ----------------------------------------------------------------------------
  int  samples;
  real dt;
  real t0;
  real ui;
  real tx_start;
  real pulse_in   [MAX_PULSE];
  real pulse_out  [MAX_PULSE];
  real step_in    [MAX_PULSE];
  real step_out   [MAX_PULSE];
  real slope_out  [MAX_PULSE];
  real settled_in;
  real settled_out;
  real span_end;
  real peak_time;
  real h0_in;
  real h0_out;
  real h0_pad;
  real front_gain;

  // ----------------------------------------------------------------------------
  // Transmitter settings and state
  // ----------------------------------------------------------------------------
  real         ui_tx;
  real         sj_amplitude;
  real         sj_rate;
  real         sj_on;
  real         rj_sigma;
  real         pad_sigma;
  bit          prbs31;
  logic [30:0] lfsr;
  longint      next_bit;
  int          last_symbol;
  rng_t        rng_edge;
  rng_t        rng_pad;

  real    tr_time    [RING];
  real    tr_time_sj [RING];
  int     tr_delta   [RING];
  int     tr_level   [RING];
  longint tr_first;
  longint tr_next;
  int     level_folded;
  bit     sent       [SENT];

  // ----------------------------------------------------------------------------
  // Loading
  // ----------------------------------------------------------------------------
  function automatic real pulse_at(input int which, input real tau);
    real x;
    int  i;
    x = (tau - t0) / dt;
    if (x < 0.0 || x > real'(samples - 1)) return 0.0;
    i = int'($floor(x));
    if (i >= samples - 1) i = samples - 2;
    x = x - real'(i);
    if (which == SUMMER_IN) return pulse_in[i] + x * (pulse_in[i + 1] - pulse_in[i]);
    return pulse_out[i] + x * (pulse_out[i + 1] - pulse_out[i]);
  endfunction

  function automatic void load();
    real pad [$];
    int  peak_pad;

    ui       = scalar("ui");
    tx_start = scalar("tx_start");
    dt       = scalar("pulse_dt");
    t0       = scalar("pulse_t0");
    samples  = need("pulse_in", 0);
    void'(need("pulse_pad", samples));
    assert (ui > 80.0e-12 && ui < 86.0e-12) else $fatal(1, "model: ui %g s is not one 12 Gb/s bit", ui);
    assert (dt > 0.0 && dt <= 5.0e-12) else $fatal(1, "model: pulse_dt %g s out of range", dt);
    assert (samples <= MAX_PULSE) else $fatal(1, "model: pulse of %0d samples is longer than %0d", samples, MAX_PULSE);
    assert (real'(samples) * dt > 3.0 * ui) else $fatal(1, "model: pulse spans less than three bits");

    peak_pad = 0;
    for (int i = 0; i < samples; i++) begin
      pad.push_back(value("pulse_pad", i));
      if (pad[i] > pad[peak_pad]) peak_pad = i;
    end
    h0_pad = pad[peak_pad];
    assert (h0_pad > 0.0) else $fatal(1, "model: the pad pulse has no positive main cursor");
    responses("pulse_in", "pulse_out");
  endfunction

  // Pulses of two named records and the step responses built from them
  function automatic void responses(input string in_name, input string out_name);
    int  peak_in;
    int  peak_out;
    real sum_in;
    real sum_out;
    int  reach;

    void'(need(in_name, samples));
    void'(need(out_name, samples));
    peak_in = 0;
    peak_out = 0;
    for (int i = 0; i < samples; i++) begin
      pulse_in[i]  = value(in_name, i);
      pulse_out[i] = value(out_name, i);
      if (pulse_in[i] > pulse_in[peak_in])    peak_in = i;
      if (pulse_out[i] > pulse_out[peak_out]) peak_out = i;
    end
    h0_in     = pulse_in[peak_in];
    h0_out    = pulse_out[peak_out];
    peak_time = t0 + real'(peak_out) * dt;
    assert (h0_in > 0.0 && h0_out > 0.0)
      else $fatal(1, "model: pulse %s or %s has no positive main cursor", in_name, out_name);
    assert (peak_in > 0 && peak_in < samples - 1 && peak_out < samples - 1)
      else $fatal(1, "model: a pulse peak of %s sits at the end of its record", in_name);
    front_gain = h0_in / h0_pad;

    // step responses: a unit step is the sum of unit bits one UI apart
    reach = int'($ceil(real'(samples) * dt / ui)) + 1;
    for (int i = 0; i < samples; i++) begin
      sum_in  = 0.0;
      sum_out = 0.0;
      for (int m = 0; m <= reach; m++) begin
        sum_in  += pulse_at(SUMMER_IN,  t0 + real'(i) * dt - real'(m) * ui);
        sum_out += pulse_at(SUMMER_OUT, t0 + real'(i) * dt - real'(m) * ui);
      end
      step_in[i]  = sum_in;
      step_out[i] = sum_out;
    end
    for (int i = 0; i < samples; i++) begin
      if (i == 0)                slope_out[i] = (step_out[1] - step_out[0]) / dt;
      else if (i == samples - 1) slope_out[i] = (step_out[i] - step_out[i - 1]) / dt;
      else                       slope_out[i] = (step_out[i + 1] - step_out[i - 1]) / (2.0 * dt);
    end
    settled_in  = step_in[samples - 1];
    settled_out = step_out[samples - 1];
    span_end    = t0 + real'(samples - 1) * dt;

    // a pulse that starts far from zero was cut, so its step is wrong
    assert ((pulse_in[0] < 0.05 * h0_in && pulse_in[0] > -0.05 * h0_in) &&
            (pulse_out[0] < 0.05 * h0_out && pulse_out[0] > -0.05 * h0_out))
      else $fatal(1, "model: pulse responses %s do not start near zero (cut before the main cursor)", in_name);
  endfunction

  // ----------------------------------------------------------------------------
  // Two ends of the wake trajectory
  // ----------------------------------------------------------------------------
  // Both ends share the corner's time grid, so a blend is taken sample by
  // sample. The step responses are linear in the pulse and blend the same way.
  real end_pulse_in  [2][MAX_PULSE];
  real end_pulse_out [2][MAX_PULSE];
  real end_step_in   [2][MAX_PULSE];
  real end_step_out  [2][MAX_PULSE];
  real end_slope_out [2][MAX_PULSE];
  real end_settled   [2][2];
  real end_peak_time [2];
  real end_h0_in     [2];

  function automatic void load_ends();
    string prefix;
    for (int e = 0; e < 2; e++) begin
      prefix = e == 0 ? "start_" : "end_";
      responses({prefix, "pulse_in"}, {prefix, "pulse_out"});
      for (int i = 0; i < samples; i++) begin
        end_pulse_in[e][i]  = pulse_in[i];
        end_pulse_out[e][i] = pulse_out[i];
        end_step_in[e][i]   = step_in[i];
        end_step_out[e][i]  = step_out[i];
        end_slope_out[e][i] = slope_out[i];
      end
      end_settled[e][0] = settled_in;
      end_settled[e][1] = settled_out;
      end_peak_time[e]  = peak_time;
      end_h0_in[e]      = h0_in;
    end
    blend(0.0);
  endfunction

  function automatic void blend(input real b);
    real a;
    int  peak_in;
    int  peak_out;
    a = 1.0 - b;
    peak_in  = 0;
    peak_out = 0;
    for (int i = 0; i < samples; i++) begin
      pulse_in[i]  = a * end_pulse_in[0][i]  + b * end_pulse_in[1][i];
      pulse_out[i] = a * end_pulse_out[0][i] + b * end_pulse_out[1][i];
      step_in[i]   = a * end_step_in[0][i]   + b * end_step_in[1][i];
      step_out[i]  = a * end_step_out[0][i]  + b * end_step_out[1][i];
      slope_out[i] = a * end_slope_out[0][i] + b * end_slope_out[1][i];
      if (pulse_in[i] > pulse_in[peak_in])    peak_in = i;
      if (pulse_out[i] > pulse_out[peak_out]) peak_out = i;
    end
    settled_in  = a * end_settled[0][0] + b * end_settled[1][0];
    settled_out = a * end_settled[0][1] + b * end_settled[1][1];
    peak_time   = a * end_peak_time[0] + b * end_peak_time[1];
    h0_in       = pulse_in[peak_in];
    h0_out      = pulse_out[peak_out];
    front_gain  = h0_in / h0_pad;
  endfunction

  // ----------------------------------------------------------------------------
  // Transmitter
  // ----------------------------------------------------------------------------
  function automatic void configure(input real ppm, input real rj, input real pad_noise,
                                    input bit use_prbs31, input longint unsigned seed_pattern,
                                    input longint skip, input longint unsigned seed);
    ui_tx     = ui / (1.0 + ppm * 1.0e-6);
    rj_sigma  = rj;
    pad_sigma = pad_noise;
    prbs31    = use_prbs31;
    if (prbs31) lfsr = seed_pattern == 0 ? 31'h7FFFFFFF : 31'(seed_pattern);
    else        lfsr = seed_pattern == 0 ? 31'h7F : 31'(seed_pattern & 64'h7F);
    assert (lfsr != 0) else $fatal(1, "model: PRBS seed must be non-zero");
    for (longint i = 0; i < skip; i++) void'(next_pattern_bit());
    rng_edge     = rng_seed(seed, 1);
    rng_pad      = rng_seed(seed, 2);
    sj_amplitude = 0.0;
    sj_rate      = 0.0;
    sj_on        = 0.0;
    next_bit     = 0;
    last_symbol  = 0;
    tr_first     = 0;
    tr_next      = 0;
    level_folded = 0;
  endfunction

  // Tone of peak TIE tie_ui (UI) at rate hz from t_on, phase zero there
  function automatic void tone(input real tie_ui, input real hz, input real t_on);
    sj_amplitude = tie_ui * ui;
    sj_rate      = hz;
    sj_on        = t_on;
  endfunction

  function automatic real tau_sj(input real t);
    if (sj_amplitude == 0.0 || t < sj_on) return 0.0;
    return sj_amplitude * $sin(2.0 * PI * sj_rate * (t - sj_on));
  endfunction

  function automatic bit next_pattern_bit();
    bit b;
    if (prbs31) begin
      b    = lfsr[30] ^ lfsr[27];
      lfsr = {lfsr[29:0], b};
    end else begin
      b    = lfsr[6] ^ lfsr[5];
      lfsr = {24'd0, lfsr[5:0], b};
    end
    return b;
  endfunction

  // Launch every bit that can reach the summer before t_until
  function automatic void produce(input real t_until);
    real    t_nominal;
    real    t_sj;
    bit     b;
    int     symbol;
    longint slot;
    while (tx_start + real'(next_bit) * ui_tx < t_until - t0 + 2.0 * ui + sj_amplitude) begin
      t_nominal = tx_start + real'(next_bit) * ui_tx;
      b         = next_pattern_bit();
      symbol    = b ? 1 : -1;
      sent[next_bit % SENT] = b;
      if (symbol != last_symbol) begin
        assert (tr_next - tr_first < RING) else $fatal(1, "model: transition ring overflow");
        slot = tr_next % RING;
        t_sj = t_nominal + tau_sj(t_nominal);
        tr_time_sj[slot] = t_sj;
        tr_time[slot]    = rj_sigma > 0.0 ? t_sj + rj_sigma * gauss(rng_edge) : t_sj;
        tr_delta[slot]   = symbol - last_symbol;
        tr_level[slot]   = symbol;
        tr_next++;
        last_symbol = symbol;
      end
      next_bit++;
    end
  endfunction

  // Transitions whose step has settled for every instant from t_min on
  function automatic void fold(input real t_min);
    longint slot;
    while (tr_first < tr_next) begin
      slot = tr_first % RING;
      if (t_min - tr_time[slot] - 5.0 * ui <= span_end || t_min - tr_time_sj[slot] - 5.0 * ui <= span_end) break;
      level_folded = tr_level[slot];
      tr_first++;
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Levels at the summer
  // ----------------------------------------------------------------------------
  function automatic real step_at(input int which, input real tau);
    real x;
    int  i;
    if (tau <= t0) return 0.0;
    if (tau >= span_end) return which == SUMMER_IN ? settled_in : settled_out;
    x = (tau - t0) / dt;
    i = int'($floor(x));
    x = x - real'(i);
    if (which == SUMMER_IN) return step_in[i] + x * (step_in[i + 1] - step_in[i]);
    return step_out[i] + x * (step_out[i + 1] - step_out[i]);
  endfunction

  // which: SUMMER_IN (CTLE output) or SUMMER_OUT (summer output, linear part);
  // sj_only leaves out the random edge jitter
  function automatic real level(input real t, input int which, input bit sj_only);
    real    y;
    real    tau;
    longint slot;
    y = real'(level_folded) * (which == SUMMER_IN ? settled_in : settled_out);
    for (longint j = tr_first; j < tr_next; j++) begin
      slot = j % RING;
      tau  = t - (sj_only ? tr_time_sj[slot] : tr_time[slot]);
      if (tau <= t0) break;
      y += real'(tr_delta[slot]) * step_at(which, tau);
    end
    return y;
  endfunction

  // Variance of the summer output (linear part) from the random edge jitter
  function automatic real rj_variance(input real t);
    real    sum;
    real    tau;
    real    x;
    int     i;
    longint slot;
    sum = 0.0;
    for (longint j = tr_first; j < tr_next; j++) begin
      slot = j % RING;
      tau  = t - tr_time_sj[slot];
      if (tau <= t0) break;
      if (tau >= span_end) continue;
      x = (tau - t0) / dt;
      i = int'($floor(x));
      sum += real'(tr_delta[slot] * tr_delta[slot]) * slope_out[i] * slope_out[i];
    end
    return sum * rj_sigma * rj_sigma;
  endfunction

  // Pad noise referred to the summer input through the front end's main-cursor gain
  function automatic real pad_noise();
    return pad_sigma > 0.0 ? pad_sigma * front_gain * gauss(rng_pad) : 0.0;
  endfunction

  // ----------------------------------------------------------------------------
  // Sent bits
  // ----------------------------------------------------------------------------
  // Index of the bit whose summer-output peak lies nearest t, or -1 before bit 0
  function automatic longint bit_index(input real t);
    real    x;
    longint j;
    x = (t - peak_time - tau_sj(t - peak_time) - tx_start) / ui_tx;
    if (x < -0.5) return -1;
    j = longint'($floor(x + 0.5));
    assert (j < next_bit && j >= next_bit - SENT) else $fatal(1, "model: bit %0d has not been kept", j);
    return j;
  endfunction

  function automatic bit sent_bit(input longint j);
    return sent[j % SENT];
  endfunction

  // Launch instant of bit j without random jitter
  function automatic real launch_time(input longint j);
    real t_nominal;
    t_nominal = tx_start + real'(j) * ui_tx;
    return t_nominal + tau_sj(t_nominal);
  endfunction

endmodule
