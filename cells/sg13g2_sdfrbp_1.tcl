# sg13g2_sdfrbp_1: scan D flip-flop (SCE selects SCD over D), rising edge, active-low
# asynchronous RESET_B, Q and Q_N.
# Netlist: Db = !mux(D, SCD by SCE) (XN1-XN4, XP1-XP4, SCEb = !SCE), net13 = !Db,
# Dbb = !(net13 & RESET_B); master latch Dbb -> net6 (XN10/XP10, open while CLK is low),
# net4 = !net6, fed back through XN11-XN13/XP11-XP13 while CLK is high; slave net4 -> net5
# (XN15/XP15, open while CLK is high), held through net2 = !(net5 & RESET_B) while CLK is low;
# Q = net5 (net1 = !net5, Q = !net1), Q_N = !net5 (XN20/XP20). RESET_B low forces Dbb and
# net6 high (net4 = 0) and net2 high, which holds net5 low: Q = 0, Q_N = 1.
impulse::cell::define sg13g2_sdfrbp_1 {
    ports   {Q Q_N CLK D RESET_B SCD SCE VDD VSS}
    inputs  {CLK {clock 1} D {nextstate_type data} RESET_B {} SCD {nextstate_type scan_in}
             SCE {nextstate_type scan_enable}}
    outputs {Q {function IQ} Q_N {function IQN}}
    state_nodes {net4 {master, = next state while CLK is low} net5 {slave, = IQ}}
    state {
        {ff {IQ IQN} {next_state {(D&!SCE)|(SCD&SCE)} clocked_on CLK clear !RESET_B}}
    }
    test_cell {
        state {
            {ff {IQ IQN} {next_state D clocked_on CLK clear !RESET_B}}
        }
        pins {
            CLK {} D {} RESET_B {}
            SCD {signal_type test_scan_in}
            SCE {signal_type test_scan_enable}
            Q   {function IQ signal_type test_scan_out}
            Q_N {function IQN signal_type test_scan_out_inverted}
        }
    }
    # CLK->Q/Q_N: the kit's pair `when SCE` (the SCD path) and a table without `when`, which
    # runs with SCE low (described, the D path) and high (`also`), the worse at each point.
    # The reset arcs run with CLK low (described) and CLK high (`also`), the worse at each point.
    arcs {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {D 0}} edge {CLK r}}
         also {rise {{init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}}
               fall {{init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}}}}
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when SCE sdf_cond {SCE == 1'b1}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}}
        {pin Q_N related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {D 0}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         also {rise {{init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}}
               fall {{init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}}}}
        {pin Q_N related CLK timing_type rising_edge timing_sense non_unate when SCE sdf_cond {SCE == 1'b1}
         rise {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}} edge {RESET_B f}}
         also {fall {{init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1}} edge {RESET_B f}}}}}
        {pin Q_N related RESET_B timing_type preset timing_sense negative_unate when {} sdf_cond {}
         rise {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}} edge {RESET_B f}}
         also {rise {{init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1}} edge {RESET_B f}}}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl). The kit's list,
    # plus the low pulse of CLK (the kit gives sdfrbp only the high one; its other flops both).
    # SCD hold fall runs with D high, as in sg13g2_sdfrbpq_1 (why there).
    constraints {
        {pin D related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}} expect {switch Q f related}}}
        {pin D related CLK timing_type hold_rising
         rise {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {D 0}} expect {switch Q f related}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} expect {switch Q r related}}}
        {pin SCD related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0}} expect {switch Q f related}}}
        {pin SCD related CLK timing_type hold_rising
         rise {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} expect {switch Q f related}}
         fall {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} expect {switch Q r related}}}
        {pin SCE related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 1 SCE 0} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin SCE related CLK timing_type hold_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 1 SCE 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type recovery_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0} pre {} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type removal_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0} pre {} expect {stay Q 0}}}
        {pin CLK related CLK timing_type min_pulse_width
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} expect {switch Q r start}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {CLK 1} {D 1}} expect {switch Q r end}}}
        {pin RESET_B related RESET_B timing_type min_pulse_width
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}} expect {switch Q f start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job): PIN -> {init {other inputs} pre
    # {events}}; the pin rises then falls with every output held (checked).
    held {
        CLK {init {D 0 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
        D {init {CLK 0 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
        SCD {init {CLK 0 D 0 RESET_B 1 SCE 0} pre {{CLK 1} {CLK 0}}}
        SCE {init {CLK 0 D 0 RESET_B 1 SCD 0} pre {{CLK 1} {CLK 0}}}
        RESET_B {init {CLK 0 D 0 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
    }
    capacitance {
        CLK     {init {D 0 RESET_B 1 SCD 0 SCE 0}}
        D       {init {CLK 0 RESET_B 1 SCD 0 SCE 0}}
        RESET_B {init {CLK 0 D 0 SCD 0 SCE 0}}
        SCD     {init {CLK 0 D 0 RESET_B 1 SCE 1}}
        SCE     {init {CLK 0 D 0 RESET_B 1 SCD 1}}
    }
}
