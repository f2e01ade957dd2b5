// sg13g2_antennanp: 
// Written by impulse::verilog::model from cells/sg13g2_antennanp.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

`celldefine
module sg13g2_antennanp (A);
  input A;

  // Function


  // Timing
  specify

  endspecify
endmodule
`endcelldefine
