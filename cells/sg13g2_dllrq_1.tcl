# sg13g2_dllrq_1: D latch, transparent while GATE_N is low, active-low reset, Q only.
# Netlist: gnb = !GATE_N, gnbb = GATE_N; the input stage (Db = !D -> qint) conducts while
# GATE_N is low. qint_b = !(qint & RESET_B), Q = !qint_b: RESET_B low forces Q low at once
# and, through the feedback, clears qint while the latch is closed.
impulse::cell::define sg13g2_dllrq_1 {
    ports   {Q D GATE_N RESET_B VDD VSS}
    inputs  {D {} GATE_N {clock 1} RESET_B {}}
    outputs {Q {function IQ}}
    state_nodes {qint {= IQ while RESET_B is high}}
    state {
        {latch {IQ IQN} {enable !GATE_N data_in D clear !RESET_B}}
    }
    # Against the kit's arc list (typ 1.2 V): D->Q, GATE_N->Q, RESET_B->Q clear and the
    # constraints are the same. The kit also has RESET_B->Q as `preset` (positive_unate, rise
    # tables); we leave it out: Q rises on a RESET_B rise only while the latch is open and D is
    # high (qint = D, then qint_b = !(qint & RESET_B) falls), which is D passing a transparent
    # latch, not a preset: the latch group has no preset (RESET_B low can only clear), so a
    # preset arc contradicts the cell's function, and the kit's own dllr_1, dlhr_1 and dlhrq_1
    # (the same reset circuit) have no such arc. What we lose: no delay from RESET_B's release
    # to Q through an open latch (the recovery_rising check still times the release against
    # GATE_N).
    arcs {
        {pin Q related D timing_type combinational timing_sense positive_unate when {} sdf_cond {}
         rise {init {D 0 GATE_N 0 RESET_B 1} pre {} edge {D r}}
         fall {init {D 1 GATE_N 0 RESET_B 1} pre {} edge {D f}}}
        {pin Q related GATE_N timing_type falling_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {D 0 GATE_N 1 RESET_B 1} pre {{RESET_B 0} {RESET_B 1} {D 1}} edge {GATE_N f}}
         fall {init {D 1 GATE_N 1 RESET_B 1} pre {{GATE_N 0} {GATE_N 1} {D 0}} edge {GATE_N f}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {D 1 GATE_N 1 RESET_B 1} pre {{GATE_N 0} {GATE_N 1}} edge {RESET_B f}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin D related GATE_N timing_type setup_rising
         rise {init {D 0 GATE_N 0 RESET_B 1} pre {} expect {switch Q r constrained}}
         fall {init {D 1 GATE_N 0 RESET_B 1} pre {} expect {switch Q f constrained}}}
        {pin D related GATE_N timing_type hold_rising
         rise {init {D 0 GATE_N 0 RESET_B 1} pre {} expect {stay Q 0}}
         fall {init {D 1 GATE_N 0 RESET_B 1} pre {} expect {stay Q 1}}}
        {pin RESET_B related GATE_N timing_type recovery_rising
         rise {init {D 1 GATE_N 0 RESET_B 0} pre {} expect {switch Q r constrained}}}
        {pin RESET_B related GATE_N timing_type removal_rising
         rise {init {D 1 GATE_N 0 RESET_B 0} pre {} expect {stay Q 0}}}
        {pin GATE_N related GATE_N timing_type min_pulse_width
         fall {init {D 0 GATE_N 1 RESET_B 1} pre {{GATE_N 0} {GATE_N 1} {D 1}} expect {switch Q r start}}}
        {pin RESET_B related RESET_B timing_type min_pulse_width
         fall {init {D 1 GATE_N 1 RESET_B 1} pre {{GATE_N 0} {GATE_N 1}} expect {switch Q f start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job): PIN -> {init {other inputs} pre
    # {events}}; the pin rises then falls with every output held (checked).
    held {
        D {init {GATE_N 1 RESET_B 1} pre {}}
        GATE_N {init {D 0 RESET_B 1} pre {}}
        RESET_B {init {D 0 GATE_N 0} pre {}}
    }
    capacitance {
        D       {init {GATE_N 1 RESET_B 1}}
        GATE_N  {init {D 0 RESET_B 1}}
        RESET_B {init {D 0 GATE_N 1}}
    }
}
