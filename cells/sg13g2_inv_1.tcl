# sg13g2_inv_1: inverter, Y = !A.
impulse::cell::define sg13g2_inv_1 {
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
