// ==============================================================================
// prbs_check.sv -- PRBS7 and PRBS31 checker, 16 bits a word
// ==============================================================================
module prbs_check
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic [15:0] data,
  input  logic        long_pattern,
  input  logic        invert,
  input  logic        enable,
  input  logic        clear,
  output logic        locked,
  output logic [4:0]  word_errors,
  output logic [31:0] bits,
  output logic [31:0] errors
);

  // ----------------------------------------------------------------------------
  // Prediction
  // ----------------------------------------------------------------------------
  // Unlocked, each bit is predicted from the bits received before it
  // (self-synchronising). Locked, the pattern runs on from its own predictions,
  // so a single bit error counts once.
  logic [30:0] history;
  logic [46:0] chain;
  logic [15:0] received;
  logic [15:0] expected;
  logic [15:0] mismatch;

  assign received = data ^ {16{invert}};

  always_comb begin
    chain        = '0;
    chain[30:0]  = history;
    for (int k = 0; k < 16; k++) begin
      if (long_pattern) expected[k] = chain[k] ^ chain[k + 3];
      else              expected[k] = chain[k + 24] ^ chain[k + 25];
      chain[31 + k] = locked ? expected[k] : received[k];
    end
  end

  assign mismatch    = received ^ expected;
  assign word_errors = popcount16(mismatch);

  // ----------------------------------------------------------------------------
  // Lock
  // ----------------------------------------------------------------------------
  // Four clean words in a row lock the checker, and four words in a row with
  // four or more errors unlock it. An all-zero history is not a pattern.
  logic [1:0] clean_words;
  logic [1:0] bad_words;
  logic       mode_last;
  logic       invert_last;
  logic       mode_change;

  assign mode_change = long_pattern != mode_last || invert != invert_last;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      history     <= '0;
      locked      <= 1'b0;
      clean_words <= '0;
      bad_words   <= '0;
      mode_last   <= 1'b0;
      invert_last <= 1'b0;
    end else begin
      history     <= chain[46:16];
      mode_last   <= long_pattern;
      invert_last <= invert;

      if (mode_change) begin
        locked      <= 1'b0;
        clean_words <= '0;
        bad_words   <= '0;
      end else if (!locked) begin
        if (word_errors != 5'd0 || history == 31'd0) begin
          clean_words <= '0;
        end else if (clean_words == 2'd3) begin
          locked      <= 1'b1;
          clean_words <= '0;
          bad_words   <= '0;
        end else begin
          clean_words <= clean_words + 2'd1;
        end
      end else begin
        if (word_errors < 5'd4) begin
          bad_words <= '0;
        end else if (bad_words == 2'd3) begin
          locked    <= 1'b0;
          bad_words <= '0;
        end else begin
          bad_words <= bad_words + 2'd1;
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Counters
  // ----------------------------------------------------------------------------
  logic [32:0] bits_sum;
  logic [32:0] errors_sum;

  assign bits_sum   = {1'b0, bits} + 33'd16;
  assign errors_sum = {1'b0, errors} + 33'(word_errors);

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      bits   <= '0;
      errors <= '0;
    end else if (clear) begin
      bits   <= '0;
      errors <= '0;
    end else if (locked && enable) begin
      bits   <= bits_sum[32] ? '1 : bits_sum[31:0];
      errors <= errors_sum[32] ? '1 : errors_sum[31:0];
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

  locked_history_live: assert property (@(posedge clk) disable iff (!checking)
    !locked || history != 31'd0)
    else $error("checker locked on an all-zero history");

  errors_within_bits: assert property (@(posedge clk) disable iff (!checking)
    errors <= bits)
    else $error("more errors than bits counted");
`endif

endmodule
