# sg13g2_lgcp_1: integrated clock gate, latch_posedge: GATE is latched while CLK is low,
# GCLK = CLK & latched GATE.
# Netlist: CLKB = !CLK, CLKBB = CLK; net1 = !GATE while CLK is low, int_GATE = !net1;
# net3 = !(int_GATE & CLK), GCLK = !net3.
impulse::cell::define sg13g2_lgcp_1 {
    ports   {GCLK CLK GATE VDD VSS}
    inputs  {CLK {clock 1 clock_gate_clock_pin true} GATE {clock_gate_enable_pin true}}
    outputs {GCLK {state_function {CLK&int_GATE} internal_node int_GATE clock_gate_out_pin true}}
    state_nodes {int_GATE {latched GATE}}
    cell_attrs {clock_gating_integrated_cell latch_posedge}
    state {
        {statetable {{CLK GATE} int_GATE} {table {
            {L L : - : L}
            {L H : - : H}
            {H - : - : N}}}}
    }
    arcs {
        {pin GCLK related CLK timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {CLK 0 GATE 1} pre {} edge {CLK r}}
         fall {init {CLK 0 GATE 1} pre {{CLK 1}} edge {CLK f}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin GATE related CLK timing_type setup_rising
         rise {init {CLK 0 GATE 0} pre {} expect {switch GCLK r related}}
         fall {init {CLK 0 GATE 1} pre {} expect {stay GCLK 0}}}
        {pin GATE related CLK timing_type hold_rising
         rise {init {CLK 0 GATE 0} pre {} expect {stay GCLK 0}}
         fall {init {CLK 0 GATE 1} pre {} expect {switch GCLK r related}}}
        {pin CLK related CLK timing_type min_pulse_width
         rise {init {CLK 0 GATE 1} pre {} expect {switch GCLK r start 0}}
         fall {init {CLK 0 GATE 0} pre {{CLK 1} {GATE 1}} expect {switch GCLK r end}}}
    }
    # Held states for input-pin power (impulse::power::pin_job) by class: the latch flips where GATE moves while CLK is low, or at the CLK
    # fall after GATE moved while CLK was high (GATE != GCLK then: with GCLK low the latch
    # flips 0 -> 1 and GCLK stays; with GCLK high it flips 1 -> 0 as GCLK falls, booked beyond
    # the CLK->GCLK arc, `arc GCLK`); the first state of each pin is the one the arcs take out
    # of their events.
    held {
        CLK {
            {when {GATE&GCLK | !GATE&!GCLK} init {GATE 0} pre {}}
            {when {GATE&!GCLK} init {GATE 0} pre {{CLK 1} {GATE 1}} edges f}
            {when {!GATE&GCLK} init {GATE 1} pre {{CLK 1} {GATE 0}} edges f arc GCLK}
        }
        GATE {
            {when {!CLK} init {CLK 0} pre {}}
            {when {CLK} init {CLK 0} pre {{CLK 1}}}
        }
    }
    capacitance {
        CLK  {init {GATE 0}}
        GATE {init {CLK 1}}
    }
}
