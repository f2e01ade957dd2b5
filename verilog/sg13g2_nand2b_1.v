// sg13g2_nand2b_1: Y = A_N|!B
// Written by impulse::verilog::model from cells/sg13g2_nand2b_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_nand2b_1 (Y, A_N, B);
  output Y;
  input A_N;
  input B;
  wire _w1;

  // Function
  not (_w1, B);
  or (Y, A_N, _w1);

  // Timing
  specify
    (A_N => Y) = (0, 0);
    (B => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
