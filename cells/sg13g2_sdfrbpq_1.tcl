# sg13g2_sdfrbpq_1: scan D flip-flop (SCE selects SCD over D), rising edge, active-low
# asynchronous RESET_B, Q only.
# Netlist: Db = !mux(D, SCD by SCE) (XN1-XN4, XP1-XP4, SCEb = !SCE), Dbb = !Db,
# Dbbb = !(Dbb & RESET_B); master latch Dbbb -> net6 (XN10/XP10, open while CLK is low),
# net4 = !net6, fed back through XN11-XN13/XP11-XP13 while CLK is high; slave net4 -> net5
# (XN15/XP15, open while CLK is high), held through net2 = !(net5 & RESET_B) while CLK is low.
# Q = !net2 (XN20/XP20) = net5 & RESET_B: unlike sdfrbp_1 (Q through net1 = !net5), RESET_B
# reaches Q through the NAND net2 directly. RESET_B low also clears net4 and net5.
impulse::cell::define sg13g2_sdfrbpq_1 {
    ports   {Q CLK D RESET_B SCD SCE VDD VSS}
    inputs  {CLK {clock 1} D {nextstate_type data} RESET_B {} SCD {nextstate_type scan_in}
             SCE {nextstate_type scan_enable}}
    outputs {Q {function IQ}}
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
        }
    }
    # CLK->Q: the kit's `when SCE` (the SCD path) and `when !SCE` (the D path) and a table
    # without `when`, which runs with SCE low (described) and high (`also`), the worse at each point.
    # The reset arc runs with CLK low (described) and CLK high (`also`), the worse at each point.
    arcs {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {D 0}} edge {CLK r}}
         also {rise {{init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}}
               fall {{init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}}}}
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when SCE sdf_cond {SCE == 1'b1}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1} pre {{RESET_B 1} {SCD 1}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1} pre {{CLK 1} {CLK 0} {SCD 0}} edge {CLK r}}}
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when !SCE sdf_cond {SCE == 1'b0}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {D 0}} edge {CLK r}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}} edge {RESET_B f}}
         also {fall {{init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1}} edge {RESET_B f}}}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl), the kit's list.
    # SCD hold fall runs with D high (D is not selected while SCE is high): with D low its
    # session stopped with "Timestep too small" at 3.477 ns, mid-window (trouble with node
    # vvss#branch; work/jobs/sg13g2_sdfrbpq_1.tt.con3.fall), which is an error, never a value.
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
