// sg13g2_a21o_1: X = (A1&A2)|B1
// Written by impulse::verilog::model from cells/sg13g2_a21o_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_a21o_1 (X, A1, A2, B1);
  output X;
  input A1;
  input A2;
  input B1;
  wire _w1;

  // Function
  and (_w1, A1, A2);
  or (X, _w1, B1);

  // Timing
  specify
    (A1 => X) = (0, 0);
    (A2 => X) = (0, 0);
    (B1 => X) = (0, 0);
    if (A2 == 1'b0) (B1 => X) = (0, 0);
    if (A1 == 1'b0 && A2 == 1'b1) (B1 => X) = (0, 0);
  endspecify
endmodule
`endcelldefine
