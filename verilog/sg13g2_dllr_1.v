// sg13g2_dllr_1: Q = IQ, Q_N = IQN; latch IQ
// Written by impulse::verilog::model from cells/sg13g2_dllr_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

// latch IQ of sg13g2_dllr_1: next D on high !GATE_N, clear !RESET_B
primitive sg13g2_dllr_1_IQ (q, d, en, r, notifier);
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
module sg13g2_dllr_1 (Q, Q_N, D, GATE_N, RESET_B);
  output Q;
  output Q_N;
  input D;
  input GATE_N;
  input RESET_B;
  reg notifier;
  wire IQ, IQN;
  wire _w1, _w2;

  // Function
  not (_w1, GATE_N);
  not (_w2, RESET_B);
  sg13g2_dllr_1_IQ u_IQ (IQ, D, _w1, _w2, notifier);
  not (IQN, IQ);
  buf (Q, IQ);
  buf (Q_N, IQN);

  // Timing
  specify
    (D => Q) = (0, 0);
    (negedge GATE_N => (Q : D)) = (0, 0);
    (negedge RESET_B => (Q : 1'b0)) = (0, 0);
    (D => Q_N) = (0, 0);
    (negedge GATE_N => (Q_N : D)) = (0, 0);
    (negedge RESET_B => (Q_N : 1'b1)) = (0, 0);
    $setuphold (posedge GATE_N, D, 0, 0, notifier);
    $recrem (posedge RESET_B, posedge GATE_N, 0, 0, notifier);
    $width (negedge GATE_N, 0, 0, notifier);
    $width (negedge RESET_B, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine
