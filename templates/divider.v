// impulse-ledger energy balance: one flop as a divide-by-two (Q_N to D).
module divider (clk, rst, q);
  input clk, rst;
  output q;
  wire qn;
  {{CELL}} u1 (.CLK(clk), .D(qn), .RESET_B(rst), .Q(q), .Q_N(qn));
endmodule
