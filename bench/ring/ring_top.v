// {{MODULE}}: enabled ring oscillator ({{STAGES}} stages: one sg13g2_nand2_1 gated by en, then
// sg13g2_inv_1 stages; the last inverter's output is the ring tap ring_out) divided by a ripple
// chain of {{DIVIDERS}} sg13g2_dfrbp_1 (Q_N -> D, each Q clocks the next, RESET_B = rst_n).
// Written by impulse::bench::ring_verilog from bench/ring/ring_top.v; the kit cells are
// instantiated directly and marked keep, so synthesis cannot break or remove the loop.
module {{MODULE}} (en, rst_n, ring_out{{DIV_PORTS}});
  input en;
  input rst_n;
  output ring_out;
{{DIV_DECLS}}
{{WIRES}}
{{BODY}}
endmodule
