// ==============================================================================
// rx_gearbox.sv -- two 8-bit words a cycle into 16-bit words
// ==============================================================================
module rx_gearbox (
  input  logic        clk,
  input  logic        reset,
  input  logic [7:0]  data_word,
  input  logic [7:0]  edge_word,
  input  logic [7:0]  err_word,
  output logic [15:0] data,
  output logic [15:0] edges,
  output logic [15:0] errors
);

  // Earlier word, on the falling edge
  logic [7:0] data_early;
  logic [7:0] edge_early;
  logic [7:0] err_early;

  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      data_early <= '0;
      edge_early <= '0;
      err_early  <= '0;
    end else begin
      data_early <= data_word;
      edge_early <= edge_word;
      err_early  <= err_word;
    end
  end

  // Later word, on the rising edge
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      data   <= '0;
      edges  <= '0;
      errors <= '0;
    end else begin
      data   <= {data_word, data_early};
      edges  <= {edge_word, edge_early};
      errors <= {err_word, err_early};
    end
  end

endmodule
