# sg13g2_tielo: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
# Truth table of L_LO over vectors 0..0 (inputs MSB first): 0
impulse::cell::define sg13g2_tielo {
    derived 1
    ports   {L_LO VDD VSS}
    inputs  {}
    outputs {L_LO {function 0}}
    arcs {
    }
    capacitance {
    }
}
