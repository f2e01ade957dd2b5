// Yosys techmap for the Verilog-model check (impulse::verilog::check_cell): sat has no model of
// $tribuf, so a tristate driver becomes a multiplexer onto x; with sat -enable_undef and ===
// in the check, high impedance on one side must then be matched by high impedance (x) on the
// other, and a driven value by the same driven value.
(* techmap_celltype = "$tribuf" *)
module impulse_tribuf_to_x (A, EN, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A;
  input EN;
  output [WIDTH-1:0] Y;
  assign Y = EN ? A : {WIDTH{1'bx}};
endmodule
