# sg13g2_sighold: bus keeper (signal hold), written by hand (its only pin is bidirectional).
# Netlist: a strong inverter SH -> net1 (XN1/XP1, L = 130 nm) and a weak one net1 -> SH (XN0/XP0,
# L = 700 nm) close a loop on SH: net1 holds !SH and the long-channel pair drives SH back to
# its last level once nothing else drives it; a driver overrides the weak pair. State lives on
# SH itself (and net1), so SH is inout with driver_type bus_hold and no function.
# Methods: leakage by operating point per level of SH (lib/impulse/passive.tcl; the source
# holding SH supplies the long-channel pair's leakage, as the keeper itself does on a floating
# net); capacitance by the transient charge method (impulse::char::cap_job): the charge SH's
# driver delivers includes the fight with the weak pair until the loop flips; pin power: the
# energy VDD gives per SH edge, over the passive template's slews.
impulse::cell::define sg13g2_sighold {
    ports   {SH VDD VSS}
    inputs  {}
    outputs {}
    inouts  {SH {driver_type bus_hold}}
    state_nodes {SH {the held level} net1 {= !SH}}
    # dont_touch/dont_use as the kit's typ Liberty marks the cell (a policy, not a measurement)
    cell_attrs {dont_touch true dont_use true}
    leakage_method op
    arcs {
    }
    # Pin power: SH rises and falls with nothing else to hold (impulse::power::pin_job); VDD's
    # energy per edge is the fight with the weak pair and net1's charge (internal_power of SH).
    held {
        SH {init {} pre {}}
    }
    capacitance {
        SH {init {}}
    }
}
