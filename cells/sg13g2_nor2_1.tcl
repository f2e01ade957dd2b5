# sg13g2_nor2_1: Y = !(A|B). Each arc holds the other input at 0 (the only state in
# which the input controls Y). Not in the first brief's list: ABC refuses a library with
# fewer than three combinational cell classes, so the Yosys check needs it beside inv/nand2.
impulse::cell::define sg13g2_nor2_1 {
    ports   {Y A B VDD VSS}
    inputs  {A {} B {}}
    outputs {Y {function !(A|B)}}
    arcs {
        {pin Y related A timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 1 B 0} pre {} edge {A f}}
         fall {init {A 0 B 0} pre {} edge {A r}}}
        {pin Y related B timing_type combinational timing_sense negative_unate when {} sdf_cond {}
         rise {init {A 0 B 1} pre {} edge {B f}}
         fall {init {A 0 B 0} pre {} edge {B r}}}
    }
    # Held states for input-pin power (impulse::power::pin_job): PIN -> {init {other inputs} pre
    # {events}}; the pin rises then falls with every output held (checked).
    held {
        A {init {B 1} pre {}}
        B {init {A 1} pre {}}
    }
    capacitance {
        A {init {B 0}}
        B {init {A 0}}
    }
}
