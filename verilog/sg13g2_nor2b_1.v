// sg13g2_nor2b_1: Y = !A&B_N
// Written by impulse::verilog::model from cells/sg13g2_nor2b_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_nor2b_1 (Y, A, B_N);
  output Y;
  input A;
  input B_N;
  wire _w1;

  // Function
  not (_w1, A);
  and (Y, _w1, B_N);

  // Timing
  specify
    (A => Y) = (0, 0);
    (B_N => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
