// sg13g2_nor2_2: Y = !(A|B)
// Written by impulse::verilog::model from cells/sg13g2_nor2_2.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_nor2_2 (Y, A, B);
  output Y;
  input A;
  input B;

  // Function
  nor (Y, A, B);

  // Timing
  specify
    (A => Y) = (0, 0);
    (B => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
