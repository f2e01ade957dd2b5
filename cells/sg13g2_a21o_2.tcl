# sg13g2_a21o_2: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of X over vectors 0..7 (inputs MSB first): 01010111
impulse::cell::define sg13g2_a21o_2 {
    derived 1
    ports   {X A1 A2 B1 VDD VSS}
    inputs  {A1 {} A2 {} B1 {}}
    outputs {X {function (A1&A2)|B1}}
    arcs {
        {pin X related A1 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A2 1 B1 0 A1 0} pre {} edge {A1 r}}
         fall {init {A2 1 B1 0 A1 1} pre {} edge {A1 f}}}
        {pin X related A2 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A1 1 B1 0 A2 0} pre {} edge {A2 r}}
         fall {init {A1 1 B1 0 A2 1} pre {} edge {A2 f}}}
        {pin X related B1 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A1 0 A2 0 B1 0} pre {} edge {B1 r}}
         fall {init {A1 0 A2 0 B1 1} pre {} edge {B1 f}}
         also {rise {{init {A1 0 A2 1 B1 0} pre {} edge {B1 r}} {init {A1 1 A2 0 B1 0} pre {} edge {B1 r}}} fall {{init {A1 0 A2 1 B1 1} pre {} edge {B1 f}} {init {A1 1 A2 0 B1 1} pre {} edge {B1 f}}}}}
        {pin X related B1 timing_type combinational timing_sense positive_unate when !A2 sdf_cond {(A2 == 1'b0)} optional 1
         rise {init {A1 0 A2 0 B1 0} pre {} edge {B1 r}}
         fall {init {A1 0 A2 0 B1 1} pre {} edge {B1 f}}
         also {rise {{init {A1 1 A2 0 B1 0} pre {} edge {B1 r}}} fall {{init {A1 1 A2 0 B1 1} pre {} edge {B1 f}}}}}
        {pin X related B1 timing_type combinational timing_sense positive_unate when !A1&A2 sdf_cond {(A1 == 1'b0 && A2 == 1'b1)} optional 1
         rise {init {A1 0 A2 1 B1 0} pre {} edge {B1 r}}
         fall {init {A1 0 A2 1 B1 1} pre {} edge {B1 f}}}
    }
    held {
        A1 {init {A2 0 B1 0} pre {}}
        A2 {init {A1 0 B1 0} pre {}}
        B1 {init {A1 1 A2 1} pre {}}
    }
    capacitance {
        A1 {init {A2 1 B1 0}}
        A2 {init {A1 1 B1 0}}
        B1 {init {A1 0 A2 0}}
    }
}
