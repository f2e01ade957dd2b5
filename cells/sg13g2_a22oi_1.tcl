# sg13g2_a22oi_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of Y over vectors 0..15 (inputs MSB first): 1110111011100000
impulse::cell::define sg13g2_a22oi_1 {
    derived 1
    ports   {Y A1 A2 B1 B2 VDD VSS}
    inputs  {A1 {} A2 {} B1 {} B2 {}}
    outputs {Y {function !((A1&A2)|(B1&B2))}}
    arcs {
        {pin Y related A1 timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A2 1 B1 0 B2 0 A1 1} pre {} edge {A1 f}}
         fall {init {A2 1 B1 0 B2 0 A1 0} pre {} edge {A1 r}}
         also {rise {{init {A2 1 B1 0 B2 1 A1 1} pre {} edge {A1 f}} {init {A2 1 B1 1 B2 0 A1 1} pre {} edge {A1 f}}} fall {{init {A2 1 B1 0 B2 1 A1 0} pre {} edge {A1 r}} {init {A2 1 B1 1 B2 0 A1 0} pre {} edge {A1 r}}}}}
        {pin Y related A1 timing_type combinational timing_sense negative_unate when A2&!B2 sdf_cond {(A2 == 1'b1 && B2 == 1'b0)} optional 1
         rise {init {A2 1 B1 0 B2 0 A1 1} pre {} edge {A1 f}}
         fall {init {A2 1 B1 0 B2 0 A1 0} pre {} edge {A1 r}}
         also {rise {{init {A2 1 B1 1 B2 0 A1 1} pre {} edge {A1 f}}} fall {{init {A2 1 B1 1 B2 0 A1 0} pre {} edge {A1 r}}}}}
        {pin Y related A1 timing_type combinational timing_sense negative_unate when A2&!B1&B2 sdf_cond {(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)} optional 1
         rise {init {A2 1 B1 0 B2 1 A1 1} pre {} edge {A1 f}}
         fall {init {A2 1 B1 0 B2 1 A1 0} pre {} edge {A1 r}}}
        {pin Y related A2 timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A1 1 B1 0 B2 0 A2 1} pre {} edge {A2 f}}
         fall {init {A1 1 B1 0 B2 0 A2 0} pre {} edge {A2 r}}
         also {rise {{init {A1 1 B1 0 B2 1 A2 1} pre {} edge {A2 f}} {init {A1 1 B1 1 B2 0 A2 1} pre {} edge {A2 f}}} fall {{init {A1 1 B1 0 B2 1 A2 0} pre {} edge {A2 r}} {init {A1 1 B1 1 B2 0 A2 0} pre {} edge {A2 r}}}}}
        {pin Y related A2 timing_type combinational timing_sense negative_unate when A1&!B2 sdf_cond {(A1 == 1'b1 && B2 == 1'b0)} optional 1
         rise {init {A1 1 B1 0 B2 0 A2 1} pre {} edge {A2 f}}
         fall {init {A1 1 B1 0 B2 0 A2 0} pre {} edge {A2 r}}
         also {rise {{init {A1 1 B1 1 B2 0 A2 1} pre {} edge {A2 f}}} fall {{init {A1 1 B1 1 B2 0 A2 0} pre {} edge {A2 r}}}}}
        {pin Y related A2 timing_type combinational timing_sense negative_unate when A1&!B1&B2 sdf_cond {(A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)} optional 1
         rise {init {A1 1 B1 0 B2 1 A2 1} pre {} edge {A2 f}}
         fall {init {A1 1 B1 0 B2 1 A2 0} pre {} edge {A2 r}}}
        {pin Y related B1 timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A1 0 A2 0 B2 1 B1 1} pre {} edge {B1 f}}
         fall {init {A1 0 A2 0 B2 1 B1 0} pre {} edge {B1 r}}
         also {rise {{init {A1 0 A2 1 B2 1 B1 1} pre {} edge {B1 f}} {init {A1 1 A2 0 B2 1 B1 1} pre {} edge {B1 f}}} fall {{init {A1 0 A2 1 B2 1 B1 0} pre {} edge {B1 r}} {init {A1 1 A2 0 B2 1 B1 0} pre {} edge {B1 r}}}}}
        {pin Y related B1 timing_type combinational timing_sense negative_unate when !A2&B2 sdf_cond {(A2 == 1'b0 && B2 == 1'b1)} optional 1
         rise {init {A1 0 A2 0 B2 1 B1 1} pre {} edge {B1 f}}
         fall {init {A1 0 A2 0 B2 1 B1 0} pre {} edge {B1 r}}
         also {rise {{init {A1 1 A2 0 B2 1 B1 1} pre {} edge {B1 f}}} fall {{init {A1 1 A2 0 B2 1 B1 0} pre {} edge {B1 r}}}}}
        {pin Y related B1 timing_type combinational timing_sense negative_unate when !A1&A2&B2 sdf_cond {(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1)} optional 1
         rise {init {A1 0 A2 1 B2 1 B1 1} pre {} edge {B1 f}}
         fall {init {A1 0 A2 1 B2 1 B1 0} pre {} edge {B1 r}}}
        {pin Y related B2 timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A1 0 A2 0 B1 1 B2 1} pre {} edge {B2 f}}
         fall {init {A1 0 A2 0 B1 1 B2 0} pre {} edge {B2 r}}
         also {rise {{init {A1 0 A2 1 B1 1 B2 1} pre {} edge {B2 f}} {init {A1 1 A2 0 B1 1 B2 1} pre {} edge {B2 f}}} fall {{init {A1 0 A2 1 B1 1 B2 0} pre {} edge {B2 r}} {init {A1 1 A2 0 B1 1 B2 0} pre {} edge {B2 r}}}}}
        {pin Y related B2 timing_type combinational timing_sense negative_unate when !A2&B1 sdf_cond {(A2 == 1'b0 && B1 == 1'b1)} optional 1
         rise {init {A1 0 A2 0 B1 1 B2 1} pre {} edge {B2 f}}
         fall {init {A1 0 A2 0 B1 1 B2 0} pre {} edge {B2 r}}
         also {rise {{init {A1 1 A2 0 B1 1 B2 1} pre {} edge {B2 f}}} fall {{init {A1 1 A2 0 B1 1 B2 0} pre {} edge {B2 r}}}}}
        {pin Y related B2 timing_type combinational timing_sense negative_unate when !A1&A2&B1 sdf_cond {(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1)} optional 1
         rise {init {A1 0 A2 1 B1 1 B2 1} pre {} edge {B2 f}}
         fall {init {A1 0 A2 1 B1 1 B2 0} pre {} edge {B2 r}}}
    }
    held {
        A1 {init {A2 0 B1 0 B2 0} pre {}}
        A2 {init {A1 0 B1 0 B2 0} pre {}}
        B1 {init {A1 0 A2 0 B2 0} pre {}}
        B2 {init {A1 0 A2 0 B1 0} pre {}}
    }
    capacitance {
        A1 {init {A2 1 B1 0 B2 0}}
        A2 {init {A1 1 B1 0 B2 0}}
        B1 {init {A1 0 A2 0 B2 1}}
        B2 {init {A1 0 A2 0 B1 1}}
    }
}
