# sg13g2_dlhq_1: D latch, transparent while GATE is high, Q only.
# Netlist: GATE_B = !GATE, GATE_BB = GATE; the input stage (Db = !D -> qint) conducts while
# GATE is high, the feedback (qint_b -> qint) while GATE is low; qint = D, Q = !qint_b = qint.
impulse::cell::define sg13g2_dlhq_1 {
    ports   {Q D GATE VDD VSS}
    inputs  {D {} GATE {clock 1}}
    outputs {Q {function IQ}}
    state_nodes {qint {= IQ}}
    state {
        {latch {IQ IQN} {enable GATE data_in D}}
    }
    arcs {
        {pin Q related D timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {D 0 GATE 1} pre {} edge {D r}}
         fall {init {D 1 GATE 1} pre {} edge {D f}}}
        {pin Q related GATE timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {D 0 GATE 0} pre {{GATE 1} {GATE 0} {D 1}} edge {GATE r}}
         fall {init {D 1 GATE 0} pre {{GATE 1} {GATE 0} {D 0}} edge {GATE r}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin D related GATE timing_type setup_falling
         rise {init {D 0 GATE 1} pre {} expect {switch Q r constrained}}
         fall {init {D 1 GATE 1} pre {} expect {switch Q f constrained}}}
        {pin D related GATE timing_type hold_falling
         rise {init {D 0 GATE 1} pre {} expect {stay Q 0}}
         fall {init {D 1 GATE 1} pre {} expect {stay Q 1}}}
        {pin GATE related GATE timing_type min_pulse_width
         rise {init {D 0 GATE 0} pre {{GATE 1} {GATE 0} {D 1}} expect {switch Q r start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job): PIN -> {init {other inputs} pre
    # {events}}; the pin rises then falls with every output held (checked).
    held {
        D {init {GATE 0} pre {}}
        GATE {init {D 0} pre {{GATE 1} {GATE 0}}}
    }
    capacitance {
        D    {init {GATE 0}}
        GATE {init {D 0}}
    }
}
