// sg13g2_einvn_2: Z = !A (Z while TE_B)
// Written by impulse::verilog::model from cells/sg13g2_einvn_2.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_einvn_2 (Z, A, TE_B);
  output Z;
  input A;
  input TE_B;
  wire _w1;

  // Function
  not (_w1, A);
  bufif0 (Z, _w1, TE_B);

  // Timing
  specify
    (A => Z) = (0, 0);
    (TE_B => Z) = (0, 0);
    (TE_B => Z) = (0, 0);
  endspecify
endmodule
`endcelldefine
