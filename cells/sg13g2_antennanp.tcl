# sg13g2_antennanp: antenna diode cell, written by hand (its pin is on diodes, not gates, so
# `impulse derive` would take it for an output).
# Netlist: XD1 VSS A dantenna (n+/p-substrate, 0.78 x 0.78 um: discharges A to VSS) and
# XD0 A VDD dpantenna (p+/n-well, 1.34 x 1.05 um: discharges A to VDD); both models come from the
# kit's cornerDIO.lib (diodes.lib), loaded beside the MOS models (impulse::kit::needs_dio). The
# LEF calls it CLASS CORE ANTENNACELL with A an INPUT: hence antenna_diode_type
# power_and_ground (Liberty reference: a diode to each rail) and A's related power and ground
# pins for the diodes. No function and no arcs: the diodes only load the net.
# Methods (lib/impulse/passive.tcl): leakage by operating point, the power every source puts
# into the cell (A = 1: the n-diode's reverse current, drawn from A's driver); capacitance as
# the small-signal C(V) of A integrated over 0..VDD, because the kit's dantenna model stops
# any transient (reports/passive.md).
impulse::cell::define sg13g2_antennanp {
    ports   {A VDD VSS}
    inputs  {A {antenna_diode_related_power_pins VDD antenna_diode_related_ground_pins VSS}}
    outputs {}
    # dont_touch/dont_use as the kit's typ Liberty marks the cell (a policy, not a measurement)
    cell_attrs {antenna_diode_type power_and_ground dont_touch true dont_use true}
    leakage_method op
    arcs {
    }
    capacitance {
        A {init {} method quasistatic}
    }
}
