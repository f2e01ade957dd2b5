# sg13g2_einvn_8: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Z over vectors 0..3 (inputs MSB first): 1Z0Z
impulse::cell::define sg13g2_einvn_8 {
    derived 1
    ports   {Z A TE_B VDD VSS}
    inputs  {A {} TE_B {}}
    outputs {Z {function !A three_state TE_B}}
    arcs {
        {pin Z related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {TE_B 0 A 1} pre {} edge {A f}}
         fall {init {TE_B 0 A 0} pre {} edge {A r}}}
        {pin Z related TE_B timing_type three_state_enable timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 0 TE_B 1} pre {} edge {TE_B f}}
         fall {init {A 1 TE_B 1} pre {} edge {TE_B f}}}
        {pin Z related TE_B timing_type three_state_disable timing_sense positive_unate when {} sdf_cond {}
         rise {init {A 1 TE_B 0} pre {} edge {TE_B r}}
         fall {init {A 0 TE_B 0} pre {} edge {TE_B r}}}
    }
    capacitance {
        A {init {TE_B 0}}
        TE_B {init {A 0}}
    }
}
