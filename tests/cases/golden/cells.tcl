# The golden files of the Liberty writer: NAME CELL EXTRA (EXTRA 1: every optional group of
# synthetic_results: arc and pin internal power, leakage, setup/hold/min_pulse_width).
# inv_1: the plain combinational case; mux2_1: non_unate arcs with their when arcs (derived);
# ebufn_2: three-state enable/disable arcs; dlhq_1: a latch; dfrbp_1: a flop with every group.
set golden_cells {
    sg13g2_inv_1       sg13g2_inv_1    0
    sg13g2_mux2_1      sg13g2_mux2_1   0
    sg13g2_ebufn_2     sg13g2_ebufn_2  0
    sg13g2_dlhq_1      sg13g2_dlhq_1   0
    sg13g2_dfrbp_1_all sg13g2_dfrbp_1  1
}
