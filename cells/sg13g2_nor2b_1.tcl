# sg13g2_nor2b_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..3 (inputs MSB first): 0100
impulse::cell::define sg13g2_nor2b_1 {
    derived 1
    ports   {Y A B_N VDD VSS}
    inputs  {A {} B_N {}}
    outputs {Y {function !A&B_N}}
    arcs {
        {pin Y related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {B_N 1 A 1} pre {} edge {A f}}
         fall {init {B_N 1 A 0} pre {} edge {A r}}}
        {pin Y related B_N timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A 0 B_N 0} pre {} edge {B_N r}}
         fall {init {A 0 B_N 1} pre {} edge {B_N f}}}
    }
    held {
        A {init {B_N 0} pre {}}
        B_N {init {A 1} pre {}}
    }
    capacitance {
        A {init {B_N 1}}
        B_N {init {A 0}}
    }
}
