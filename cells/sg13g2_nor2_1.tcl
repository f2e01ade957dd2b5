# sg13g2_nor2_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..3 (inputs MSB first): 1000
impulse::cell::define sg13g2_nor2_1 {
    derived 1
    ports   {Y A B VDD VSS}
    inputs  {A {} B {}}
    outputs {Y {function !(A|B)}}
    arcs {
        {pin Y related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {B 0 A 1} pre {} edge {A f}}
         fall {init {B 0 A 0} pre {} edge {A r}}}
        {pin Y related B timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 0 B 1} pre {} edge {B f}}
         fall {init {A 0 B 0} pre {} edge {B r}}}
    }
    held {
        A {init {B 1} pre {}}
        B {init {A 1} pre {}}
    }
    capacitance {
        A {init {B 0}}
        B {init {A 0}}
    }
}
