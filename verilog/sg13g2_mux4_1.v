// sg13g2_mux4_1: X = (A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)
// Written by impulse::verilog::model from cells/sg13g2_mux4_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_mux4_1 (X, A0, A1, A2, A3, S0, S1);
  output X;
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  wire _w1, _w2, _w3, _w4, _w5, _w6, _w7, _w8;

  // Function
  not (_w2, S0);
  not (_w3, S1);
  and (_w1, A0, _w2, _w3);
  not (_w5, S1);
  and (_w4, A1, S0, _w5);
  not (_w7, S0);
  and (_w6, A2, _w7, S1);
  and (_w8, A3, S0, S1);
  or (X, _w1, _w4, _w6, _w8);

  // Timing
  specify
    (A0 => X) = (0, 0);
    if (S0 == 1'b0 && S1 == 1'b0) (A0 => X) = (0, 0);
    (A1 => X) = (0, 0);
    if (S0 == 1'b1 && S1 == 1'b0) (A1 => X) = (0, 0);
    (A2 => X) = (0, 0);
    if (S0 == 1'b0 && S1 == 1'b1) (A2 => X) = (0, 0);
    (A3 => X) = (0, 0);
    if (S0 == 1'b1 && S1 == 1'b1) (A3 => X) = (0, 0);
    (S0 => X) = (0, 0);
    if (A2 == 1'b1 && A3 == 1'b0 && S1 == 1'b1) (S0 => X) = (0, 0);
    if (A0 == 1'b1 && A1 == 1'b0 && S1 == 1'b0) (S0 => X) = (0, 0);
    if (A2 == 1'b0 && A3 == 1'b1 && S1 == 1'b1) (S0 => X) = (0, 0);
    if (A0 == 1'b0 && A1 == 1'b1 && S1 == 1'b0) (S0 => X) = (0, 0);
    (S1 => X) = (0, 0);
    if (A1 == 1'b1 && A3 == 1'b0 && S0 == 1'b1) (S1 => X) = (0, 0);
    if (A0 == 1'b1 && A2 == 1'b0 && S0 == 1'b0) (S1 => X) = (0, 0);
    if (A1 == 1'b0 && A3 == 1'b1 && S0 == 1'b1) (S1 => X) = (0, 0);
    if (A0 == 1'b0 && A2 == 1'b1 && S0 == 1'b0) (S1 => X) = (0, 0);
  endspecify
endmodule
`endcelldefine
