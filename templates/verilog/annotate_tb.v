// Icarus: annotate {{TOP}} (our models) with the SDF OpenSTA wrote (impulse::verilog::cells_sdf).
`timescale 1ns/1fs
module impulse_annotate_tb;
{{WIRES}}
  {{TOP}} dut ({{CONNS}});
  initial begin
    $sdf_annotate("{{SDF}}", dut);
    #1 $display("RESULT annotated 1");
    $finish;
  end
endmodule
