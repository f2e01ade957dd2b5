// Icarus: the gcd netlist with our models, annotated with the SDF OpenSTA wrote (filled in by
// impulse::verilog::gcd_sdf); a reset and a few clocks only show the annotated netlist runs.
`timescale 1ns/1fs
module impulse_gcd_tb;
  reg clk = 1'b0, reset = 1'b1, req_val = 1'b0, resp_rdy = 1'b1;
  reg [31:0] req_msg = 32'd0;
  wire req_rdy, resp_val;
  wire [15:0] resp_msg;
  gcd dut (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),
           .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val));
  initial $sdf_annotate("{{SDF}}", dut);
  always #5 clk = ~clk;
  initial begin
    #22 reset = 1'b0;
    #40 $display("RESULT gcd_ran 1");
    $finish;
  end
endmodule
