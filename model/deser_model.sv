// ==============================================================================
// deser_model.sv -- 1:8 words from the slicers, with the word latency
// ==============================================================================
// A 6 GHz cycle gives two bits of each kind, even first:
//   data[2i] = d0, data[2i+1] = d1, edge[2i] = x0, edge[2i+1] = x1,
//   err[2i]  = e0, err[2i+1]  = e1        (i = 0..3, bit 0 earliest)
// A word reaches the logic a fixed number of words after its last decision.
module deser_model;
  import model_pkg::*;

  localparam int DEPTH = 64;

  int          latency;
  logic [23:0] line [DEPTH];
  longint      written;
  logic [7:0]  data;
  logic [7:0]  edges;
  logic [7:0]  errors;

  function automatic void load();
    real cycles;
    cycles  = scalar("deser_latency_words");
    latency = int'(cycles * 2.0);
    assert (cycles >= 0.0 && cycles <= 16.0) else $fatal(1, "model: deser_latency_words %g out of range", cycles);
    assert (cycles * 2.0 - real'(latency) < 0.01 && real'(latency) - cycles * 2.0 < 0.01)
      else $fatal(1, "model: deser_latency_words %g is not a whole number of words", cycles);
    restart();
  endfunction

  function automatic void restart();
    written = 0;
    for (int i = 0; i < DEPTH; i++) line[i] = '0;
    data   = '0;
    edges  = '0;
    errors = '0;
  endfunction

  // Bits of one cycle into place i of the word being built
  function automatic void put(input int i, input bit d0, input bit d1, input bit x0, input bit x1,
                              input bit e0, input bit e1);
    data[2 * i]       = d0;
    data[2 * i + 1]   = d1;
    edges[2 * i]      = x0;
    edges[2 * i + 1]  = x1;
    errors[2 * i]     = e0;
    errors[2 * i + 1] = e1;
  endfunction

  // Close the word and return the one that reaches the logic now
  function automatic logic [23:0] shift();
    line[written % DEPTH] = {errors, edges, data};
    written++;
    if (written - 1 - longint'(latency) < 0) return '0;
    return line[(written - 1 - longint'(latency)) % DEPTH];
  endfunction

endmodule
