# sg13g2_nand3b_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..7 (inputs MSB first): 11101111
impulse::cell::define sg13g2_nand3b_1 {
    derived 1
    ports   {Y A_N B C VDD VSS}
    inputs  {A_N {} B {} C {}}
    outputs {Y {function !(!A_N&B&C)}}
    arcs {
        {pin Y related A_N timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {B 1 C 1 A_N 0} pre {} edge {A_N r}}
         fall {init {B 1 C 1 A_N 1} pre {} edge {A_N f}}}
        {pin Y related B timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A_N 0 C 1 B 1} pre {} edge {B f}}
         fall {init {A_N 0 C 1 B 0} pre {} edge {B r}}}
        {pin Y related C timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A_N 0 B 1 C 1} pre {} edge {C f}}
         fall {init {A_N 0 B 1 C 0} pre {} edge {C r}}}
    }
    held {
        A_N {init {B 0 C 0} pre {}}
        B {init {A_N 0 C 0} pre {}}
        C {init {A_N 0 B 0} pre {}}
    }
    capacitance {
        A_N {init {B 1 C 1}}
        B {init {A_N 0 C 1}}
        C {init {A_N 0 B 1}}
    }
}
