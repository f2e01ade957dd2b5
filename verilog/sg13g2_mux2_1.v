// sg13g2_mux2_1: X = (A0&!S)|(A1&S)
// Written by impulse::verilog::model from cells/sg13g2_mux2_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_mux2_1 (X, A0, A1, S);
  output X;
  input A0;
  input A1;
  input S;
  wire _w1, _w2, _w3;

  // Function
  not (_w2, S);
  and (_w1, A0, _w2);
  and (_w3, A1, S);
  or (X, _w1, _w3);

  // Timing
  specify
    (A0 => X) = (0, 0);
    if (S == 1'b0) (A0 => X) = (0, 0);
    (A1 => X) = (0, 0);
    if (S == 1'b1) (A1 => X) = (0, 0);
    (S => X) = (0, 0);
    if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0, 0);
    if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0, 0);
  endspecify
endmodule
`endcelldefine
