# sg13g2_slgcp_1: integrated clock gate with test enable, latch_posedge_precontrol:
# GATE|SCE is latched while CLK is low, GCLK = CLK & latched (GATE|SCE).
# Netlist: net1 = !(GATE|SCE); net6 = net1 through a gate open while CLK is low,
# int_GATE = !net6; net5 = !(int_GATE & CLK), GCLK = !net5.
impulse::cell::define sg13g2_slgcp_1 {
    ports   {GCLK CLK GATE SCE VDD VSS}
    inputs  {CLK {clock 1 clock_gate_clock_pin true} GATE {clock_gate_enable_pin true}
             SCE {clock_gate_test_pin true}}
    outputs {GCLK {state_function {CLK&int_GATE} internal_node int_GATE clock_gate_out_pin true}}
    state_nodes {int_GATE {latched GATE|SCE}}
    cell_attrs {clock_gating_integrated_cell latch_posedge_precontrol}
    state {
        {statetable {{CLK GATE SCE} int_GATE} {table {
            {L L L : - : L}
            {L H - : - : H}
            {L - H : - : H}
            {H - - : - : N}}}}
    }
    arcs {
        {pin GCLK related CLK timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {CLK 0 GATE 1 SCE 0} pre {} edge {CLK r}}
         fall {init {CLK 0 GATE 1 SCE 0} pre {{CLK 1}} edge {CLK f}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin GATE related CLK timing_type setup_rising
         rise {init {CLK 0 GATE 0 SCE 0} pre {} expect {switch GCLK r related}}
         fall {init {CLK 0 GATE 1 SCE 0} pre {} expect {stay GCLK 0}}}
        {pin GATE related CLK timing_type hold_rising
         rise {init {CLK 0 GATE 0 SCE 0} pre {} expect {stay GCLK 0}}
         fall {init {CLK 0 GATE 1 SCE 0} pre {} expect {switch GCLK r related}}}
        {pin SCE related CLK timing_type setup_rising
         rise {init {CLK 0 GATE 0 SCE 0} pre {} expect {switch GCLK r related}}
         fall {init {CLK 0 GATE 0 SCE 1} pre {} expect {stay GCLK 0}}}
        {pin SCE related CLK timing_type hold_rising
         rise {init {CLK 0 GATE 0 SCE 0} pre {} expect {stay GCLK 0}}
         fall {init {CLK 0 GATE 0 SCE 1} pre {} expect {switch GCLK r related}}}
        {pin CLK related CLK timing_type min_pulse_width
         rise {init {CLK 0 GATE 1 SCE 0} pre {} expect {switch GCLK r start 0}}
         fall {init {CLK 0 GATE 0 SCE 0} pre {{CLK 1} {GATE 1}} expect {switch GCLK r end}}}
    }
    # Held states for input-pin power (impulse::power::pin_job) by class, as sg13g2_lgcp_1's
    # with GATE|SCE as the enable: the latch flips where the enable moves while CLK is low, or
    # at the CLK fall after it moved while CLK was high (enable != GCLK then); GATE moves
    # nothing while SCE is high, nor SCE while GATE is (the SCE fall there costs 0.6 fJ more
    # after GATE rose under SCE than after SCE rose under GATE, a node of the NOR's stack:
    # both histories, booked as their mean). The first state of each pin is the one
    # the arcs take out of their events.
    held {
        CLK {
            {when {GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK} init {GATE 0 SCE 0} pre {}}
            {when {GATE&!GCLK | SCE&!GCLK} init {GATE 0 SCE 0} pre {{CLK 1} {GATE 1}} edges f}
            {when {!GATE&!SCE&GCLK} init {GATE 1 SCE 0} pre {{CLK 1} {GATE 0}} edges f arc GCLK}
        }
        GATE {
            {when {!CLK&!SCE} init {CLK 0 SCE 0} pre {}}
            {when {CLK} init {CLK 0 SCE 0} pre {{CLK 1}}}
            {when {!CLK&SCE} init {CLK 0 SCE 1} pre {}}
        }
        SCE {
            {when {!CLK&!GATE} init {CLK 0 GATE 0} pre {}}
            {when {CLK} init {CLK 0 GATE 0} pre {{CLK 1}}}
            {when {!CLK&GATE} init {CLK 0 GATE 1} pre {}}
            {when {!CLK&GATE} init {CLK 0 GATE 0} pre {{SCE 1} {GATE 1}} edges f}
        }
    }
    capacitance {
        CLK  {init {GATE 0 SCE 0}}
        GATE {init {CLK 1 SCE 0}}
        SCE  {init {CLK 1 GATE 0}}
    }
}
