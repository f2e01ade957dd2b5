# sg13g2_buf_1: buffer, X = A. Not in the first brief's list: ABC's mapper (&nf) crashes
# on a library without a buffer, so the Yosys check needs it beside inv/nand2/nor2.
impulse::cell::define sg13g2_buf_1 {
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
