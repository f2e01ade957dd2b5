// sg13g2_sdfrbp_1: Q = IQ, Q_N = IQN; ff IQ
// Written by impulse::verilog::model from cells/sg13g2_sdfrbp_1.tcl (`make verilog`); do not edit.
// Function as gate primitives (state in the UDPs below), one specify path per Liberty timing
// arc (conditions as the arc's sdf_cond / when) and one timing check per constraint group.
// Delays and limits are zero here; they come from SDF (OpenSTA write_sdf from our Liberty).
`timescale 1ns/1fs

// ff IQ of sg13g2_sdfrbp_1: next (D&!SCE)|(SCD&SCE) on rising CLK, clear !RESET_B
primitive sg13g2_sdfrbp_1_IQ (q, d, clk, r, notifier);
  output q;
  reg q;
  input d, clk, r, notifier;
  table
  // d    clk  r    notifier : q : q+
    ?    ?    1    ?    : ? : 0;
    0    (01) 0    ?    : ? : 0;
    1    (01) 0    ?    : ? : 1;
    0    (x1) 0    ?    : 0 : 0;
    1    (x1) 0    ?    : 1 : 1;
    0    (0x) 0    ?    : 0 : 0;
    1    (0x) 0    ?    : 1 : 1;
    ?    (?0) 0    ?    : ? : -;
    ?    (1x) 0    ?    : ? : -;
    *    ?    0    ?    : ? : -;
    ?    ?    (?0) ?    : ? : -;
    ?    ?    ?    *    : ? : x;
  endtable
endprimitive

`celldefine
module sg13g2_sdfrbp_1 (Q, Q_N, CLK, D, RESET_B, SCD, SCE);
  output Q;
  output Q_N;
  input CLK;
  input D;
  input RESET_B;
  input SCD;
  input SCE;
  reg notifier;
  wire IQ, IQN;
  wire _w1, _w2, _w3, _w4, _w5;

  // Function
  not (_w3, SCE);
  and (_w2, D, _w3);
  and (_w4, SCD, SCE);
  or (_w1, _w2, _w4);
  not (_w5, RESET_B);
  sg13g2_sdfrbp_1_IQ u_IQ (IQ, _w1, CLK, _w5, notifier);
  not (IQN, IQ);
  buf (Q, IQ);
  buf (Q_N, IQN);

  // Timing
  specify
    (posedge CLK => (Q : (D & ~SCE) | (SCD & SCE))) = (0, 0);
    if (SCE == 1'b1) (posedge CLK => (Q : (D & ~SCE) | (SCD & SCE))) = (0, 0);
    (posedge CLK => (Q_N : (D & ~SCE) | (SCD & SCE))) = (0, 0);
    if (SCE == 1'b1) (posedge CLK => (Q_N : (D & ~SCE) | (SCD & SCE))) = (0, 0);
    (negedge RESET_B => (Q : 1'b0)) = (0, 0);
    (negedge RESET_B => (Q_N : 1'b1)) = (0, 0);
    $setuphold (posedge CLK, D, 0, 0, notifier);
    $setuphold (posedge CLK, SCD, 0, 0, notifier);
    $setuphold (posedge CLK, SCE, 0, 0, notifier);
    $recrem (posedge RESET_B, posedge CLK, 0, 0, notifier);
    $width (posedge CLK, 0, 0, notifier);
    $width (negedge CLK, 0, 0, notifier);
    $width (negedge RESET_B, 0, 0, notifier);
  endspecify
endmodule
`endcelldefine
