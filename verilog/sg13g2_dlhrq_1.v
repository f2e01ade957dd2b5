// sg13g2_dlhrq_1: Q = IQ; latch IQ
// Written by impulse::verilog::model from cells/sg13g2_dlhrq_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

// latch IQ of sg13g2_dlhrq_1: next D on high GATE, clear !RESET_B
primitive sg13g2_dlhrq_1_IQ (q, d, en, r, notifier);
  output q;
  reg q;
  input d, en, r, notifier;
  table
  // d    en   r    notifier : q : q+
    ?    ?    1    ?    : ? : 0;
    0    1    0    ?    : ? : 0;
    1    1    0    ?    : ? : 1;
    0    x    0    ?    : 0 : 0;
    1    x    0    ?    : 1 : 1;
    *    0    0    ?    : ? : -;
    ?    (?0) 0    ?    : ? : -;
    ?    0    (?0) ?    : ? : -;
    ?    ?    ?    *    : ? : x;
  endtable
endprimitive

`celldefine
module sg13g2_dlhrq_1 (Q, D, GATE, RESET_B);
  output Q;
  input D;
  input GATE;
  input RESET_B;
  reg notifier;
  wire IQ;
  wire _w1;

  // Function
  not (_w1, RESET_B);
  sg13g2_dlhrq_1_IQ u_IQ (IQ, D, GATE, _w1, notifier);
  buf (Q, IQ);

  // Timing
  specify
    (D => Q) = (0, 0);
    (posedge GATE => (Q : D)) = (0, 0);
    (negedge RESET_B => (Q : 1'b0)) = (0, 0);
    $setuphold (negedge GATE, D, 0, 0, notifier);
    $recrem (posedge RESET_B, negedge GATE, 0, 0, notifier);
    $width (posedge GATE, 0, 0, notifier);
    $width (negedge RESET_B, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine
