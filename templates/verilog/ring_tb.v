// Event-driven run of the ring bench with our Verilog models and the SDF OpenSTA wrote from our
// Liberty (filled in by impulse::verilog::ring_sim; compile with iverilog -Tmax -gspecify
// -ginterconnect). The netlist is the one OpenSTA timed, with its loops opened at {{CUTS}};
// this bench closes them with plain wires, so every SDF entry names a port or pin that exists.
// Prints RESULT lines (seconds): ring_period (mean over ring rises {{FIRST}}..{{LAST}}),
// c2q_div1 and c2q_div{{N}} (tap rise -> divider rise, for the divider's rise {{J}}), div{{N}}_period.
`timescale 1ns/1fs
module impulse_ring_tb;
  reg en = 1'b0, rst_n = 1'b0;
{{WIRES}}
  {{TOP}} dut ({{CONNS}});
{{CLOSE}}
  initial $sdf_annotate("{{SDF}}", dut);
  real tr [0:{{LAST}}];
  integer n = 0, j1 = 0, jn = 0;
  real d1 = 0.0, dn = 0.0, pn0 = 0.0;
  // Ring rises are counted from the enable (settling x -> 1 before it is no rise).
  always @(posedge ring_out) if (en) begin
    n = n + 1;
    if (n <= {{LAST}}) tr[n] = $realtime;
    if (n == {{LAST}}) begin
      $display("RESULT ring_period %.9e", (tr[{{LAST}}] - tr[{{FIRST}}]) / ({{LAST}} - {{FIRST}}) * 1e-9);
      $display("RESULT c2q_div1 %.9e", d1 * 1e-9);
      $display("RESULT c2q_div{{N}} %.9e", dn * 1e-9);
      $finish;
    end
  end
  // div1's rise j follows ring rise 1 + 2(j-1); div{{N}}'s rise j ring rise 1 + 2^{{N}}(j-1).
  always @(posedge div1) begin
    j1 = j1 + 1;
    if (j1 == {{J}}) d1 = $realtime - tr[1 + 2 * ({{J}} - 1)];
  end
  always @(posedge div{{N}}) begin
    jn = jn + 1;
    if (jn == {{J}}) dn = $realtime - tr[1 + (1 << {{N}}) * ({{J}} - 1)];
    if (jn == {{J}}) pn0 = $realtime;
    if (jn == {{J}} + 1) $display("RESULT div{{N}}_period %.9e", ($realtime - pn0) * 1e-9);
  end
  // The nets start unknown here (the deck starts from its DC operating point), so reset is
  // held until the stopped ring has settled ({{TRST}} ns), and en rises {{TEN}} ns later.
  initial begin
    #{{TRST}} rst_n = 1'b1;
    #{{TEN}} en = 1'b1;
    #{{TIMEOUT}} $display("ERROR ring bench: ring_out rose only %0d times", n);
    $finish;
  end
endmodule
