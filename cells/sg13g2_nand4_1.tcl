# sg13g2_nand4_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..15 (inputs MSB first): 1111111111111110
impulse::cell::define sg13g2_nand4_1 {
    derived 1
    ports   {Y A B C D VDD VSS}
    inputs  {A {} B {} C {} D {}}
    outputs {Y {function !(A&B&C&D)}}
    arcs {
        {pin Y related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {B 1 C 1 D 1 A 1} pre {} edge {A f}}
         fall {init {B 1 C 1 D 1 A 0} pre {} edge {A r}}}
        {pin Y related B timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 1 C 1 D 1 B 1} pre {} edge {B f}}
         fall {init {A 1 C 1 D 1 B 0} pre {} edge {B r}}}
        {pin Y related C timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 1 B 1 D 1 C 1} pre {} edge {C f}}
         fall {init {A 1 B 1 D 1 C 0} pre {} edge {C r}}}
        {pin Y related D timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 1 B 1 C 1 D 1} pre {} edge {D f}}
         fall {init {A 1 B 1 C 1 D 0} pre {} edge {D r}}}
    }
    held {
        A {init {B 0 C 0 D 0} pre {}}
        B {init {A 0 C 0 D 0} pre {}}
        C {init {A 0 B 0 D 0} pre {}}
        D {init {A 0 B 0 C 0} pre {}}
    }
    capacitance {
        A {init {B 1 C 1 D 1}}
        B {init {A 1 C 1 D 1}}
        C {init {A 1 B 1 D 1}}
        D {init {A 1 B 1 C 1}}
    }
}
