# sg13g2_mux4_1: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of X over vectors 0..63 (inputs MSB first): 0000000101000101001000110110011110001001110011011010101111101111
impulse::cell::define sg13g2_mux4_1 {
    derived 1
    ports   {X A0 A1 A2 A3 S0 S1 VDD VSS}
    inputs  {A0 {} A1 {} A2 {} A3 {} S0 {} S1 {}}
    outputs {X {function (A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)}}
    arcs {
        {pin X related A0 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A1 0 A2 0 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}}
         fall {init {A1 0 A2 0 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}}
         also {rise {{init {A1 0 A2 0 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 0 A2 1 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 0 A2 1 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 0 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 0 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 1 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 1 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}}} fall {{init {A1 0 A2 0 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 0 A2 1 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 0 A2 1 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 0 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 0 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 1 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 1 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}}}}}
        {pin X related A0 timing_type combinational timing_sense positive_unate when !S0&!S1 sdf_cond {(S0 == 1'b0 && S1 == 1'b0)} optional 1
         rise {init {A1 0 A2 0 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}}
         fall {init {A1 0 A2 0 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}}
         also {rise {{init {A1 0 A2 0 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 0 A2 1 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 0 A2 1 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 0 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 0 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 1 A3 0 S0 0 S1 0 A0 0} pre {} edge {A0 r}} {init {A1 1 A2 1 A3 1 S0 0 S1 0 A0 0} pre {} edge {A0 r}}} fall {{init {A1 0 A2 0 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 0 A2 1 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 0 A2 1 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 0 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 0 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 1 A3 0 S0 0 S1 0 A0 1} pre {} edge {A0 f}} {init {A1 1 A2 1 A3 1 S0 0 S1 0 A0 1} pre {} edge {A0 f}}}}}
        {pin X related A1 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A0 0 A2 0 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}}
         fall {init {A0 0 A2 0 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}}
         also {rise {{init {A0 0 A2 0 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 0 A2 1 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 0 A2 1 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 0 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 0 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 1 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 1 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}}} fall {{init {A0 0 A2 0 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 0 A2 1 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 0 A2 1 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 0 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 0 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 1 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 1 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}}}}}
        {pin X related A1 timing_type combinational timing_sense positive_unate when S0&!S1 sdf_cond {(S0 == 1'b1 && S1 == 1'b0)} optional 1
         rise {init {A0 0 A2 0 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}}
         fall {init {A0 0 A2 0 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}}
         also {rise {{init {A0 0 A2 0 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 0 A2 1 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 0 A2 1 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 0 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 0 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 1 A3 0 S0 1 S1 0 A1 0} pre {} edge {A1 r}} {init {A0 1 A2 1 A3 1 S0 1 S1 0 A1 0} pre {} edge {A1 r}}} fall {{init {A0 0 A2 0 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 0 A2 1 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 0 A2 1 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 0 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 0 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 1 A3 0 S0 1 S1 0 A1 1} pre {} edge {A1 f}} {init {A0 1 A2 1 A3 1 S0 1 S1 0 A1 1} pre {} edge {A1 f}}}}}
        {pin X related A2 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A0 0 A1 0 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}}
         fall {init {A0 0 A1 0 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}}
         also {rise {{init {A0 0 A1 0 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 0 A1 1 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 0 A1 1 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 0 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 0 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 1 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 1 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}}} fall {{init {A0 0 A1 0 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 0 A1 1 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 0 A1 1 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 0 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 0 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 1 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 1 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}}}}}
        {pin X related A2 timing_type combinational timing_sense positive_unate when !S0&S1 sdf_cond {(S0 == 1'b0 && S1 == 1'b1)} optional 1
         rise {init {A0 0 A1 0 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}}
         fall {init {A0 0 A1 0 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}}
         also {rise {{init {A0 0 A1 0 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 0 A1 1 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 0 A1 1 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 0 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 0 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 1 A3 0 S0 0 S1 1 A2 0} pre {} edge {A2 r}} {init {A0 1 A1 1 A3 1 S0 0 S1 1 A2 0} pre {} edge {A2 r}}} fall {{init {A0 0 A1 0 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 0 A1 1 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 0 A1 1 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 0 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 0 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 1 A3 0 S0 0 S1 1 A2 1} pre {} edge {A2 f}} {init {A0 1 A1 1 A3 1 S0 0 S1 1 A2 1} pre {} edge {A2 f}}}}}
        {pin X related A3 timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {A0 0 A1 0 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}}
         fall {init {A0 0 A1 0 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}}
         also {rise {{init {A0 0 A1 0 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 0 A1 1 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 0 A1 1 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 0 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 0 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 1 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 1 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}}} fall {{init {A0 0 A1 0 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 0 A1 1 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 0 A1 1 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 0 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 0 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 1 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 1 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}}}}}
        {pin X related A3 timing_type combinational timing_sense positive_unate when S0&S1 sdf_cond {(S0 == 1'b1 && S1 == 1'b1)} optional 1
         rise {init {A0 0 A1 0 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}}
         fall {init {A0 0 A1 0 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}}
         also {rise {{init {A0 0 A1 0 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 0 A1 1 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 0 A1 1 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 0 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 0 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 1 A2 0 S0 1 S1 1 A3 0} pre {} edge {A3 r}} {init {A0 1 A1 1 A2 1 S0 1 S1 1 A3 0} pre {} edge {A3 r}}} fall {{init {A0 0 A1 0 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 0 A1 1 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 0 A1 1 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 0 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 0 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 1 A2 0 S0 1 S1 1 A3 1} pre {} edge {A3 f}} {init {A0 1 A1 1 A2 1 S0 1 S1 1 A3 1} pre {} edge {A3 f}}}}}
        {pin X related S0 timing_type combinational timing_sense non_unate when {} sdf_cond {}
         rise {init {A0 0 A1 0 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}}
         fall {init {A0 0 A1 0 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}}
         also {rise {{init {A0 0 A1 0 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 0 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 0 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 1 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 1 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 0 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 0 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 1 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 1 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}}} fall {{init {A0 0 A1 0 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 0 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 0 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 1 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 1 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 0 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 0 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 1 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 1 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}}}}}
        {pin X related S0 timing_type combinational timing_sense negative_unate when A2&!A3&S1 sdf_cond {(A2 == 1'b1 && A3 == 1'b0 && S1 == 1'b1)} optional 1
         rise {init {A0 0 A1 0 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}}
         fall {init {A0 0 A1 0 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}}
         also {rise {{init {A0 0 A1 1 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 1 A2 1 A3 0 S1 1 S0 1} pre {} edge {S0 f}}} fall {{init {A0 0 A1 1 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 1 A2 1 A3 0 S1 1 S0 0} pre {} edge {S0 r}}}}}
        {pin X related S0 timing_type combinational timing_sense negative_unate when A0&!A1&!S1 sdf_cond {(A0 == 1'b1 && A1 == 1'b0 && S1 == 1'b0)} optional 1
         rise {init {A0 1 A1 0 A2 0 A3 0 S1 0 S0 1} pre {} edge {S0 f}}
         fall {init {A0 1 A1 0 A2 0 A3 0 S1 0 S0 0} pre {} edge {S0 r}}
         also {rise {{init {A0 1 A1 0 A2 0 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 1 A3 1 S1 0 S0 1} pre {} edge {S0 f}}} fall {{init {A0 1 A1 0 A2 0 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 1 A3 1 S1 0 S0 0} pre {} edge {S0 r}}}}}
        {pin X related S0 timing_type combinational timing_sense positive_unate when !A2&A3&S1 sdf_cond {(A2 == 1'b0 && A3 == 1'b1 && S1 == 1'b1)} optional 1
         rise {init {A0 0 A1 0 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}}
         fall {init {A0 0 A1 0 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}}
         also {rise {{init {A0 0 A1 1 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 0 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}} {init {A0 1 A1 1 A2 0 A3 1 S1 1 S0 0} pre {} edge {S0 r}}} fall {{init {A0 0 A1 1 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 0 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}} {init {A0 1 A1 1 A2 0 A3 1 S1 1 S0 1} pre {} edge {S0 f}}}}}
        {pin X related S0 timing_type combinational timing_sense positive_unate when !A0&A1&!S1 sdf_cond {(A0 == 1'b0 && A1 == 1'b1 && S1 == 1'b0)} optional 1
         rise {init {A0 0 A1 1 A2 0 A3 0 S1 0 S0 0} pre {} edge {S0 r}}
         fall {init {A0 0 A1 1 A2 0 A3 0 S1 0 S0 1} pre {} edge {S0 f}}
         also {rise {{init {A0 0 A1 1 A2 0 A3 1 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 1 A3 0 S1 0 S0 0} pre {} edge {S0 r}} {init {A0 0 A1 1 A2 1 A3 1 S1 0 S0 0} pre {} edge {S0 r}}} fall {{init {A0 0 A1 1 A2 0 A3 1 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 1 A3 0 S1 0 S0 1} pre {} edge {S0 f}} {init {A0 0 A1 1 A2 1 A3 1 S1 0 S0 1} pre {} edge {S0 f}}}}}
        {pin X related S1 timing_type combinational timing_sense non_unate when {} sdf_cond {}
         rise {init {A0 0 A1 0 A2 0 A3 1 S0 1 S1 0} pre {} edge {S1 r}}
         fall {init {A0 0 A1 0 A2 0 A3 1 S0 1 S1 1} pre {} edge {S1 f}}
         also {rise {{init {A0 0 A1 0 A2 1 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 0 A2 1 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 0 A2 1 A3 1 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 0 A3 0 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 1 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 1 A3 0 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 1 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 0 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 0 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 0 A3 1 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 1 A3 1 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 0 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 1 A3 0 S0 1 S1 1} pre {} edge {S1 f}}} fall {{init {A0 0 A1 0 A2 1 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 0 A2 1 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 0 A2 1 A3 1 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 0 A3 0 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 1 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 1 A3 0 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 1 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 0 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 0 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 0 A3 1 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 1 A3 1 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 0 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 1 A3 0 S0 1 S1 0} pre {} edge {S1 r}}}}}
        {pin X related S1 timing_type combinational timing_sense negative_unate when A1&!A3&S0 sdf_cond {(A1 == 1'b1 && A3 == 1'b0 && S0 == 1'b1)} optional 1
         rise {init {A0 0 A1 1 A2 0 A3 0 S0 1 S1 1} pre {} edge {S1 f}}
         fall {init {A0 0 A1 1 A2 0 A3 0 S0 1 S1 0} pre {} edge {S1 r}}
         also {rise {{init {A0 0 A1 1 A2 1 A3 0 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 0 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 1 A3 0 S0 1 S1 1} pre {} edge {S1 f}}} fall {{init {A0 0 A1 1 A2 1 A3 0 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 0 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 1 A3 0 S0 1 S1 0} pre {} edge {S1 r}}}}}
        {pin X related S1 timing_type combinational timing_sense negative_unate when A0&!A2&!S0 sdf_cond {(A0 == 1'b1 && A2 == 1'b0 && S0 == 1'b0)} optional 1
         rise {init {A0 1 A1 0 A2 0 A3 0 S0 0 S1 1} pre {} edge {S1 f}}
         fall {init {A0 1 A1 0 A2 0 A3 0 S0 0 S1 0} pre {} edge {S1 r}}
         also {rise {{init {A0 1 A1 0 A2 0 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 1 A2 0 A3 1 S0 0 S1 1} pre {} edge {S1 f}}} fall {{init {A0 1 A1 0 A2 0 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 1 A2 0 A3 1 S0 0 S1 0} pre {} edge {S1 r}}}}}
        {pin X related S1 timing_type combinational timing_sense positive_unate when !A1&A3&S0 sdf_cond {(A1 == 1'b0 && A3 == 1'b1 && S0 == 1'b1)} optional 1
         rise {init {A0 0 A1 0 A2 0 A3 1 S0 1 S1 0} pre {} edge {S1 r}}
         fall {init {A0 0 A1 0 A2 0 A3 1 S0 1 S1 1} pre {} edge {S1 f}}
         also {rise {{init {A0 0 A1 0 A2 1 A3 1 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 0 A3 1 S0 1 S1 0} pre {} edge {S1 r}} {init {A0 1 A1 0 A2 1 A3 1 S0 1 S1 0} pre {} edge {S1 r}}} fall {{init {A0 0 A1 0 A2 1 A3 1 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 0 A3 1 S0 1 S1 1} pre {} edge {S1 f}} {init {A0 1 A1 0 A2 1 A3 1 S0 1 S1 1} pre {} edge {S1 f}}}}}
        {pin X related S1 timing_type combinational timing_sense positive_unate when !A0&A2&!S0 sdf_cond {(A0 == 1'b0 && A2 == 1'b1 && S0 == 1'b0)} optional 1
         rise {init {A0 0 A1 0 A2 1 A3 0 S0 0 S1 0} pre {} edge {S1 r}}
         fall {init {A0 0 A1 0 A2 1 A3 0 S0 0 S1 1} pre {} edge {S1 f}}
         also {rise {{init {A0 0 A1 0 A2 1 A3 1 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 1 A3 0 S0 0 S1 0} pre {} edge {S1 r}} {init {A0 0 A1 1 A2 1 A3 1 S0 0 S1 0} pre {} edge {S1 r}}} fall {{init {A0 0 A1 0 A2 1 A3 1 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 1 A3 0 S0 0 S1 1} pre {} edge {S1 f}} {init {A0 0 A1 1 A2 1 A3 1 S0 0 S1 1} pre {} edge {S1 f}}}}}
    }
    held {
        A0 {init {A1 0 A2 0 A3 0 S0 0 S1 1} pre {}}
        A1 {init {A0 0 A2 0 A3 0 S0 0 S1 0} pre {}}
        A2 {init {A0 0 A1 0 A3 0 S0 0 S1 0} pre {}}
        A3 {init {A0 0 A1 0 A2 0 S0 0 S1 0} pre {}}
        S0 {init {A0 0 A1 0 A2 0 A3 0 S1 0} pre {}}
        S1 {init {A0 0 A1 0 A2 0 A3 0 S0 0} pre {}}
    }
    capacitance {
        A0 {init {A1 0 A2 0 A3 0 S0 0 S1 0}}
        A1 {init {A0 0 A2 0 A3 0 S0 1 S1 0}}
        A2 {init {A0 0 A1 0 A3 0 S0 0 S1 1}}
        A3 {init {A0 0 A1 0 A2 0 S0 1 S1 1}}
        S0 {init {A0 0 A1 0 A2 0 A3 1 S1 1}}
        S1 {init {A0 0 A1 0 A2 0 A3 1 S0 1}}
    }
}
