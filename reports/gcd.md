# gcd on our library and on the kit's (tt)

    tclsh bench/gcd.tcl -corner tt    (after make merge CORNER=tt)

The OpenROAD flow's gcd ($FLOW_HOME/designs/src/gcd/gcd.v), its ihp-sg13g2 constraint.sdc
(2.8 ns clock, 20% input/output delays), synthesized by Yosys with the same script onto each
library (scripts/gcd_yosys.tcl: synth -flatten, dfflibmap, abc over every cell, tie cells) and
timed in OpenSTA with no wire load (scripts/gcd_sta.tcl). OpenSTA printed no warning on ours.

| | ours | kit | ours/kit |
|---|---|---|---|
| cells | 251 | 251 | +0.0% |
| area (um^2) | 3859.2 | 3858.1 | +0.0% |
| worst setup arrival (ns) | 3.0139 | 2.9730 | +1.4% |
| worst hold arrival (ns) | 0.2212 | 0.2181 | +1.4% |
| setup WNS (ns) | -0.3493 | -0.2985 | +17.0% |
| setup TNS (ns) | -8.0341 | -4.8331 | +66.2% |

The kit-mapped netlist timed with each library (the same cells and nets; only the tables
and pin capacitances differ):

| | ours | kit | ours/kit |
|---|---|---|---|
| worst setup arrival (ns) | 3.0139 | 2.9730 | +1.4% |
| worst hold arrival (ns) | 0.2212 | 0.2181 | +1.4% |

Worst setup path, ours: _430_ -> _447_; kit: _430_ -> _447_.

Cell mix (count), ours beside the kit's:

| cell | ours | kit |
|---|---|---|
| sg13g2_a21oi_1 | 4 | 4 |
| sg13g2_a221oi_1 | 2 | 2 |
| sg13g2_a22oi_1 | 31 | 31 |
| sg13g2_and2_1 | 2 | 2 |
| sg13g2_and4_1 | 1 | 1 |
| sg13g2_dfrbpq_1 | 35 | 35 |
| sg13g2_inv_1 | 18 | 18 |
| sg13g2_mux2_1 | 17 | 17 |
| sg13g2_nand2_1 | 21 | 21 |
| sg13g2_nand2b_1 | 4 | 4 |
| sg13g2_nand3_1 | 1 | 1 |
| sg13g2_nor2_1 | 26 | 26 |
| sg13g2_nor2b_1 | 13 | 13 |
| sg13g2_nor3_1 | 11 | 11 |
| sg13g2_nor4_1 | 4 | 4 |
| sg13g2_o21ai_1 | 41 | 41 |
| sg13g2_tiehi | 1 | 1 |
| sg13g2_xnor2_1 | 10 | 10 |
| sg13g2_xor2_1 | 9 | 9 |
