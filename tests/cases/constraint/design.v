// Two sg13g2_dfrbp_1 in a row with an asynchronous reset from a port: one setup, one hold,
// one recovery and one removal check for OpenSTA to time against our constraint tables.
module constraint_top (input clk, input rst_n, input d, output q);
  wire q1, q1n, q2n;
  sg13g2_dfrbp_1 ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1), .Q_N(q1n));
  sg13g2_dfrbp_1 ff2 (.CLK(clk), .D(q1), .RESET_B(rst_n), .Q(q), .Q_N(q2n));
endmodule
