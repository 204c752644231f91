// ==============================================================================
// model_top.sv -- lane model closed through rx_logic
// ==============================================================================
module model_top;
  import model_pkg::*;

  // ----------------------------------------------------------------------------
  // rx_logic
  // ----------------------------------------------------------------------------
  logic        clk_logic = 1'b0;
  logic        rst       = 1'b0;
  logic [7:0]  data_word = '0;
  logic [7:0]  edge_word = '0;
  logic [7:0]  err_word  = '0;
  logic [6:0]  pi_d;
  logic [6:0]  pi_x;
  logic [4:0]  tap;
  logic [2:0]  boost1;
  logic [2:0]  boost2;
  logic [7:0]  trim_d0;
  logic [7:0]  trim_d1;
  logic [7:0]  trim_e0;
  logic [7:0]  trim_e1;
  logic [7:0]  trim_x0;
  logic [7:0]  trim_x1;
  logic        cal;
  logic        pd;
  logic        reg_write = 1'b0;
  logic [5:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [3:0]  state;
  logic [3:0]  status;

  rx_logic u_logic (.*);

  // ----------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------
  channel_model                          u_channel ();
  dfe_summer_model                       u_summer_even ();
  dfe_summer_model                       u_summer_odd ();
  strongarm_model    #(.EDGE(1'b0))      u_d0 ();
  strongarm_model    #(.EDGE(1'b0))      u_d1 ();
  strongarm_model    #(.EDGE(1'b0))      u_e0 ();
  strongarm_model    #(.EDGE(1'b0))      u_e1 ();
  strongarm_model    #(.EDGE(1'b1))      u_x0 ();
  strongarm_model    #(.EDGE(1'b1))      u_x1 ();
  phase_interp_model #(.NAME("data"))    u_pi_data ();
  phase_interp_model #(.NAME("edge"))    u_pi_edge ();
  deser_model                            u_deser ();

  localparam int SUMMER_IN  = 0;
  localparam int SUMMER_OUT = 1;

  // ----------------------------------------------------------------------------
  // Codes from the logic
  // ----------------------------------------------------------------------------
  typedef struct {
    longint     word;
    logic [6:0] pi_d;
    logic [6:0] pi_x;
    logic [4:0] tap;
    logic [7:0] trim [6];
    logic       cal;
    logic       pd;
  } codes_t;

  codes_t applied;
  codes_t pi_queue  [$];
  codes_t ctl_queue [$];
  int     pi_latency;
  bit     placed;
  int     boost_expected [2];

  // Held codes: eye mode with given codes, and the open-loop S-curve
  bit         hold_codes;
  bit         hold_data;
  logic [6:0] held_pi_d;
  int         edge_offset;

  // ----------------------------------------------------------------------------
  // Run settings and state
  // ----------------------------------------------------------------------------
  string  mode;
  string  params_path;
  longint max_words;
  longint seed;
  bit     noisy;
  real    ui;
  longint cycle;
  longint word;
  int     d1_last;
  bit     last_data_bit;
  bit     last_edge_bit;

  // last decision of each slicer (d0 d1 e0 e1 x0 x1), held while pd is high
  bit     held [6];

  // bit checking
  bit     checking;
  longint last_index;
  longint checked;
  longint decision_errors;
  longint slips;

  // eye
  bit     eye_on;
  longint eye_first;
  longint eye_last;
  real    ones_min  [2];
  real    zeros_max [2];
  longint eye_count [2];
  longint ones_count [2];
  real    ones_sum  [2];

  // sampling phase within the bit, for the h1 residual
  real    phase_sum   [2];
  longint phase_count [2];

  // Alexander votes seen by the model
  longint votes;
  longint transitions;

  // traces
  int     trace_fd;
  int     margin_fd;
  bit     trace_on;
  bit     margins_on;
  int     trace_every;

  // register port
  typedef struct {
    longint      word;
    logic [5:0]  addr;
    logic [15:0] data;
    string       name;
  } access_t;

  access_t writes [$];
  access_t reads  [$];
  bit      read_busy;
  int      read_wait;
  access_t read_now;

  // ----------------------------------------------------------------------------
  // Figures
  // ----------------------------------------------------------------------------
  function automatic void figure(input string name, input real x);
    assert (finite(x)) else $fatal(1, "model: figure %s is not finite", name);
    $display("%s = %.6g", name, x);
  endfunction

  function automatic void count_figure(input string name, input longint n);
    $display("%s = %0d", name, n);
  endfunction

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------
  function automatic real real_arg(input string name, input real fallback);
    real x;
    if ($value$plusargs({name, "=%f"}, x)) return x;
    return fallback;
  endfunction

  function automatic longint int_arg(input string name, input longint fallback);
    longint x;
    if ($value$plusargs({name, "=%d"}, x)) return x;
    return fallback;
  endfunction

  function automatic string string_arg(input string name, input string fallback);
    string x;
    if ($value$plusargs({name, "=%s"}, x)) return x;
    return fallback;
  endfunction

  function automatic void read_accesses(input string path, input bit is_write);
    int      fd;
    int      got;
    string   first;
    string   rest;
    access_t a;
    longint  w;
    int      addr;
    int      data;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    forever begin
      got = $fscanf(fd, "%s", first);
      if (got != 1) break;
      if (first.substr(0, 0) == "#") begin
        got = $fgets(rest, fd);
        continue;
      end
      w = first.atoi();
      if (w == 0 && first != "0") $fatal(1, "model: %s: garbled word count %s", path, first);
      if (is_write) begin
        got = $fscanf(fd, "%d %d", addr, data);
        if (got != 2) $fatal(1, "model: %s: garbled register write", path);
        a.name = "";
      end else begin
        got = $fscanf(fd, "%d %s", addr, a.name);
        if (got != 2) $fatal(1, "model: %s: garbled register read", path);
        data = 0;
      end
      assert (addr >= 0 && addr < 64 && data >= 0 && data < 65536 && w >= 0)
        else $fatal(1, "model: %s: register access out of range", path);
      a.word = w;
      a.addr = 6'(addr);
      a.data = 16'(data);
      if (is_write) writes.push_back(a);
      else          reads.push_back(a);
    end
    $fclose(fd);
  endfunction

  // ----------------------------------------------------------------------------
  // One 6 GHz cycle: even data, even edge, odd data, odd edge
  // ----------------------------------------------------------------------------
  function automatic void check_bit(input bit odd, input real t, input real v, input bit d);
    longint j;
    bit     b;
    int     p;
    real    x_sj;
    real    v_clean;
    real    slope;
    real    variance;
    real    m;
    real    front;
    j = u_channel.bit_index(t);
    if (j < 1) return;
    b = u_channel.sent_bit(j);
    p = odd ? 1 : 0;

    if (checking) begin
      checked++;
      if (d != b) decision_errors++;
      if (last_index >= 0 && j != last_index + 1) slips++;
      last_index = j;
      phase_sum[p] += t - u_channel.launch_time(j);
      phase_count[p]++;
    end

    if (eye_on && j >= eye_first && j < eye_last) begin
      if (b) begin
        if (v < ones_min[p]) ones_min[p] = v;
        ones_sum[p] += v;
        ones_count[p]++;
      end else if (v > zeros_max[p]) begin
        zeros_max[p] = v;
      end
      eye_count[p]++;
    end

    // noise-free margin with correct feedback, and the noise that acts on it
    if (margins_on) begin
      x_sj  = u_channel.level(t, SUMMER_OUT, 1'b1);
      front = u_channel.pad_sigma * u_channel.front_gain;
      if (odd) begin
        v_clean  = u_summer_odd.out(x_sj, 0.0, u_channel.sent_bit(j - 1) ? 1 : -1, int'(applied.tap));
        slope    = u_summer_odd.slope(u_summer_odd.input_of(x_sj));
        variance = slope * slope * (front * front + u_channel.rj_variance(t) / (u_summer_odd.gain * u_summer_odd.gain))
                 + u_d1.noise * u_d1.noise;
        m        = u_d1.margin(t, v_clean);
      end else begin
        v_clean  = u_summer_even.out(x_sj, 0.0, u_channel.sent_bit(j - 1) ? 1 : -1, int'(applied.tap));
        slope    = u_summer_even.slope(u_summer_even.input_of(x_sj));
        variance = slope * slope * (front * front + u_channel.rj_variance(t) / (u_summer_even.gain * u_summer_even.gain))
                 + u_d0.noise * u_d0.noise;
        m        = u_d0.margin(t, v_clean);
      end
      $fdisplay(margin_fd, "%.5g %.5g", (b ? m : -m) * 1.0e3, $sqrt(variance) * 1.0e3);
    end
  endfunction

  function automatic void data_sample(input bit odd, input real t, input int d_previous, output bit d, output bit e);
    real x_linear;
    real noise_in;
    real v;
    if (applied.pd) begin
      d = held[odd ? 1 : 0];
      e = held[odd ? 3 : 2];
      last_index = -1;
      return;
    end
    x_linear = applied.cal ? 0.0 : u_channel.level(t, SUMMER_OUT, 1'b0);
    noise_in = (applied.cal || !noisy) ? 0.0 : u_channel.pad_noise();
    if (odd) begin
      v = u_summer_odd.out(x_linear, noise_in, d_previous, int'(applied.tap));
      d = u_d1.decide(t, v);
      e = u_e1.decide(t, v);
    end else begin
      v = u_summer_even.out(x_linear, noise_in, d_previous, int'(applied.tap));
      d = u_d0.decide(t, v);
      e = u_e0.decide(t, v);
    end
    held[odd ? 1 : 0] = d;
    held[odd ? 3 : 2] = e;
    if (!applied.cal) check_bit(odd, t, v, d);
  endfunction

  function automatic bit edge_sample(input bit odd, input real t);
    real y;
    bit  x;
    if (applied.pd) return held[odd ? 5 : 4];
    y = applied.cal ? 0.0 : u_channel.level(t, SUMMER_IN, 1'b0);
    if (noisy && !applied.cal) y += u_channel.pad_noise();
    x = odd ? u_x1.decide(t, y) : u_x0.decide(t, y);
    held[odd ? 5 : 4] = x;
    return x;
  endfunction

  function automatic void vote(input bit earlier, input bit edge_bit, input bit later);
    if (earlier == later) return;
    transitions++;
    votes += (edge_bit == earlier) ? 1 : -1;
  endfunction

  function automatic void run_cycle(input int place);
    real t_de;
    real t_do;
    real t_xe;
    real t_xo;
    real t_lo;
    real t_hi;
    bit  d0;
    bit  d1;
    bit  e0;
    bit  e1;
    bit  x0;
    bit  x1;
    t_de = u_pi_data.instant(cycle, 1'b0);
    t_do = u_pi_data.instant(cycle, 1'b1);
    t_xe = u_pi_edge.instant(cycle, 1'b0);
    t_xo = u_pi_edge.instant(cycle, 1'b1);
    t_lo = t_de < t_xe ? t_de : t_xe;
    t_hi = t_do > t_xo ? t_do : t_xo;
    u_channel.produce(t_hi + ui);
    u_channel.fold(t_lo);

    data_sample(1'b0, t_de, d1_last, d0, e0);
    x0 = edge_sample(1'b0, t_xe);
    data_sample(1'b1, t_do, d0 ? 1 : -1, d1, e1);
    x1 = edge_sample(1'b1, t_xo);
    d1_last = d1 ? 1 : -1;

    vote(last_data_bit, last_edge_bit, d0);
    vote(d0, x0, d1);
    last_data_bit = d1;
    last_edge_bit = x1;

    // Idle gates the slicer clocks and the edge interpolator while the
    // deserialiser keeps running, so the data word repeats the held
    // decisions and the edge and error words keep their last value.
    if (applied.pd) begin
      x0 = u_deser.edges[2 * place];
      x1 = u_deser.edges[2 * place + 1];
      e0 = u_deser.errors[2 * place];
      e1 = u_deser.errors[2 * place + 1];
    end

    u_deser.put(place, d0, d1, x0, x1, e0, e1);
    cycle++;
  endfunction

  // ----------------------------------------------------------------------------
  // Codes: capture on the rising edge, apply after the latency
  // ----------------------------------------------------------------------------
  function automatic codes_t logic_codes(input longint effective);
    codes_t c;
    c.word    = effective;
    c.pi_d    = pi_d;
    c.pi_x    = pi_x;
    c.tap     = tap;
    c.trim[0] = trim_d0;
    c.trim[1] = trim_d1;
    c.trim[2] = trim_e0;
    c.trim[3] = trim_e1;
    c.trim[4] = trim_x0;
    c.trim[5] = trim_x1;
    c.cal     = cal;
    c.pd      = pd;
    return c;
  endfunction

  function automatic void capture();
    assert ($isunknown({pi_d, pi_x, tap, trim_d0, trim_d1, trim_e0, trim_e1, trim_x0, trim_x1, cal, pd, status}) == 0)
      else $fatal(1, "model: rx_logic drives an unknown code at word %0d", word);
    assert (int'(boost1) == boost_expected[0] && int'(boost2) == boost_expected[1])
      else $fatal(1, "model: boost %0d/%0d differs from the characterised %0d/%0d", boost1, boost2,
                  boost_expected[0], boost_expected[1]);
    pi_queue.push_back(logic_codes(word + longint'(pi_latency)));
    ctl_queue.push_back(logic_codes(word + 1));
  endfunction

  function automatic logic [6:0] edge_code(input codes_t c);
    if (hold_data) return 7'(int'(held_pi_d) + edge_offset + int'(c.pi_x) - int'(c.pi_d));
    return c.pi_x;
  endfunction

  function automatic void set_trims(input codes_t c, input real t);
    u_d0.set_trim(c.trim[0], t);
    u_d1.set_trim(c.trim[1], t);
    u_e0.set_trim(c.trim[2], t);
    u_e1.set_trim(c.trim[3], t);
    u_x0.set_trim(c.trim[4], t);
    u_x1.set_trim(c.trim[5], t);
  endfunction

  // Edge clock on the turn that puts its even sample within -0.5..1.5 UI of the data clock's
  function automatic void place_clocks(input logic [6:0] data_code, input logic [6:0] edge_code_now);
    real gap;
    int  turns;
    u_pi_data.place(data_code, 0);
    turns = 0;
    u_pi_edge.place(edge_code_now, turns);
    gap = u_pi_edge.instant(cycle, 1'b0) - u_pi_data.instant(cycle, 1'b0);
    while (gap < -0.5 * ui) begin
      turns++;
      u_pi_edge.place(edge_code_now, turns);
      gap = u_pi_edge.instant(cycle, 1'b0) - u_pi_data.instant(cycle, 1'b0);
    end
    while (gap >= 1.5 * ui) begin
      turns--;
      u_pi_edge.place(edge_code_now, turns);
      gap = u_pi_edge.instant(cycle, 1'b0) - u_pi_data.instant(cycle, 1'b0);
    end
    placed = 1'b1;
  endfunction

  function automatic void apply_pending();
    real    t_change;
    codes_t c;
    t_change = u_pi_data.instant(cycle, 1'b0) - ui;
    if (hold_codes) begin
      if (!placed) begin
        place_clocks(applied.pi_d, applied.pi_x);
        u_d0.preset(applied.trim[0]);
        u_d1.preset(applied.trim[1]);
        u_e0.preset(applied.trim[2]);
        u_e1.preset(applied.trim[3]);
        u_x0.preset(applied.trim[4]);
        u_x1.preset(applied.trim[5]);
      end
      pi_queue.delete();
      ctl_queue.delete();
      return;
    end
    while (ctl_queue.size() > 0 && ctl_queue[0].word <= word) begin
      c = ctl_queue.pop_front();
      applied.tap  = c.tap;
      applied.trim = c.trim;
      applied.cal  = c.cal;
      applied.pd   = c.pd;
      set_trims(applied, t_change);
    end
    while (pi_queue.size() > 0 && pi_queue[0].word <= word) begin
      c = pi_queue.pop_front();
      applied.pi_d = hold_data ? held_pi_d : c.pi_d;
      applied.pi_x = edge_code(c);
      if (!placed) begin
        place_clocks(applied.pi_d, applied.pi_x);
      end else begin
        u_pi_data.set(applied.pi_d);
        u_pi_edge.set(applied.pi_x);
      end
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Register port
  // ----------------------------------------------------------------------------
  function automatic void drive_registers();
    reg_write = 1'b0;
    if (clk_logic) return;
    if (writes.size() > 0 && writes[0].word <= word) begin
      reg_write = 1'b1;
      reg_addr  = writes[0].addr;
      reg_wdata = writes[0].data;
      void'(writes.pop_front());
    end else if (!read_busy && reads.size() > 0 && reads[0].word <= word) begin
      read_now  = reads.pop_front();
      reg_addr  = read_now.addr;
      read_busy = 1'b1;
      read_wait = 2;
    end
  endfunction

  function automatic void finish_registers();
    if (clk_logic && read_busy) begin
      read_wait--;
      if (read_wait == 0) begin
        assert ($isunknown(reg_rdata) == 0) else $fatal(1, "model: register %0d reads unknown", read_now.addr);
        count_figure(read_now.name, longint'(reg_rdata));
        read_busy = 1'b0;
      end
    end
  endfunction

  // ----------------------------------------------------------------------------
  // One word: four cycles, then a clk_logic edge
  // ----------------------------------------------------------------------------
  function automatic void trace_line();
    real t;
    t = u_pi_data.instant(cycle, 1'b0);
    $fdisplay(trace_fd, "%0d %.9g %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6g %.6g",
              word, t, state, status, applied.pi_d, applied.pi_x, applied.tap,
              signed_trim(applied.trim[0]), signed_trim(applied.trim[1]), signed_trim(applied.trim[2]),
              signed_trim(applied.trim[3]), signed_trim(applied.trim[4]), signed_trim(applied.trim[5]),
              u_channel.tau_sj(t - u_channel.peak_time) / ui, u_pi_data.phase_ui(cycle));
  endfunction

  task automatic step_word();
    logic [23:0] reaching;
    apply_pending();
    if (trace_on && word % longint'(trace_every) == 0) trace_line();
    for (int i = 0; i < 4; i++) run_cycle(i);
    reaching  = u_deser.shift();
    data_word = reaching[7:0];
    edge_word = reaching[15:8];
    err_word  = reaching[23:16];
    drive_registers();
    #1 clk_logic = ~clk_logic;
    #1;
    if (clk_logic) begin
      capture();
      reg_write = 1'b0;
    end
    finish_registers();
    word++;
  endtask

  // Words run in one process, so Verilator builds the word machinery once
  // rather than at every call site of run_words.
  longint words_wanted;
  bit     stop_wanted;
  event   words_go;
  event   words_done;

  initial forever begin
    @(words_go);
    for (longint i = 0; i < words_wanted; i++) begin
      step_word();
      if (stop_wanted && status != 4'd0) break;
    end
    ->words_done;
  end

  task automatic run_words(input longint count, input bit stop_on_status);
    words_wanted = count;
    stop_wanted  = stop_on_status;
    ->words_go;
    @(words_done);
  endtask

  // ----------------------------------------------------------------------------
  // World: transmitter from its start, clocks on their first cycle
  // ----------------------------------------------------------------------------
  function automatic void restart_world(input real ppm, input real rj, input real pad_noise);
    string  pattern;
    longint pattern_seed;
    pattern      = string_arg("pattern", "prbs7");
    pattern_seed = int_arg("prbs_seed", 0);
    assert (pattern == "prbs7" || pattern == "prbs31") else $fatal(1, "model: unknown pattern %s", pattern);
    u_channel.configure(ppm, rj, pad_noise, pattern == "prbs31", longint'(pattern_seed), int_arg("prbs_skip", 0),
                        seed);
    u_deser.restart();
    u_d0.restart();
    u_d1.restart();
    u_e0.restart();
    u_e1.restart();
    u_x0.restart();
    u_x1.restart();
    cycle           = 0;
    placed          = 1'b0;
    d1_last         = -1;
    last_data_bit   = 1'b0;
    last_edge_bit   = 1'b0;
    held            = '{default: 1'b0};
    last_index      = -1;
    votes           = 0;
    transitions     = 0;
  endfunction

  function automatic void clear_counts();
    checked         = 0;
    decision_errors = 0;
    slips           = 0;
    last_index      = -1;
    for (int p = 0; p < 2; p++) begin
      phase_sum[p]   = 0.0;
      phase_count[p] = 0;
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Training and its report
  // ----------------------------------------------------------------------------
  longint trained_word;

  task automatic reset_logic();
    clk_logic = 1'b0;
    rst       = 1'b0;
    #1;
    rst       = 1'b1;
    #2;
    rst       = 1'b0;
    #2;
    pi_queue.delete();
    ctl_queue.delete();
    applied = logic_codes(0);
    pi_queue.push_back(applied);
  endtask

  task automatic train(input longint limit, input int expect_status);
    trained_word = -1;
    run_words(limit, 1'b1);
    if (status != 4'd0) trained_word = word;
    if (int'(status) != expect_status) begin
      count_figure("model_train_status", longint'(status));
      count_figure("model_train_state", longint'(state));
      count_figure("model_train_words", word);
      $fatal(1, "model: training ended with status %0d in state %0d after %0d words, %0d expected",
             status, state, word, expect_status);
    end
  endtask

  function automatic int separation_now(input codes_t c);
    int s;
    s = int'(c.pi_x) - int'(c.pi_d);
    if (s > 63)  s -= STEPS;
    if (s < -64) s += STEPS;
    return s;
  endfunction

  function automatic void report_codes(input string prefix, input codes_t c);
    count_figure({prefix, "_pi_d"}, longint'(c.pi_d));
    count_figure({prefix, "_pi_x"}, longint'(c.pi_x));
    count_figure({prefix, "_tap"}, longint'(c.tap));
    count_figure({prefix, "_trim_d0"}, signed_trim(c.trim[0]));
    count_figure({prefix, "_trim_d1"}, signed_trim(c.trim[1]));
    count_figure({prefix, "_trim_e0"}, signed_trim(c.trim[2]));
    count_figure({prefix, "_trim_e1"}, signed_trim(c.trim[3]));
    count_figure({prefix, "_trim_x0"}, signed_trim(c.trim[4]));
    count_figure({prefix, "_trim_x1"}, signed_trim(c.trim[5]));
  endfunction

  // Separation and data code over whole dither periods
  // The proportional path carries the dither into pi_d, which swings about
  // one step either way over a period, so a code read at one word can sit a
  // step off the data clock's place. The trained pi_d is the code nearest
  // the mean, and the separation is the mean of pi_x - pi_d.
  task automatic report_timing(input string prefix, input int words_counted, output logic [6:0] data_code);
    longint sum;
    longint moved;
    int     first;
    int     delta;
    real    mean;
    sum   = 0;
    moved = 0;
    first = int'(applied.pi_d);
    for (int i = 0; i < words_counted; i++) begin
      run_words(1, 1'b0);
      sum  += longint'(separation_now(applied));
      delta = int'(applied.pi_d) - first;
      if (delta > 63)  delta -= STEPS;
      if (delta < -64) delta += STEPS;
      moved += longint'(delta);
    end
    mean      = real'(first) + real'(moved) / real'(words_counted);
    mean      = mean - real'(STEPS) * $floor(mean / real'(STEPS));
    data_code = 7'(int'($floor(mean + 0.5)));
    figure({prefix, "_separation"}, real'(sum) / real'(words_counted));
    figure({prefix, "_pi_d_mean"}, mean);
  endtask

  // First post-cursor at the trained sampling phase against the tap (V4)
  // The cursors are levels ahead of the slicers' kick, the reference of the
  // trim tables and of the tap's h1 table, so they carry no kick gain.
  function automatic void report_h1(input string prefix);
    real rel;
    real h1_channel;
    real h1_tap;
    real residual;
    real worst;
    worst = 0.0;
    for (int p = 0; p < 2; p++) begin
      assert (phase_count[p] > 0) else $fatal(1, "model: no checked bits for the h1 residual");
      rel        = phase_sum[p] / real'(phase_count[p]);
      h1_channel = u_channel.pulse_at(SUMMER_OUT, rel + ui);
      h1_tap     = p == 0 ? u_summer_even.tap_h1(int'(applied.tap), 0.0) : u_summer_odd.tap_h1(int'(applied.tap), 0.0);
      residual   = h1_channel - h1_tap;
      figure({prefix, p == 0 ? "_h1_channel_even_mv" : "_h1_channel_odd_mv"}, h1_channel * 1.0e3);
      figure({prefix, p == 0 ? "_h0_even_mv" : "_h0_odd_mv"}, u_channel.pulse_at(SUMMER_OUT, rel) * 1.0e3);
      figure({prefix, p == 0 ? "_sample_even_ps" : "_sample_odd_ps"}, (rel - u_channel.peak_time) * 1.0e12);
      if (residual * residual > worst * worst) worst = residual;
    end
    figure({prefix, "_h1_tap_mv"}, u_summer_even.tap_h1(int'(applied.tap), 0.0) * 1.0e3);
    figure({prefix, "_h1_residual_mv"}, worst * 1.0e3);
  endfunction

  // ----------------------------------------------------------------------------
  // Block figures
  // ----------------------------------------------------------------------------
  function automatic void report_blocks();
    figure("model_summer_gain", u_summer_even.gain);
    figure("model_summer_clip_mv", u_summer_even.clip * 1.0e3);
    figure("model_summer_delay_ps", u_summer_even.delay * 1.0e12);
    figure("model_summer_kick_gain", u_summer_even.kick_gain);
    figure("model_tap_steered_ratio", u_summer_even.steer_ratio);
    figure("model_tap_dnl_mv", u_summer_even.tap_dnl * 1.0e3);
    figure("model_front_gain", u_channel.front_gain);
    figure("model_h0_in_mv", u_channel.h0_in * 1.0e3);
    figure("model_h0_out_mv", u_channel.h0_out * 1.0e3);
    figure("model_trim_step_max_mv", u_d0.largest_step * 1.0e3);
    figure("model_trim_edge_step_max_mv", u_x0.largest_step * 1.0e3);
    figure("model_pi_dnl_data", u_pi_data.dnl_worst);
    figure("model_pi_dnl_edge", u_pi_edge.dnl_worst);
    figure("model_pi_spacing_data_min_ps", u_pi_data.spacing_low * 1.0e12);
    figure("model_pi_spacing_data_max_ps", u_pi_data.spacing_high * 1.0e12);
    figure("model_pi_spacing_edge_min_ps", u_pi_edge.spacing_low * 1.0e12);
    figure("model_pi_spacing_edge_max_ps", u_pi_edge.spacing_high * 1.0e12);
    count_figure("model_deser_latency_words", u_deser.latency);
    count_figure("model_code_latency_words", pi_latency);
  endfunction

  // ----------------------------------------------------------------------------
  // Main
  // ----------------------------------------------------------------------------
  initial begin
    real    offsets [6];
    real    sigma;
    real    ppm;
    real    rj;
    real    pad_noise;
    real    code_cycles;
    string  names [6];
    string  path;
    int     expect_status;
    longint settle_words;
    longint measure_words;
    real    sj_ui;
    real    sj_hz;
    codes_t entry;
    rng_t   draw;
    real    eye_ahead   [2];
    real    eye_instant [2];
    real    ones_mean;

    names = '{"d0", "d1", "e0", "e1", "x0", "x1"};
    mode  = string_arg("mode", "");
    params_path = string_arg("params", "");
    if (params_path == "") $fatal(1, "model: no +params=FILE");
    assert (mode == "train" || mode == "eye" || mode == "jtran" || mode == "jtol" || mode == "ppm" ||
            mode == "scurve" || mode == "run" || mode == "wake")
      else $fatal(1, "model: unknown +mode=%s", mode);
    seed          = int_arg("seed", 1);
    noisy         = int_arg("noise", mode == "eye" ? 0 : 1) != 0;
    ppm           = real_arg("ppm", 0.0);
    rj            = noisy ? real_arg("rj_ps", 1.0) * 1.0e-12 : 0.0;
    pad_noise     = noisy ? real_arg("pad_noise_mv", 2.0) * 1.0e-3 : 0.0;
    max_words     = int_arg("max_words", 300000);
    expect_status = int'(int_arg("expect_status", 1));
    trace_every   = int'(int_arg("trace_every", 16));
    assert (trace_every > 0) else $fatal(1, "model: +trace_every must be positive");

    // parameters
    load_records(params_path);
    ui = scalar("ui");
    void'(need("boost", 2));
    boost_expected[0] = int'(value("boost", 0));
    boost_expected[1] = int'(value("boost", 1));
    code_cycles = scalar("code_latency_words");
    assert (code_cycles >= 0.0 && code_cycles <= 16.0) else $fatal(1, "model: code_latency_words %g out of range", code_cycles);
    pi_latency = int'(code_cycles * 2.0);
    if (pi_latency < 1) pi_latency = 1;

    // stated offsets: a seeded draw unless given per slicer
    sigma = real_arg("offset_sigma_mv", mode == "eye" ? 0.0 : 21.0) * 1.0e-3;
    draw  = rng_seed(longint'(seed), 100);
    for (int i = 0; i < 6; i++) offsets[i] = real_arg({"offset_", names[i], "_mv"}, 1.0e3 * sigma * gauss(draw)) * 1.0e-3;

    u_channel.load();
    u_summer_even.load();
    u_summer_odd.load();
    u_d0.load(offsets[0], noisy ? 1.0 : 0.0, longint'(seed), 10);
    u_d1.load(offsets[1], noisy ? 1.0 : 0.0, longint'(seed), 11);
    u_e0.load(offsets[2], noisy ? 1.0 : 0.0, longint'(seed), 12);
    u_e1.load(offsets[3], noisy ? 1.0 : 0.0, longint'(seed), 13);
    u_x0.load(offsets[4], noisy ? 1.0 : 0.0, longint'(seed), 14);
    u_x1.load(offsets[5], noisy ? 1.0 : 0.0, longint'(seed), 15);
    u_pi_data.load();
    u_pi_edge.load();
    u_deser.load();
    shift_check();
    report_blocks();
    for (int i = 0; i < 6; i++) figure({"model_offset_", names[i], "_mv"}, offsets[i] * 1.0e3);

    // traces and register accesses
    path = string_arg("out", "");
    trace_on = 1'b0;
    if (path != "") begin
      trace_fd = $fopen(path, "w");
      if (trace_fd == 0) $fatal(1, "model: cannot write %s", path);
      $fdisplay(trace_fd, "# word time_s state status pi_d pi_x tap d0 d1 e0 e1 x0 x1 tau_ui phase_ui");
    end
    path = string_arg("writes", "");
    if (path != "") read_accesses(path, 1'b1);
    path = string_arg("reads", "");
    if (path != "") read_accesses(path, 1'b0);

    hold_codes = 1'b0;
    hold_data  = 1'b0;
    checking   = 1'b0;
    eye_on     = 1'b0;
    margins_on = 1'b0;
    clear_counts();
    restart_world(ppm, rj, pad_noise);
    word = 0;

    case (mode)
      // ------------------------------------------------------------------------
      "train": begin
        trace_on = trace_fd != 0;
        reset_logic();
        train(max_words, expect_status);
        count_figure("model_train_status", longint'(status));
        count_figure("model_train_words", trained_word);
        if (status == 4'd1) begin
          entry = applied;
          report_timing("model_train", 54 * 4, entry.pi_d);
          report_codes("model_train", entry);
          checking = 1'b1;
          clear_counts();
          run_words(int_arg("after_words", 2048), 1'b0);
          count_figure("model_train_errors", decision_errors + slips);
          count_figure("model_train_bits", checked);
          report_h1("model_train");
        end
      end

      // ------------------------------------------------------------------------
      "eye": begin
        reset_logic();
        if (string_arg("codes", "given") == "trained") begin
          train(max_words, 1);
        end else begin
          applied.pi_d = 7'(int_arg("pi_d", 0));
          applied.pi_x = 7'(int'(applied.pi_d) + 32);
          applied.tap  = 5'(int_arg("tap", 0));
          for (int i = 0; i < 6; i++) applied.trim[i] = trim_word(int'(int_arg({"trim_", names[i]}, 0)));
          applied.cal  = 1'b0;
          applied.pd   = 1'b0;
        end
        hold_codes = 1'b1;
        restart_world(0.0, 0.0, 0.0);
        eye_first  = int_arg("settle_bits", 32);
        eye_last   = eye_first + int_arg("bits", 1016);
        for (int p = 0; p < 2; p++) begin
          ones_min[p]  = 1.0e9;
          zeros_max[p] = -1.0e9;
          eye_count[p]  = 0;
          ones_count[p] = 0;
          ones_sum[p]   = 0.0;
        end
        eye_on   = 1'b1;
        checking = 1'b1;
        clear_counts();
        while (u_channel.next_bit < eye_last + 64) run_words(16, 1'b0);
        assert (eye_count[0] > 8 && eye_count[1] > 8) else $fatal(1, "model: too few bits in the eye");
        assert (ones_min[0] < 1.0e8 && ones_min[1] < 1.0e8 && zeros_max[0] > -1.0e8 && zeros_max[1] > -1.0e8)
          else $fatal(1, "model: the eye needs both ones and zeros");

        // eye at the instant
        eye_ahead[0]   = ones_min[0] - zeros_max[0];
        eye_ahead[1]   = ones_min[1] - zeros_max[1];
        eye_instant[0] = u_summer_even.at_instant(eye_ahead[0]);
        eye_instant[1] = u_summer_odd.at_instant(eye_ahead[1]);
        ones_mean      = (ones_sum[0] + ones_sum[1]) / real'(ones_count[0] + ones_count[1]);
        figure("model_eye_even_mv", eye_instant[0] * 1.0e3);
        figure("model_eye_odd_mv", eye_instant[1] * 1.0e3);
        figure("model_eye_mv", (eye_instant[0] < eye_instant[1] ? eye_instant[0] : eye_instant[1]) * 1.0e3);
        figure("model_eye_ahead_mv", (eye_ahead[0] < eye_ahead[1] ? eye_ahead[0] : eye_ahead[1]) * 1.0e3);
        count_figure("model_eye_bits", eye_count[0] + eye_count[1]);
        figure("model_eye_ones_mean_mv", u_summer_even.at_instant(ones_mean) * 1.0e3);
        figure("model_eye_ones_clip_pct", ones_mean / u_summer_even.clip * 100.0);
        count_figure("model_eye_errors", decision_errors + slips);
        report_codes("model_eye", applied);
        report_h1("model_eye");
      end

      // ------------------------------------------------------------------------
      "jtran", "jtol": begin
        sj_ui         = real_arg("sj_ui", mode == "jtran" ? 0.1 : 0.2);
        sj_hz         = real_arg("sj_hz", 473.0e3);
        settle_words  = int_arg("settle_words", 100000);
        measure_words = int_arg("measure_words", 100000);
        assert (sj_ui > 0.0 && sj_hz > 0.0) else $fatal(1, "model: tone needs +sj_ui and +sj_hz");
        reset_logic();
        train(max_words, 1);
        report_codes({"model_", mode}, applied);
        u_channel.tone(sj_ui, sj_hz, u_pi_data.instant(cycle, 1'b0));
        run_words(settle_words, 1'b0);
        trace_on = trace_fd != 0;
        checking = 1'b1;
        clear_counts();
        if (mode == "jtol") begin
          path = string_arg("margins", "");
          if (path == "") $fatal(1, "model: jtol needs +margins=FILE");
          margin_fd = $fopen(path, "w");
          if (margin_fd == 0) $fatal(1, "model: cannot write %s", path);
          $fdisplay(margin_fd, "# margin_mv sigma_mv");
          margins_on = 1'b1;
        end
        run_words(measure_words, 1'b0);
        margins_on = 1'b0;
        count_figure({"model_", mode, "_errors"}, decision_errors + slips);
        count_figure({"model_", mode, "_bits"}, checked);
        count_figure({"model_", mode, "_status"}, longint'(status));
        figure({"model_", mode, "_sj_ui"}, sj_ui);
        figure({"model_", mode, "_sj_hz"}, sj_hz);
      end

      // ------------------------------------------------------------------------
      "ppm": begin
        measure_words = int_arg("measure_words", 20000);
        reset_logic();
        run_words(max_words, 1'b1);
        count_figure("model_ppm_status", longint'(status));
        count_figure("model_ppm_train_words", word);
        checking = 1'b1;
        clear_counts();
        run_words(measure_words, 1'b0);
        count_figure("model_ppm_errors_run", decision_errors + slips);
        count_figure("model_ppm_slips", slips);
        count_figure("model_ppm_bits", checked);
        figure("model_ppm_offset", ppm);
      end

      // ------------------------------------------------------------------------
      "scurve": begin
        run_scurve();
      end

      // ------------------------------------------------------------------------
      "wake": begin
        run_wake(ppm, rj, pad_noise);
      end

      // ------------------------------------------------------------------------
      "run": begin
        trace_on = trace_fd != 0;
        checking = 1'b1;
        reset_logic();
        run_words(int_arg("words", 20000), 1'b0);
        count_figure("model_run_status", longint'(status));
        count_figure("model_run_state", longint'(state));
        count_figure("model_run_errors", decision_errors + slips);
        count_figure("model_run_bits", checked);
        report_codes("model_run", applied);
      end

      default: $fatal(1, "model: unknown mode %s", mode);
    endcase

    assert (writes.size() == 0 && reads.size() == 0 && !read_busy)
      else $fatal(1, "model: register accesses left after the last word");
    if (trace_fd != 0) $fclose(trace_fd);
    if (margin_fd != 0) $fclose(margin_fd);
    count_figure("model_words", word);
    $finish;
  end

  // ----------------------------------------------------------------------------
  // Open-loop S-curve
  // ----------------------------------------------------------------------------
  // The data clock is held at its trained code; the edge clock takes the
  // logic's separation and dither around it plus a static offset.
  task automatic measure_point(input int offset, input longint words_counted, input int dwell, output real mean);
    edge_offset = offset;
    run_words(longint'(dwell), 1'b0);
    votes       = 0;
    transitions = 0;
    run_words(words_counted, 1'b0);
    assert (transitions > 0) else $fatal(1, "model: no transitions at edge offset %0d", offset);
    mean = real'(votes) / real'(transitions);
    $fdisplay(trace_fd, "%0d %0d %0d %0d", offset, votes, transitions, words_counted);
  endtask

  task automatic run_scurve();
    int     lo;
    int     hi;
    int     span;
    int     stride;
    int     dwell;
    int     centre;
    longint scan_words;
    longint point_words;
    real    coarse [$];
    real    mean;
    real    zero;
    bit     found;
    int     points [9];

    span        = int'(int_arg("scan_span", 40));
    stride      = int'(int_arg("scan_stride", 4));
    dwell       = int'(int_arg("scan_dwell", 8));
    scan_words  = int_arg("scan_words", 216);
    point_words = int_arg("point_words", 2160);
    if (trace_fd == 0) $fatal(1, "model: scurve needs +out=FILE");
    $fdisplay(trace_fd, "# S-curve: edge_offset votes transitions words");

    reset_logic();
    train(max_words, 1);
    report_codes("model_scurve", applied);
    held_pi_d = applied.pi_d;
    hold_data = 1'b1;
    edge_offset = 0;

    // coarse scan, then the zero nearest the trained place
    for (int e = -span; e <= span; e += stride) begin
      measure_point(e, scan_words, dwell, mean);
      coarse.push_back(mean);
    end
    found = 1'b0;
    zero  = 0.0;
    for (int i = 0; i + 1 < coarse.size(); i++) begin
      lo = -span + i * stride;
      hi = lo + stride;
      if (coarse[i] >= 0.0 && coarse[i + 1] < 0.0) begin
        if (!found || real'((lo + hi) * (lo + hi)) < 4.0 * zero * zero) begin
          zero  = real'(lo) + real'(stride) * coarse[i] / (coarse[i] - coarse[i + 1]);
          found = 1'b1;
        end
      end
    end
    if (!found) $fatal(1, "model: the S-curve has no falling zero within +-%0d steps", span);
    figure("model_scurve_zero_steps", zero);

    centre = int'($floor(zero + 0.5));
    points = '{0, -1, 1, -2, 2, -4, 4, -8, 8};
    $fdisplay(trace_fd, "# points about the zero at %0d", centre);
    foreach (points[i]) begin
      measure_point(centre + points[i], point_words, dwell, mean);
      figure($sformatf("model_scurve_vote_%s%0d", points[i] < 0 ? "m" : "p", points[i] < 0 ? -points[i] : points[i]), mean);
    end
    count_figure("model_scurve_centre_steps", centre);
  endtask

  // ----------------------------------------------------------------------------
  // Idle and wake on held codes (R6)
  // ----------------------------------------------------------------------------
  // Training runs at the start of the trajectory. Through idle the moving
  // parameters are blended from the start to the end set, one step a word
  // clock, and the wake runs at the end set. The trace has a row a word clock
  // from the idle request on.
  real    wake_blend;
  int     wake_fd;
  longint wake_clocks;
  longint wake_errors_seen;

  function automatic void blend_all(input real b);
    real t;
    t = u_pi_data.instant(cycle, 1'b0);
    u_channel.blend(b);
    u_d0.blend(b, t);
    u_d1.blend(b, t);
    u_e0.blend(b, t);
    u_e1.blend(b, t);
    u_x0.blend(b, t);
    u_x1.blend(b, t);
    u_pi_data.blend(b);
    u_pi_edge.blend(b);
    wake_blend = b;
  endfunction

  function automatic void write_control(input logic [15:0] data);
    access_t a;
    a.word = word;
    a.addr = rx_pkg::ADDR_CONTROL;
    a.data = data;
    a.name = "";
    writes.push_back(a);
  endfunction

  // Model words up to and including the next rising edge of clk_logic
  task automatic wake_clock();
    longint errors;
    run_words(1, 1'b0);
    if (!clk_logic) run_words(1, 1'b0);
    errors = decision_errors + slips;
    $fdisplay(wake_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %.5f", wake_clocks, u_logic.idle_request, state, status,
              u_logic.prbs_locked, u_logic.prbs_word_errors, errors - wake_errors_seen, applied.pi_d, wake_blend);
    wake_errors_seen = errors;
    wake_clocks++;
  endtask

  function automatic void report_ends(input codes_t c);
    string names [6];
    int    code  [6];
    real   shift [6];
    names = '{"d0", "d1", "e0", "e1", "x0", "x1"};
    figure("model_wake_clock_shift_data_even_ps", (u_pi_data.end_shift[1][0] - u_pi_data.end_shift[0][0]) * 1.0e12);
    figure("model_wake_clock_shift_data_odd_ps", (u_pi_data.end_shift[1][1] - u_pi_data.end_shift[0][1]) * 1.0e12);
    figure("model_wake_clock_shift_edge_even_ps", (u_pi_edge.end_shift[1][0] - u_pi_edge.end_shift[0][0]) * 1.0e12);
    figure("model_wake_clock_shift_edge_odd_ps", (u_pi_edge.end_shift[1][1] - u_pi_edge.end_shift[0][1]) * 1.0e12);
    figure("model_wake_front_peak_shift_ps", (u_channel.end_peak_time[1] - u_channel.end_peak_time[0]) * 1.0e12);
    figure("model_wake_front_gain_ratio", u_channel.end_h0_in[1] / u_channel.end_h0_in[0]);
    for (int i = 0; i < 6; i++) code[i] = signed_trim(c.trim[i]);
    shift[0] = u_d0.end_threshold(1, code[0]) - u_d0.end_threshold(0, code[0]);
    shift[1] = u_d1.end_threshold(1, code[1]) - u_d1.end_threshold(0, code[1]);
    shift[2] = u_e0.end_threshold(1, code[2]) - u_e0.end_threshold(0, code[2]);
    shift[3] = u_e1.end_threshold(1, code[3]) - u_e1.end_threshold(0, code[3]);
    shift[4] = u_x0.end_threshold(1, code[4]) - u_x0.end_threshold(0, code[4]);
    shift[5] = u_x1.end_threshold(1, code[5]) - u_x1.end_threshold(0, code[5]);
    for (int i = 0; i < 6; i++) figure({"model_wake_offset_shift_", names[i], "_mv"}, shift[i] * 1.0e3);
  endfunction

  task automatic run_wake(input real ppm, input real rj, input real pad_noise);
    string  path;
    longint mission_clocks;
    longint idle_clocks;
    longint after_clocks;
    longint waited;
    longint pi_d_before;
    int     moved;
    codes_t trained;

    path = string_arg("wake", "");
    if (path == "") $fatal(1, "model: wake needs +wake=FILE");
    load_records(path);
    u_channel.load_ends();
    u_d0.load_ends();
    u_d1.load_ends();
    u_e0.load_ends();
    u_e1.load_ends();
    u_x0.load_ends();
    u_x1.load_ends();
    u_pi_data.load_ends();
    u_pi_edge.load_ends();
    mission_clocks = int_arg("mission_words", 1024);
    idle_clocks    = int_arg("idle_words", 750);
    after_clocks   = int_arg("after_words", 4608);
    assert (mission_clocks >= 0 && idle_clocks >= 1 && after_clocks >= 1)
      else $fatal(1, "model: wake needs +idle_words and +after_words of one word clock or more");
    path = string_arg("wake_trace", "");
    if (path == "") $fatal(1, "model: wake needs +wake_trace=FILE");
    wake_fd = $fopen(path, "w");
    if (wake_fd == 0) $fatal(1, "model: cannot write %s", path);
    $fdisplay(wake_fd, "# clock idle_request state status prbs_locked prbs_word_errors model_errors pi_d blend");

    // train and settle at the start
    blend_all(0.0);
    restart_world(ppm, rj, pad_noise);
    reset_logic();
    train(max_words, 1);
    run_words(2 * mission_clocks, 1'b0);
    trained = applied;
    report_codes("model_wake", trained);
    report_ends(trained);

    // idle request, then the move while the slicers are gated
    checking         = 1'b1;
    clear_counts();
    wake_clocks      = 0;
    wake_errors_seen = 0;
    write_control(16'h0005);
    waited = 0;
    while (!applied.pd) begin
      wake_clock();
      waited++;
      if (waited > 16) $fatal(1, "model: idle did not gate the slicers within 16 word clocks");
    end
    pi_d_before = longint'(applied.pi_d);
    for (longint k = 1; k <= idle_clocks; k++) begin
      blend_all(real'(k) / real'(idle_clocks));
      wake_clock();
    end
    count_figure("model_wake_pi_d_idle_start", pi_d_before);
    count_figure("model_wake_pi_d_idle_end", longint'(applied.pi_d));

    // wake request and the run after it
    write_control(16'h0001);
    for (longint k = 0; k < after_clocks; k++) wake_clock();
    $fclose(wake_fd);

    moved = 0;
    for (int i = 0; i < 6; i++) if (applied.trim[i] != trained.trim[i]) moved++;
    if (applied.tap != trained.tap) moved++;
    count_figure("model_wake_codes_moved", moved);
    count_figure("model_wake_blend_steps", idle_clocks);
    count_figure("model_wake_status", longint'(status));
    count_figure("model_wake_state", longint'(state));
    count_figure("model_wake_errors", decision_errors + slips);
    count_figure("model_wake_bits", checked);
    figure("model_wake_blend", wake_blend);
    figure("model_wake_ppm", ppm);
  endtask

  // ----------------------------------------------------------------------------
  // Summer delay against the pulse responses' own shift (V1)
  // ----------------------------------------------------------------------------
  function automatic void shift_check();
    int  peak_in;
    int  peak_out;
    real shift;
    peak_in  = 0;
    peak_out = 0;
    for (int i = 0; i < u_channel.samples; i++) begin
      if (u_channel.pulse_in[i] > u_channel.pulse_in[peak_in])    peak_in = i;
      if (u_channel.pulse_out[i] > u_channel.pulse_out[peak_out]) peak_out = i;
    end
    shift = real'(peak_out - peak_in) * u_channel.dt;
    figure("model_summer_peak_shift_ps", shift * 1.0e12);
    assert (shift - u_summer_even.delay < 0.25 * ui && u_summer_even.delay - shift < 0.25 * ui)
      else $fatal(1, "model: summer pulses are %g ps apart but summer_delay is %g ps; time origins differ",
                  shift * 1.0e12, u_summer_even.delay * 1.0e12);
  endfunction

endmodule
