// ==============================================================================
// rx_pkg_boost.sv -- reset values for the boost-code parser test
// ==============================================================================
// Written for tests/test_characterise.py; the values differ from the logic's
// own so that a parser reading the wrong file or the wrong line fails.
package rx_pkg;
  localparam logic [2:0]  BOOST1_RESET         = 3'd4;
  localparam logic [2:0]  BOOST2_RESET         = 3'd2;
  localparam logic [4:0]  DITHER_RESET         = 5'd13;
endpackage
