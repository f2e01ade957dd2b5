# sg13g2_dlhrq_1: D latch, transparent while GATE is high, active-low reset, Q only.
# Netlist: GATE_B = !GATE, GATE_BB = GATE; the input stage (Db = !D -> qint, XN3/XN4, XP3/XP4)
# conducts while GATE is high, the feedback (qint_b -> qint, XN5/XN6, XP5/XP6) while GATE is
# low. qint_b = !(qint & RESET_B) (XN7/XN8, XP7/XP8), Q = !qint_b: RESET_B low forces Q low at
# once and, through the feedback, clears qint while the latch is closed; while it is open qint
# keeps following D (so RESET_B rising with GATE high and D high lets Q rise: the kit's
# recovery_falling probe).
impulse::cell::define sg13g2_dlhrq_1 {
    ports   {Q D GATE RESET_B VDD VSS}
    inputs  {D {} GATE {clock 1} RESET_B {}}
    outputs {Q {function IQ}}
    state_nodes {qint {= IQ while RESET_B is high or GATE is low} qint_b {= !(qint & RESET_B)}}
    state {
        {latch {IQ IQN} {enable GATE data_in D clear !RESET_B}}
    }
    # The reset arc runs with the latch closed (described) and open with D high (`also`); the
    # table is the worse at each point. D and GATE arcs need GATE high / D set and RESET_B high.
    arcs {
        {pin Q related D timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {D 0 GATE 1 RESET_B 1} pre {} edge {D r}}
         fall {init {D 1 GATE 1 RESET_B 1} pre {} edge {D f}}}
        {pin Q related GATE timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {D 0 GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0} {D 1}} edge {GATE r}}
         fall {init {D 1 GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0} {D 0}} edge {GATE r}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {D 1 GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0}} edge {RESET_B f}}
         also {fall {{init {D 1 GATE 0 RESET_B 1} pre {{GATE 1}} edge {RESET_B f}}}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl); the kit's list:
    # D setup/hold_falling, RESET_B recovery/removal_falling, GATE high and RESET_B low pulse.
    constraints {
        {pin D related GATE timing_type setup_falling
         rise {init {D 0 GATE 1 RESET_B 1} pre {} expect {switch Q r constrained}}
         fall {init {D 1 GATE 1 RESET_B 1} pre {} expect {switch Q f constrained}}}
        {pin D related GATE timing_type hold_falling
         rise {init {D 0 GATE 1 RESET_B 1} pre {} expect {stay Q 0}}
         fall {init {D 1 GATE 1 RESET_B 1} pre {} expect {stay Q 1}}}
        {pin RESET_B related GATE timing_type recovery_falling
         rise {init {D 1 GATE 1 RESET_B 0} pre {} expect {switch Q r constrained}}}
        {pin RESET_B related GATE timing_type removal_falling
         rise {init {D 1 GATE 1 RESET_B 0} pre {} expect {stay Q 0}}}
        {pin GATE related GATE timing_type min_pulse_width
         rise {init {D 0 GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0} {D 1}} expect {switch Q r start}}}
        {pin RESET_B related RESET_B timing_type min_pulse_width
         fall {init {D 1 GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0}} expect {switch Q f start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job): PIN -> {init {other inputs} pre
    # {events}}; the pin rises then falls with every output held (checked).
    held {
        D {init {GATE 0 RESET_B 1} pre {{GATE 1} {GATE 0}}}
        GATE {init {D 0 RESET_B 1} pre {{GATE 1} {GATE 0}}}
        RESET_B {init {D 0 GATE 1} pre {}}
    }
    capacitance {
        D       {init {GATE 0 RESET_B 1}}
        GATE    {init {D 0 RESET_B 1}}
        RESET_B {init {D 0 GATE 0}}
    }
}
