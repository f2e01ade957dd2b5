// sg13g2_lgcp_1: GCLK = CLK&int_GATE; statetable int_GATE
// Written by impulse::verilog::model from cells/sg13g2_lgcp_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

// statetable int_GATE of sg13g2_lgcp_1, columns CLK GATE
primitive sg13g2_lgcp_1_int_GATE (q, CLK, GATE, notifier);
  output q;
  reg q;
  input CLK, GATE, notifier;
  table
  // CLK  GATE notifier : q : q+
    0    0    ?    : ? : 0;
    0    1    ?    : ? : 1;
    (?1) ?    ?    : ? : -;
    1    *    ?    : ? : -;
    ?    ?    *    : ? : x;
  endtable
endprimitive

`celldefine
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
  output GCLK;
  input CLK;
  input GATE;
  reg notifier;
  wire int_GATE;

  // Function
  sg13g2_lgcp_1_int_GATE u_int_GATE (int_GATE, CLK, GATE, notifier);
  and (GCLK, CLK, int_GATE);

  // Timing
  specify
    (CLK => GCLK) = (0, 0);
    $setuphold (posedge CLK, GATE, 0, 0, notifier);
    $width (posedge CLK, 0, 0, notifier);
    $width (negedge CLK, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine
