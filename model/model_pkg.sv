// ==============================================================================
// model_pkg.sv -- parameter records, random numbers and helpers
// ==============================================================================
package model_pkg;

  localparam int  STEPS     = 128;
  localparam int  MAX_PULSE = 32768;
  localparam real PI        = 3.14159265358979323846;

  // ----------------------------------------------------------------------------
  // Parameter records
  // ----------------------------------------------------------------------------
  // Every record is kept in one list of values with its first index and
  // count by name, so a block asks for a record by name and count.
  real   record_values[$];
  int    record_first[string];
  int    record_count[string];
  string record_path;

  function automatic bit finite(input real x);
    return (x == x) && (x < 1.0e300) && (x > -1.0e300);
  endfunction

  function automatic void load_records(input string path);
    int    fd;
    int    got;
    int    count;
    string name;
    string rest;
    real   x;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    record_path = path;
    forever begin
      got = $fscanf(fd, "%s", name);
      if (got != 1) break;
      if (name.substr(0, 0) == "#") begin
        got = $fgets(rest, fd);
        continue;
      end
      if (record_first.exists(name)) $fatal(1, "model: %s: record %s given twice", path, name);
      got = $fscanf(fd, "%d", count);
      if (got != 1 || count < 1) $fatal(1, "model: %s: record %s has no count", path, name);
      record_first[name] = record_values.size();
      record_count[name] = count;
      for (int i = 0; i < count; i++) begin
        got = $fscanf(fd, "%f", x);
        if (got != 1) $fatal(1, "model: %s: record %s holds %0d of %0d values or a garbled one", path, name, i, count);
        if (!finite(x)) $fatal(1, "model: %s: record %s value %0d is not finite", path, name, i);
        record_values.push_back(x);
      end
    end
    $fclose(fd);
    if (record_first.size() == 0) $fatal(1, "model: %s holds no record", path);
  endfunction

  // Count of a record; want = 0 takes any count of at least two
  function automatic int need(input string name, input int want);
    if (!record_first.exists(name)) $fatal(1, "model: %s: no record %s", record_path, name);
    if (want > 0 && record_count[name] != want)
      $fatal(1, "model: %s: record %s holds %0d values, %0d expected", record_path, name, record_count[name], want);
    if (want == 0 && record_count[name] < 2)
      $fatal(1, "model: %s: record %s is too short", record_path, name);
    return record_count[name];
  endfunction

  function automatic real value(input string name, input int index = 0);
    if (!record_first.exists(name)) $fatal(1, "model: %s: no record %s", record_path, name);
    if (index < 0 || index >= record_count[name]) $fatal(1, "model: record %s has no value %0d", name, index);
    return record_values[record_first[name] + index];
  endfunction

  function automatic real scalar(input string name);
    void'(need(name, 1));
    return record_values[record_first[name]];
  endfunction

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------
  // xorshift64* with Box-Muller pairs; every block keeps its own stream.
  typedef struct {
    longint unsigned state;
    real             spare;
    bit              has_spare;
  } rng_t;

  function automatic rng_t rng_seed(input longint unsigned seed, input int stream);
    rng_t r;
    r.state     = (seed + 64'h9E3779B97F4A7C15 * longint'(stream + 1)) ^ 64'hD1B54A32D192ED03;
    if (r.state == 0) r.state = 64'h1;
    r.has_spare = 0;
    r.spare     = 0.0;
    for (int i = 0; i < 8; i++) void'(uniform(r));
    return r;
  endfunction

  function automatic real uniform(inout rng_t r);
    longint unsigned x;
    x = r.state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    r.state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout rng_t r);
    real u;
    real v;
    real radius;
    if (r.has_spare) begin
      r.has_spare = 0;
      return r.spare;
    end
    u = uniform(r);
    v = uniform(r);
    radius = $sqrt(-2.0 * $ln(u));
    r.spare = radius * $sin(2.0 * PI * v);
    r.has_spare = 1;
    return radius * $cos(2.0 * PI * v);
  endfunction

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------
  function automatic int signed_trim(input logic [7:0] word);
    return word[7] ? -int'(word[6:0]) : int'(word[6:0]);
  endfunction

  function automatic logic [7:0] trim_word(input int code);
    if (code < -127 || code > 127) $fatal(1, "model: trim code %0d out of range", code);
    return code < 0 ? {1'b1, 7'(-code)} : {1'b0, 7'(code)};
  endfunction

  function automatic int floor_div(input int a, input int b);
    return (a >= 0) ? a / b : -((-a + b - 1) / b);
  endfunction

endpackage
