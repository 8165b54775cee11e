// ============================================================================
// escat_dig_cosim.sv  escat_dig with one input and one output vector
// ============================================================================

// d_cosim maps ports by position, first node to the most significant bit.
// The unit sets the co-simulation tick, so it must not be left at 1 s.
`timescale 1ns / 1ns

module escat_dig_cosim (input logic [3:0] pins_in, output logic [25:0] pins_out);

  escat_dig dig (
    .clk   (pins_in[3]),
    .rst_n (pins_in[2]),
    .range (pins_in[1]),
    .bs    (pins_in[0]),
    .swap  (pins_out[25]),
    .done  (pins_out[24]),
    .dout  (pins_out[23:0])
  );

endmodule
