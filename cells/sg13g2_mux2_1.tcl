# sg13g2_mux2_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of X over vectors 0..7 (inputs MSB first): 00011011
impulse::cell::define sg13g2_mux2_1 {
    derived 1
    ports   {X A0 A1 S VDD VSS}
    inputs  {A0 {} A1 {} S {}}
    outputs {X {function (A0&!S)|(A1&S)}}
    arcs {
        {pin X related A0 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A1 0 S 0 A0 0} pre {} edge {A0 r}}
         fall {init {A1 0 S 0 A0 1} pre {} edge {A0 f}}
         also {rise {{init {A1 1 S 0 A0 0} pre {} edge {A0 r}}} fall {{init {A1 1 S 0 A0 1} pre {} edge {A0 f}}}}}
        {pin X related A0 timing_type combinational timing_sense positive_unate when !S sdf_cond {(S == 1'b0)} optional 1
         rise {init {A1 0 S 0 A0 0} pre {} edge {A0 r}}
         fall {init {A1 0 S 0 A0 1} pre {} edge {A0 f}}
         also {rise {{init {A1 1 S 0 A0 0} pre {} edge {A0 r}}} fall {{init {A1 1 S 0 A0 1} pre {} edge {A0 f}}}}}
        {pin X related A1 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A0 0 S 1 A1 0} pre {} edge {A1 r}}
         fall {init {A0 0 S 1 A1 1} pre {} edge {A1 f}}
         also {rise {{init {A0 1 S 1 A1 0} pre {} edge {A1 r}}} fall {{init {A0 1 S 1 A1 1} pre {} edge {A1 f}}}}}
        {pin X related A1 timing_type combinational timing_sense positive_unate when S sdf_cond {(S == 1'b1)} optional 1
         rise {init {A0 0 S 1 A1 0} pre {} edge {A1 r}}
         fall {init {A0 0 S 1 A1 1} pre {} edge {A1 f}}
         also {rise {{init {A0 1 S 1 A1 0} pre {} edge {A1 r}}} fall {{init {A0 1 S 1 A1 1} pre {} edge {A1 f}}}}}
        {pin X related S timing_type combinational timing_sense non_unate when {} sdf_cond {}
         rise {init {A0 0 A1 1 S 0} pre {} edge {S r}}
         fall {init {A0 0 A1 1 S 1} pre {} edge {S f}}
         also {rise {{init {A0 1 A1 0 S 1} pre {} edge {S f}}} fall {{init {A0 1 A1 0 S 0} pre {} edge {S r}}}}}
        {pin X related S timing_type combinational timing_sense negative_unate when A0&!A1 sdf_cond {(A0 == 1'b1 && A1 == 1'b0)} optional 1
         rise {init {A0 1 A1 0 S 1} pre {} edge {S f}}
         fall {init {A0 1 A1 0 S 0} pre {} edge {S r}}}
        {pin X related S timing_type combinational timing_sense positive_unate when !A0&A1 sdf_cond {(A0 == 1'b0 && A1 == 1'b1)} optional 1
         rise {init {A0 0 A1 1 S 0} pre {} edge {S r}}
         fall {init {A0 0 A1 1 S 1} pre {} edge {S f}}}
    }
    held {
        A0 {init {A1 0 S 1} pre {}}
        A1 {init {A0 0 S 0} pre {}}
        S {init {A0 0 A1 0} pre {}}
    }
    capacitance {
        A0 {init {A1 0 S 0}}
        A1 {init {A0 0 S 1}}
        S {init {A0 0 A1 1}}
    }
}
