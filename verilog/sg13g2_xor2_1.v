// sg13g2_xor2_1: X = (!A&B)|(A&!B)
// Written by impulse::verilog::model from cells/sg13g2_xor2_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_xor2_1 (X, A, B);
  output X;
  input A;
  input B;
  wire _w1, _w2, _w3, _w4;

  // Function
  not (_w2, A);
  and (_w1, _w2, B);
  not (_w4, B);
  and (_w3, A, _w4);
  or (X, _w1, _w3);

  // Timing
  specify
    (A => X) = (0, 0);
    if (B == 1'b1) (A => X) = (0, 0);
    if (B == 1'b0) (A => X) = (0, 0);
    (B => X) = (0, 0);
    if (A == 1'b1) (B => X) = (0, 0);
    if (A == 1'b0) (B => X) = (0, 0);
  endspecify
endmodule
`endcelldefine
