# sg13g2_nand2b_2: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..3 (inputs MSB first): 1011
impulse::cell::define sg13g2_nand2b_2 {
    derived 1
    ports   {Y A_N B VDD VSS}
    inputs  {A_N {} B {}}
    outputs {Y {function A_N|!B}}
    arcs {
        {pin Y related A_N timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {B 1 A_N 0} pre {} edge {A_N r}}
         fall {init {B 1 A_N 1} pre {} edge {A_N f}}}
        {pin Y related B timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A_N 0 B 1} pre {} edge {B f}}
         fall {init {A_N 0 B 0} pre {} edge {B r}}}
    }
    held {
        A_N {init {B 0} pre {}}
        B {init {A_N 1} pre {}}
    }
    capacitance {
        A_N {init {B 1}}
        B {init {A_N 0}}
    }
}
