# sg13g2_fill_8: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not
# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve
# of every input vector, arcs from the Boolean difference (the arc without `when` is the
# worst over its sensitising vectors; `optional` when arcs are kept where they differ).
impulse::cell::define sg13g2_fill_8 {
    derived 1
    ports   {VDD VSS}
    inputs  {}
    outputs {}
    # dont_touch/dont_use as the kit's typ Liberty marks the cell
    cell_attrs {is_filler_cell true dont_touch true dont_use true}
    arcs {
    }
    capacitance {
    }
}
