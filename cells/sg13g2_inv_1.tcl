# sg13g2_inv_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..1 (inputs MSB first): 10
impulse::cell::define sg13g2_inv_1 {
    derived 1
    ports   {Y A VDD VSS}
    inputs  {A {}}
    outputs {Y {function !A}}
    arcs {
        {pin Y related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 1} pre {} edge {A f}}
         fall {init {A 0} pre {} edge {A r}}}
    }
    capacitance {
        A {init {}}
    }
}
