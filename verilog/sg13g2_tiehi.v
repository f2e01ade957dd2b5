// sg13g2_tiehi: L_HI = 1
// Written by impulse::verilog::model from cells/sg13g2_tiehi.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_tiehi (L_HI);
  output L_HI;

  // Function
  buf (L_HI, 1'b1);

  // Timing
  specify

  endspecify
endmodule
`endcelldefine
