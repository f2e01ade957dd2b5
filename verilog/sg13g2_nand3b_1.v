// sg13g2_nand3b_1: Y = !(!A_N&B&C)
// Written by impulse::verilog::model from cells/sg13g2_nand3b_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_nand3b_1 (Y, A_N, B, C);
  output Y;
  input A_N;
  input B;
  input C;
  wire _w1;

  // Function
  not (_w1, A_N);
  nand (Y, _w1, B, C);

  // Timing
  specify
    (A_N => Y) = (0, 0);
    (B => Y) = (0, 0);
    (C => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
