# sg13g2_buf_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of X over vectors 0..1 (inputs MSB first): 01
impulse::cell::define sg13g2_buf_1 {
    derived 1
    ports   {X A VDD VSS}
    inputs  {A {}}
    outputs {X {function A}}
    arcs {
        {pin X related A timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A 0} pre {} edge {A r}}
         fall {init {A 1} pre {} edge {A f}}}
    }
    capacitance {
        A {init {}}
    }
}
