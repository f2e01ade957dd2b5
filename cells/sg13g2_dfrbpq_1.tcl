# sg13g2_dfrbpq_1: sg13g2_dfrbp_1's circuit without the Q_N output. Q = net5 (net1 = !net5).
impulse::cell::define sg13g2_dfrbpq_1 {
    ports   {Q CLK D RESET_B VDD VSS}
    inputs  {CLK {clock 1} D {nextstate_type data} RESET_B {}}
    outputs {Q {function IQ}}
    state_nodes {net4 {master, = D while CLK is low} net5 {slave, = IQ}}
    state {
        {ff {IQ IQN} {next_state D clocked_on CLK clear !RESET_B}}
    }
    # The reset arc runs with CLK low and CLK high, the worse at each point (as sg13g2_dfrbp_1).
    arcs {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 0} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         fall {init {CLK 0 D 1 RESET_B 1} pre {{CLK 1} {CLK 0} {D 0}} edge {CLK r}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {CLK 0 D 1 RESET_B 1} pre {{CLK 1} {CLK 0}} edge {RESET_B f}}
         also {fall {{init {CLK 0 D 1 RESET_B 1} pre {{CLK 1}} edge {RESET_B f}}}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin D related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 1 RESET_B 1} pre {{CLK 1} {CLK 0}} expect {switch Q f related}}}
        {pin D related CLK timing_type hold_rising
         rise {init {CLK 0 D 1 RESET_B 1} pre {{CLK 1} {CLK 0} {D 0}} expect {switch Q f related}}
         fall {init {CLK 0 D 0 RESET_B 0} pre {{RESET_B 1} {D 1}} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type recovery_rising
         rise {init {CLK 0 D 1 RESET_B 0} pre {} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type removal_rising
         rise {init {CLK 0 D 1 RESET_B 0} pre {} expect {stay Q 0}}}
        {pin CLK related CLK timing_type min_pulse_width
         rise {init {CLK 0 D 0 RESET_B 0} pre {{RESET_B 1} {D 1}} expect {switch Q r start}}
         fall {init {CLK 0 D 0 RESET_B 0} pre {{RESET_B 1} {CLK 1} {D 1}} expect {switch Q r end}}}
        {pin RESET_B related RESET_B timing_type min_pulse_width
         fall {init {CLK 0 D 1 RESET_B 1} pre {{CLK 1} {CLK 0}} expect {switch Q f start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job), by class: the pin rises then
    # falls with every output held (checked), or falls alone (`edges f`). The master latch
    # flips where D has changed while it was open: D edges with CLK low and RESET_B high; the
    # CLK fall after D moved while CLK was high (D != Q); the RESET_B edges with CLK low and
    # D = 1, Q = 0 (release lets the master take D, assert clears it). Under reset (RESET_B
    # low) the master is held cleared: D and CLK edges flip nothing. The first state of each
    # pin is the one the arcs take out of their events; classes within the bound merge
    # (impulse::power::pin_classes). RESET_B's level is read from its duty in OpenSTA: a
    # design that holds it high must say so with set_power_activity (-duty 1), since OpenSTA
    # 3.1.0 reads a pin held by set_case_analysis, set_logic_one or a tie with the default
    # input duty, 0.5 (bench/sta_when.tcl, reports/sta-when.md).
    held {
        CLK {
            {when {RESET_B&!D&!Q} init {D 0 RESET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&D&Q} init {D 1 RESET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&(D&!Q | !D&Q)} init {D 0 RESET_B 1} pre {{CLK 1} {CLK 0} {CLK 1} {D 1}} edges f}
            {when {!RESET_B&!D} init {D 0 RESET_B 0} pre {{CLK 1} {CLK 0}}}
            {when {!RESET_B&D} init {D 1 RESET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        D {
            {when {!CLK&RESET_B} init {CLK 0 RESET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&RESET_B} init {CLK 0 RESET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {!CLK&!RESET_B} init {CLK 0 RESET_B 0} pre {{CLK 1} {CLK 0}}}
            {when {CLK&!RESET_B} init {CLK 0 RESET_B 0} pre {{CLK 1} {CLK 0} {CLK 1}}}
        }
        RESET_B {
            {when {!CLK&!D | Q} init {CLK 0 D 0} pre {{CLK 1} {CLK 0}}}
            {when {!CLK&D&!Q} init {CLK 0 D 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&!D&!Q} init {CLK 0 D 0} pre {{CLK 1}}}
            {when {CLK&D&!Q} init {CLK 0 D 1} pre {{CLK 1}}}
        }
    }
    capacitance {
        CLK     {init {D 0 RESET_B 1}}
        D       {init {CLK 0 RESET_B 1}}
        RESET_B {init {CLK 0 D 0}}
    }
}
