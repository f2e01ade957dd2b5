# sg13g2_sdfbbp_1: scan D flip-flop (SCE selects SCD over D), rising edge, active-low
# asynchronous RESET_B and SET_B, Q and Q_N.
# Netlist: Db = mux(D, SCD by SCE), inverted; master latch DbLatchM (open while CLK is low),
# slave DbbLatch2 -> pre_q; Q = pre_q (two inverters), Q_N = !pre_q.
# resetbb = !RESET_B. SET_B low pulls pre_q and DbLatchM high through PMOS in parallel, and
# opens every pull-down of pre_q (XN19, gate SET_B, is in series with all of them), so SET
# wins when both are low: Q = 1, Q_N = 0 (as the kit's ihp_dff_sr_1 model: s dominates).
impulse::cell::define sg13g2_sdfbbp_1 {
    ports   {Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS}
    inputs  {CLK {clock 1} D {nextstate_type data} RESET_B {} SCD {nextstate_type scan_in}
             SCE {nextstate_type scan_enable} SET_B {}}
    outputs {Q {function IQ} Q_N {function IQN}}
    state_nodes {DbLatchM {master} pre_q {slave, = IQ}}
    state {
        {ff {IQ IQN} {next_state {(D&!SCE)|(SCD&SCE)} clocked_on CLK clear !RESET_B preset !SET_B
                      clear_preset_var1 H clear_preset_var2 L}}
    }
    test_cell {
        state {
            {ff {IQ IQN} {next_state D clocked_on CLK clear !RESET_B preset !SET_B
                          clear_preset_var1 H clear_preset_var2 L}}
        }
        pins {
            CLK {} D {} RESET_B {} SET_B {}
            SCD {signal_type test_scan_in}
            SCE {signal_type test_scan_enable}
            Q   {function IQ signal_type test_scan_out}
            Q_N {function IQN signal_type test_scan_out_inverted}
        }
    }
    # The asynchronous arcs run with CLK low (described) and CLK high (`also`, D chosen so Q holds
    # its level through the CLK edge); each table takes the worse at each point (CLK high is
    # 1-3% slower here; bench/arc_state.tcl).
    # The kit also has CLK->Q and CLK->Q_N `when SCE` (sdf_cond SCE == 1'b1) and SET_B against
    # RESET_B non_seq_setup/non_seq_hold_rising; we write neither. `when SCE`: on
    # sg13g2_sdfrbpq_1 (the same mux and master) our `when SCE` and `when !SCE` CLK->Q tables
    # differ by at most 0.20% (cell_fall; cell_rise 0.00%), under the accuracy bound, and the
    # pair (~10 KB) would take this file (49,932 bytes, already at one space of indentation a level
    # and its leakage states merged within 1%) past 50 KB. non_seq: the setup search
    # measures Q's fall before its window starts ("Error: measure dq ... out of interval"),
    # which the run check refuses; open in the report.
    arcs {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {D 1}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} edge {CLK r}}}
        {pin Q_N related CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} edge {CLK r}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {D 1}} edge {CLK r}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate
         when SET_B sdf_cond {SET_B == 1'b1}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} edge {RESET_B f}}
         also {fall {{init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1} {CLK 1}} edge {RESET_B f}}}}}
        {pin Q_N related RESET_B timing_type preset timing_sense negative_unate
         when SET_B sdf_cond {SET_B == 1'b1}
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} edge {RESET_B f}}
         also {rise {{init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1} {CLK 1}} edge {RESET_B f}}}}}
        {pin Q related SET_B timing_type preset timing_sense negative_unate when {} sdf_cond {}
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1}} edge {SET_B f}}
         also {rise {{init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {CLK 1}} edge {SET_B f}}}}}
        {pin Q_N related SET_B timing_type clear timing_sense positive_unate when {} sdf_cond {}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1}} edge {SET_B f}}
         also {fall {{init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {CLK 1}} edge {SET_B f}}}}}
    }
    # Constraint probes (schema and criterion in lib/impulse/constraint.tcl).
    constraints {
        {pin D related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} expect {switch Q f related}}}
        {pin D related CLK timing_type hold_rising
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{SET_B 1}} expect {switch Q f related}}
         fall {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin SCD related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 1 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 0 RESET_B 1 SCD 1 SCE 1 SET_B 0} pre {{SET_B 1}} expect {switch Q f related}}}
        {pin SCD related CLK timing_type hold_rising
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 1 SET_B 0} pre {{SET_B 1}} expect {switch Q f related}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 1 SCE 1 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin SCE related CLK timing_type setup_rising
         rise {init {CLK 0 D 0 RESET_B 0 SCD 1 SCE 0 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 1 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin SCE related CLK timing_type hold_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 1 SCE 1 SET_B 1} pre {{RESET_B 1}} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type recovery_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {} expect {switch Q r related}}}
        {pin RESET_B related CLK timing_type removal_rising
         rise {init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {} expect {stay Q 0}}}
        {pin SET_B related CLK timing_type recovery_rising
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {} expect {switch Q f related}}}
        {pin SET_B related CLK timing_type removal_rising
         rise {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {} expect {stay Q 1}}}
        {pin CLK related CLK timing_type min_pulse_width
         rise {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {D 1}} expect {switch Q r start}}
         fall {init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{RESET_B 1} {CLK 1} {D 1}} expect {switch Q r end}}}
        {pin RESET_B related RESET_B timing_type min_pulse_width
         fall {init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}} expect {switch Q f start}}}
        {pin SET_B related SET_B timing_type min_pulse_width
         fall {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}} expect {switch Q r start}}}
    }
    # Held states for input-pin power (impulse::power::pin_job), by class (as sg13g2_dfrbp_1):
    # the pin rises then falls with every output held (checked), or falls alone (`edges f`),
    # with `arc {Q Q_N}` through its own arcs. m = (D&!SCE | SCD&SCE), the mux output the master takes
    # while CLK is low; the master flips where m moves while it is open (CLK low, RESET_B and
    # SET_B high) and on the CLK fall after m moved while CLK was high (m != Q; to 1 and to 0
    # apart: 20.3 and 21.2 fJ at 137 ps, reports/events.md). RESET_B low
    # clears the master, SET_B low sets it (and wins). The Q arcs of RESET_B and SET_B are the
    # worse of CLK low and high, i.e. with the master cleared or set in the event; where it
    # already was (CLK low, m = 0 for reset, m = 1 for set) the state books its event less the
    # arcs. The first state of each pin is the one the arcs take out of their events; classes
    # within the bound merge (impulse::power::pin_classes). SET_B's master-flipping state has
    # two histories (set held since the start, or released and set again as the event bench
    # does: its release read 2.1 and 1.6 fJ), booked at their mean. SET_B toggling under reset moves
    # Q both ways (set wins), and the library has no SET_B->Q fall arc: it is booked with the base.
    held {
        CLK {
            {when {RESET_B&SET_B&!Q&(!D&!SCE | !SCD&SCE)} init {D 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&SET_B&Q&(D&!SCE | SCD&SCE)} init {D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&SET_B&!Q&(D&!SCE | SCD&SCE)} init {D 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1} {D 1}} edges f}
            {when {RESET_B&SET_B&Q&(!D&!SCE | !SCD&SCE)} init {D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1} {D 0}} edges f}
            {when {!RESET_B&SET_B&(!D&!SCE | !SCD&SCE)} init {D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {!RESET_B&SET_B&(D&!SCE | SCD&SCE)} init {D 1 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {!SET_B&(!D&!SCE | !SCD&SCE)} init {D 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{CLK 1} {CLK 0}}}
            {when {!SET_B&(D&!SCE | SCD&SCE)} init {D 1 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        D {
            {when {!CLK&!SCE&RESET_B&SET_B} init {CLK 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&!SCE&RESET_B&SET_B} init {CLK 0 RESET_B 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {!CLK&SCE} init {CLK 0 RESET_B 1 SCD 0 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&SCE} init {CLK 0 RESET_B 1 SCD 0 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {!SCE&!RESET_B&SET_B} init {CLK 0 RESET_B 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {!SCE&!SET_B} init {CLK 0 RESET_B 1 SCD 0 SCE 0 SET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        SCD {
            {when {!CLK&!SCE} init {CLK 0 D 0 RESET_B 1 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&!SCE} init {CLK 0 D 0 RESET_B 1 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {!CLK&SCE&RESET_B&SET_B} init {CLK 0 D 0 RESET_B 1 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&SCE&RESET_B&SET_B&!D} init {CLK 0 D 0 RESET_B 1 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {CLK&SCE&RESET_B&SET_B&D} init {CLK 0 D 1 RESET_B 1 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {SCE&!RESET_B&SET_B} init {CLK 0 D 0 RESET_B 0 SCE 1 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {SCE&!SET_B} init {CLK 0 D 0 RESET_B 1 SCE 1 SET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        SCE {
            {when {!CLK&(!D&!SCD | D&SCD)} init {CLK 0 D 0 RESET_B 1 SCD 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&(!D&!SCD | D&SCD)} init {CLK 0 D 0 RESET_B 1 SCD 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {!CLK&(D&!SCD | !D&SCD)&RESET_B&SET_B} init {CLK 0 D 1 RESET_B 1 SCD 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {CLK&(D&!SCD | !D&SCD)&RESET_B&SET_B} init {CLK 0 D 1 RESET_B 1 SCD 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {(D&!SCD | !D&SCD)&!RESET_B&SET_B} init {CLK 0 D 1 RESET_B 0 SCD 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {(D&!SCD | !D&SCD)&!SET_B} init {CLK 0 D 1 RESET_B 1 SCD 0 SET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        RESET_B {
            {when {SET_B&!Q&!CLK&(!D&!SCE | !SCD&SCE)} init {CLK 0 D 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {SET_B&Q&(CLK | (D&!SCE | SCD&SCE))} init {CLK 0 D 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {SET_B&!Q&CLK} init {CLK 0 D 0 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {SET_B&!Q&!CLK&(D&!SCE | SCD&SCE)} init {CLK 0 D 1 SCD 0 SCE 0 SET_B 1} pre {{CLK 1} {CLK 0}}}
            {when {SET_B&Q&!CLK&(!D&!SCE | !SCD&SCE)} init {CLK 0 D 0 SCD 0 SCE 0 SET_B 0} pre {{RESET_B 1} {SET_B 1}} edges f arc {Q Q_N}}
            {when {!SET_B} init {CLK 0 D 0 SCD 0 SCE 0 SET_B 0} pre {{CLK 1} {CLK 0}}}
        }
        SET_B {
            {when {RESET_B&Q&!CLK&(D&!SCE | SCD&SCE) | !RESET_B} init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&!Q&(CLK | (!D&!SCE | !SCD&SCE))} init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&Q&CLK} init {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0} {CLK 1}}}
            {when {RESET_B&Q&!CLK&(!D&!SCE | !SCD&SCE)} init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {CLK 0}}}
            {when {RESET_B&!Q&!CLK&(D&!SCE | SCD&SCE)} init {CLK 0 D 1 RESET_B 0 SCD 0 SCE 0} pre {{SET_B 1} {RESET_B 1}} edges f arc {Q Q_N}}
            {when {RESET_B&Q&!CLK&(!D&!SCE | !SCD&SCE)} init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0} pre {{CLK 1} {SET_B 1} {CLK 0} {SET_B 0}}}
        }
    }
    capacitance {
        CLK     {init {D 0 RESET_B 1 SCD 0 SCE 0 SET_B 1}}
        D       {init {CLK 0 RESET_B 1 SCD 0 SCE 0 SET_B 1}}
        RESET_B {init {CLK 0 D 0 SCD 0 SCE 0 SET_B 1}}
        SCD     {init {CLK 0 D 0 RESET_B 1 SCE 1 SET_B 1}}
        SCE     {init {CLK 0 D 0 RESET_B 1 SCD 1 SET_B 1}}
        SET_B   {init {CLK 0 D 0 RESET_B 1 SCD 0 SCE 0}}
    }
}
