# Accuracy: our Liberty against the kit and against direct runs

Written by `make check` (scripts/check.tcl, lib/impulse/compare.tcl); every number below comes from that run.
Only the notes section (between the `notes` markers) is written by hand; `make check` keeps it.

Cells (71): sg13g2_a21o_1, sg13g2_a21o_2, sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_1, sg13g2_and3_2, sg13g2_and4_1, sg13g2_and4_2, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_ebufn_2, sg13g2_ebufn_4, sg13g2_ebufn_8, sg13g2_einvn_2, sg13g2_einvn_4, sg13g2_einvn_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1, sg13g2_inv_16, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_lgcp_1, sg13g2_mux2_1, sg13g2_mux2_2, sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nand2b_1, sg13g2_nand2b_2, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_nand4_1, sg13g2_nor2_1, sg13g2_nor2_2, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_nor3_1, sg13g2_nor3_2, sg13g2_nor4_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or3_1, sg13g2_or3_2, sg13g2_or4_1, sg13g2_or4_2, sg13g2_slgcp_1, sg13g2_tiehi, sg13g2_tielo, sg13g2_xnor2_1, sg13g2_xor2_1.

## Method

- **vs kit**: every table of liberty/ss/<cell>.lib is paired with the kit's shipped table of the same cell, pin, related pin,
  timing_type, when and kind (the kit's cell groups are sliced out of its Liberty by text, then parsed); a table left over is paired
  by pin, related pin and kind alone when exactly one kit table is left there (noted below). Points are compared where both
  grids hold the same index values (a cell whose kit grid differs shares fewer points: see the notes).
- **vs direct**: per arc and direction, 4 points {slew, load} drawn with Park-Miller from seed 7 and the arc's name
  (an interval picked uniformly per axis, then a position in its middle 80%), run directly in ngspice with the same method
  (impulse::char::arc_job, one session per arc and direction), against OpenSTA-style bilinear interpolation of our tables.
- **error**: relative, (ours - reference) / |reference|, signed in the histograms, |error| in the tables. Near zero the error is
  absolute instead: |reference| under 5 ps for times (the fastest grid point runs with a 1.55 ps
  maximum step, so a value under about 3 steps is set by step resolution; setup/hold cross zero), 0.01 fF
  for capacitance (1% of the smallest load), 0.1 fJ for internal energy (7% of the smallest load's CV^2),
  10 pW for leakage.
- **bars** (issue 7, never widened): vs kit, the median |error| of each delay and transition table of each arc <= 25.0%,
  a median over 10.0% flagged with its measured cause in the notes; vs direct, every delay and transition point <= 5.0%
  (a near-zero point within 5.0% of the threshold, 0.25 ps).
- **pin capacitance** (ours): integrated input charge of the pin's source from the start of its ramp to 1 ns after its end,
  / VDD, per direction, the ramp at the grid's second slew (96.6 ps), the other inputs quiet as each
  cell description says; `capacitance` is the larger of rise and fall.

## Corner ss

### Bars

**22 bar(s) missed** (`make check` exits 1):

- vs kit: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition median |error| 1794.0% > 25%
- vs kit: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition median |error| 3079.6% > 25%
- vs kit: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition median |error| 5137.6% > 25%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise at slew 866.5 ps load 145.3 fF: |error| 6.00% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 503.3 ps load 126.8 fF: |error| 16.30% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 1087 ps load 154.6 fF: |error| 6.59% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_enable cell_rise at slew 2094 ps load 65.57 fF: |error| 5.52% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_enable cell_rise at slew 2264 ps load 24.52 fF: |error| 5.80% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise at slew 107.7 ps load 121.8 fF: |error| 8.23% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 595.1 ps load 1171 fF: |error| 7.00% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 71.78 ps load 174.2 fF: |error| 341.41% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 146.8 ps load 71.15 fF: |error| 7.37% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 525 ps load 110.8 fF: |error| 7.77% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise at slew 50.46 ps load 88.21 fF: |error| 13.29% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall at slew 36.98 ps load 107.9 fF: |error| 11.61% > 5%
- vs direct: sg13g2_inv_4 Y<-A combinational cell_fall at slew 140 ps load 10.07 fF: |error| 5.10% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational cell_rise at slew 86.39 ps load 9.654 fF: |error| 6.68% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational cell_fall at slew 499.4 ps load 17.34 fF: |error| 6.97% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational fall_transition at slew 499.4 ps load 17.34 fF: |error| 6.00% > 5%
- vs direct: sg13g2_nand2b_2 Y<-B combinational rise_transition at slew 35.44 ps load 5.497 fF: |error| 5.08% > 5%
- vs direct: sg13g2_nor2_2 Y<-A combinational fall_transition at slew 41.68 ps load 1.469 fF: |error| 6.22% > 5%
- vs direct: sg13g2_nor2b_2 Y<-A combinational fall_transition at slew 46.29 ps load 3.539 fF: |error| 7.83% > 5%

### vs kit (shared grid points)

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 15631 | 2.49% | 8.14% | 701.97% | 0 | - |
| transition | 15631 | 1.28% | 10.71% | 54404.06% | 0 | - |
| constraint | 590 | 7.61% | 62.74% | 552.41% | 10 | 50.99 ps |
| capacitance | 453 | 20.33% | 30.83% | 96.95% | 0 | - |
| power | 15603 | 30.09% | 111.04% | 701.87% | 0 | - |
| leakage | 273 | 1.71% | 6.49% | 30.87% | 0 | - |

### vs direct off-grid runs

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 1404 | 0.25% | 1.78% | 341.41% | 0 | - |
| transition | 1404 | 0.08% | 1.34% | 7.83% | 0 | - |

Histograms (signed error, the bars as vertical lines):

- ![accuracy-ss-delay](accuracy-ss-delay.png)
- ![accuracy-ss-transition](accuracy-ss-transition.png)
- ![accuracy-ss-constraint](accuracy-ss-constraint.png)
- ![accuracy-ss-capacitance](accuracy-ss-capacitance.png)
- ![accuracy-ss-power](accuracy-ss-power.png)
- ![accuracy-ss-leakage](accuracy-ss-leakage.png)

### Per-arc medians vs kit (delay and transition)

| arc | table | n | median \|error\| | signed median | |
|---|---|---|---|---|---|
| sg13g2_a21o_1 X<-A1 combinational | cell_fall | 49 | 1.21% | -0.59% |  |
| sg13g2_a21o_1 X<-A1 combinational | cell_rise | 49 | 1.51% | -0.62% |  |
| sg13g2_a21o_1 X<-A1 combinational | fall_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_a21o_1 X<-A1 combinational | rise_transition | 49 | 0.54% | -0.54% |  |
| sg13g2_a21o_1 X<-A2 combinational | cell_fall | 49 | 0.99% | -0.12% |  |
| sg13g2_a21o_1 X<-A2 combinational | cell_rise | 49 | 1.29% | -0.16% |  |
| sg13g2_a21o_1 X<-A2 combinational | fall_transition | 49 | 1.09% | -1.09% |  |
| sg13g2_a21o_1 X<-A2 combinational | rise_transition | 49 | 0.53% | -0.53% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_fall | 49 | 1.11% | -0.98% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_rise | 49 | 1.39% | -0.84% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | fall_transition | 49 | 1.08% | -1.08% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | rise_transition | 49 | 0.62% | -0.62% |  |
| sg13g2_a21o_1 X<-B1 combinational | cell_fall | 49 | 1.42% | -0.34% |  |
| sg13g2_a21o_1 X<-B1 combinational | cell_rise | 49 | 1.43% | -0.70% |  |
| sg13g2_a21o_1 X<-B1 combinational | fall_transition | 49 | 1.04% | -1.03% |  |
| sg13g2_a21o_1 X<-B1 combinational | rise_transition | 49 | 0.57% | -0.52% |  |
| sg13g2_a21o_2 X<-A1 combinational | cell_fall | 49 | 2.56% | -2.56% |  |
| sg13g2_a21o_2 X<-A1 combinational | cell_rise | 49 | 2.46% | -2.46% |  |
| sg13g2_a21o_2 X<-A1 combinational | fall_transition | 49 | 1.88% | -1.88% |  |
| sg13g2_a21o_2 X<-A1 combinational | rise_transition | 49 | 1.09% | -1.09% |  |
| sg13g2_a21o_2 X<-A2 combinational | cell_fall | 49 | 1.99% | -1.99% |  |
| sg13g2_a21o_2 X<-A2 combinational | cell_rise | 49 | 1.88% | -1.88% |  |
| sg13g2_a21o_2 X<-A2 combinational | fall_transition | 49 | 1.66% | -1.66% |  |
| sg13g2_a21o_2 X<-A2 combinational | rise_transition | 49 | 1.11% | -1.11% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_fall | 49 | 3.50% | -3.50% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_rise | 49 | 2.67% | -2.67% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | fall_transition | 49 | 1.87% | -1.87% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | rise_transition | 49 | 0.88% | -0.88% |  |
| sg13g2_a21o_2 X<-B1 combinational | cell_fall | 49 | 2.57% | -2.57% |  |
| sg13g2_a21o_2 X<-B1 combinational | cell_rise | 49 | 2.38% | -2.38% |  |
| sg13g2_a21o_2 X<-B1 combinational | fall_transition | 49 | 1.87% | -1.87% |  |
| sg13g2_a21o_2 X<-B1 combinational | rise_transition | 49 | 0.85% | -0.85% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_fall | 49 | 3.70% | -3.08% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_rise | 49 | 1.68% | -0.96% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | fall_transition | 49 | 1.91% | -0.62% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | rise_transition | 49 | 0.74% | -0.40% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_fall | 49 | 2.59% | -2.23% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_rise | 49 | 1.61% | -0.91% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | fall_transition | 49 | 1.30% | -0.66% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | rise_transition | 49 | 0.63% | -0.49% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_fall | 49 | 5.16% | -5.05% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_rise | 49 | 2.15% | -1.95% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | fall_transition | 49 | 4.01% | -3.97% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | rise_transition | 49 | 0.61% | -0.41% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_fall | 49 | 5.04% | -5.04% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_rise | 49 | 2.33% | -2.03% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | fall_transition | 49 | 4.93% | -3.67% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | rise_transition | 49 | 0.74% | -0.51% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_fall | 49 | 5.23% | -5.23% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_rise | 49 | 3.20% | -3.20% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | fall_transition | 49 | 2.53% | -2.53% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | rise_transition | 49 | 1.59% | -1.59% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_fall | 49 | 4.40% | -4.40% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_rise | 49 | 3.01% | -3.01% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | fall_transition | 49 | 2.11% | -2.11% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | rise_transition | 49 | 1.39% | -1.39% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_fall | 49 | 6.78% | -6.78% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_rise | 49 | 3.77% | -3.77% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | fall_transition | 49 | 5.90% | -5.90% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | rise_transition | 49 | 1.92% | -1.92% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_fall | 49 | 6.78% | -6.78% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_rise | 49 | 3.90% | -3.90% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | fall_transition | 49 | 5.70% | -5.70% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | rise_transition | 49 | 1.91% | -1.91% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_fall | 49 | 3.74% | -3.36% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_rise | 49 | 0.74% | -0.34% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | fall_transition | 49 | 3.39% | +0.18% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | rise_transition | 49 | 0.63% | -0.63% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_fall | 49 | 2.47% | -2.45% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_rise | 49 | 0.71% | -0.08% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | fall_transition | 49 | 3.34% | +0.28% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | rise_transition | 49 | 0.45% | -0.45% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_fall | 49 | 3.97% | -3.97% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_rise | 49 | 1.36% | -1.12% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | fall_transition | 49 | 2.10% | -1.06% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | rise_transition | 49 | 0.73% | -0.73% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_fall | 49 | 3.15% | -2.76% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_rise | 49 | 1.05% | -0.68% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | fall_transition | 49 | 1.47% | -0.87% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | rise_transition | 49 | 0.45% | -0.41% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_fall | 49 | 5.40% | -5.40% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_rise | 49 | 18.17% | +18.17% | over 10.0%: see notes |
| sg13g2_a221oi_1 Y<-C1 combinational | fall_transition | 49 | 4.83% | -0.35% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | rise_transition | 49 | 20.08% | +20.08% | over 10.0%: see notes |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_fall | 49 | 3.53% | -1.63% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_rise | 49 | 1.48% | -0.83% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | fall_transition | 49 | 2.23% | -0.21% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | rise_transition | 49 | 0.91% | -0.37% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_fall | 49 | 3.53% | -1.63% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_rise | 49 | 1.79% | +0.72% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | fall_transition | 49 | 4.49% | +0.91% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | rise_transition | 49 | 1.76% | +0.37% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_fall | 49 | 2.55% | -0.74% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_rise | 49 | 1.49% | -0.40% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | fall_transition | 49 | 2.21% | -0.07% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | rise_transition | 49 | 1.10% | -0.07% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_fall | 49 | 2.55% | -0.74% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_rise | 49 | 1.74% | +1.21% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | fall_transition | 49 | 3.51% | +0.89% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | rise_transition | 49 | 2.23% | +0.74% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_fall | 49 | 2.86% | -2.09% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_rise | 49 | 1.96% | -1.19% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | fall_transition | 49 | 2.05% | -0.17% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | rise_transition | 49 | 1.12% | -0.20% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_fall | 49 | 3.54% | -2.81% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_rise | 49 | 1.87% | -1.32% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | fall_transition | 49 | 2.14% | -0.18% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | rise_transition | 49 | 1.06% | -0.07% |  |
| sg13g2_and2_1 X<-A combinational | cell_fall | 49 | 1.36% | -1.06% |  |
| sg13g2_and2_1 X<-A combinational | cell_rise | 49 | 1.43% | -0.86% |  |
| sg13g2_and2_1 X<-A combinational | fall_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_and2_1 X<-A combinational | rise_transition | 49 | 0.67% | -0.67% |  |
| sg13g2_and2_1 X<-B combinational | cell_fall | 49 | 1.42% | -0.65% |  |
| sg13g2_and2_1 X<-B combinational | cell_rise | 49 | 1.30% | -0.43% |  |
| sg13g2_and2_1 X<-B combinational | fall_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_and2_1 X<-B combinational | rise_transition | 49 | 0.65% | -0.65% |  |
| sg13g2_and2_2 X<-A combinational | cell_fall | 49 | 3.41% | -3.41% |  |
| sg13g2_and2_2 X<-A combinational | cell_rise | 49 | 3.03% | -3.03% |  |
| sg13g2_and2_2 X<-A combinational | fall_transition | 49 | 1.72% | -1.72% |  |
| sg13g2_and2_2 X<-A combinational | rise_transition | 49 | 1.24% | -1.24% |  |
| sg13g2_and2_2 X<-B combinational | cell_fall | 49 | 2.76% | -2.76% |  |
| sg13g2_and2_2 X<-B combinational | cell_rise | 49 | 2.51% | -2.51% |  |
| sg13g2_and2_2 X<-B combinational | fall_transition | 49 | 1.65% | -1.65% |  |
| sg13g2_and2_2 X<-B combinational | rise_transition | 49 | 1.21% | -1.21% |  |
| sg13g2_and3_1 X<-A combinational | cell_fall | 49 | 1.43% | -1.21% |  |
| sg13g2_and3_1 X<-A combinational | cell_rise | 49 | 1.34% | -0.74% |  |
| sg13g2_and3_1 X<-A combinational | fall_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_and3_1 X<-A combinational | rise_transition | 49 | 0.47% | -0.47% |  |
| sg13g2_and3_1 X<-B combinational | cell_fall | 49 | 1.55% | -0.75% |  |
| sg13g2_and3_1 X<-B combinational | cell_rise | 49 | 1.19% | -0.20% |  |
| sg13g2_and3_1 X<-B combinational | fall_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_and3_1 X<-B combinational | rise_transition | 49 | 0.47% | -0.47% |  |
| sg13g2_and3_1 X<-C combinational | cell_fall | 49 | 1.62% | -0.43% |  |
| sg13g2_and3_1 X<-C combinational | cell_rise | 49 | 0.74% | +0.10% |  |
| sg13g2_and3_1 X<-C combinational | fall_transition | 49 | 0.96% | -0.96% |  |
| sg13g2_and3_1 X<-C combinational | rise_transition | 49 | 0.46% | -0.46% |  |
| sg13g2_and3_2 X<-A combinational | cell_fall | 49 | 3.46% | -3.46% |  |
| sg13g2_and3_2 X<-A combinational | cell_rise | 49 | 3.72% | -3.72% |  |
| sg13g2_and3_2 X<-A combinational | fall_transition | 49 | 1.89% | -1.89% |  |
| sg13g2_and3_2 X<-A combinational | rise_transition | 49 | 1.75% | -1.75% |  |
| sg13g2_and3_2 X<-B combinational | cell_fall | 49 | 3.01% | -3.01% |  |
| sg13g2_and3_2 X<-B combinational | cell_rise | 49 | 3.01% | -3.01% |  |
| sg13g2_and3_2 X<-B combinational | fall_transition | 49 | 1.75% | -1.75% |  |
| sg13g2_and3_2 X<-B combinational | rise_transition | 49 | 1.64% | -1.64% |  |
| sg13g2_and3_2 X<-C combinational | cell_fall | 49 | 2.71% | -2.71% |  |
| sg13g2_and3_2 X<-C combinational | cell_rise | 49 | 2.55% | -2.55% |  |
| sg13g2_and3_2 X<-C combinational | fall_transition | 49 | 1.69% | -1.69% |  |
| sg13g2_and3_2 X<-C combinational | rise_transition | 49 | 1.65% | -1.65% |  |
| sg13g2_and4_1 X<-A combinational | cell_fall | 49 | 1.59% | -0.43% |  |
| sg13g2_and4_1 X<-A combinational | cell_rise | 49 | 1.26% | -0.02% |  |
| sg13g2_and4_1 X<-A combinational | fall_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_and4_1 X<-A combinational | rise_transition | 49 | 0.79% | -0.79% |  |
| sg13g2_and4_1 X<-B combinational | cell_fall | 49 | 1.52% | -0.10% |  |
| sg13g2_and4_1 X<-B combinational | cell_rise | 49 | 0.92% | +0.27% |  |
| sg13g2_and4_1 X<-B combinational | fall_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_and4_1 X<-B combinational | rise_transition | 49 | 0.85% | -0.85% |  |
| sg13g2_and4_1 X<-C combinational | cell_fall | 49 | 1.54% | +0.02% |  |
| sg13g2_and4_1 X<-C combinational | cell_rise | 49 | 0.96% | +0.96% |  |
| sg13g2_and4_1 X<-C combinational | fall_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_and4_1 X<-C combinational | rise_transition | 49 | 0.80% | -0.80% |  |
| sg13g2_and4_1 X<-D combinational | cell_fall | 49 | 1.57% | +0.19% |  |
| sg13g2_and4_1 X<-D combinational | cell_rise | 49 | 1.45% | +1.45% |  |
| sg13g2_and4_1 X<-D combinational | fall_transition | 49 | 0.93% | -0.93% |  |
| sg13g2_and4_1 X<-D combinational | rise_transition | 49 | 0.79% | -0.79% |  |
| sg13g2_and4_2 X<-A combinational | cell_fall | 49 | 2.66% | -2.66% |  |
| sg13g2_and4_2 X<-A combinational | cell_rise | 49 | 3.11% | -3.11% |  |
| sg13g2_and4_2 X<-A combinational | fall_transition | 49 | 1.68% | -1.68% |  |
| sg13g2_and4_2 X<-A combinational | rise_transition | 49 | 1.72% | -1.72% |  |
| sg13g2_and4_2 X<-B combinational | cell_fall | 49 | 2.41% | -2.41% |  |
| sg13g2_and4_2 X<-B combinational | cell_rise | 49 | 2.43% | -2.43% |  |
| sg13g2_and4_2 X<-B combinational | fall_transition | 49 | 1.61% | -1.61% |  |
| sg13g2_and4_2 X<-B combinational | rise_transition | 49 | 2.08% | -2.08% |  |
| sg13g2_and4_2 X<-C combinational | cell_fall | 49 | 2.21% | -2.21% |  |
| sg13g2_and4_2 X<-C combinational | cell_rise | 49 | 1.73% | -1.73% |  |
| sg13g2_and4_2 X<-C combinational | fall_transition | 49 | 1.58% | -1.58% |  |
| sg13g2_and4_2 X<-C combinational | rise_transition | 49 | 1.83% | -1.83% |  |
| sg13g2_and4_2 X<-D combinational | cell_fall | 49 | 1.99% | -1.99% |  |
| sg13g2_and4_2 X<-D combinational | cell_rise | 49 | 1.36% | -1.36% |  |
| sg13g2_and4_2 X<-D combinational | fall_transition | 49 | 1.45% | -1.45% |  |
| sg13g2_and4_2 X<-D combinational | rise_transition | 49 | 1.60% | -1.60% |  |
| sg13g2_buf_1 X<-A combinational | cell_fall | 49 | 1.65% | -1.65% |  |
| sg13g2_buf_1 X<-A combinational | cell_rise | 49 | 1.58% | -1.58% |  |
| sg13g2_buf_1 X<-A combinational | fall_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_buf_1 X<-A combinational | rise_transition | 49 | 0.93% | -0.93% |  |
| sg13g2_buf_16 X<-A combinational | cell_fall | 49 | 8.43% | -8.43% |  |
| sg13g2_buf_16 X<-A combinational | cell_rise | 49 | 7.09% | -7.09% |  |
| sg13g2_buf_16 X<-A combinational | fall_transition | 49 | 2.84% | -2.84% |  |
| sg13g2_buf_16 X<-A combinational | rise_transition | 49 | 1.90% | -1.90% |  |
| sg13g2_buf_2 X<-A combinational | cell_fall | 49 | 4.22% | -4.22% |  |
| sg13g2_buf_2 X<-A combinational | cell_rise | 49 | 3.89% | -3.89% |  |
| sg13g2_buf_2 X<-A combinational | fall_transition | 49 | 1.56% | -1.56% |  |
| sg13g2_buf_2 X<-A combinational | rise_transition | 49 | 1.47% | -1.47% |  |
| sg13g2_buf_4 X<-A combinational | cell_fall | 49 | 6.17% | -6.17% |  |
| sg13g2_buf_4 X<-A combinational | cell_rise | 49 | 5.79% | -5.79% |  |
| sg13g2_buf_4 X<-A combinational | fall_transition | 49 | 2.30% | -2.30% |  |
| sg13g2_buf_4 X<-A combinational | rise_transition | 49 | 1.57% | -1.57% |  |
| sg13g2_buf_8 X<-A combinational | cell_fall | 49 | 7.17% | -7.17% |  |
| sg13g2_buf_8 X<-A combinational | cell_rise | 49 | 6.14% | -6.14% |  |
| sg13g2_buf_8 X<-A combinational | fall_transition | 49 | 2.76% | -2.76% |  |
| sg13g2_buf_8 X<-A combinational | rise_transition | 49 | 1.55% | -1.55% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.55% | -2.55% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | 49 | 1.14% | -1.14% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | 49 | 0.73% | -0.73% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.59% | -0.59% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | 49 | 1.33% | -1.07% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | 49 | 0.66% | -0.63% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 3.10% | -3.10% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.37% | -3.37% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.51% | -1.51% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 0.78% | -0.78% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | 49 | 1.68% | -0.93% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | 49 | 1.39% | +1.39% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | 49 | 2.94% | -2.94% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | 49 | 1.41% | -1.41% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | 49 | 1.68% | -1.68% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | 49 | 1.40% | -1.40% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | 49 | 1.91% | +0.08% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | 49 | 1.61% | -1.47% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | 49 | 4.21% | -4.21% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | 49 | 4.16% | -4.16% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | 49 | 2.37% | -2.37% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | 49 | 1.40% | -1.40% |  |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | 49 | 1.99% | -1.02% |  |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | 49 | 2.41% | +2.41% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | 49 | 3.49% | -3.49% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | 49 | 2.48% | -2.48% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | 49 | 0.88% | -0.88% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | 49 | 0.52% | -0.52% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | 49 | 3.39% | -3.39% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | 49 | 0.64% | -0.61% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | 49 | 2.86% | -2.86% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | 49 | 2.16% | -2.16% |  |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | 49 | 0.33% | -0.33% |  |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | 49 | 0.58% | -0.58% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | 49 | 2.94% | -2.94% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | 49 | 1.50% | -1.50% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | 49 | 0.36% | -0.36% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | 49 | 0.53% | -0.53% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_fall | 49 | 3.52% | -3.52% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_rise | 49 | 3.27% | -3.27% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | fall_transition | 49 | 0.94% | -0.94% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | rise_transition | 49 | 0.52% | -0.52% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_fall | 49 | 3.43% | -3.43% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_rise | 49 | 2.78% | -2.78% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | fall_transition | 49 | 0.92% | -0.92% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | rise_transition | 49 | 0.51% | -0.51% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_fall | 49 | 3.11% | -3.11% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_rise | 49 | 2.59% | -2.59% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | fall_transition | 49 | 1.10% | -1.10% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | rise_transition | 49 | 0.75% | -0.75% |  |
| sg13g2_ebufn_2 Z<-A combinational | cell_rise | 49 | 0.35% | -0.09% |  |
| sg13g2_ebufn_2 Z<-A combinational | rise_transition | 49 | 2.14% | +2.14% |  |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_rise | 49 | 10.24% | +6.22% | over 10.0%: see notes |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | rise_transition | 49 | 1794.03% | +1794.03% | **over the bar** |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_rise | 49 | 2.07% | +1.97% |  |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | rise_transition | 49 | 6.89% | +6.89% |  |
| sg13g2_ebufn_4 Z<-A combinational | cell_rise | 49 | 1.93% | -1.92% |  |
| sg13g2_ebufn_4 Z<-A combinational | rise_transition | 49 | 1.37% | +1.37% |  |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_rise | 49 | 10.75% | +10.75% | over 10.0%: see notes |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | rise_transition | 49 | 3079.62% | +3079.62% | **over the bar** |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_rise | 49 | 1.89% | +0.21% |  |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | rise_transition | 49 | 3.41% | +2.89% |  |
| sg13g2_ebufn_8 Z<-A combinational | cell_rise | 49 | 2.70% | -2.61% |  |
| sg13g2_ebufn_8 Z<-A combinational | rise_transition | 49 | 1.03% | +1.03% |  |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | 49 | 13.03% | +13.03% | over 10.0%: see notes |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | rise_transition | 49 | 5137.58% | +5137.58% | **over the bar** |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_rise | 49 | 1.69% | -0.77% |  |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | rise_transition | 49 | 2.25% | +1.15% |  |
| sg13g2_einvn_2 Z<-A combinational | cell_rise | 49 | 2.43% | -0.78% |  |
| sg13g2_einvn_2 Z<-A combinational | rise_transition | 49 | 2.43% | +0.36% |  |
| sg13g2_einvn_4 Z<-A combinational | cell_rise | 49 | 2.11% | -1.01% |  |
| sg13g2_einvn_4 Z<-A combinational | rise_transition | 49 | 2.56% | +0.23% |  |
| sg13g2_einvn_8 Z<-A combinational | cell_rise | 49 | 2.41% | -1.34% |  |
| sg13g2_einvn_8 Z<-A combinational | rise_transition | 49 | 2.57% | -0.08% |  |
| sg13g2_inv_1 Y<-A combinational | cell_fall | 49 | 4.82% | -4.82% |  |
| sg13g2_inv_1 Y<-A combinational | cell_rise | 49 | 3.07% | -3.07% |  |
| sg13g2_inv_1 Y<-A combinational | fall_transition | 49 | 5.34% | -5.34% |  |
| sg13g2_inv_1 Y<-A combinational | rise_transition | 49 | 2.58% | -2.58% |  |
| sg13g2_inv_16 Y<-A combinational | cell_fall | 49 | 8.47% | -8.47% |  |
| sg13g2_inv_16 Y<-A combinational | cell_rise | 49 | 6.76% | -6.76% |  |
| sg13g2_inv_16 Y<-A combinational | fall_transition | 49 | 7.07% | -7.07% |  |
| sg13g2_inv_16 Y<-A combinational | rise_transition | 49 | 4.34% | -4.34% |  |
| sg13g2_inv_2 Y<-A combinational | cell_fall | 49 | 6.38% | -6.38% |  |
| sg13g2_inv_2 Y<-A combinational | cell_rise | 49 | 5.45% | -5.45% |  |
| sg13g2_inv_2 Y<-A combinational | fall_transition | 49 | 5.61% | -5.61% |  |
| sg13g2_inv_2 Y<-A combinational | rise_transition | 49 | 3.27% | -3.27% |  |
| sg13g2_inv_4 Y<-A combinational | cell_fall | 49 | 7.72% | -7.72% |  |
| sg13g2_inv_4 Y<-A combinational | cell_rise | 49 | 5.70% | -5.70% |  |
| sg13g2_inv_4 Y<-A combinational | fall_transition | 49 | 6.43% | -6.43% |  |
| sg13g2_inv_4 Y<-A combinational | rise_transition | 49 | 3.72% | -3.72% |  |
| sg13g2_inv_8 Y<-A combinational | cell_fall | 49 | 7.82% | -7.82% |  |
| sg13g2_inv_8 Y<-A combinational | cell_rise | 49 | 5.88% | -5.88% |  |
| sg13g2_inv_8 Y<-A combinational | fall_transition | 49 | 6.48% | -6.48% |  |
| sg13g2_inv_8 Y<-A combinational | rise_transition | 49 | 3.90% | -3.90% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.17% | -0.17% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.00% | -0.19% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 0.63% | -0.63% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | 49 | 0.46% | -0.43% |  |
| sg13g2_mux2_1 X<-A0 combinational | cell_fall | 49 | 1.35% | -0.09% |  |
| sg13g2_mux2_1 X<-A0 combinational | cell_rise | 49 | 1.58% | -0.40% |  |
| sg13g2_mux2_1 X<-A0 combinational | fall_transition | 49 | 1.17% | -1.17% |  |
| sg13g2_mux2_1 X<-A0 combinational | rise_transition | 49 | 0.94% | -0.64% |  |
| sg13g2_mux2_1 X<-A1 combinational | cell_fall | 49 | 1.32% | -0.24% |  |
| sg13g2_mux2_1 X<-A1 combinational | cell_rise | 49 | 1.73% | -0.50% |  |
| sg13g2_mux2_1 X<-A1 combinational | fall_transition | 49 | 1.20% | -1.20% |  |
| sg13g2_mux2_1 X<-A1 combinational | rise_transition | 49 | 0.93% | -0.68% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_fall | 49 | 1.01% | -0.01% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_rise | 49 | 1.30% | -0.24% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | fall_transition | 49 | 1.32% | -1.32% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | rise_transition | 49 | 0.94% | -0.94% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_fall | 49 | 1.01% | -1.01% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_rise | 49 | 1.07% | -1.07% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | fall_transition | 49 | 1.39% | -1.39% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | rise_transition | 49 | 0.91% | -0.91% |  |
| sg13g2_mux2_1 X<-S combinational | cell_fall | 49 | 5.32% | +5.32% |  |
| sg13g2_mux2_1 X<-S combinational | cell_rise | 49 | 4.25% | +4.25% |  |
| sg13g2_mux2_1 X<-S combinational | fall_transition | 49 | 1.30% | -1.30% |  |
| sg13g2_mux2_1 X<-S combinational | rise_transition | 49 | 0.93% | -0.93% |  |
| sg13g2_mux2_2 X<-A0 combinational | cell_fall | 49 | 2.63% | -2.42% |  |
| sg13g2_mux2_2 X<-A0 combinational | cell_rise | 49 | 2.38% | -2.38% |  |
| sg13g2_mux2_2 X<-A0 combinational | fall_transition | 49 | 2.15% | -2.15% |  |
| sg13g2_mux2_2 X<-A0 combinational | rise_transition | 49 | 1.00% | -0.90% |  |
| sg13g2_mux2_2 X<-A1 combinational | cell_fall | 49 | 2.64% | -2.46% |  |
| sg13g2_mux2_2 X<-A1 combinational | cell_rise | 49 | 2.41% | -2.41% |  |
| sg13g2_mux2_2 X<-A1 combinational | fall_transition | 49 | 2.13% | -2.13% |  |
| sg13g2_mux2_2 X<-A1 combinational | rise_transition | 49 | 1.00% | -0.90% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_fall | 49 | 2.26% | -2.26% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_rise | 49 | 2.14% | -2.14% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | fall_transition | 49 | 2.03% | -2.03% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | rise_transition | 49 | 1.34% | -1.34% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_fall | 49 | 2.63% | -2.63% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_rise | 49 | 2.49% | -2.49% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | fall_transition | 49 | 1.94% | -1.94% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_mux2_2 X<-S combinational | cell_fall | 49 | 1.91% | +1.91% |  |
| sg13g2_mux2_2 X<-S combinational | cell_rise | 49 | 2.06% | +2.06% |  |
| sg13g2_mux2_2 X<-S combinational | fall_transition | 49 | 2.03% | -2.03% |  |
| sg13g2_mux2_2 X<-S combinational | rise_transition | 49 | 1.34% | -1.34% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | 49 | 3.61% | -2.83% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | 49 | 3.59% | -2.70% |  |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | 49 | 2.34% | -0.47% |  |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | 49 | 2.24% | -0.93% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | 49 | 2.90% | -2.09% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | 49 | 3.51% | -2.62% |  |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | 49 | 1.77% | -0.49% |  |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | 49 | 2.32% | -0.64% |  |
| sg13g2_nand2_2 Y<-A combinational | cell_fall | 49 | 5.65% | -5.65% |  |
| sg13g2_nand2_2 Y<-A combinational | cell_rise | 49 | 5.69% | -5.69% |  |
| sg13g2_nand2_2 Y<-A combinational | fall_transition | 49 | 2.99% | -2.99% |  |
| sg13g2_nand2_2 Y<-A combinational | rise_transition | 49 | 3.37% | -3.37% |  |
| sg13g2_nand2_2 Y<-B combinational | cell_fall | 49 | 5.06% | -5.06% |  |
| sg13g2_nand2_2 Y<-B combinational | cell_rise | 49 | 5.46% | -5.46% |  |
| sg13g2_nand2_2 Y<-B combinational | fall_transition | 49 | 2.46% | -2.46% |  |
| sg13g2_nand2_2 Y<-B combinational | rise_transition | 49 | 3.44% | -3.44% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_fall | 49 | 0.80% | -0.80% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_rise | 49 | 1.47% | -1.47% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | fall_transition | 49 | 0.41% | -0.39% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | rise_transition | 49 | 0.64% | -0.62% |  |
| sg13g2_nand2b_1 Y<-B combinational | cell_fall | 49 | 3.10% | -2.33% |  |
| sg13g2_nand2b_1 Y<-B combinational | cell_rise | 49 | 3.63% | -2.77% |  |
| sg13g2_nand2b_1 Y<-B combinational | fall_transition | 49 | 1.78% | -0.91% |  |
| sg13g2_nand2b_1 Y<-B combinational | rise_transition | 49 | 2.67% | -1.02% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_fall | 49 | 4.00% | -4.00% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_rise | 49 | 3.94% | -3.94% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | fall_transition | 49 | 1.79% | -1.79% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | rise_transition | 49 | 1.18% | -1.18% |  |
| sg13g2_nand2b_2 Y<-B combinational | cell_fall | 49 | 5.65% | -5.65% |  |
| sg13g2_nand2b_2 Y<-B combinational | cell_rise | 49 | 5.63% | -5.63% |  |
| sg13g2_nand2b_2 Y<-B combinational | fall_transition | 49 | 3.07% | -3.07% |  |
| sg13g2_nand2b_2 Y<-B combinational | rise_transition | 49 | 3.25% | -3.25% |  |
| sg13g2_nand3_1 Y<-A combinational | cell_fall | 49 | 2.94% | -2.06% |  |
| sg13g2_nand3_1 Y<-A combinational | cell_rise | 49 | 3.21% | -2.83% |  |
| sg13g2_nand3_1 Y<-A combinational | fall_transition | 49 | 0.97% | -0.31% |  |
| sg13g2_nand3_1 Y<-A combinational | rise_transition | 49 | 2.70% | -0.96% |  |
| sg13g2_nand3_1 Y<-B combinational | cell_fall | 49 | 2.33% | -1.34% |  |
| sg13g2_nand3_1 Y<-B combinational | cell_rise | 49 | 3.61% | -2.68% |  |
| sg13g2_nand3_1 Y<-B combinational | fall_transition | 49 | 0.60% | -0.30% |  |
| sg13g2_nand3_1 Y<-B combinational | rise_transition | 49 | 2.23% | -0.88% |  |
| sg13g2_nand3_1 Y<-C combinational | cell_fall | 49 | 1.65% | -0.59% |  |
| sg13g2_nand3_1 Y<-C combinational | cell_rise | 49 | 3.43% | -2.43% |  |
| sg13g2_nand3_1 Y<-C combinational | fall_transition | 49 | 0.87% | -0.29% |  |
| sg13g2_nand3_1 Y<-C combinational | rise_transition | 49 | 1.94% | -0.72% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_fall | 49 | 0.55% | -0.55% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_rise | 49 | 1.20% | -1.20% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | fall_transition | 49 | 0.34% | -0.19% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | rise_transition | 49 | 0.33% | -0.30% |  |
| sg13g2_nand3b_1 Y<-B combinational | cell_fall | 49 | 2.07% | -1.63% |  |
| sg13g2_nand3b_1 Y<-B combinational | cell_rise | 49 | 2.98% | -2.74% |  |
| sg13g2_nand3b_1 Y<-B combinational | fall_transition | 49 | 0.56% | -0.51% |  |
| sg13g2_nand3b_1 Y<-B combinational | rise_transition | 49 | 2.42% | -1.04% |  |
| sg13g2_nand3b_1 Y<-C combinational | cell_fall | 49 | 1.63% | -0.81% |  |
| sg13g2_nand3b_1 Y<-C combinational | cell_rise | 49 | 3.37% | -2.67% |  |
| sg13g2_nand3b_1 Y<-C combinational | fall_transition | 49 | 0.77% | -0.50% |  |
| sg13g2_nand3b_1 Y<-C combinational | rise_transition | 49 | 2.39% | -0.81% |  |
| sg13g2_nand4_1 Y<-A combinational | cell_fall | 49 | 1.82% | -1.20% |  |
| sg13g2_nand4_1 Y<-A combinational | cell_rise | 49 | 3.71% | -2.60% |  |
| sg13g2_nand4_1 Y<-A combinational | fall_transition | 49 | 1.37% | +0.09% |  |
| sg13g2_nand4_1 Y<-A combinational | rise_transition | 49 | 2.18% | -0.65% |  |
| sg13g2_nand4_1 Y<-B combinational | cell_fall | 49 | 1.85% | -0.60% |  |
| sg13g2_nand4_1 Y<-B combinational | cell_rise | 49 | 3.42% | -2.46% |  |
| sg13g2_nand4_1 Y<-B combinational | fall_transition | 49 | 0.87% | +0.17% |  |
| sg13g2_nand4_1 Y<-B combinational | rise_transition | 49 | 2.63% | -0.59% |  |
| sg13g2_nand4_1 Y<-C combinational | cell_fall | 49 | 1.22% | +0.01% |  |
| sg13g2_nand4_1 Y<-C combinational | cell_rise | 49 | 3.42% | -2.33% |  |
| sg13g2_nand4_1 Y<-C combinational | fall_transition | 49 | 1.00% | +0.17% |  |
| sg13g2_nand4_1 Y<-C combinational | rise_transition | 49 | 2.85% | -0.47% |  |
| sg13g2_nand4_1 Y<-D combinational | cell_fall | 49 | 1.06% | +0.20% |  |
| sg13g2_nand4_1 Y<-D combinational | cell_rise | 49 | 3.39% | -2.39% |  |
| sg13g2_nand4_1 Y<-D combinational | fall_transition | 49 | 1.09% | +0.17% |  |
| sg13g2_nand4_1 Y<-D combinational | rise_transition | 49 | 3.07% | -0.29% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | 49 | 4.90% | -4.31% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | 49 | 1.51% | -0.57% |  |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | 49 | 5.33% | -3.30% |  |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | 49 | 0.81% | -0.18% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | 49 | 5.04% | -4.74% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | 49 | 2.07% | -1.77% |  |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | 49 | 4.23% | -3.62% |  |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | 49 | 0.85% | -0.19% |  |
| sg13g2_nor2_2 Y<-A combinational | cell_fall | 49 | 6.46% | -6.46% |  |
| sg13g2_nor2_2 Y<-A combinational | cell_rise | 49 | 3.68% | -3.68% |  |
| sg13g2_nor2_2 Y<-A combinational | fall_transition | 49 | 8.28% | -8.28% |  |
| sg13g2_nor2_2 Y<-A combinational | rise_transition | 49 | 2.28% | -2.28% |  |
| sg13g2_nor2_2 Y<-B combinational | cell_fall | 49 | 6.27% | -6.27% |  |
| sg13g2_nor2_2 Y<-B combinational | cell_rise | 49 | 4.56% | -4.56% |  |
| sg13g2_nor2_2 Y<-B combinational | fall_transition | 49 | 7.20% | -7.20% |  |
| sg13g2_nor2_2 Y<-B combinational | rise_transition | 49 | 3.32% | -3.32% |  |
| sg13g2_nor2b_1 Y<-A combinational | cell_fall | 49 | 5.11% | -4.76% |  |
| sg13g2_nor2b_1 Y<-A combinational | cell_rise | 49 | 2.12% | -1.83% |  |
| sg13g2_nor2b_1 Y<-A combinational | fall_transition | 49 | 4.44% | -3.57% |  |
| sg13g2_nor2b_1 Y<-A combinational | rise_transition | 49 | 0.80% | -0.23% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_fall | 49 | 1.62% | -1.62% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_rise | 49 | 0.40% | -0.26% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | fall_transition | 49 | 0.52% | -0.35% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | rise_transition | 49 | 0.23% | +0.07% |  |
| sg13g2_nor2b_2 Y<-A combinational | cell_fall | 49 | 7.24% | -7.24% |  |
| sg13g2_nor2b_2 Y<-A combinational | cell_rise | 49 | 3.57% | -3.57% |  |
| sg13g2_nor2b_2 Y<-A combinational | fall_transition | 49 | 6.28% | -6.28% |  |
| sg13g2_nor2b_2 Y<-A combinational | rise_transition | 49 | 1.42% | -1.42% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_fall | 49 | 4.72% | -4.72% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_rise | 49 | 2.87% | -2.87% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | fall_transition | 49 | 1.29% | -1.29% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | rise_transition | 49 | 0.77% | -0.77% |  |
| sg13g2_nor3_1 Y<-A combinational | cell_fall | 49 | 5.77% | -4.86% |  |
| sg13g2_nor3_1 Y<-A combinational | cell_rise | 49 | 0.71% | +0.02% |  |
| sg13g2_nor3_1 Y<-A combinational | fall_transition | 49 | 4.70% | -3.51% |  |
| sg13g2_nor3_1 Y<-A combinational | rise_transition | 49 | 0.39% | -0.09% |  |
| sg13g2_nor3_1 Y<-B combinational | cell_fall | 49 | 5.50% | -4.94% |  |
| sg13g2_nor3_1 Y<-B combinational | cell_rise | 49 | 1.03% | -0.46% |  |
| sg13g2_nor3_1 Y<-B combinational | fall_transition | 49 | 4.11% | -4.07% |  |
| sg13g2_nor3_1 Y<-B combinational | rise_transition | 49 | 0.40% | -0.10% |  |
| sg13g2_nor3_1 Y<-C combinational | cell_fall | 49 | 4.98% | -4.98% |  |
| sg13g2_nor3_1 Y<-C combinational | cell_rise | 49 | 1.57% | -1.40% |  |
| sg13g2_nor3_1 Y<-C combinational | fall_transition | 49 | 4.44% | -4.44% |  |
| sg13g2_nor3_1 Y<-C combinational | rise_transition | 49 | 0.39% | -0.09% |  |
| sg13g2_nor3_2 Y<-A combinational | cell_fall | 49 | 6.24% | -6.24% |  |
| sg13g2_nor3_2 Y<-A combinational | cell_rise | 49 | 2.31% | -2.31% |  |
| sg13g2_nor3_2 Y<-A combinational | fall_transition | 49 | 5.72% | -5.72% |  |
| sg13g2_nor3_2 Y<-A combinational | rise_transition | 49 | 1.48% | -1.48% |  |
| sg13g2_nor3_2 Y<-B combinational | cell_fall | 49 | 6.76% | -6.76% |  |
| sg13g2_nor3_2 Y<-B combinational | cell_rise | 49 | 3.06% | -3.06% |  |
| sg13g2_nor3_2 Y<-B combinational | fall_transition | 49 | 6.13% | -6.13% |  |
| sg13g2_nor3_2 Y<-B combinational | rise_transition | 49 | 1.51% | -1.51% |  |
| sg13g2_nor3_2 Y<-C combinational | cell_fall | 49 | 7.35% | -7.35% |  |
| sg13g2_nor3_2 Y<-C combinational | cell_rise | 49 | 3.72% | -3.72% |  |
| sg13g2_nor3_2 Y<-C combinational | fall_transition | 49 | 6.03% | -6.03% |  |
| sg13g2_nor3_2 Y<-C combinational | rise_transition | 49 | 1.61% | -1.61% |  |
| sg13g2_nor4_1 Y<-A combinational | cell_fall | 49 | 5.16% | -4.21% |  |
| sg13g2_nor4_1 Y<-A combinational | cell_rise | 49 | 0.84% | +0.73% |  |
| sg13g2_nor4_1 Y<-A combinational | fall_transition | 49 | 4.82% | -2.55% |  |
| sg13g2_nor4_1 Y<-A combinational | rise_transition | 49 | 0.59% | +0.21% |  |
| sg13g2_nor4_1 Y<-B combinational | cell_fall | 49 | 5.57% | -4.68% |  |
| sg13g2_nor4_1 Y<-B combinational | cell_rise | 49 | 0.77% | +0.42% |  |
| sg13g2_nor4_1 Y<-B combinational | fall_transition | 49 | 5.22% | -3.23% |  |
| sg13g2_nor4_1 Y<-B combinational | rise_transition | 49 | 0.59% | +0.25% |  |
| sg13g2_nor4_1 Y<-C combinational | cell_fall | 49 | 5.14% | -4.43% |  |
| sg13g2_nor4_1 Y<-C combinational | cell_rise | 49 | 0.91% | +0.00% |  |
| sg13g2_nor4_1 Y<-C combinational | fall_transition | 49 | 5.42% | -2.47% |  |
| sg13g2_nor4_1 Y<-C combinational | rise_transition | 49 | 0.59% | +0.19% |  |
| sg13g2_nor4_1 Y<-D combinational | cell_fall | 49 | 5.13% | -4.96% |  |
| sg13g2_nor4_1 Y<-D combinational | cell_rise | 49 | 1.22% | -0.78% |  |
| sg13g2_nor4_1 Y<-D combinational | fall_transition | 49 | 5.22% | -3.72% |  |
| sg13g2_nor4_1 Y<-D combinational | rise_transition | 49 | 0.59% | +0.08% |  |
| sg13g2_nor4_2 Y<-A combinational | cell_fall | 49 | 6.54% | -6.54% |  |
| sg13g2_nor4_2 Y<-A combinational | cell_rise | 49 | 2.20% | -2.20% |  |
| sg13g2_nor4_2 Y<-A combinational | fall_transition | 49 | 5.68% | -5.68% |  |
| sg13g2_nor4_2 Y<-A combinational | rise_transition | 49 | 1.41% | -1.41% |  |
| sg13g2_nor4_2 Y<-B combinational | cell_fall | 49 | 6.75% | -6.75% |  |
| sg13g2_nor4_2 Y<-B combinational | cell_rise | 49 | 2.55% | -2.55% |  |
| sg13g2_nor4_2 Y<-B combinational | fall_transition | 49 | 5.91% | -5.91% |  |
| sg13g2_nor4_2 Y<-B combinational | rise_transition | 49 | 1.66% | -1.66% |  |
| sg13g2_nor4_2 Y<-C combinational | cell_fall | 49 | 6.77% | -6.77% |  |
| sg13g2_nor4_2 Y<-C combinational | cell_rise | 49 | 2.72% | -2.72% |  |
| sg13g2_nor4_2 Y<-C combinational | fall_transition | 49 | 6.31% | -6.31% |  |
| sg13g2_nor4_2 Y<-C combinational | rise_transition | 49 | 1.71% | -1.71% |  |
| sg13g2_nor4_2 Y<-D combinational | cell_fall | 49 | 7.41% | -7.41% |  |
| sg13g2_nor4_2 Y<-D combinational | cell_rise | 49 | 3.01% | -3.01% |  |
| sg13g2_nor4_2 Y<-D combinational | fall_transition | 49 | 5.94% | -5.94% |  |
| sg13g2_nor4_2 Y<-D combinational | rise_transition | 49 | 1.70% | -1.70% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_fall | 49 | 2.62% | -1.84% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_rise | 49 | 1.35% | -0.24% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | fall_transition | 49 | 1.67% | -0.95% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | rise_transition | 49 | 0.90% | +0.04% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_fall | 49 | 2.73% | -1.93% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_rise | 49 | 2.13% | -1.07% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | fall_transition | 49 | 1.49% | -0.78% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | rise_transition | 49 | 0.88% | -0.07% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_fall | 49 | 3.75% | -2.75% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_rise | 49 | 3.44% | -2.69% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | fall_transition | 49 | 1.91% | -0.74% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | rise_transition | 49 | 1.76% | -0.52% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_fall | 49 | 3.59% | -0.05% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_rise | 49 | 3.65% | -2.49% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | fall_transition | 49 | 4.27% | +0.15% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | rise_transition | 49 | 4.37% | +1.13% |  |
| sg13g2_or2_1 X<-A combinational | cell_fall | 49 | 1.12% | -0.44% |  |
| sg13g2_or2_1 X<-A combinational | cell_rise | 49 | 1.57% | -0.77% |  |
| sg13g2_or2_1 X<-A combinational | fall_transition | 49 | 0.96% | -0.96% |  |
| sg13g2_or2_1 X<-A combinational | rise_transition | 49 | 0.49% | -0.49% |  |
| sg13g2_or2_1 X<-B combinational | cell_fall | 49 | 1.12% | -1.12% |  |
| sg13g2_or2_1 X<-B combinational | cell_rise | 49 | 1.41% | -0.96% |  |
| sg13g2_or2_1 X<-B combinational | fall_transition | 49 | 0.98% | -0.98% |  |
| sg13g2_or2_1 X<-B combinational | rise_transition | 49 | 0.49% | -0.48% |  |
| sg13g2_or2_2 X<-A combinational | cell_fall | 49 | 3.30% | -3.30% |  |
| sg13g2_or2_2 X<-A combinational | cell_rise | 49 | 2.73% | -2.73% |  |
| sg13g2_or2_2 X<-A combinational | fall_transition | 49 | 2.32% | -2.32% |  |
| sg13g2_or2_2 X<-A combinational | rise_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_or2_2 X<-B combinational | cell_fall | 49 | 4.34% | -4.34% |  |
| sg13g2_or2_2 X<-B combinational | cell_rise | 49 | 3.63% | -3.63% |  |
| sg13g2_or2_2 X<-B combinational | fall_transition | 49 | 2.36% | -2.36% |  |
| sg13g2_or2_2 X<-B combinational | rise_transition | 49 | 1.06% | -1.06% |  |
| sg13g2_or3_1 X<-A combinational | cell_fall | 49 | 0.75% | -0.18% |  |
| sg13g2_or3_1 X<-A combinational | cell_rise | 49 | 1.68% | -0.95% |  |
| sg13g2_or3_1 X<-A combinational | fall_transition | 49 | 0.92% | -0.92% |  |
| sg13g2_or3_1 X<-A combinational | rise_transition | 49 | 0.37% | -0.37% |  |
| sg13g2_or3_1 X<-B combinational | cell_fall | 49 | 0.97% | -0.97% |  |
| sg13g2_or3_1 X<-B combinational | cell_rise | 49 | 1.71% | -1.26% |  |
| sg13g2_or3_1 X<-B combinational | fall_transition | 49 | 0.92% | -0.92% |  |
| sg13g2_or3_1 X<-B combinational | rise_transition | 49 | 0.45% | -0.45% |  |
| sg13g2_or3_1 X<-C combinational | cell_fall | 49 | 2.02% | -2.02% |  |
| sg13g2_or3_1 X<-C combinational | cell_rise | 49 | 1.41% | -1.41% |  |
| sg13g2_or3_1 X<-C combinational | fall_transition | 49 | 0.95% | -0.95% |  |
| sg13g2_or3_1 X<-C combinational | rise_transition | 49 | 0.40% | -0.39% |  |
| sg13g2_or3_2 X<-A combinational | cell_fall | 49 | 2.86% | -2.86% |  |
| sg13g2_or3_2 X<-A combinational | cell_rise | 49 | 2.76% | -2.76% |  |
| sg13g2_or3_2 X<-A combinational | fall_transition | 49 | 2.48% | -2.48% |  |
| sg13g2_or3_2 X<-A combinational | rise_transition | 49 | 0.81% | -0.81% |  |
| sg13g2_or3_2 X<-B combinational | cell_fall | 49 | 3.85% | -3.85% |  |
| sg13g2_or3_2 X<-B combinational | cell_rise | 49 | 2.97% | -2.97% |  |
| sg13g2_or3_2 X<-B combinational | fall_transition | 49 | 2.51% | -2.51% |  |
| sg13g2_or3_2 X<-B combinational | rise_transition | 49 | 0.88% | -0.88% |  |
| sg13g2_or3_2 X<-C combinational | cell_fall | 49 | 5.17% | -5.17% |  |
| sg13g2_or3_2 X<-C combinational | cell_rise | 49 | 3.77% | -3.77% |  |
| sg13g2_or3_2 X<-C combinational | fall_transition | 49 | 2.57% | -2.57% |  |
| sg13g2_or3_2 X<-C combinational | rise_transition | 49 | 0.99% | -0.99% |  |
| sg13g2_or4_1 X<-A combinational | cell_fall | 49 | 2.08% | +2.08% |  |
| sg13g2_or4_1 X<-A combinational | cell_rise | 49 | 1.81% | -0.33% |  |
| sg13g2_or4_1 X<-A combinational | fall_transition | 49 | 0.81% | -0.81% |  |
| sg13g2_or4_1 X<-A combinational | rise_transition | 49 | 0.49% | -0.49% |  |
| sg13g2_or4_1 X<-B combinational | cell_fall | 49 | 1.42% | +1.42% |  |
| sg13g2_or4_1 X<-B combinational | cell_rise | 49 | 1.67% | -0.49% |  |
| sg13g2_or4_1 X<-B combinational | fall_transition | 49 | 0.77% | -0.77% |  |
| sg13g2_or4_1 X<-B combinational | rise_transition | 49 | 0.54% | -0.54% |  |
| sg13g2_or4_1 X<-C combinational | cell_fall | 49 | 1.04% | +1.04% |  |
| sg13g2_or4_1 X<-C combinational | cell_rise | 49 | 1.78% | -0.59% |  |
| sg13g2_or4_1 X<-C combinational | fall_transition | 49 | 0.79% | -0.79% |  |
| sg13g2_or4_1 X<-C combinational | rise_transition | 49 | 0.51% | -0.50% |  |
| sg13g2_or4_1 X<-D combinational | cell_fall | 49 | 1.19% | -0.50% |  |
| sg13g2_or4_1 X<-D combinational | cell_rise | 49 | 1.67% | -1.07% |  |
| sg13g2_or4_1 X<-D combinational | fall_transition | 49 | 0.79% | -0.79% |  |
| sg13g2_or4_1 X<-D combinational | rise_transition | 49 | 0.61% | -0.61% |  |
| sg13g2_or4_2 X<-A combinational | cell_fall | 49 | 1.49% | -1.49% |  |
| sg13g2_or4_2 X<-A combinational | cell_rise | 49 | 2.49% | -2.49% |  |
| sg13g2_or4_2 X<-A combinational | fall_transition | 49 | 2.59% | -2.59% |  |
| sg13g2_or4_2 X<-A combinational | rise_transition | 49 | 0.97% | -0.97% |  |
| sg13g2_or4_2 X<-B combinational | cell_fall | 49 | 1.96% | -1.96% |  |
| sg13g2_or4_2 X<-B combinational | cell_rise | 49 | 2.63% | -2.63% |  |
| sg13g2_or4_2 X<-B combinational | fall_transition | 49 | 2.64% | -2.64% |  |
| sg13g2_or4_2 X<-B combinational | rise_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_or4_2 X<-C combinational | cell_fall | 49 | 2.35% | -2.35% |  |
| sg13g2_or4_2 X<-C combinational | cell_rise | 49 | 2.64% | -2.64% |  |
| sg13g2_or4_2 X<-C combinational | fall_transition | 49 | 2.44% | -2.44% |  |
| sg13g2_or4_2 X<-C combinational | rise_transition | 49 | 0.96% | -0.96% |  |
| sg13g2_or4_2 X<-D combinational | cell_fall | 49 | 3.75% | -3.75% |  |
| sg13g2_or4_2 X<-D combinational | cell_rise | 49 | 2.87% | -2.87% |  |
| sg13g2_or4_2 X<-D combinational | fall_transition | 49 | 2.55% | -2.55% |  |
| sg13g2_or4_2 X<-D combinational | rise_transition | 49 | 1.15% | -1.15% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.28% | -0.35% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.18% | -0.56% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 0.63% | -0.63% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | 49 | 0.57% | -0.56% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_fall | 49 | 3.19% | -2.54% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_rise | 49 | 1.43% | -0.67% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | fall_transition | 49 | 1.34% | -1.12% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | rise_transition | 49 | 0.82% | -0.06% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_fall | 49 | 0.77% | -0.17% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_rise | 49 | 1.07% | -0.01% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | fall_transition | 49 | 0.39% | -0.18% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | rise_transition | 49 | 0.29% | -0.18% |  |
| sg13g2_xnor2_1 Y<-A combinational | cell_fall | 49 | 4.77% | +0.85% |  |
| sg13g2_xnor2_1 Y<-A combinational | cell_rise | 49 | 1.55% | -0.67% |  |
| sg13g2_xnor2_1 Y<-A combinational | fall_transition | 49 | 1.34% | -1.12% |  |
| sg13g2_xnor2_1 Y<-A combinational | rise_transition | 49 | 0.82% | -0.06% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_fall | 49 | 3.21% | -2.83% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_rise | 49 | 2.24% | -1.66% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | fall_transition | 49 | 1.57% | -0.60% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | rise_transition | 49 | 0.85% | -0.13% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_fall | 49 | 0.97% | -0.30% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_rise | 49 | 1.35% | -0.39% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | fall_transition | 49 | 0.87% | -0.55% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | rise_transition | 49 | 0.29% | -0.21% |  |
| sg13g2_xnor2_1 Y<-B combinational | cell_fall | 49 | 4.61% | +1.27% |  |
| sg13g2_xnor2_1 Y<-B combinational | cell_rise | 49 | 2.80% | -1.37% |  |
| sg13g2_xnor2_1 Y<-B combinational | fall_transition | 49 | 3.41% | +0.31% |  |
| sg13g2_xnor2_1 Y<-B combinational | rise_transition | 49 | 0.85% | -0.13% |  |
| sg13g2_xor2_1 X<-A combinational when !B | cell_fall | 49 | 1.11% | -0.46% |  |
| sg13g2_xor2_1 X<-A combinational when !B | cell_rise | 49 | 0.85% | -0.53% |  |
| sg13g2_xor2_1 X<-A combinational when !B | fall_transition | 49 | 0.80% | -0.75% |  |
| sg13g2_xor2_1 X<-A combinational when !B | rise_transition | 49 | 0.28% | -0.16% |  |
| sg13g2_xor2_1 X<-A combinational when B | cell_fall | 49 | 2.75% | -2.33% |  |
| sg13g2_xor2_1 X<-A combinational when B | cell_rise | 49 | 1.71% | -1.52% |  |
| sg13g2_xor2_1 X<-A combinational when B | fall_transition | 49 | 1.29% | -0.43% |  |
| sg13g2_xor2_1 X<-A combinational when B | rise_transition | 49 | 0.78% | -0.53% |  |
| sg13g2_xor2_1 X<-A combinational | cell_fall | 49 | 3.63% | -1.91% |  |
| sg13g2_xor2_1 X<-A combinational | cell_rise | 49 | 2.63% | +0.73% |  |
| sg13g2_xor2_1 X<-A combinational | fall_transition | 49 | 1.29% | -0.43% |  |
| sg13g2_xor2_1 X<-A combinational | rise_transition | 49 | 0.78% | -0.53% |  |
| sg13g2_xor2_1 X<-B combinational when !A | cell_fall | 49 | 1.49% | -1.49% |  |
| sg13g2_xor2_1 X<-B combinational when !A | cell_rise | 49 | 0.77% | -0.61% |  |
| sg13g2_xor2_1 X<-B combinational when !A | fall_transition | 49 | 0.85% | -0.79% |  |
| sg13g2_xor2_1 X<-B combinational when !A | rise_transition | 49 | 0.52% | -0.27% |  |
| sg13g2_xor2_1 X<-B combinational when A | cell_fall | 49 | 3.70% | -3.09% |  |
| sg13g2_xor2_1 X<-B combinational when A | cell_rise | 49 | 1.84% | -1.67% |  |
| sg13g2_xor2_1 X<-B combinational when A | fall_transition | 49 | 1.90% | -0.64% |  |
| sg13g2_xor2_1 X<-B combinational when A | rise_transition | 49 | 0.71% | -0.39% |  |
| sg13g2_xor2_1 X<-B combinational | cell_fall | 49 | 4.79% | -2.65% |  |
| sg13g2_xor2_1 X<-B combinational | cell_rise | 49 | 3.23% | +0.78% |  |
| sg13g2_xor2_1 X<-B combinational | fall_transition | 49 | 1.90% | -0.64% |  |
| sg13g2_xor2_1 X<-B combinational | rise_transition | 49 | 1.54% | +0.29% |  |

### Pin capacitance vs kit

| cell pin | kit capacitance | ours rise / fall | error of capacitance | rise | fall |
|---|---|---|---|---|---|
| sg13g2_a21o_1 A1 | 2.533 fF | 2.989 fF / 3.006 fF | +18.68% | +16.92% | +19.79% |
| sg13g2_a21o_1 A2 | 2.604 fF | 2.937 fF / 2.89 fF | +12.80% | +10.74% | +13.09% |
| sg13g2_a21o_1 B1 | 2.461 fF | 3.131 fF / 3.131 fF | +27.24% | +24.50% | +30.09% |
| sg13g2_a21o_2 A1 | 2.708 fF | 3.202 fF / 3.219 fF | +18.90% | +18.32% | +18.84% |
| sg13g2_a21o_2 A2 | 2.677 fF | 3.142 fF / 3.085 fF | +17.35% | +16.02% | +16.56% |
| sg13g2_a21o_2 B1 | 2.574 fF | 3.344 fF / 3.344 fF | +29.88% | +28.07% | +31.73% |
| sg13g2_a21oi_1 A1 | 2.823 fF | 3.399 fF / 3.418 fF | +21.08% | +19.96% | +21.54% |
| sg13g2_a21oi_1 A2 | 2.828 fF | 3.339 fF / 3.284 fF | +18.04% | +15.89% | +18.31% |
| sg13g2_a21oi_1 B1 | 2.718 fF | 3.557 fF / 3.557 fF | +30.87% | +27.80% | +34.08% |
| sg13g2_a21oi_2 A1 | 5.43 fF | 6.067 fF / 6.1 fF | +12.33% | +11.28% | +12.78% |
| sg13g2_a21oi_2 A2 | 5.639 fF | 5.969 fF / 5.887 fF | +5.85% | +3.92% | +6.36% |
| sg13g2_a21oi_2 B1 | 5.319 fF | 6.336 fF / 6.336 fF | +19.12% | +16.26% | +22.11% |
| sg13g2_a221oi_1 A1 | 2.776 fF | 3.374 fF / 3.397 fF | +22.34% | +20.96% | +22.91% |
| sg13g2_a221oi_1 A2 | 2.783 fF | 3.314 fF / 3.262 fF | +19.08% | +16.75% | +19.61% |
| sg13g2_a221oi_1 B1 | 2.74 fF | 3.399 fF / 3.418 fF | +24.73% | +23.16% | +25.63% |
| sg13g2_a221oi_1 B2 | 2.806 fF | 3.339 fF / 3.284 fF | +18.98% | +16.39% | +19.69% |
| sg13g2_a221oi_1 C1 | 2.699 fF | 3.557 fF / 3.557 fF | +31.80% | +28.53% | +35.24% |
| sg13g2_a22oi_1 A1 | 2.916 fF | 3.405 fF / 3.424 fF | +17.44% | +16.29% | +17.95% |
| sg13g2_a22oi_1 A2 | 2.877 fF | 3.345 fF / 3.291 fF | +16.28% | +14.11% | +16.60% |
| sg13g2_a22oi_1 B1 | 2.853 fF | 3.497 fF / 3.424 fF | +22.56% | +18.26% | +24.54% |
| sg13g2_a22oi_1 B2 | 2.858 fF | 3.557 fF / 3.557 fF | +24.46% | +21.81% | +27.22% |
| sg13g2_and2_1 A | 2.385 fF | 2.846 fF / 2.846 fF | +19.35% | +18.63% | +20.07% |
| sg13g2_and2_1 B | 2.365 fF | 2.794 fF / 2.73 fF | +18.12% | +16.22% | +17.33% |
| sg13g2_and2_2 A | 2.39 fF | 2.846 fF / 2.846 fF | +19.10% | +18.33% | +19.87% |
| sg13g2_and2_2 B | 2.387 fF | 2.794 fF / 2.73 fF | +17.05% | +15.03% | +16.42% |
| sg13g2_and3_1 A | 2.381 fF | 2.846 fF / 2.846 fF | +19.56% | +18.96% | +20.15% |
| sg13g2_and3_1 B | 2.344 fF | 2.794 fF / 2.73 fF | +19.19% | +17.43% | +18.24% |
| sg13g2_and3_1 C | 2.354 fF | 2.784 fF / 2.711 fF | +18.27% | +16.41% | +17.04% |
| sg13g2_and3_2 A | 2.407 fF | 2.846 fF / 2.846 fF | +18.24% | +17.60% | +18.87% |
| sg13g2_and3_2 B | 2.359 fF | 2.794 fF / 2.73 fF | +18.45% | +16.57% | +17.63% |
| sg13g2_and3_2 C | 2.362 fF | 2.784 fF / 2.711 fF | +17.84% | +15.80% | +16.79% |
| sg13g2_and4_1 A | 2.216 fF | 2.846 fF / 2.846 fF | +28.44% | +27.88% | +29.01% |
| sg13g2_and4_1 B | 2.327 fF | 2.794 fF / 2.73 fF | +20.04% | +18.44% | +18.90% |
| sg13g2_and4_1 C | 2.323 fF | 2.784 fF / 2.711 fF | +19.82% | +18.10% | +18.39% |
| sg13g2_and4_1 D | 2.332 fF | 2.779 fF / 2.698 fF | +19.15% | +17.28% | +17.57% |
| sg13g2_and4_2 A | 2.227 fF | 2.846 fF / 2.846 fF | +27.78% | +27.13% | +28.42% |
| sg13g2_and4_2 B | 2.329 fF | 2.794 fF / 2.73 fF | +19.97% | +18.23% | +18.97% |
| sg13g2_and4_2 C | 2.326 fF | 2.784 fF / 2.711 fF | +19.70% | +17.83% | +18.42% |
| sg13g2_and4_2 D | 2.334 fF | 2.779 fF / 2.698 fF | +19.07% | +17.05% | +17.65% |
| sg13g2_buf_1 A | 2.115 fF | 2.655 fF / 2.655 fF | +25.50% | +23.48% | +27.59% |
| sg13g2_buf_16 A | 15.92 fF | 17.45 fF / 17.45 fF | +9.60% | +7.47% | +11.80% |
| sg13g2_buf_2 A | 2.453 fF | 3.131 fF / 3.131 fF | +27.66% | +25.13% | +30.27% |
| sg13g2_buf_4 A | 3.464 fF | 4.278 fF / 4.278 fF | +23.52% | +17.90% | +29.69% |
| sg13g2_buf_8 A | 8.005 fF | 9.114 fF / 9.115 fF | +13.87% | +11.68% | +16.13% |
| sg13g2_dfrbp_1 CLK | 2.614 fF | 3.557 fF / 3.557 fF | +36.09% | +27.65% | +51.05% |
| sg13g2_dfrbp_1 D | 1.463 fF | 1.631 fF / 1.631 fF | +11.45% | +21.74% | +2.76% |
| sg13g2_dfrbp_1 RESET_B | 4.779 fF | 3.693 fF / 3.559 fF | -22.72% | -22.07% | -25.96% |
| sg13g2_dfrbp_2 CLK | 2.622 fF | 3.557 fF / 3.557 fF | +35.67% | +27.29% | +50.52% |
| sg13g2_dfrbp_2 D | 1.467 fF | 1.631 fF / 1.631 fF | +11.15% | +21.39% | +2.50% |
| sg13g2_dfrbp_2 RESET_B | 4.83 fF | 3.693 fF / 3.559 fF | -23.54% | -22.89% | -26.75% |
| sg13g2_dfrbpq_1 CLK | 2.587 fF | 3.557 fF / 3.557 fF | +37.52% | +27.71% | +51.03% |
| sg13g2_dfrbpq_1 D | 1.345 fF | 1.631 fF / 1.631 fF | +21.24% | +22.13% | +20.35% |
| sg13g2_dfrbpq_1 RESET_B | 4.741 fF | 3.693 fF / 3.559 fF | -22.10% | -20.69% | -26.01% |
| sg13g2_dlhq_1 D | 2.133 fF | 2.655 fF / 2.655 fF | +24.43% | +22.48% | +26.44% |
| sg13g2_dlhq_1 GATE | 2.129 fF | 3.059 fF / 3.059 fF | +43.68% | +26.56% | +96.95% |
| sg13g2_dlygate4sd1_1 A | 1.395 fF | 1.631 fF / 1.631 fF | +16.88% | +18.15% | +15.64% |
| sg13g2_dlygate4sd2_1 A | 1.394 fF | 1.631 fF / 1.631 fF | +16.97% | +18.29% | +15.68% |
| sg13g2_dlygate4sd3_1 A | 1.419 fF | 1.631 fF / 1.631 fF | +14.97% | +16.38% | +13.58% |
| sg13g2_ebufn_2 A | 2.444 fF | 3.131 fF / 3.131 fF | +28.13% | +25.79% | +30.55% |
| sg13g2_ebufn_2 TE_B | 5.99 fF | 5.786 fF / 5.809 fF | -3.03% | -6.41% | +0.19% |
| sg13g2_ebufn_4 A | 2.772 fF | 3.557 fF / 3.557 fF | +28.32% | +25.88% | +30.83% |
| sg13g2_ebufn_4 TE_B | 9.834 fF | 8.656 fF / 8.701 fF | -11.51% | -15.08% | -8.16% |
| sg13g2_ebufn_8 A | 5.397 fF | 6.335 fF / 6.336 fF | +17.41% | +15.12% | +19.77% |
| sg13g2_ebufn_8 TE_B | 16.57 fF | 13.54 fF / 13.63 fF | -17.73% | -21.34% | -14.41% |
| sg13g2_einvn_2 A | 4.012 fF | 6.336 fF / 6.336 fF | +57.92% | +51.85% | +64.50% |
| sg13g2_einvn_2 TE_B | 4.525 fF | 4.731 fF / 4.737 fF | +4.68% | -9.70% | +24.26% |
| sg13g2_einvn_4 A | 7.802 fF | 11.89 fF / 11.89 fF | +52.44% | +46.61% | +58.74% |
| sg13g2_einvn_4 TE_B | 8.432 fF | 8.751 fF / 8.765 fF | +3.95% | -10.57% | +23.82% |
| sg13g2_einvn_8 A | 15.43 fF | 23.01 fF / 23.01 fF | +49.10% | +43.36% | +55.32% |
| sg13g2_einvn_8 TE_B | 14.51 fF | 13.72 fF / 13.74 fF | -5.30% | -17.54% | +10.91% |
| sg13g2_inv_1 A | 2.703 fF | 3.557 fF / 3.557 fF | +31.62% | +28.92% | +34.44% |
| sg13g2_inv_16 A | 41.14 fF | 45.23 fF / 45.24 fF | +9.96% | +7.75% | +12.27% |
| sg13g2_inv_2 A | 5.343 fF | 6.335 fF / 6.336 fF | +18.58% | +16.15% | +21.11% |
| sg13g2_inv_4 A | 10.55 fF | 11.89 fF / 11.89 fF | +12.71% | +10.38% | +15.13% |
| sg13g2_inv_8 A | 21.12 fF | 23.01 fF / 23.01 fF | +8.95% | +6.71% | +11.29% |
| sg13g2_lgcp_1 CLK | 4.586 fF | 5.214 fF / 5.143 fF | +13.70% | +13.44% | +12.41% |
| sg13g2_lgcp_1 GATE | 2.167 fF | 2.308 fF / 2.244 fF | +6.48% | +0.58% | +9.99% |
| sg13g2_mux2_1 A0 | 2.594 fF | 3.343 fF / 3.344 fF | +28.87% | +27.28% | +30.50% |
| sg13g2_mux2_1 A1 | 2.702 fF | 3.343 fF / 3.344 fF | +23.75% | +22.47% | +25.06% |
| sg13g2_mux2_1 S | 4.639 fF | 5.802 fF / 5.746 fF | +25.07% | +23.34% | +25.61% |
| sg13g2_mux2_2 A0 | 2.597 fF | 3.343 fF / 3.344 fF | +28.77% | +27.13% | +30.44% |
| sg13g2_mux2_2 A1 | 2.702 fF | 3.343 fF / 3.344 fF | +23.76% | +22.36% | +25.18% |
| sg13g2_mux2_2 S | 4.632 fF | 5.802 fF / 5.745 fF | +25.26% | +23.50% | +25.81% |
| sg13g2_nand2_1 A | 2.722 fF | 3.557 fF / 3.557 fF | +30.66% | +28.19% | +33.22% |
| sg13g2_nand2_1 B | 2.787 fF | 3.497 fF / 3.424 fF | +25.45% | +21.33% | +27.15% |
| sg13g2_nand2_2 A | 5.267 fF | 6.262 fF / 6.263 fF | +18.90% | +16.39% | +21.51% |
| sg13g2_nand2_2 B | 5.34 fF | 6.167 fF / 6.056 fF | +15.49% | +11.43% | +17.71% |
| sg13g2_nand2b_1 A_N | 2.092 fF | 2.655 fF / 2.655 fF | +26.87% | +24.83% | +28.98% |
| sg13g2_nand2b_1 B | 2.835 fF | 3.497 fF / 3.424 fF | +23.36% | +19.36% | +24.99% |
| sg13g2_nand2b_2 A_N | 2.06 fF | 2.655 fF / 2.655 fF | +28.89% | +26.58% | +31.28% |
| sg13g2_nand2b_2 B | 5.291 fF | 6.262 fF / 6.263 fF | +18.38% | +15.86% | +21.00% |
| sg13g2_nand3_1 A | 2.717 fF | 3.557 fF / 3.557 fF | +30.91% | +28.58% | +33.32% |
| sg13g2_nand3_1 B | 2.82 fF | 3.497 fF / 3.424 fF | +23.98% | +20.24% | +25.29% |
| sg13g2_nand3_1 C | 2.788 fF | 3.485 fF / 3.402 fF | +25.03% | +20.87% | +26.37% |
| sg13g2_nand3b_1 A_N | 2.073 fF | 2.655 fF / 2.655 fF | +28.08% | +25.98% | +30.23% |
| sg13g2_nand3b_1 B | 2.784 fF | 3.497 fF / 3.424 fF | +25.61% | +21.77% | +27.02% |
| sg13g2_nand3b_1 C | 2.799 fF | 3.485 fF / 3.402 fF | +24.51% | +20.38% | +25.86% |
| sg13g2_nand4_1 A | 2.71 fF | 3.557 fF / 3.557 fF | +31.25% | +28.99% | +33.57% |
| sg13g2_nand4_1 B | 2.823 fF | 3.497 fF / 3.424 fF | +23.85% | +20.33% | +24.93% |
| sg13g2_nand4_1 C | 2.84 fF | 3.485 fF / 3.402 fF | +22.72% | +18.96% | +23.69% |
| sg13g2_nand4_1 D | 2.807 fF | 3.479 fF / 3.388 fF | +23.94% | +19.90% | +24.88% |
| sg13g2_nor2_1 A | 2.84 fF | 3.406 fF / 3.424 fF | +20.59% | +19.39% | +21.14% |
| sg13g2_nor2_1 B | 2.758 fF | 3.557 fF / 3.557 fF | +28.96% | +25.91% | +32.16% |
| sg13g2_nor2_2 A | 5.402 fF | 6.078 fF / 6.11 fF | +13.10% | +11.95% | +13.67% |
| sg13g2_nor2_2 B | 5.271 fF | 6.336 fF / 6.336 fF | +20.20% | +17.29% | +23.25% |
| sg13g2_nor2b_1 A | 2.763 fF | 3.557 fF / 3.557 fF | +28.75% | +25.70% | +31.95% |
| sg13g2_nor2b_1 B_N | 2.118 fF | 2.655 fF / 2.655 fF | +25.36% | +23.33% | +27.45% |
| sg13g2_nor2b_2 A | 5.354 fF | 6.262 fF / 6.263 fF | +16.97% | +13.92% | +20.18% |
| sg13g2_nor2b_2 B_N | 2.514 fF | 3.131 fF / 3.131 fF | +24.54% | +22.15% | +27.00% |
| sg13g2_nor3_1 A | 2.807 fF | 3.447 fF / 3.467 fF | +23.51% | +22.69% | +23.60% |
| sg13g2_nor3_1 B | 2.826 fF | 3.47 fF / 3.488 fF | +23.43% | +22.03% | +24.20% |
| sg13g2_nor3_1 C | 2.738 fF | 3.621 fF / 3.621 fF | +32.27% | +29.17% | +35.52% |
| sg13g2_nor3_2 A | 5.358 fF | 6.037 fF / 6.073 fF | +13.36% | +12.26% | +13.79% |
| sg13g2_nor3_2 B | 5.37 fF | 6.078 fF / 6.11 fF | +13.78% | +12.16% | +14.82% |
| sg13g2_nor3_2 C | 5.256 fF | 6.336 fF / 6.336 fF | +20.55% | +17.29% | +24.00% |
| sg13g2_nor4_1 A | 2.784 fF | 3.365 fF / 3.389 fF | +21.72% | +20.41% | +22.19% |
| sg13g2_nor4_1 B | 2.808 fF | 3.383 fF / 3.403 fF | +21.19% | +19.55% | +22.11% |
| sg13g2_nor4_1 C | 2.784 fF | 3.406 fF / 3.424 fF | +23.02% | +20.88% | +24.56% |
| sg13g2_nor4_1 D | 2.677 fF | 3.557 fF / 3.557 fF | +32.87% | +29.17% | +36.78% |
| sg13g2_nor4_2 A | 5.357 fF | 6.008 fF / 6.048 fF | +12.90% | +11.69% | +13.36% |
| sg13g2_nor4_2 B | 5.33 fF | 6.037 fF / 6.073 fF | +13.94% | +12.37% | +14.85% |
| sg13g2_nor4_2 C | 5.298 fF | 6.078 fF / 6.11 fF | +15.31% | +13.31% | +16.76% |
| sg13g2_nor4_2 D | 5.223 fF | 6.336 fF / 6.336 fF | +21.31% | +17.85% | +24.97% |
| sg13g2_o21ai_1 A1 | 3.134 fF | 3.659 fF / 3.615 fF | +16.76% | +13.33% | +18.96% |
| sg13g2_o21ai_1 A2 | 3.137 fF | 3.811 fF / 3.748 fF | +21.48% | +15.93% | +25.49% |
| sg13g2_o21ai_1 B1 | 3.026 fF | 3.88 fF / 3.88 fF | +28.23% | +24.54% | +32.13% |
| sg13g2_or2_1 A | 2.306 fF | 2.541 fF / 2.555 fF | +10.78% | +9.48% | +11.49% |
| sg13g2_or2_1 B | 2.152 fF | 2.655 fF / 2.655 fF | +23.35% | +21.04% | +25.74% |
| sg13g2_or2_2 A | 2.298 fF | 2.541 fF / 2.555 fF | +11.16% | +9.91% | +11.82% |
| sg13g2_or2_2 B | 2.147 fF | 2.655 fF / 2.655 fF | +23.63% | +21.15% | +26.21% |
| sg13g2_or3_1 A | 2.412 fF | 2.783 fF / 2.802 fF | +16.15% | +13.32% | +18.31% |
| sg13g2_or3_1 B | 2.35 fF | 2.804 fF / 2.821 fF | +20.04% | +16.83% | +22.68% |
| sg13g2_or3_1 C | 2.248 fF | 2.939 fF / 2.939 fF | +30.74% | +26.45% | +35.32% |
| sg13g2_or3_2 A | 2.407 fF | 2.783 fF / 2.802 fF | +16.43% | +13.66% | +18.51% |
| sg13g2_or3_2 B | 2.348 fF | 2.804 fF / 2.821 fF | +20.11% | +16.85% | +22.79% |
| sg13g2_or3_2 C | 2.249 fF | 2.939 fF / 2.939 fF | +30.69% | +26.15% | +35.57% |
| sg13g2_or4_1 A | 2.408 fF | 2.768 fF / 2.789 fF | +15.82% | +12.74% | +18.11% |
| sg13g2_or4_1 B | 2.323 fF | 2.783 fF / 2.802 fF | +20.64% | +17.17% | +23.45% |
| sg13g2_or4_1 C | 2.292 fF | 2.804 fF / 2.821 fF | +23.08% | +19.39% | +26.23% |
| sg13g2_or4_1 D | 2.229 fF | 2.939 fF / 2.939 fF | +31.88% | +27.37% | +36.72% |
| sg13g2_or4_2 A | 2.391 fF | 2.768 fF / 2.789 fF | +16.66% | +13.66% | +18.87% |
| sg13g2_or4_2 B | 2.324 fF | 2.783 fF / 2.802 fF | +20.55% | +17.18% | +23.25% |
| sg13g2_or4_2 C | 2.295 fF | 2.804 fF / 2.821 fF | +22.91% | +19.23% | +26.04% |
| sg13g2_or4_2 D | 2.232 fF | 2.939 fF / 2.939 fF | +31.68% | +26.91% | +36.81% |
| sg13g2_slgcp_1 CLK | 4.608 fF | 5.214 fF / 5.143 fF | +13.15% | +12.66% | +12.10% |
| sg13g2_slgcp_1 GATE | 1.818 fF | 2.655 fF / 2.655 fF | +45.99% | +22.04% | +81.62% |
| sg13g2_slgcp_1 SCE | 2.177 fF | 2.541 fF / 2.555 fF | +17.37% | +17.75% | +16.37% |
| sg13g2_xnor2_1 A | 5.196 fF | 5.493 fF / 5.37 fF | +5.70% | +4.69% | +4.35% |
| sg13g2_xnor2_1 B | 4.792 fF | 5.165 fF / 5.209 fF | +8.69% | +7.21% | +9.28% |
| sg13g2_xor2_1 A | 5.315 fF | 5.479 fF / 5.433 fF | +3.09% | +1.23% | +4.12% |
| sg13g2_xor2_1 B | 4.839 fF | 4.649 fF / 4.801 fF | -0.79% | -5.68% | +1.10% |

Alternative measured beside ours: charge integrated only while the input crosses 20% to 80% of VDD, / (0.6 VDD)
(same stimulus and quiet state):

| cell pin | kit | ours (ramp + 1 ns) rise / fall | 20-80% rise / fall | error of max, ours | error of max, 20-80% |
|---|---|---|---|---|---|
| sg13g2_inv_1 A | 2.703 fF | 3.557 fF / 3.557 fF | 3.26 fF / 3.152 fF | +31.62% | +20.62% |
| sg13g2_dfrbp_1 CLK | 2.614 fF | 3.557 fF / 3.557 fF | 2.866 fF / 2.784 fF | +36.09% | +9.64% |
| sg13g2_dfrbp_1 D | 1.463 fF | 1.631 fF / 1.631 fF | 1.189 fF / 1.228 fF | +11.45% | -16.06% |
| sg13g2_dfrbp_1 RESET_B | 4.779 fF | 3.693 fF / 3.559 fF | 3.766 fF / 3.572 fF | -22.72% | -21.20% |

### vs direct: worst per arc

| arc | table | worst error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_a21o_1 X<-A1 combinational | cell_fall | -0.73% | 255.7 ps, 8.161 fF | 264.3 ps | 266.3 ps |
| sg13g2_a21o_1 X<-A1 combinational | cell_rise | -0.34% | 76.25 ps, 1.798 fF | 150.9 ps | 151.4 ps |
| sg13g2_a21o_1 X<-A1 combinational | fall_transition | +1.06% | 255.7 ps, 8.161 fF | 68.08 ps | 67.37 ps |
| sg13g2_a21o_1 X<-A1 combinational | rise_transition | +0.24% | 71.18 ps, 7.216 fF | 67.6 ps | 67.43 ps |
| sg13g2_a21o_1 X<-A2 combinational | cell_fall | -0.13% | 198.5 ps, 48.23 fF | 421.3 ps | 421.8 ps |
| sg13g2_a21o_1 X<-A2 combinational | cell_rise | -0.92% | 487.4 ps, 20.67 fF | 395 ps | 398.7 ps |
| sg13g2_a21o_1 X<-A2 combinational | fall_transition | +0.10% | 161.1 ps, 28.16 fF | 161.7 ps | 161.6 ps |
| sg13g2_a21o_1 X<-A2 combinational | rise_transition | +1.06% | 269.8 ps, 4.731 fF | 54.57 ps | 54 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_fall | -1.33% | 420.8 ps, 7.314 fF | 282.2 ps | 286 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_rise | -0.24% | 529.7 ps, 202.9 fF | 1106 ps | 1109 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | fall_transition | +0.08% | 88.34 ps, 48.45 fF | 257.9 ps | 257.7 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | rise_transition | +0.01% | 529.7 ps, 202.9 fF | 1267 ps | 1267 ps |
| sg13g2_a21o_1 X<-B1 combinational | cell_fall | -1.36% | 2133 ps, 3.022 fF | 524.7 ps | 532 ps |
| sg13g2_a21o_1 X<-B1 combinational | cell_rise | -2.09% | 1951 ps, 7.567 fF | 481.1 ps | 491.4 ps |
| sg13g2_a21o_1 X<-B1 combinational | fall_transition | -1.43% | 2133 ps, 3.022 fF | 99.93 ps | 101.4 ps |
| sg13g2_a21o_1 X<-B1 combinational | rise_transition | -1.31% | 1951 ps, 7.567 fF | 133.4 ps | 135.1 ps |
| sg13g2_a21o_2 X<-A1 combinational | cell_fall | -1.47% | 479.6 ps, 1.93 fF | 318.4 ps | 323.2 ps |
| sg13g2_a21o_2 X<-A1 combinational | cell_rise | -0.35% | 34.51 ps, 11.33 fF | 166.4 ps | 167 ps |
| sg13g2_a21o_2 X<-A1 combinational | fall_transition | -0.99% | 479.6 ps, 1.93 fF | 47.12 ps | 47.59 ps |
| sg13g2_a21o_2 X<-A1 combinational | rise_transition | +0.16% | 34.51 ps, 11.33 fF | 60.73 ps | 60.63 ps |
| sg13g2_a21o_2 X<-A2 combinational | cell_fall | -0.78% | 2173 ps, 107.5 fF | 893.4 ps | 900.4 ps |
| sg13g2_a21o_2 X<-A2 combinational | cell_rise | -1.35% | 845.4 ps, 18.5 fF | 443.1 ps | 449.2 ps |
| sg13g2_a21o_2 X<-A2 combinational | fall_transition | +0.33% | 2173 ps, 107.5 fF | 316.7 ps | 315.7 ps |
| sg13g2_a21o_2 X<-A2 combinational | rise_transition | +0.26% | 845.4 ps, 18.5 fF | 94.46 ps | 94.22 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_fall | -0.97% | 1660 ps, 106.8 fF | 768 ps | 775.5 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_rise | -1.21% | 1134 ps, 16.35 fF | 388.1 ps | 392.9 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | fall_transition | +0.54% | 1660 ps, 106.8 fF | 309.2 ps | 307.5 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | rise_transition | +0.49% | 1794 ps, 84.24 fF | 288.1 ps | 286.7 ps |
| sg13g2_a21o_2 X<-B1 combinational | cell_fall | -1.05% | 375.6 ps, 10.83 fF | 334.7 ps | 338.3 ps |
| sg13g2_a21o_2 X<-B1 combinational | cell_rise | -1.55% | 63.46 ps, 3.866 fF | 104.9 ps | 106.6 ps |
| sg13g2_a21o_2 X<-B1 combinational | fall_transition | -0.30% | 375.6 ps, 10.83 fF | 68.59 ps | 68.8 ps |
| sg13g2_a21o_2 X<-B1 combinational | rise_transition | -1.62% | 63.46 ps, 3.866 fF | 31.71 ps | 32.23 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_fall | -1.86% | 2056 ps, 2.171 fF | 394.2 ps | 401.6 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_rise | -0.13% | 503.9 ps, 30.37 fF | 513.5 ps | 514.1 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | fall_transition | -1.90% | 2056 ps, 2.171 fF | 317.9 ps | 324.1 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | rise_transition | +1.12% | 503.9 ps, 30.37 fF | 425.7 ps | 421 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_fall | -1.58% | 471.4 ps, 12.41 fF | 315.8 ps | 320.9 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_rise | -0.90% | 286.1 ps, 5.702 fF | 226 ps | 228 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | fall_transition | +1.06% | 430.3 ps, 35.58 fF | 366.7 ps | 362.9 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | rise_transition | +1.32% | 286.1 ps, 5.702 fF | 131.3 ps | 129.6 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_fall | -1.88% | 249.1 ps, 18.4 fF | 196.9 ps | 200.7 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_rise | -2.83% | 908.5 ps, 19.47 fF | 519.1 ps | 534.2 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | fall_transition | +2.85% | 249.1 ps, 18.4 fF | 124.3 ps | 120.9 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | rise_transition | -1.49% | 588.8 ps, 5.594 fF | 199.8 ps | 202.9 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_fall | -2.15% | 885.2 ps, 44.95 fF | 562.3 ps | 574.6 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_rise | -1.63% | 2187 ps, 33.84 fF | 1050 ps | 1067 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | fall_transition | +0.32% | 885.2 ps, 44.95 fF | 367.4 ps | 366.2 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | rise_transition | -1.12% | 2187 ps, 33.84 fF | 823.7 ps | 833.1 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_fall | -2.43% | 440.3 ps, 5.751 fF | 190 ps | 194.8 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_rise | -1.95% | 2007 ps, 57.8 fF | 849.1 ps | 866 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | fall_transition | -2.41% | 440.3 ps, 5.751 fF | 120.6 ps | 123.6 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | rise_transition | -1.12% | 2204 ps, 7.149 fF | 330.7 ps | 334.5 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_fall | -0.04% | 69.03 ps, 62.78 fF | 289.4 ps | 289.5 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_rise | -2.26% | 1961 ps, 16.66 fF | 505.3 ps | 517 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | fall_transition | +0.75% | 2074 ps, 506.7 fF | 2323 ps | 2306 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | rise_transition | -1.72% | 1961 ps, 16.66 fF | 384.3 ps | 391 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_fall | -3.33% | 79.61 ps, 3.124 fF | 50.24 ps | 51.97 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_rise | -0.02% | 69.3 ps, 23.82 fF | 163.5 ps | 163.5 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | fall_transition | +2.50% | 129.8 ps, 16.48 fF | 60.2 ps | 58.73 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | rise_transition | -0.01% | 69.3 ps, 23.82 fF | 173.3 ps | 173.3 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_fall | -3.34% | 434.8 ps, 28.32 fF | 234.1 ps | 242.2 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_rise | -2.31% | 2159 ps, 5.395 fF | 355 ps | 363.4 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | fall_transition | +1.99% | 157.7 ps, 13.61 fF | 68.66 ps | 67.32 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | rise_transition | -2.15% | 2159 ps, 5.395 fF | 333.9 ps | 341.2 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_fall | +0.03% | 896.1 ps, 86.07 fF | 1034 ps | 1034 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_rise | -2.09% | 1735 ps, 2.235 fF | 488.9 ps | 499.4 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | fall_transition | +1.56% | 896.1 ps, 86.07 fF | 877.6 ps | 864.1 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | rise_transition | +0.62% | 858.5 ps, 49.22 fF | 1021 ps | 1015 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_fall | -1.66% | 1942 ps, 34.12 fF | 966.3 ps | 982.6 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_rise | -0.92% | 2378 ps, 5.954 fF | 693.9 ps | 700.3 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | fall_transition | +0.93% | 719.1 ps, 45.3 fF | 511.4 ps | 506.7 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | rise_transition | +1.07% | 516.1 ps, 6.29 fF | 243.2 ps | 240.6 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_fall | -1.93% | 2014 ps, 8.581 fF | 563.3 ps | 574.4 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_rise | -0.92% | 2345 ps, 2.013 fF | 504 ps | 508.7 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | fall_transition | -1.48% | 2014 ps, 8.581 fF | 481.9 ps | 489.1 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | rise_transition | -0.74% | 2345 ps, 2.013 fF | 403.3 ps | 406.3 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_fall | -1.31% | 1117 ps, 3.076 fF | 358.4 ps | 363.1 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_rise | -0.96% | 2333 ps, 5.122 fF | 670.7 ps | 677.2 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | fall_transition | -0.61% | 1117 ps, 3.076 fF | 240 ps | 241.4 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | rise_transition | -0.81% | 2333 ps, 5.122 fF | 486.5 ps | 490.5 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | cell_fall | -0.03% | 978.5 ps, 131.2 fF | 962.1 ps | 962.4 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | cell_rise | +0.14% | 81.04 ps, 3.472 fF | 131.2 ps | 131.1 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | fall_transition | +2.08% | 978.5 ps, 131.2 fF | 706.9 ps | 692.4 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | rise_transition | +0.92% | 155 ps, 6.739 fF | 196.7 ps | 194.9 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | cell_fall | -2.37% | 383.4 ps, 7.109 fF | 183.4 ps | 187.9 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | cell_rise | -2.16% | 2146 ps, 18.82 fF | 929.4 ps | 949.9 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | fall_transition | -1.19% | 383.4 ps, 7.109 fF | 129.7 ps | 131.2 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | rise_transition | -1.72% | 2146 ps, 18.82 fF | 760.9 ps | 774.3 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_fall | +0.06% | 29.93 ps, 1.783 fF | 39.65 ps | 39.63 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_rise | -1.20% | 402 ps, 5.336 fF | 315.9 ps | 319.8 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | fall_transition | +1.34% | 29.93 ps, 1.783 fF | 41.36 ps | 40.81 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | rise_transition | +1.24% | 2214 ps, 82.01 fF | 1773 ps | 1751 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_fall | -0.06% | 127.1 ps, 18.66 fF | 244.2 ps | 244.3 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_rise | -0.10% | 280.8 ps, 11.56 fF | 280.8 ps | 281 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | fall_transition | +0.07% | 419.6 ps, 91.29 fF | 873.5 ps | 872.9 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | rise_transition | +1.02% | 280.8 ps, 11.56 fF | 196.1 ps | 194.1 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_fall | -2.27% | 2013 ps, 12.99 fF | 679 ps | 694.8 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_rise | -2.04% | 1859 ps, 2.94 fF | 431.2 ps | 440.1 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | fall_transition | -1.87% | 2013 ps, 12.99 fF | 527.6 ps | 537.7 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | rise_transition | -1.08% | 1859 ps, 2.94 fF | 317.4 ps | 320.9 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_fall | -1.05% | 973.6 ps, 37.03 fF | 696.9 ps | 704.3 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_rise | -1.96% | 797.3 ps, 14.51 fF | 472.5 ps | 481.9 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | fall_transition | +1.34% | 973.6 ps, 37.03 fF | 458 ps | 452 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | rise_transition | +0.13% | 394.4 ps, 1.634 fF | 108.4 ps | 108.3 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_fall | -0.85% | 874.5 ps, 43.32 fF | 708 ps | 714.1 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_rise | -0.84% | 594 ps, 5.829 fF | 347.9 ps | 350.8 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | fall_transition | +1.56% | 874.5 ps, 43.32 fF | 505.5 ps | 497.7 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | rise_transition | +0.72% | 191.6 ps, 2.441 fF | 103.7 ps | 103 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | cell_fall | -2.74% | 1873 ps, 12.6 fF | 580.4 ps | 596.8 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | cell_rise | -1.28% | 2315 ps, 55.43 fF | 1384 ps | 1402 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | fall_transition | -1.80% | 1873 ps, 12.6 fF | 393.7 ps | 400.9 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | rise_transition | +0.95% | 158.8 ps, 7.356 fF | 152.8 ps | 151.3 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_fall | -1.48% | 2325 ps, 8.121 fF | 556.6 ps | 565 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_rise | -1.75% | 2159 ps, 30.69 fF | 1034 ps | 1052 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | fall_transition | -0.79% | 2325 ps, 8.121 fF | 446.2 ps | 449.8 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | rise_transition | -1.19% | 2159 ps, 30.69 fF | 802.1 ps | 811.7 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | cell_fall | -0.73% | 106.8 ps, 2.249 fF | 92.41 ps | 93.09 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | cell_rise | -2.09% | 264.8 ps, 2.63 fF | 153.8 ps | 157.1 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | fall_transition | +1.62% | 106.8 ps, 2.249 fF | 56.38 ps | 55.48 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | rise_transition | -1.24% | 405.4 ps, 3.417 fF | 151 ps | 152.9 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_fall | +0.06% | 84.88 ps, 1.877 fF | 82.17 ps | 82.12 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_rise | -1.92% | 1518 ps, 31.88 fF | 872.2 ps | 889.2 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | fall_transition | +1.08% | 84.88 ps, 1.877 fF | 66.45 ps | 65.74 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | rise_transition | +1.49% | 1985 ps, 101 fF | 1450 ps | 1429 ps |
| sg13g2_and2_1 X<-A combinational | cell_fall | -2.02% | 1860 ps, 2.318 fF | 400.2 ps | 408.5 ps |
| sg13g2_and2_1 X<-A combinational | cell_rise | -0.90% | 280.7 ps, 8.573 fF | 235.6 ps | 237.8 ps |
| sg13g2_and2_1 X<-A combinational | fall_transition | -2.02% | 1860 ps, 2.318 fF | 84.57 ps | 86.31 ps |
| sg13g2_and2_1 X<-A combinational | rise_transition | +0.37% | 280.7 ps, 8.573 fF | 76.06 ps | 75.78 ps |
| sg13g2_and2_1 X<-B combinational | cell_fall | -0.49% | 2058 ps, 221.5 fF | 1317 ps | 1323 ps |
| sg13g2_and2_1 X<-B combinational | cell_rise | -1.13% | 493.7 ps, 14.51 fF | 330.3 ps | 334.1 ps |
| sg13g2_and2_1 X<-B combinational | fall_transition | +0.34% | 156.6 ps, 3.548 fF | 36.59 ps | 36.47 ps |
| sg13g2_and2_1 X<-B combinational | rise_transition | +0.65% | 493.7 ps, 14.51 fF | 113.3 ps | 112.6 ps |
| sg13g2_and2_2 X<-A combinational | cell_fall | -0.27% | 299.5 ps, 116.6 fF | 442.9 ps | 444.1 ps |
| sg13g2_and2_2 X<-A combinational | cell_rise | -1.08% | 48.31 ps, 3.175 fF | 135.4 ps | 136.9 ps |
| sg13g2_and2_2 X<-A combinational | fall_transition | +0.15% | 31.95 ps, 41.16 fF | 119.5 ps | 119.3 ps |
| sg13g2_and2_2 X<-A combinational | rise_transition | -0.81% | 48.31 ps, 3.175 fF | 37.79 ps | 38.1 ps |
| sg13g2_and2_2 X<-B combinational | cell_fall | -0.36% | 248.7 ps, 111.3 fF | 426 ps | 427.5 ps |
| sg13g2_and2_2 X<-B combinational | cell_rise | -0.32% | 2373 ps, 111.1 fF | 887.7 ps | 890.6 ps |
| sg13g2_and2_2 X<-B combinational | fall_transition | +0.10% | 131.2 ps, 43.58 fF | 126.3 ps | 126.1 ps |
| sg13g2_and2_2 X<-B combinational | rise_transition | +0.36% | 2373 ps, 111.1 fF | 381.2 ps | 379.8 ps |
| sg13g2_and3_1 X<-A combinational | cell_fall | -1.90% | 919.7 ps, 1.476 fF | 315.6 ps | 321.7 ps |
| sg13g2_and3_1 X<-A combinational | cell_rise | -1.02% | 538.3 ps, 14.43 fF | 380.2 ps | 384.1 ps |
| sg13g2_and3_1 X<-A combinational | fall_transition | -1.66% | 919.7 ps, 1.476 fF | 56.41 ps | 57.36 ps |
| sg13g2_and3_1 X<-A combinational | rise_transition | +0.35% | 538.3 ps, 14.43 fF | 123.6 ps | 123.2 ps |
| sg13g2_and3_1 X<-B combinational | cell_fall | -1.30% | 505.7 ps, 9.179 fF | 310 ps | 314.1 ps |
| sg13g2_and3_1 X<-B combinational | cell_rise | -0.77% | 2344 ps, 1.958 fF | 585.5 ps | 590.1 ps |
| sg13g2_and3_1 X<-B combinational | fall_transition | +0.18% | 505.7 ps, 9.179 fF | 72.12 ps | 71.99 ps |
| sg13g2_and3_1 X<-B combinational | rise_transition | -1.42% | 2344 ps, 1.958 fF | 99.79 ps | 101.2 ps |
| sg13g2_and3_1 X<-C combinational | cell_fall | -1.04% | 2140 ps, 34.62 fF | 702.9 ps | 710.3 ps |
| sg13g2_and3_1 X<-C combinational | cell_rise | -1.01% | 914.9 ps, 25.1 fF | 534.3 ps | 539.7 ps |
| sg13g2_and3_1 X<-C combinational | fall_transition | +0.44% | 2140 ps, 34.62 fF | 210.1 ps | 209.2 ps |
| sg13g2_and3_1 X<-C combinational | rise_transition | +0.25% | 502.4 ps, 34.47 fF | 237 ps | 236.4 ps |
| sg13g2_and3_2 X<-A combinational | cell_fall | -0.37% | 270.9 ps, 111 fF | 430.6 ps | 432.2 ps |
| sg13g2_and3_2 X<-A combinational | cell_rise | -1.16% | 2172 ps, 17.96 fF | 698.9 ps | 707 ps |
| sg13g2_and3_2 X<-A combinational | fall_transition | +0.04% | 28.59 ps, 113.7 fF | 296.1 ps | 296 ps |
| sg13g2_and3_2 X<-A combinational | rise_transition | -0.86% | 2172 ps, 17.96 fF | 159.7 ps | 161.1 ps |
| sg13g2_and3_2 X<-B combinational | cell_fall | -1.35% | 759.2 ps, 28.16 fF | 434.4 ps | 440.3 ps |
| sg13g2_and3_2 X<-B combinational | cell_rise | -0.69% | 53.28 ps, 6.156 fF | 217.7 ps | 219.2 ps |
| sg13g2_and3_2 X<-B combinational | fall_transition | +0.79% | 759.2 ps, 28.16 fF | 106.5 ps | 105.7 ps |
| sg13g2_and3_2 X<-B combinational | rise_transition | -0.75% | 53.28 ps, 6.156 fF | 59.8 ps | 60.25 ps |
| sg13g2_and3_2 X<-C combinational | cell_fall | -1.07% | 879 ps, 118.5 fF | 654 ps | 661 ps |
| sg13g2_and3_2 X<-C combinational | cell_rise | -0.87% | 2175 ps, 59.99 fF | 829.2 ps | 836.5 ps |
| sg13g2_and3_2 X<-C combinational | fall_transition | -1.20% | 61.5 ps, 3.455 fF | 34.1 ps | 34.51 ps |
| sg13g2_and3_2 X<-C combinational | rise_transition | +0.54% | 436.1 ps, 61.58 fF | 221.5 ps | 220.3 ps |
| sg13g2_and4_1 X<-A combinational | cell_fall | -1.58% | 459.1 ps, 8.069 fF | 285.3 ps | 289.8 ps |
| sg13g2_and4_1 X<-A combinational | cell_rise | -0.60% | 764.9 ps, 74.18 fF | 763.8 ps | 768.4 ps |
| sg13g2_and4_1 X<-A combinational | fall_transition | +0.31% | 37.35 ps, 15.26 fF | 91.95 ps | 91.66 ps |
| sg13g2_and4_1 X<-A combinational | rise_transition | +0.10% | 24.54 ps, 43.64 fF | 298.5 ps | 298.1 ps |
| sg13g2_and4_1 X<-B combinational | cell_fall | -1.85% | 998.9 ps, 2.754 fF | 385.2 ps | 392.5 ps |
| sg13g2_and4_1 X<-B combinational | cell_rise | -0.25% | 407.1 ps, 95.99 fF | 790.2 ps | 792.2 ps |
| sg13g2_and4_1 X<-B combinational | fall_transition | -1.46% | 998.9 ps, 2.754 fF | 62.48 ps | 63.41 ps |
| sg13g2_and4_1 X<-B combinational | rise_transition | +0.16% | 261.8 ps, 27.86 fF | 205.8 ps | 205.5 ps |
| sg13g2_and4_1 X<-C combinational | cell_fall | -0.36% | 1098 ps, 238.9 fF | 1327 ps | 1332 ps |
| sg13g2_and4_1 X<-C combinational | cell_rise | -1.40% | 907.5 ps, 3.074 fF | 479.1 ps | 485.9 ps |
| sg13g2_and4_1 X<-C combinational | fall_transition | +0.08% | 147.2 ps, 6.239 fF | 52.16 ps | 52.12 ps |
| sg13g2_and4_1 X<-C combinational | rise_transition | -0.33% | 907.5 ps, 3.074 fF | 76.22 ps | 76.47 ps |
| sg13g2_and4_1 X<-D combinational | cell_fall | -0.62% | 1129 ps, 58.95 fF | 692.3 ps | 696.6 ps |
| sg13g2_and4_1 X<-D combinational | cell_rise | -1.21% | 2182 ps, 5.599 fF | 682.8 ps | 691.1 ps |
| sg13g2_and4_1 X<-D combinational | fall_transition | +0.12% | 1129 ps, 58.95 fF | 313.1 ps | 312.7 ps |
| sg13g2_and4_1 X<-D combinational | rise_transition | -0.64% | 2182 ps, 5.599 fF | 115.1 ps | 115.9 ps |
| sg13g2_and4_2 X<-A combinational | cell_fall | -1.30% | 765 ps, 38.25 fF | 448.3 ps | 454.2 ps |
| sg13g2_and4_2 X<-A combinational | cell_rise | -1.39% | 2132 ps, 34.73 fF | 836.3 ps | 848.1 ps |
| sg13g2_and4_2 X<-A combinational | fall_transition | +0.66% | 765 ps, 38.25 fF | 129.9 ps | 129 ps |
| sg13g2_and4_2 X<-A combinational | rise_transition | +0.43% | 374.6 ps, 56.07 fF | 220 ps | 219 ps |
| sg13g2_and4_2 X<-B combinational | cell_fall | -0.97% | 1039 ps, 101.6 fF | 654.3 ps | 660.7 ps |
| sg13g2_and4_2 X<-B combinational | cell_rise | -0.98% | 943.2 ps, 61.38 fF | 710.4 ps | 717.4 ps |
| sg13g2_and4_2 X<-B combinational | fall_transition | -1.27% | 115.4 ps, 3.411 fF | 33.83 ps | 34.26 ps |
| sg13g2_and4_2 X<-B combinational | rise_transition | -1.13% | 2330 ps, 13.47 fF | 154.8 ps | 156.5 ps |
| sg13g2_and4_2 X<-C combinational | cell_fall | -1.42% | 448.2 ps, 25.37 fF | 364.2 ps | 369.5 ps |
| sg13g2_and4_2 X<-C combinational | cell_rise | -0.97% | 27.05 ps, 3.537 fF | 272.3 ps | 275 ps |
| sg13g2_and4_2 X<-C combinational | fall_transition | +0.76% | 448.2 ps, 25.37 fF | 91.49 ps | 90.8 ps |
| sg13g2_and4_2 X<-C combinational | rise_transition | -1.61% | 27.05 ps, 3.537 fF | 64.31 ps | 65.36 ps |
| sg13g2_and4_2 X<-D combinational | cell_fall | -0.85% | 557 ps, 42.86 fF | 448.8 ps | 452.7 ps |
| sg13g2_and4_2 X<-D combinational | cell_rise | -1.12% | 815.4 ps, 13.9 fF | 547.4 ps | 553.6 ps |
| sg13g2_and4_2 X<-D combinational | fall_transition | +0.54% | 557 ps, 42.86 fF | 133.5 ps | 132.8 ps |
| sg13g2_and4_2 X<-D combinational | rise_transition | +0.74% | 471.7 ps, 14.66 fF | 102.6 ps | 101.8 ps |
| sg13g2_buf_1 X<-A combinational | cell_fall | -1.73% | 1021 ps, 5.972 fF | 317.3 ps | 322.8 ps |
| sg13g2_buf_1 X<-A combinational | cell_rise | -0.66% | 155.4 ps, 3.07 fF | 138.2 ps | 139.1 ps |
| sg13g2_buf_1 X<-A combinational | fall_transition | +0.22% | 1906 ps, 89.3 fF | 463.5 ps | 462.5 ps |
| sg13g2_buf_1 X<-A combinational | rise_transition | +1.20% | 155.4 ps, 3.07 fF | 36.09 ps | 35.66 ps |
| sg13g2_buf_16 X<-A combinational | cell_fall | -2.14% | 379.8 ps, 14.5 fF | 205.4 ps | 209.9 ps |
| sg13g2_buf_16 X<-A combinational | cell_rise | -0.55% | 203.9 ps, 298.5 fF | 232 ps | 233.3 ps |
| sg13g2_buf_16 X<-A combinational | fall_transition | -1.27% | 379.8 ps, 14.5 fF | 36.33 ps | 36.8 ps |
| sg13g2_buf_16 X<-A combinational | rise_transition | +0.67% | 203.9 ps, 298.5 fF | 128.6 ps | 127.7 ps |
| sg13g2_buf_2 X<-A combinational | cell_fall | -0.63% | 1694 ps, 302.5 fF | 993 ps | 999.2 ps |
| sg13g2_buf_2 X<-A combinational | cell_rise | -0.71% | 1104 ps, 50.05 fF | 478 ps | 481.4 ps |
| sg13g2_buf_2 X<-A combinational | fall_transition | +0.24% | 85.38 ps, 25.33 fF | 78.99 ps | 78.8 ps |
| sg13g2_buf_2 X<-A combinational | rise_transition | +0.39% | 1104 ps, 50.05 fF | 181.3 ps | 180.6 ps |
| sg13g2_buf_4 X<-A combinational | cell_fall | -1.22% | 829.5 ps, 110 fF | 423.2 ps | 428.4 ps |
| sg13g2_buf_4 X<-A combinational | cell_rise | -2.34% | 957.7 ps, 8.026 fF | 387.8 ps | 397.1 ps |
| sg13g2_buf_4 X<-A combinational | fall_transition | +0.68% | 2303 ps, 114.3 fF | 203.1 ps | 201.7 ps |
| sg13g2_buf_4 X<-A combinational | rise_transition | -2.39% | 957.7 ps, 8.026 fF | 73.56 ps | 75.36 ps |
| sg13g2_buf_8 X<-A combinational | cell_fall | -0.94% | 911.2 ps, 409.9 fF | 523.8 ps | 528.8 ps |
| sg13g2_buf_8 X<-A combinational | cell_rise | -0.73% | 588.5 ps, 69.31 fF | 298.6 ps | 300.8 ps |
| sg13g2_buf_8 X<-A combinational | fall_transition | -0.18% | 911.2 ps, 409.9 fF | 276.6 ps | 277.1 ps |
| sg13g2_buf_8 X<-A combinational | rise_transition | +1.17% | 588.5 ps, 69.31 fF | 82.44 ps | 81.48 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | -0.52% | 1116 ps, 32.41 fF | 653.5 ps | 657 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | -0.80% | 465.8 ps, 3.145 fF | 448.8 ps | 452.4 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | +0.15% | 370.2 ps, 2.504 fF | 30.9 ps | 30.86 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | +0.74% | 69.02 ps, 2.689 fF | 37.73 ps | 37.46 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | -1.45% | 1615 ps, 6.342 fF | 900.7 ps | 914 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | +0.56% | 1615 ps, 6.342 fF | 51.34 ps | 51.05 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | -0.97% | 1417 ps, 16.48 fF | 655.2 ps | 661.6 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | -0.69% | 1067 ps, 34.63 fF | 642.4 ps | 646.8 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | -1.05% | 130.8 ps, 2.79 fF | 63.04 ps | 63.71 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | +0.15% | 1067 ps, 34.63 fF | 236.8 ps | 236.5 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | -1.08% | 1024 ps, 28.62 fF | 827.9 ps | 836.9 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | +0.31% | 1024 ps, 28.62 fF | 217 ps | 216.3 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | +0.10% | 34.74 ps, 63.9 fF | 433.1 ps | 432.6 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | -0.59% | 2273 ps, 6.958 fF | 807.2 ps | 812 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | +0.09% | 34.74 ps, 63.9 fF | 172.9 ps | 172.7 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | +0.17% | 2273 ps, 6.958 fF | 46.09 ps | 46.02 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | -0.73% | 265.2 ps, 14.34 fF | 597.5 ps | 601.9 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | +0.41% | 265.2 ps, 14.34 fF | 59.92 ps | 59.68 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | -0.43% | 527.9 ps, 149.3 fF | 757.8 ps | 761.1 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | -0.98% | 1850 ps, 72.32 fF | 761.1 ps | 768.7 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | +0.24% | 716.7 ps, 162.4 fF | 433.7 ps | 432.6 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | -1.23% | 52.93 ps, 3.461 fF | 45.72 ps | 46.3 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | -1.25% | 2098 ps, 31.31 fF | 1019 ps | 1032 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | -1.45% | 85.82 ps, 2.177 fF | 62.63 ps | 63.55 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | -0.37% | 1066 ps, 171.1 fF | 1127 ps | 1131 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | -0.96% | 841.2 ps, 8.468 fF | 504.3 ps | 509.1 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | +0.04% | 203.4 ps, 29.79 fF | 159.8 ps | 159.7 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | +0.64% | 147.9 ps, 2.642 fF | 34.23 ps | 34.01 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | -0.81% | 397.1 ps, 2.433 fF | 502.5 ps | 506.6 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | +0.34% | 231.5 ps, 6.802 fF | 50.39 ps | 50.22 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | -0.97% | 1000 ps, 6.712 fF | 471.2 ps | 475.8 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | -0.93% | 2032 ps, 2.369 fF | 619 ps | 624.8 ps |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | +0.27% | 1000 ps, 6.712 fF | 49.31 ps | 49.18 ps |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | +0.62% | 2032 ps, 2.369 fF | 32.88 ps | 32.68 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | -0.83% | 1090 ps, 3.484 fF | 487.6 ps | 491.6 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | -0.27% | 452.9 ps, 71.95 fF | 678.4 ps | 680.2 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | -0.62% | 81.9 ps, 1.751 fF | 27.06 ps | 27.23 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | -0.01% | 221.4 ps, 36.6 fF | 239.4 ps | 239.4 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_fall | -0.83% | 892.9 ps, 54.06 fF | 662.6 ps | 668.1 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_rise | -1.09% | 996.5 ps, 12.69 fF | 452 ps | 457 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | fall_transition | -0.03% | 553.7 ps, 146 fF | 731.9 ps | 732 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | rise_transition | +0.18% | 996.5 ps, 12.69 fF | 94.53 ps | 94.36 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_fall | -1.11% | 911.4 ps, 12.31 fF | 631.3 ps | 638.4 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_rise | -0.79% | 976.7 ps, 34.64 fF | 651 ps | 656.2 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | fall_transition | +0.19% | 911.4 ps, 12.31 fF | 83.15 ps | 82.99 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | rise_transition | +0.36% | 369.7 ps, 7.338 fF | 64.51 ps | 64.28 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_fall | -0.77% | 1644 ps, 94.27 fF | 1477 ps | 1489 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_rise | -0.85% | 1809 ps, 36.34 fF | 1162 ps | 1172 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | fall_transition | -0.32% | 204.4 ps, 8.24 fF | 86.95 ps | 87.23 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | rise_transition | +0.14% | 1079 ps, 12.48 fF | 112.1 ps | 112 ps |
| sg13g2_ebufn_2 Z<-A combinational | cell_fall | -1.46% | 963.7 ps, 18.56 fF | 394.8 ps | 400.6 ps |
| sg13g2_ebufn_2 Z<-A combinational | cell_rise | -0.12% | 28.96 ps, 18.77 fF | 176.6 ps | 176.8 ps |
| sg13g2_ebufn_2 Z<-A combinational | fall_transition | +0.84% | 963.7 ps, 18.56 fF | 120.1 ps | 119.1 ps |
| sg13g2_ebufn_2 Z<-A combinational | rise_transition | +0.01% | 28.96 ps, 18.77 fF | 138.8 ps | 138.8 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_fall | -4.64% | 560.5 ps, 40.85 fF | 232.6 ps | 244 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_rise | -6.00% | 866.5 ps, 145.3 fF | 247.3 ps | 263.1 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | fall_transition | +0.59% | 560.5 ps, 40.85 fF | 1106 ps | 1100 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | rise_transition | +0.16% | 822.5 ps, 6.005 fF | 240.4 ps | 240 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_fall | -1.18% | 1063 ps, 7.401 fF | 293.5 ps | 297.1 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_rise | -0.17% | 115.7 ps, 15.18 fF | 149 ps | 149.2 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | fall_transition | -0.04% | 24.88 ps, 6.806 fF | 52.44 ps | 52.46 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | rise_transition | +0.97% | 236.7 ps, 40.06 fF | 292.1 ps | 289.3 ps |
| sg13g2_ebufn_4 Z<-A combinational | cell_fall | -0.61% | 205.8 ps, 21.79 fF | 236.5 ps | 237.9 ps |
| sg13g2_ebufn_4 Z<-A combinational | cell_rise | -0.35% | 280.4 ps, 130.3 fF | 511.7 ps | 513.5 ps |
| sg13g2_ebufn_4 Z<-A combinational | fall_transition | +0.98% | 205.8 ps, 21.79 fF | 75.41 ps | 74.68 ps |
| sg13g2_ebufn_4 Z<-A combinational | rise_transition | +0.02% | 161.7 ps, 71.04 fF | 244.2 ps | 244.1 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_fall | -16.30% | 503.3 ps, 126.8 fF | 352.1 ps | 420.7 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_rise | -0.96% | 570.9 ps, 345.7 fF | 256 ps | 258.4 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | fall_transition | +1.30% | 1986 ps, 28.65 fF | 1126 ps | 1111 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | rise_transition | -0.05% | 23.71 ps, 16.23 fF | 517.8 ps | 518.1 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_fall | -0.74% | 257.3 ps, 80.3 fF | 319.3 ps | 321.7 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_rise | -2.49% | 1623 ps, 93.49 fF | 674.3 ps | 691.5 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | fall_transition | +0.21% | 257.3 ps, 80.3 fF | 206.5 ps | 206.1 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | rise_transition | +0.95% | 1153 ps, 196.8 fF | 729.8 ps | 722.9 ps |
| sg13g2_ebufn_8 Z<-A combinational | cell_fall | -1.01% | 1601 ps, 244.1 fF | 702.6 ps | 709.7 ps |
| sg13g2_ebufn_8 Z<-A combinational | cell_rise | -1.17% | 1105 ps, 24.93 fF | 426.6 ps | 431.7 ps |
| sg13g2_ebufn_8 Z<-A combinational | fall_transition | +0.68% | 1601 ps, 244.1 fF | 312.3 ps | 310.2 ps |
| sg13g2_ebufn_8 Z<-A combinational | rise_transition | -0.29% | 1105 ps, 24.93 fF | 100.3 ps | 100.6 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +341.41% | 71.78 ps, 174.2 fF | 351.2 ps | 79.57 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | -8.23% | 107.7 ps, 121.8 fF | 792 ps | 863.1 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | fall_transition | -0.01% | 41.62 ps, 42.21 fF | 1298 ps | 1299 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | rise_transition | -0.00% | 107.7 ps, 121.8 fF | 2977 ps | 2977 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_fall | -1.01% | 838.9 ps, 222.2 fF | 563.3 ps | 569.1 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_rise | -5.80% | 2264 ps, 24.52 fF | 184.4 ps | 195.8 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | fall_transition | +0.25% | 838.9 ps, 222.2 fF | 279.5 ps | 278.8 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | rise_transition | -1.21% | 2094 ps, 65.57 fF | 428.3 ps | 433.5 ps |
| sg13g2_einvn_2 Z<-A combinational | cell_fall | -0.92% | 989.9 ps, 114.9 fF | 811.8 ps | 819.2 ps |
| sg13g2_einvn_2 Z<-A combinational | cell_rise | -0.06% | 49.95 ps, 26.88 fF | 168.1 ps | 168.2 ps |
| sg13g2_einvn_2 Z<-A combinational | fall_transition | +2.00% | 989.9 ps, 114.9 fF | 603.3 ps | 591.5 ps |
| sg13g2_einvn_2 Z<-A combinational | rise_transition | +1.51% | 518.6 ps, 70.45 fF | 477.4 ps | 470.3 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_fall | +7.77% | 525 ps, 110.8 fF | 125.2 ps | 116.2 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_rise | -2.59% | 1612 ps, 65.51 fF | 422.8 ps | 434 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | fall_transition | +0.22% | 525 ps, 110.8 fF | 2564 ps | 2559 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | rise_transition | +0.03% | 70.16 ps, 7.891 fF | 258.7 ps | 258.6 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | cell_fall | -0.99% | 546.3 ps, 18.03 fF | 303 ps | 306 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | cell_rise | -0.64% | 196.1 ps, 16.71 fF | 180.6 ps | 181.7 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | fall_transition | +0.54% | 546.3 ps, 18.03 fF | 103.4 ps | 102.8 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | rise_transition | +1.23% | 196.1 ps, 16.71 fF | 137.4 ps | 135.7 ps |
| sg13g2_einvn_4 Z<-A combinational | cell_fall | -2.25% | 2322 ps, 82.64 fF | 734.8 ps | 751.7 ps |
| sg13g2_einvn_4 Z<-A combinational | cell_rise | -2.70% | 239.7 ps, 29.03 fF | 174.7 ps | 179.5 ps |
| sg13g2_einvn_4 Z<-A combinational | fall_transition | -1.79% | 2322 ps, 82.64 fF | 593 ps | 603.8 ps |
| sg13g2_einvn_4 Z<-A combinational | rise_transition | +1.59% | 239.7 ps, 29.03 fF | 133.1 ps | 131 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_fall | +2.27% | 1844 ps, 122.3 fF | 518.8 ps | 507.3 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_rise | +13.29% | 50.46 ps, 88.21 fF | 200.7 ps | 177.1 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | fall_transition | +0.59% | 1831 ps, 92.01 fF | 2346 ps | 2332 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | rise_transition | -0.11% | 33.95 ps, 20.78 fF | 612.1 ps | 612.8 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | cell_fall | -1.53% | 1525 ps, 32.5 fF | 419.5 ps | 426.1 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | cell_rise | -2.26% | 1961 ps, 120.5 fF | 831.9 ps | 851.2 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | fall_transition | +0.47% | 1525 ps, 32.5 fF | 110.4 ps | 109.9 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | rise_transition | -0.38% | 1961 ps, 120.5 fF | 670.7 ps | 673.2 ps |
| sg13g2_einvn_8 Z<-A combinational | cell_fall | -1.20% | 164.9 ps, 24.05 fF | 95.91 ps | 97.08 ps |
| sg13g2_einvn_8 Z<-A combinational | cell_rise | -2.60% | 282.1 ps, 60.94 fF | 191.1 ps | 196.2 ps |
| sg13g2_einvn_8 Z<-A combinational | fall_transition | +1.39% | 422.2 ps, 369.3 fF | 433.4 ps | 427.5 ps |
| sg13g2_einvn_8 Z<-A combinational | rise_transition | +0.80% | 282.1 ps, 60.94 fF | 145.2 ps | 144.1 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_fall | -11.61% | 36.98 ps, 107.9 fF | 1065 ps | 1205 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_rise | -2.56% | 2344 ps, 1922 fF | 591.1 ps | 606.7 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | fall_transition | +0.04% | 1809 ps, 591.1 fF | 1.33e+04 ps | 1.329e+04 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | rise_transition | -0.03% | 149.3 ps, 21.78 fF | 786.9 ps | 787.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | cell_fall | -0.75% | 422.9 ps, 241.4 fF | 471.6 ps | 475.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | cell_rise | -2.30% | 1952 ps, 264.4 fF | 863.4 ps | 883.7 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | fall_transition | +0.18% | 422.9 ps, 241.4 fF | 286.8 ps | 286.3 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | rise_transition | -0.42% | 1952 ps, 264.4 fF | 692.2 ps | 695.1 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.00% | 66.62 ps, 1.706 fF | 47.21 ps | 48.18 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.15% | 65.09 ps, 2.212 fF | 51.45 ps | 52.58 ps |
| sg13g2_inv_1 Y<-A combinational | fall_transition | +2.44% | 972.8 ps, 91.35 fF | 538.7 ps | 525.9 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | +2.39% | 65.09 ps, 2.212 fF | 30.13 ps | 29.42 ps |
| sg13g2_inv_16 Y<-A combinational | cell_fall | -3.63% | 940.6 ps, 115.6 fF | 251.9 ps | 261.4 ps |
| sg13g2_inv_16 Y<-A combinational | cell_rise | -0.25% | 63.17 ps, 94.83 fF | 64.51 ps | 64.67 ps |
| sg13g2_inv_16 Y<-A combinational | fall_transition | -3.16% | 940.6 ps, 115.6 fF | 200.3 ps | 206.8 ps |
| sg13g2_inv_16 Y<-A combinational | rise_transition | +2.36% | 63.17 ps, 94.83 fF | 46.49 ps | 45.42 ps |
| sg13g2_inv_2 Y<-A combinational | cell_fall | -1.05% | 590.7 ps, 70.81 fF | 404.9 ps | 409.3 ps |
| sg13g2_inv_2 Y<-A combinational | cell_rise | -3.96% | 253.7 ps, 1.748 fF | 69.47 ps | 72.34 ps |
| sg13g2_inv_2 Y<-A combinational | fall_transition | +0.94% | 213.2 ps, 83.31 fF | 214.4 ps | 212.4 ps |
| sg13g2_inv_2 Y<-A combinational | rise_transition | -3.21% | 253.7 ps, 1.748 fF | 55.01 ps | 56.83 ps |
| sg13g2_inv_4 Y<-A combinational | cell_fall | -5.10% | 140 ps, 10.07 fF | 67.25 ps | 70.86 ps |
| sg13g2_inv_4 Y<-A combinational | cell_rise | -1.44% | 117 ps, 33.42 fF | 98.77 ps | 100.2 ps |
| sg13g2_inv_4 Y<-A combinational | fall_transition | -4.27% | 140 ps, 10.07 fF | 39.89 ps | 41.67 ps |
| sg13g2_inv_4 Y<-A combinational | rise_transition | +1.83% | 117 ps, 33.42 fF | 68.23 ps | 67 ps |
| sg13g2_inv_8 Y<-A combinational | cell_fall | -6.97% | 499.4 ps, 17.34 fF | 114.2 ps | 122.8 ps |
| sg13g2_inv_8 Y<-A combinational | cell_rise | -6.68% | 86.39 ps, 9.654 fF | 44.42 ps | 47.6 ps |
| sg13g2_inv_8 Y<-A combinational | fall_transition | -6.00% | 499.4 ps, 17.34 fF | 91.15 ps | 96.97 ps |
| sg13g2_inv_8 Y<-A combinational | rise_transition | -4.49% | 86.39 ps, 9.654 fF | 27.9 ps | 29.21 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | -0.86% | 880.8 ps, 83.03 fF | 651.2 ps | 656.8 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | -0.54% | 597.1 ps, 17.49 fF | 370.2 ps | 372.2 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | +0.02% | 457.8 ps, 194.4 fF | 971.6 ps | 971.5 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | +0.62% | 597.1 ps, 17.49 fF | 132.6 ps | 131.8 ps |
| sg13g2_mux2_1 X<-A0 combinational | cell_fall | -1.26% | 428.7 ps, 11.87 fF | 359.4 ps | 364 ps |
| sg13g2_mux2_1 X<-A0 combinational | cell_rise | -1.71% | 940 ps, 5.314 fF | 393.6 ps | 400.4 ps |
| sg13g2_mux2_1 X<-A0 combinational | fall_transition | -0.50% | 381.2 ps, 7.608 fF | 85.94 ps | 86.37 ps |
| sg13g2_mux2_1 X<-A0 combinational | rise_transition | -0.70% | 940 ps, 5.314 fF | 96.71 ps | 97.39 ps |
| sg13g2_mux2_1 X<-A1 combinational | cell_fall | -1.41% | 1037 ps, 3.257 fF | 441.8 ps | 448.1 ps |
| sg13g2_mux2_1 X<-A1 combinational | cell_rise | -0.46% | 426.3 ps, 103.2 fF | 718.2 ps | 721.5 ps |
| sg13g2_mux2_1 X<-A1 combinational | fall_transition | -1.95% | 1037 ps, 3.257 fF | 98.6 ps | 100.6 ps |
| sg13g2_mux2_1 X<-A1 combinational | rise_transition | -0.85% | 44.11 ps, 1.598 fF | 39.9 ps | 40.24 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_fall | -1.05% | 1853 ps, 48.75 fF | 761.3 ps | 769.4 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_rise | -1.40% | 472.1 ps, 3.008 fF | 291.2 ps | 295.3 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | fall_transition | -0.50% | 42.11 ps, 2.972 fF | 46.11 ps | 46.34 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | rise_transition | -0.36% | 1447 ps, 7.092 fF | 92.51 ps | 92.85 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_fall | -0.63% | 1655 ps, 85.17 fF | 862.2 ps | 867.7 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_rise | -0.62% | 1636 ps, 99.5 fF | 898 ps | 903.6 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | fall_transition | +0.17% | 91.27 ps, 15.8 fF | 106 ps | 105.9 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | rise_transition | +0.29% | 77.64 ps, 17.64 fF | 127.7 ps | 127.4 ps |
| sg13g2_mux2_1 X<-S combinational | cell_fall | -0.93% | 463.2 ps, 8.061 fF | 391.7 ps | 395.4 ps |
| sg13g2_mux2_1 X<-S combinational | cell_rise | -1.66% | 1721 ps, 13.66 fF | 571.2 ps | 580.9 ps |
| sg13g2_mux2_1 X<-S combinational | fall_transition | -0.29% | 46.64 ps, 3.474 fF | 48.78 ps | 48.92 ps |
| sg13g2_mux2_1 X<-S combinational | rise_transition | +0.72% | 1721 ps, 13.66 fF | 130.8 ps | 129.9 ps |
| sg13g2_mux2_2 X<-A0 combinational | cell_fall | -0.81% | 516.9 ps, 53.17 fF | 498.5 ps | 502.5 ps |
| sg13g2_mux2_2 X<-A0 combinational | cell_rise | -1.17% | 1015 ps, 41.74 fF | 536.6 ps | 543 ps |
| sg13g2_mux2_2 X<-A0 combinational | fall_transition | +0.78% | 516.9 ps, 53.17 fF | 178.2 ps | 176.8 ps |
| sg13g2_mux2_2 X<-A0 combinational | rise_transition | +1.14% | 205 ps, 14.09 fF | 75.71 ps | 74.86 ps |
| sg13g2_mux2_2 X<-A1 combinational | cell_fall | -1.19% | 528.1 ps, 16.94 fF | 415.3 ps | 420.3 ps |
| sg13g2_mux2_2 X<-A1 combinational | cell_rise | -1.46% | 1411 ps, 5.367 fF | 495.1 ps | 502.5 ps |
| sg13g2_mux2_2 X<-A1 combinational | fall_transition | +0.38% | 1060 ps, 56.71 fF | 201.7 ps | 200.9 ps |
| sg13g2_mux2_2 X<-A1 combinational | rise_transition | -3.31% | 1411 ps, 5.367 fF | 109 ps | 112.7 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_fall | -1.64% | 840.9 ps, 2.02 fF | 427 ps | 434.1 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_rise | -0.38% | 553.4 ps, 168.4 fF | 710.8 ps | 713.5 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | fall_transition | -1.51% | 162.7 ps, 3.175 fF | 46.81 ps | 47.53 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | rise_transition | +0.07% | 272.5 ps, 55.87 fF | 192.3 ps | 192.1 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_fall | -0.85% | 2269 ps, 4.587 fF | 624.6 ps | 629.9 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_rise | -0.97% | 1552 ps, 18.3 fF | 518.6 ps | 523.7 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | fall_transition | -1.32% | 106.1 ps, 2.44 fF | 44.82 ps | 45.42 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | rise_transition | +0.20% | 1552 ps, 18.3 fF | 82.2 ps | 82.03 ps |
| sg13g2_mux2_2 X<-S combinational | cell_fall | -0.63% | 567.2 ps, 16.57 fF | 449.4 ps | 452.2 ps |
| sg13g2_mux2_2 X<-S combinational | cell_rise | +0.47% | 835.8 ps, 3.469 fF | 402.4 ps | 400.5 ps |
| sg13g2_mux2_2 X<-S combinational | fall_transition | -0.40% | 87.38 ps, 11.59 fF | 69.02 ps | 69.3 ps |
| sg13g2_mux2_2 X<-S combinational | rise_transition | -1.57% | 835.8 ps, 3.469 fF | 55.97 ps | 56.86 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.36% | 251.9 ps, 6.394 fF | 166.9 ps | 171 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -1.43% | 189.6 ps, 1.382 fF | 86.42 ps | 87.68 ps |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | +0.46% | 251.9 ps, 6.394 fF | 110.5 ps | 110 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -1.06% | 189.6 ps, 1.382 fF | 58.37 ps | 59 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -2.37% | 980.7 ps, 5.183 fF | 311.5 ps | 319.1 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.50% | 1560 ps, 20.49 fF | 567.7 ps | 582.2 ps |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | -1.53% | 980.7 ps, 5.183 fF | 195 ps | 198.1 ps |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | -2.04% | 1560 ps, 20.49 fF | 437.9 ps | 447 ps |
| sg13g2_nand2_2 Y<-A combinational | cell_fall | -3.28% | 131.2 ps, 4.351 fF | 85.59 ps | 88.49 ps |
| sg13g2_nand2_2 Y<-A combinational | cell_rise | -4.00% | 1747 ps, 28.49 fF | 462.2 ps | 481.5 ps |
| sg13g2_nand2_2 Y<-A combinational | fall_transition | +1.39% | 162.7 ps, 31.69 fF | 167.1 ps | 164.8 ps |
| sg13g2_nand2_2 Y<-A combinational | rise_transition | -2.96% | 1747 ps, 28.49 fF | 408.2 ps | 420.7 ps |
| sg13g2_nand2_2 Y<-B combinational | cell_fall | -2.94% | 938.2 ps, 12.85 fF | 312.4 ps | 321.9 ps |
| sg13g2_nand2_2 Y<-B combinational | cell_rise | -0.63% | 1164 ps, 191.4 fF | 962.7 ps | 968.8 ps |
| sg13g2_nand2_2 Y<-B combinational | fall_transition | -1.95% | 938.2 ps, 12.85 fF | 198.2 ps | 202.1 ps |
| sg13g2_nand2_2 Y<-B combinational | rise_transition | +1.21% | 1164 ps, 191.4 fF | 703.6 ps | 695.1 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_fall | -0.53% | 1042 ps, 59.61 fF | 712.9 ps | 716.7 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_rise | -0.78% | 1504 ps, 30.22 fF | 514.9 ps | 519 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | fall_transition | +0.05% | 154.4 ps, 14.68 fF | 159.2 ps | 159.1 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | rise_transition | +0.68% | 1504 ps, 30.22 fF | 219.8 ps | 218.3 ps |
| sg13g2_nand2b_1 Y<-B combinational | cell_fall | -0.48% | 158 ps, 3.663 fF | 128.5 ps | 129.1 ps |
| sg13g2_nand2b_1 Y<-B combinational | cell_rise | -2.31% | 2297 ps, 13.25 fF | 557.4 ps | 570.6 ps |
| sg13g2_nand2b_1 Y<-B combinational | fall_transition | +0.70% | 158 ps, 3.663 fF | 66.91 ps | 66.44 ps |
| sg13g2_nand2b_1 Y<-B combinational | rise_transition | -1.93% | 2297 ps, 13.25 fF | 489.6 ps | 499.2 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_fall | -1.16% | 212.8 ps, 3.944 fF | 207.8 ps | 210.2 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_rise | -1.09% | 727.6 ps, 14.21 fF | 353.6 ps | 357.5 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | fall_transition | +1.01% | 212.8 ps, 3.944 fF | 43.18 ps | 42.75 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | rise_transition | +0.51% | 727.6 ps, 14.21 fF | 85.46 ps | 85.02 ps |
| sg13g2_nand2b_2 Y<-B combinational | cell_fall | -0.06% | 43.36 ps, 16.12 fF | 99.59 ps | 99.65 ps |
| sg13g2_nand2b_2 Y<-B combinational | cell_rise | -3.41% | 500.6 ps, 34.24 fF | 281.6 ps | 291.5 ps |
| sg13g2_nand2b_2 Y<-B combinational | fall_transition | +1.18% | 735.4 ps, 149.3 fF | 725.3 ps | 716.9 ps |
| sg13g2_nand2b_2 Y<-B combinational | rise_transition | +5.08% | 35.44 ps, 5.497 fF | 30.14 ps | 28.68 ps |
| sg13g2_nand3_1 Y<-A combinational | cell_fall | -1.86% | 2219 ps, 6.952 fF | 550.2 ps | 560.6 ps |
| sg13g2_nand3_1 Y<-A combinational | cell_rise | -2.30% | 1739 ps, 35.52 fF | 753.3 ps | 771 ps |
| sg13g2_nand3_1 Y<-A combinational | fall_transition | -1.66% | 2219 ps, 6.952 fF | 462.8 ps | 470.6 ps |
| sg13g2_nand3_1 Y<-A combinational | rise_transition | +2.00% | 1703 ps, 217 fF | 1439 ps | 1411 ps |
| sg13g2_nand3_1 Y<-B combinational | cell_fall | -2.62% | 1608 ps, 16.83 fF | 690.2 ps | 708.8 ps |
| sg13g2_nand3_1 Y<-B combinational | cell_rise | -1.50% | 306.5 ps, 6.312 fF | 177.4 ps | 180.1 ps |
| sg13g2_nand3_1 Y<-B combinational | fall_transition | -1.58% | 1608 ps, 16.83 fF | 466 ps | 473.4 ps |
| sg13g2_nand3_1 Y<-B combinational | rise_transition | -0.78% | 306.5 ps, 6.312 fF | 113.7 ps | 114.6 ps |
| sg13g2_nand3_1 Y<-C combinational | cell_fall | -0.08% | 128.8 ps, 29.1 fF | 415.2 ps | 415.6 ps |
| sg13g2_nand3_1 Y<-C combinational | cell_rise | -0.32% | 917 ps, 95.24 fF | 866.2 ps | 869 ps |
| sg13g2_nand3_1 Y<-C combinational | fall_transition | +0.00% | 107.6 ps, 236.7 fF | 3111 ps | 3111 ps |
| sg13g2_nand3_1 Y<-C combinational | rise_transition | +1.95% | 917 ps, 95.24 fF | 674.5 ps | 661.7 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_fall | -1.19% | 873.3 ps, 5.063 fF | 349.4 ps | 353.6 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_rise | -0.41% | 990.1 ps, 160.5 fF | 1010 ps | 1014 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | fall_transition | +0.79% | 2367 ps, 7.551 fF | 180.3 ps | 178.9 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | rise_transition | +0.03% | 569.6 ps, 142.6 fF | 906 ps | 905.7 ps |
| sg13g2_nand3b_1 Y<-B combinational | cell_fall | -0.01% | 307.7 ps, 89.31 fF | 1069 ps | 1069 ps |
| sg13g2_nand3b_1 Y<-B combinational | cell_rise | -2.26% | 224.9 ps, 6.93 fF | 153.5 ps | 157.1 ps |
| sg13g2_nand3b_1 Y<-B combinational | fall_transition | +0.13% | 1570 ps, 239.8 fF | 3159 ps | 3155 ps |
| sg13g2_nand3b_1 Y<-B combinational | rise_transition | +1.05% | 1089 ps, 55.4 fF | 512.3 ps | 507 ps |
| sg13g2_nand3b_1 Y<-C combinational | cell_fall | -0.18% | 113.9 ps, 1.664 fF | 138.9 ps | 139.1 ps |
| sg13g2_nand3b_1 Y<-C combinational | cell_rise | -2.27% | 930.6 ps, 28.77 fF | 526.2 ps | 538.4 ps |
| sg13g2_nand3b_1 Y<-C combinational | fall_transition | +0.70% | 113.9 ps, 1.664 fF | 72.93 ps | 72.42 ps |
| sg13g2_nand3b_1 Y<-C combinational | rise_transition | +2.10% | 986.3 ps, 87.17 fF | 644.7 ps | 631.4 ps |
| sg13g2_nand4_1 Y<-A combinational | cell_fall | -2.05% | 919.9 ps, 11.7 fF | 514.5 ps | 525.2 ps |
| sg13g2_nand4_1 Y<-A combinational | cell_rise | -0.09% | 27.86 ps, 7.029 fF | 70.07 ps | 70.13 ps |
| sg13g2_nand4_1 Y<-A combinational | fall_transition | -0.75% | 919.9 ps, 11.7 fF | 394.8 ps | 397.8 ps |
| sg13g2_nand4_1 Y<-A combinational | rise_transition | -0.01% | 27.86 ps, 7.029 fF | 70.41 ps | 70.42 ps |
| sg13g2_nand4_1 Y<-B combinational | cell_fall | -0.05% | 119.8 ps, 14.74 fF | 337.7 ps | 337.9 ps |
| sg13g2_nand4_1 Y<-B combinational | cell_rise | -1.05% | 146.9 ps, 3.378 fF | 111.9 ps | 113.1 ps |
| sg13g2_nand4_1 Y<-B combinational | fall_transition | +0.03% | 1669 ps, 251 fF | 4347 ps | 4346 ps |
| sg13g2_nand4_1 Y<-B combinational | rise_transition | +1.48% | 146.9 ps, 3.378 fF | 67.4 ps | 66.41 ps |
| sg13g2_nand4_1 Y<-C combinational | cell_fall | -0.94% | 436.7 ps, 4.914 fF | 318.5 ps | 321.5 ps |
| sg13g2_nand4_1 Y<-C combinational | cell_rise | -1.78% | 1472 ps, 8.57 fF | 439.6 ps | 447.6 ps |
| sg13g2_nand4_1 Y<-C combinational | fall_transition | +0.99% | 436.7 ps, 4.914 fF | 185.1 ps | 183.3 ps |
| sg13g2_nand4_1 Y<-C combinational | rise_transition | +2.03% | 128.4 ps, 2.456 fF | 62.43 ps | 61.19 ps |
| sg13g2_nand4_1 Y<-D combinational | cell_fall | -0.99% | 2337 ps, 2.483 fF | 538 ps | 543.4 ps |
| sg13g2_nand4_1 Y<-D combinational | cell_rise | -0.11% | 120.3 ps, 18.27 fF | 176.6 ps | 176.8 ps |
| sg13g2_nand4_1 Y<-D combinational | fall_transition | -0.28% | 2337 ps, 2.483 fF | 331.3 ps | 332.2 ps |
| sg13g2_nand4_1 Y<-D combinational | rise_transition | +0.39% | 120.3 ps, 18.27 fF | 158 ps | 157.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.27% | 1796 ps, 75.28 fF | 1042 ps | 1067 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -2.10% | 804.9 ps, 1.485 fF | 215 ps | 219.6 ps |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | -1.37% | 1997 ps, 36.26 fF | 567.1 ps | 575 ps |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | -1.11% | 804.9 ps, 1.485 fF | 145.8 ps | 147.4 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.20% | 2195 ps, 8.385 fF | 427.3 ps | 436.9 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -2.04% | 294.8 ps, 2.509 fF | 148.3 ps | 151.4 ps |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | +2.60% | 81.9 ps, 5.945 fF | 44.91 ps | 43.77 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -1.56% | 294.8 ps, 2.509 fF | 109.8 ps | 111.5 ps |
| sg13g2_nor2_2 Y<-A combinational | cell_fall | -2.23% | 873.6 ps, 28.43 fF | 358.6 ps | 366.8 ps |
| sg13g2_nor2_2 Y<-A combinational | cell_rise | -1.94% | 2164 ps, 20.2 fF | 524.4 ps | 534.7 ps |
| sg13g2_nor2_2 Y<-A combinational | fall_transition | +6.22% | 41.68 ps, 1.469 fF | 19.83 ps | 18.67 ps |
| sg13g2_nor2_2 Y<-A combinational | rise_transition | -1.37% | 2164 ps, 20.2 fF | 430 ps | 436 ps |
| sg13g2_nor2_2 Y<-B combinational | cell_fall | -2.84% | 1688 ps, 7.675 fF | 262 ps | 269.6 ps |
| sg13g2_nor2_2 Y<-B combinational | cell_rise | -0.81% | 748.2 ps, 70.63 fF | 635.7 ps | 640.9 ps |
| sg13g2_nor2_2 Y<-B combinational | fall_transition | +2.31% | 73.95 ps, 11.62 fF | 40.55 ps | 39.64 ps |
| sg13g2_nor2_2 Y<-B combinational | rise_transition | +1.41% | 87.6 ps, 7.355 fF | 73.06 ps | 72.05 ps |
| sg13g2_nor2b_1 Y<-A combinational | cell_fall | -2.89% | 859.4 ps, 8.065 fF | 273.4 ps | 281.6 ps |
| sg13g2_nor2b_1 Y<-A combinational | cell_rise | -2.89% | 933.2 ps, 7.474 fF | 342.5 ps | 352.7 ps |
| sg13g2_nor2b_1 Y<-A combinational | fall_transition | -2.23% | 859.4 ps, 8.065 fF | 204 ps | 208.6 ps |
| sg13g2_nor2b_1 Y<-A combinational | rise_transition | -2.39% | 933.2 ps, 7.474 fF | 280.8 ps | 287.7 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_fall | -0.79% | 1456 ps, 28.83 fF | 471.6 ps | 475.4 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_rise | -1.29% | 1032 ps, 2.456 fF | 361.6 ps | 366.3 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | fall_transition | +0.52% | 1456 ps, 28.83 fF | 181.8 ps | 180.8 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | rise_transition | +0.50% | 1032 ps, 2.456 fF | 76.2 ps | 75.82 ps |
| sg13g2_nor2b_2 Y<-A combinational | cell_fall | -4.23% | 2253 ps, 3.927 fF | 231.4 ps | 241.6 ps |
| sg13g2_nor2b_2 Y<-A combinational | cell_rise | +0.01% | 197.7 ps, 61.95 fF | 386 ps | 386 ps |
| sg13g2_nor2b_2 Y<-A combinational | fall_transition | +7.83% | 46.29 ps, 3.539 fF | 21.05 ps | 19.52 ps |
| sg13g2_nor2b_2 Y<-A combinational | rise_transition | +0.10% | 197.7 ps, 61.95 fF | 410.6 ps | 410.1 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_fall | -0.55% | 305.8 ps, 25.86 fF | 260.1 ps | 261.5 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_rise | -0.53% | 1625 ps, 159.1 fF | 1182 ps | 1188 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | fall_transition | +0.46% | 305.8 ps, 25.86 fF | 92.25 ps | 91.82 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | rise_transition | +0.03% | 24.62 ps, 18.31 fF | 139.1 ps | 139.1 ps |
| sg13g2_nor3_1 Y<-A combinational | cell_fall | -2.07% | 988 ps, 31.89 fF | 536.9 ps | 548.3 ps |
| sg13g2_nor3_1 Y<-A combinational | cell_rise | -1.05% | 401.6 ps, 3.044 fF | 263.2 ps | 266 ps |
| sg13g2_nor3_1 Y<-A combinational | fall_transition | -1.22% | 988 ps, 31.89 fF | 339.4 ps | 343.6 ps |
| sg13g2_nor3_1 Y<-A combinational | rise_transition | +0.43% | 1549 ps, 122.7 fF | 2370 ps | 2360 ps |
| sg13g2_nor3_1 Y<-B combinational | cell_fall | -2.63% | 1087 ps, 16.03 fF | 425.2 ps | 436.8 ps |
| sg13g2_nor3_1 Y<-B combinational | cell_rise | -2.50% | 1585 ps, 14.73 fF | 696.4 ps | 714.3 ps |
| sg13g2_nor3_1 Y<-B combinational | fall_transition | -1.98% | 1087 ps, 16.03 fF | 293 ps | 298.9 ps |
| sg13g2_nor3_1 Y<-B combinational | rise_transition | -1.34% | 1585 ps, 14.73 fF | 531 ps | 538.2 ps |
| sg13g2_nor3_1 Y<-C combinational | cell_fall | -2.14% | 2354 ps, 6.14 fF | 384.2 ps | 392.6 ps |
| sg13g2_nor3_1 Y<-C combinational | cell_rise | +0.02% | 983.2 ps, 143.6 fF | 2381 ps | 2380 ps |
| sg13g2_nor3_1 Y<-C combinational | fall_transition | -1.35% | 2354 ps, 6.14 fF | 396.3 ps | 401.8 ps |
| sg13g2_nor3_1 Y<-C combinational | rise_transition | -0.06% | 72.09 ps, 7.29 fF | 205 ps | 205.1 ps |
| sg13g2_nor3_2 Y<-A combinational | cell_fall | -2.40% | 1700 ps, 2.323 fF | 296 ps | 303.3 ps |
| sg13g2_nor3_2 Y<-A combinational | cell_rise | -0.33% | 1656 ps, 140.7 fF | 1506 ps | 1511 ps |
| sg13g2_nor3_2 Y<-A combinational | fall_transition | -2.31% | 1700 ps, 2.323 fF | 240.4 ps | 246.1 ps |
| sg13g2_nor3_2 Y<-A combinational | rise_transition | +0.83% | 1656 ps, 140.7 fF | 1418 ps | 1406 ps |
| sg13g2_nor3_2 Y<-B combinational | cell_fall | -2.04% | 286.2 ps, 12.7 fF | 157.6 ps | 160.9 ps |
| sg13g2_nor3_2 Y<-B combinational | cell_rise | -1.64% | 414.1 ps, 6.809 fF | 237.1 ps | 241.1 ps |
| sg13g2_nor3_2 Y<-B combinational | fall_transition | +1.73% | 772.3 ps, 112.1 fF | 371.5 ps | 365.2 ps |
| sg13g2_nor3_2 Y<-B combinational | rise_transition | -0.94% | 414.1 ps, 6.809 fF | 152.5 ps | 154 ps |
| sg13g2_nor3_2 Y<-C combinational | cell_fall | -3.05% | 1076 ps, 5.988 fF | 207.8 ps | 214.3 ps |
| sg13g2_nor3_2 Y<-C combinational | cell_rise | -1.53% | 270.3 ps, 11.17 fF | 213.8 ps | 217.1 ps |
| sg13g2_nor3_2 Y<-C combinational | fall_transition | -2.13% | 1076 ps, 5.988 fF | 191.3 ps | 195.5 ps |
| sg13g2_nor3_2 Y<-C combinational | rise_transition | +2.10% | 411.9 ps, 26.53 fF | 325.4 ps | 318.7 ps |
| sg13g2_nor4_1 Y<-A combinational | cell_fall | -2.13% | 526 ps, 18.45 fF | 331.3 ps | 338.5 ps |
| sg13g2_nor4_1 Y<-A combinational | cell_rise | -0.84% | 1798 ps, 35.41 fF | 1237 ps | 1248 ps |
| sg13g2_nor4_1 Y<-A combinational | fall_transition | -0.74% | 203 ps, 2.942 fF | 71.83 ps | 72.36 ps |
| sg13g2_nor4_1 Y<-A combinational | rise_transition | +0.81% | 1798 ps, 35.41 fF | 1076 ps | 1067 ps |
| sg13g2_nor4_1 Y<-B combinational | cell_fall | -2.76% | 843 ps, 16.74 fF | 405.6 ps | 417.1 ps |
| sg13g2_nor4_1 Y<-B combinational | cell_rise | -0.40% | 1981 ps, 55.42 fF | 1711 ps | 1718 ps |
| sg13g2_nor4_1 Y<-B combinational | fall_transition | +2.08% | 782 ps, 73.35 fF | 448.2 ps | 439.1 ps |
| sg13g2_nor4_1 Y<-B combinational | rise_transition | +0.94% | 1981 ps, 55.42 fF | 1570 ps | 1556 ps |
| sg13g2_nor4_1 Y<-C combinational | cell_fall | -1.87% | 1062 ps, 29.5 fF | 548.2 ps | 558.6 ps |
| sg13g2_nor4_1 Y<-C combinational | cell_rise | -0.15% | 216.7 ps, 3.082 fF | 260.5 ps | 260.9 ps |
| sg13g2_nor4_1 Y<-C combinational | fall_transition | -1.39% | 734 ps, 2.329 fF | 158.2 ps | 160.4 ps |
| sg13g2_nor4_1 Y<-C combinational | rise_transition | +1.26% | 216.7 ps, 3.082 fF | 194.6 ps | 192.2 ps |
| sg13g2_nor4_1 Y<-D combinational | cell_fall | -0.22% | 1647 ps, 221.9 fF | 1610 ps | 1613 ps |
| sg13g2_nor4_1 Y<-D combinational | cell_rise | -1.13% | 2313 ps, 2.013 fF | 484.2 ps | 489.7 ps |
| sg13g2_nor4_1 Y<-D combinational | fall_transition | +2.20% | 1647 ps, 221.9 fF | 1191 ps | 1166 ps |
| sg13g2_nor4_1 Y<-D combinational | rise_transition | +1.59% | 537.2 ps, 13.12 fF | 468.3 ps | 461 ps |
| sg13g2_nor4_2 Y<-A combinational | cell_fall | -1.11% | 878.7 ps, 153.7 fF | 723.7 ps | 731.8 ps |
| sg13g2_nor4_2 Y<-A combinational | cell_rise | -1.73% | 2035 ps, 10.42 fF | 535.3 ps | 544.7 ps |
| sg13g2_nor4_2 Y<-A combinational | fall_transition | +2.50% | 878.7 ps, 153.7 fF | 481.3 ps | 469.5 ps |
| sg13g2_nor4_2 Y<-A combinational | rise_transition | -0.18% | 1404 ps, 33.45 fF | 583 ps | 584.1 ps |
| sg13g2_nor4_2 Y<-B combinational | cell_fall | -1.10% | 383.1 ps, 55.46 fF | 307.7 ps | 311.1 ps |
| sg13g2_nor4_2 Y<-B combinational | cell_rise | -1.97% | 1602 ps, 12.9 fF | 548.3 ps | 559.3 ps |
| sg13g2_nor4_2 Y<-B combinational | fall_transition | +1.79% | 383.1 ps, 55.46 fF | 192.5 ps | 189.2 ps |
| sg13g2_nor4_2 Y<-B combinational | rise_transition | +1.08% | 965.8 ps, 39.19 fF | 620.5 ps | 613.8 ps |
| sg13g2_nor4_2 Y<-C combinational | cell_fall | -2.02% | 1534 ps, 43.47 fF | 575.7 ps | 587.5 ps |
| sg13g2_nor4_2 Y<-C combinational | cell_rise | -0.68% | 1389 ps, 50.34 fF | 982.9 ps | 989.6 ps |
| sg13g2_nor4_2 Y<-C combinational | fall_transition | -1.44% | 1534 ps, 43.47 fF | 409.5 ps | 415.5 ps |
| sg13g2_nor4_2 Y<-C combinational | rise_transition | +0.39% | 1389 ps, 50.34 fF | 812.1 ps | 809 ps |
| sg13g2_nor4_2 Y<-D combinational | cell_fall | -2.47% | 1137 ps, 37.32 fF | 444.9 ps | 456.1 ps |
| sg13g2_nor4_2 Y<-D combinational | cell_rise | -2.19% | 269.2 ps, 3.188 fF | 173.7 ps | 177.6 ps |
| sg13g2_nor4_2 Y<-D combinational | fall_transition | +2.39% | 117 ps, 16.09 fF | 60.35 ps | 58.94 ps |
| sg13g2_nor4_2 Y<-D combinational | rise_transition | +0.60% | 1860 ps, 64.67 fF | 1081 ps | 1075 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_fall | -2.00% | 1495 ps, 7.435 fF | 435.7 ps | 444.6 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_rise | -0.01% | 264.9 ps, 163.4 fF | 1915 ps | 1915 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | fall_transition | -1.58% | 1495 ps, 7.435 fF | 298.6 ps | 303.4 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | rise_transition | +0.04% | 1052 ps, 159.1 fF | 2366 ps | 2365 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_fall | -2.60% | 1693 ps, 2.437 fF | 281.5 ps | 289 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_rise | -0.83% | 2281 ps, 3.66 fF | 531.4 ps | 535.8 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | fall_transition | -2.02% | 1693 ps, 2.437 fF | 250.5 ps | 255.7 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | rise_transition | -0.86% | 2281 ps, 3.66 fF | 415.4 ps | 419 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_fall | -0.97% | 1168 ps, 36.46 fF | 703.9 ps | 710.8 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_rise | -2.64% | 243.1 ps, 2.021 fF | 112.4 ps | 115.5 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | fall_transition | +1.82% | 162.5 ps, 6.851 fF | 98.74 ps | 96.97 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | rise_transition | -2.26% | 243.1 ps, 2.021 fF | 75.2 ps | 76.94 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_fall | +0.04% | 32.66 ps, 2.341 fF | 75.44 ps | 75.41 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_rise | -2.01% | 1485 ps, 52.49 fF | 896.3 ps | 914.7 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | fall_transition | +1.03% | 2150 ps, 254.3 fF | 2410 ps | 2386 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | rise_transition | +0.85% | 735.2 ps, 34.35 fF | 374.4 ps | 371.2 ps |
| sg13g2_or2_1 X<-A combinational | cell_fall | -0.97% | 918.6 ps, 41.94 fF | 546.7 ps | 552 ps |
| sg13g2_or2_1 X<-A combinational | cell_rise | -1.43% | 439.4 ps, 4.769 fF | 257.3 ps | 261 ps |
| sg13g2_or2_1 X<-A combinational | fall_transition | +1.04% | 269.5 ps, 3.301 fF | 48.34 ps | 47.84 ps |
| sg13g2_or2_1 X<-A combinational | rise_transition | +0.73% | 439.4 ps, 4.769 fF | 54.24 ps | 53.85 ps |
| sg13g2_or2_1 X<-B combinational | cell_fall | -0.92% | 2306 ps, 19.34 fF | 616.8 ps | 622.5 ps |
| sg13g2_or2_1 X<-B combinational | cell_rise | -0.50% | 254 ps, 49.7 fF | 383.8 ps | 385.7 ps |
| sg13g2_or2_1 X<-B combinational | fall_transition | +0.40% | 2306 ps, 19.34 fF | 168.4 ps | 167.7 ps |
| sg13g2_or2_1 X<-B combinational | rise_transition | +0.27% | 302.6 ps, 9.355 fF | 75.78 ps | 75.57 ps |
| sg13g2_or2_2 X<-A combinational | cell_fall | -1.29% | 1057 ps, 10.03 fF | 475.7 ps | 481.9 ps |
| sg13g2_or2_2 X<-A combinational | cell_rise | -0.47% | 91.06 ps, 1.705 fF | 127.1 ps | 127.7 ps |
| sg13g2_or2_2 X<-A combinational | fall_transition | -0.35% | 38.41 ps, 13.55 fF | 73.7 ps | 73.96 ps |
| sg13g2_or2_2 X<-A combinational | rise_transition | +0.28% | 28.99 ps, 26.14 fF | 96.71 ps | 96.44 ps |
| sg13g2_or2_2 X<-B combinational | cell_fall | -0.78% | 139.4 ps, 2.823 fF | 209.3 ps | 210.9 ps |
| sg13g2_or2_2 X<-B combinational | cell_rise | -0.95% | 895.1 ps, 101 fF | 584 ps | 589.6 ps |
| sg13g2_or2_2 X<-B combinational | fall_transition | -1.21% | 139.4 ps, 2.823 fF | 46.45 ps | 47.01 ps |
| sg13g2_or2_2 X<-B combinational | rise_transition | +0.28% | 35.19 ps, 9.628 fF | 47.19 ps | 47.06 ps |
| sg13g2_or3_1 X<-A combinational | cell_fall | -0.80% | 1109 ps, 21.75 fF | 564.4 ps | 568.9 ps |
| sg13g2_or3_1 X<-A combinational | cell_rise | -1.76% | 899 ps, 5.75 fF | 410.6 ps | 417.9 ps |
| sg13g2_or3_1 X<-A combinational | fall_transition | +0.04% | 1109 ps, 21.75 fF | 159.7 ps | 159.6 ps |
| sg13g2_or3_1 X<-A combinational | rise_transition | +1.01% | 204.8 ps, 7.06 fF | 62.13 ps | 61.51 ps |
| sg13g2_or3_1 X<-B combinational | cell_fall | -1.05% | 2244 ps, 18.33 fF | 678.2 ps | 685.4 ps |
| sg13g2_or3_1 X<-B combinational | cell_rise | -1.06% | 850.1 ps, 29.11 fF | 484.1 ps | 489.3 ps |
| sg13g2_or3_1 X<-B combinational | fall_transition | -0.85% | 1400 ps, 6.708 fF | 105.4 ps | 106.3 ps |
| sg13g2_or3_1 X<-B combinational | rise_transition | +0.36% | 850.1 ps, 29.11 fF | 199.9 ps | 199.2 ps |
| sg13g2_or3_1 X<-C combinational | cell_fall | -1.51% | 809.4 ps, 3.07 fF | 385.4 ps | 391.3 ps |
| sg13g2_or3_1 X<-C combinational | cell_rise | -0.34% | 561.4 ps, 100.5 fF | 699.8 ps | 702.2 ps |
| sg13g2_or3_1 X<-C combinational | fall_transition | -0.82% | 809.4 ps, 3.07 fF | 74.76 ps | 75.38 ps |
| sg13g2_or3_1 X<-C combinational | rise_transition | +0.09% | 309.6 ps, 31.43 fF | 208.8 ps | 208.6 ps |
| sg13g2_or3_2 X<-A combinational | cell_fall | -0.59% | 159.4 ps, 6.13 fF | 318.1 ps | 320 ps |
| sg13g2_or3_2 X<-A combinational | cell_rise | -1.06% | 1555 ps, 70.16 fF | 735.1 ps | 743 ps |
| sg13g2_or3_2 X<-A combinational | fall_transition | -0.92% | 159.4 ps, 6.13 fF | 68.54 ps | 69.18 ps |
| sg13g2_or3_2 X<-A combinational | rise_transition | +0.55% | 1555 ps, 70.16 fF | 247.1 ps | 245.8 ps |
| sg13g2_or3_2 X<-B combinational | cell_fall | -0.89% | 487.3 ps, 22.95 fF | 461 ps | 465.2 ps |
| sg13g2_or3_2 X<-B combinational | cell_rise | -0.84% | 1768 ps, 240.4 fF | 1105 ps | 1114 ps |
| sg13g2_or3_2 X<-B combinational | fall_transition | +0.98% | 487.3 ps, 22.95 fF | 115.8 ps | 114.6 ps |
| sg13g2_or3_2 X<-B combinational | rise_transition | +0.24% | 33.95 ps, 37.56 fF | 131.7 ps | 131.4 ps |
| sg13g2_or3_2 X<-C combinational | cell_fall | -0.13% | 91.88 ps, 99.89 fF | 473.6 ps | 474.2 ps |
| sg13g2_or3_2 X<-C combinational | cell_rise | -0.59% | 278.1 ps, 37.51 fF | 292.7 ps | 294.4 ps |
| sg13g2_or3_2 X<-C combinational | fall_transition | +0.14% | 91.88 ps, 99.89 fF | 289.1 ps | 288.7 ps |
| sg13g2_or3_2 X<-C combinational | rise_transition | +0.74% | 278.1 ps, 37.51 fF | 132 ps | 131 ps |
| sg13g2_or4_1 X<-A combinational | cell_fall | -1.00% | 2256 ps, 12.66 fF | 739.5 ps | 747 ps |
| sg13g2_or4_1 X<-A combinational | cell_rise | -1.16% | 1860 ps, 48.27 fF | 828.5 ps | 838.2 ps |
| sg13g2_or4_1 X<-A combinational | fall_transition | -0.59% | 210.8 ps, 5.419 fF | 84.1 ps | 84.6 ps |
| sg13g2_or4_1 X<-A combinational | rise_transition | +2.36% | 235.4 ps, 3.202 fF | 42.21 ps | 41.24 ps |
| sg13g2_or4_1 X<-B combinational | cell_fall | -0.86% | 874.2 ps, 37.32 fF | 705.5 ps | 711.6 ps |
| sg13g2_or4_1 X<-B combinational | cell_rise | -0.12% | 260.1 ps, 256.9 fF | 1327 ps | 1329 ps |
| sg13g2_or4_1 X<-B combinational | fall_transition | -0.62% | 128.6 ps, 3.166 fF | 71.16 ps | 71.61 ps |
| sg13g2_or4_1 X<-B combinational | rise_transition | +0.06% | 164.9 ps, 21.95 fF | 152.1 ps | 152 ps |
| sg13g2_or4_1 X<-C combinational | cell_fall | -1.23% | 789.6 ps, 6.457 fF | 511.8 ps | 518.2 ps |
| sg13g2_or4_1 X<-C combinational | cell_rise | -0.42% | 2269 ps, 119.4 fF | 1123 ps | 1127 ps |
| sg13g2_or4_1 X<-C combinational | fall_transition | -0.51% | 64.26 ps, 5.072 fF | 82.24 ps | 82.67 ps |
| sg13g2_or4_1 X<-C combinational | rise_transition | +0.03% | 2269 ps, 119.4 fF | 757.6 ps | 757.4 ps |
| sg13g2_or4_1 X<-D combinational | cell_fall | -1.66% | 888.7 ps, 1.948 fF | 449.4 ps | 456.9 ps |
| sg13g2_or4_1 X<-D combinational | cell_rise | -1.39% | 799.5 ps, 9.232 fF | 363.4 ps | 368.5 ps |
| sg13g2_or4_1 X<-D combinational | fall_transition | -1.03% | 888.7 ps, 1.948 fF | 80.74 ps | 81.58 ps |
| sg13g2_or4_1 X<-D combinational | rise_transition | -0.69% | 2376 ps, 8.361 fF | 134.6 ps | 135.5 ps |
| sg13g2_or4_2 X<-A combinational | cell_fall | -0.72% | 490.2 ps, 33.04 fF | 608.8 ps | 613.2 ps |
| sg13g2_or4_2 X<-A combinational | cell_rise | -0.90% | 766.9 ps, 61.41 fF | 559.4 ps | 564.4 ps |
| sg13g2_or4_2 X<-A combinational | fall_transition | +0.21% | 909.9 ps, 312.2 fF | 817.2 ps | 815.6 ps |
| sg13g2_or4_2 X<-A combinational | rise_transition | +0.40% | 766.9 ps, 61.41 fF | 211.5 ps | 210.7 ps |
| sg13g2_or4_2 X<-B combinational | cell_fall | -0.09% | 45.43 ps, 150.1 fF | 730.1 ps | 730.7 ps |
| sg13g2_or4_2 X<-B combinational | cell_rise | -1.87% | 1713 ps, 30.04 fF | 682.1 ps | 695 ps |
| sg13g2_or4_2 X<-B combinational | fall_transition | +0.13% | 45.43 ps, 150.1 fF | 428.9 ps | 428.4 ps |
| sg13g2_or4_2 X<-B combinational | rise_transition | +1.02% | 1713 ps, 30.04 fF | 148.2 ps | 146.8 ps |
| sg13g2_or4_2 X<-C combinational | cell_fall | -1.36% | 2121 ps, 4.269 fF | 750.7 ps | 761.1 ps |
| sg13g2_or4_2 X<-C combinational | cell_rise | -1.97% | 1911 ps, 11.37 fF | 618.3 ps | 630.8 ps |
| sg13g2_or4_2 X<-C combinational | fall_transition | -1.57% | 2121 ps, 4.269 fF | 129.4 ps | 131.5 ps |
| sg13g2_or4_2 X<-C combinational | rise_transition | -1.63% | 1911 ps, 11.37 fF | 115 ps | 117 ps |
| sg13g2_or4_2 X<-D combinational | cell_fall | -0.90% | 1822 ps, 164 fF | 1107 ps | 1117 ps |
| sg13g2_or4_2 X<-D combinational | cell_rise | -0.92% | 45.13 ps, 2.312 fF | 109.7 ps | 110.8 ps |
| sg13g2_or4_2 X<-D combinational | fall_transition | +0.15% | 1822 ps, 164 fF | 481.1 ps | 480.3 ps |
| sg13g2_or4_2 X<-D combinational | rise_transition | +1.62% | 294.3 ps, 12.32 fF | 60.73 ps | 59.76 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | -1.15% | 256.9 ps, 8.471 fF | 223.4 ps | 226 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | -0.95% | 400.9 ps, 9.044 fF | 283.2 ps | 285.9 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | +0.71% | 256.9 ps, 8.471 fF | 61.56 ps | 61.13 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | +0.16% | 400.9 ps, 9.044 fF | 80.36 ps | 80.23 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_fall | -2.04% | 846.7 ps, 5.052 fF | 333 ps | 339.9 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_rise | -0.14% | 78.3 ps, 17.5 fF | 262.3 ps | 262.7 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | fall_transition | -1.08% | 846.7 ps, 5.052 fF | 180.1 ps | 182.1 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | rise_transition | -0.01% | 78.3 ps, 17.5 fF | 271 ps | 271 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_fall | -0.56% | 1615 ps, 98.94 fF | 1117 ps | 1123 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_rise | -1.16% | 1064 ps, 13.93 fF | 440.7 ps | 445.9 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | fall_transition | +0.01% | 1615 ps, 98.94 fF | 914 ps | 913.8 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | rise_transition | +1.08% | 1064 ps, 13.93 fF | 126.7 ps | 125.4 ps |
| sg13g2_xnor2_1 Y<-A combinational | cell_fall | -0.21% | 26.95 ps, 1.996 fF | 120.1 ps | 120.3 ps |
| sg13g2_xnor2_1 Y<-A combinational | cell_rise | -2.32% | 911.8 ps, 15.93 fF | 493.8 ps | 505.5 ps |
| sg13g2_xnor2_1 Y<-A combinational | fall_transition | -0.17% | 26.95 ps, 1.996 fF | 57.84 ps | 57.93 ps |
| sg13g2_xnor2_1 Y<-A combinational | rise_transition | -0.39% | 911.8 ps, 15.93 fF | 341.9 ps | 343.3 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_fall | -1.25% | 257 ps, 4.85 fF | 174.8 ps | 177 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_rise | -0.10% | 90.88 ps, 5.643 fF | 142.8 ps | 142.9 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | fall_transition | +0.81% | 257 ps, 4.85 fF | 87.65 ps | 86.94 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | rise_transition | +1.05% | 561.3 ps, 35.31 fF | 512.3 ps | 507 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_fall | -1.00% | 1811 ps, 25.32 fF | 600.9 ps | 606.9 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_rise | -0.86% | 431 ps, 31.53 fF | 380.7 ps | 384 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | fall_transition | +0.66% | 545.3 ps, 3.544 fF | 77.14 ps | 76.64 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | rise_transition | +0.20% | 49.41 ps, 17.53 fF | 131.7 ps | 131.4 ps |
| sg13g2_xnor2_1 Y<-B combinational | cell_fall | -0.81% | 568.9 ps, 6.283 fF | 311.5 ps | 314 ps |
| sg13g2_xnor2_1 Y<-B combinational | cell_rise | -0.77% | 2321 ps, 3.429 fF | 497 ps | 500.9 ps |
| sg13g2_xnor2_1 Y<-B combinational | fall_transition | -0.81% | 568.9 ps, 6.283 fF | 143.9 ps | 145 ps |
| sg13g2_xnor2_1 Y<-B combinational | rise_transition | +1.04% | 162.3 ps, 2.118 fF | 89.54 ps | 88.62 ps |
| sg13g2_xor2_1 X<-A combinational when !B | cell_fall | -1.56% | 1975 ps, 2.884 fF | 446.6 ps | 453.7 ps |
| sg13g2_xor2_1 X<-A combinational when !B | cell_rise | -0.39% | 1611 ps, 116.2 fF | 1525 ps | 1531 ps |
| sg13g2_xor2_1 X<-A combinational when !B | fall_transition | -1.53% | 1975 ps, 2.884 fF | 92.4 ps | 93.84 ps |
| sg13g2_xor2_1 X<-A combinational when !B | rise_transition | -0.02% | 83.5 ps, 14.09 fF | 211.9 ps | 211.9 ps |
| sg13g2_xor2_1 X<-A combinational when B | cell_fall | -0.33% | 149.6 ps, 3.032 fF | 134.4 ps | 134.8 ps |
| sg13g2_xor2_1 X<-A combinational when B | cell_rise | -2.01% | 1473 ps, 6.217 fF | 439.5 ps | 448.6 ps |
| sg13g2_xor2_1 X<-A combinational when B | fall_transition | +1.14% | 149.6 ps, 3.032 fF | 70.18 ps | 69.39 ps |
| sg13g2_xor2_1 X<-A combinational when B | rise_transition | -1.46% | 1473 ps, 6.217 fF | 301.5 ps | 306 ps |
| sg13g2_xor2_1 X<-A combinational | cell_fall | -0.55% | 311.4 ps, 6.857 fF | 265.8 ps | 267.3 ps |
| sg13g2_xor2_1 X<-A combinational | cell_rise | -0.14% | 497.1 ps, 208.7 fF | 2161 ps | 2164 ps |
| sg13g2_xor2_1 X<-A combinational | fall_transition | +0.61% | 311.4 ps, 6.857 fF | 120.1 ps | 119.3 ps |
| sg13g2_xor2_1 X<-A combinational | rise_transition | -0.00% | 32.08 ps, 51.71 fF | 692.8 ps | 692.8 ps |
| sg13g2_xor2_1 X<-B combinational when !A | cell_fall | -0.82% | 1409 ps, 21.09 fF | 489.8 ps | 493.8 ps |
| sg13g2_xor2_1 X<-B combinational when !A | cell_rise | -0.78% | 240.7 ps, 1.954 fF | 203.6 ps | 205.3 ps |
| sg13g2_xor2_1 X<-B combinational when !A | fall_transition | +0.70% | 277.8 ps, 19.21 fF | 123 ps | 122.1 ps |
| sg13g2_xor2_1 X<-B combinational when !A | rise_transition | +0.48% | 240.7 ps, 1.954 fF | 72.35 ps | 72 ps |
| sg13g2_xor2_1 X<-B combinational when A | cell_fall | +0.02% | 593.6 ps, 47.76 fF | 617.1 ps | 616.9 ps |
| sg13g2_xor2_1 X<-B combinational when A | cell_rise | -0.41% | 110.7 ps, 1.354 fF | 112.9 ps | 113.4 ps |
| sg13g2_xor2_1 X<-B combinational when A | fall_transition | +0.98% | 593.6 ps, 47.76 fF | 486.1 ps | 481.4 ps |
| sg13g2_xor2_1 X<-B combinational when A | rise_transition | +1.37% | 110.7 ps, 1.354 fF | 54.84 ps | 54.1 ps |
| sg13g2_xor2_1 X<-B combinational | cell_fall | -0.06% | 151.6 ps, 16.48 fF | 241 ps | 241.1 ps |
| sg13g2_xor2_1 X<-B combinational | cell_rise | -0.37% | 123.1 ps, 2.05 fF | 164.5 ps | 165.1 ps |
| sg13g2_xor2_1 X<-B combinational | fall_transition | +0.56% | 151.6 ps, 16.48 fF | 188 ps | 187 ps |
| sg13g2_xor2_1 X<-B combinational | rise_transition | +0.17% | 735.9 ps, 91 fF | 1183 ps | 1181 ps |

vs direct by load interval of the grid (delay and transition points):

| load interval | points | worst \|error\| | points over 5.0% |
|---|---|---|---|
| 1 - 4 fF | 280 | 7.83% | 2 |
| 4 - 10 fF | 278 | 6.68% | 2 |
| 10 - 23.4 fF | 310 | 6.97% | 3 |
| 23.4 - 39 fF | 296 | 5.80% | 1 |
| 39 - 64.8 fF | 304 | 4.64% | 0 |
| 64.8 - 108 fF | 364 | 13.29% | 4 |
| 108 - 180 fF | 386 | 341.41% | 6 |
| 180 - 300 fF | 350 | 2.41% | 0 |

The worst ten points:

| arc | table | error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +341.41% | 71.78 ps, 174.2 fF | 351.2 ps | 79.57 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_fall | -16.30% | 503.3 ps, 126.8 fF | 352.1 ps | 420.7 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_rise | +13.29% | 50.46 ps, 88.21 fF | 200.7 ps | 177.1 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_fall | -11.61% | 36.98 ps, 107.9 fF | 1065 ps | 1205 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | -8.23% | 107.7 ps, 121.8 fF | 792 ps | 863.1 ps |
| sg13g2_nor2b_2 Y<-A combinational | fall_transition | +7.83% | 46.29 ps, 3.539 fF | 21.05 ps | 19.52 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_fall | +7.77% | 525 ps, 110.8 fF | 125.2 ps | 116.2 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_fall | +7.37% | 146.8 ps, 71.15 fF | 140.9 ps | 131.2 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +7.00% | 595.1 ps, 1171 fF | 199.5 ps | 186.4 ps |
| sg13g2_inv_8 Y<-A combinational | cell_fall | -6.97% | 499.4 ps, 17.34 fF | 114.2 ps | 122.8 ps |

### Constraints: criterion and bounds

Criterion (also in each Liberty file's comment): constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps.

Near zero, a relative error means nothing: each arc has an absolute bound, measured at the
grid's smallest slew pair (18.6 ps on both axes): the bisection resolution (1.0 ps) plus the
largest move of the value when the pushout criterion goes from 10% to 5% or to 20%. A value v
is near zero when 5% of |v| is under its arc's bound.

| arc | 5% (ps) | 10% (ps) | 20% (ps) | our table (ps) | bound (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 233.0 | 207.1 | 184.6 | 207.1 | 26.9 |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 207.9 | 195.4 | 183.9 | 195.4 | 13.5 |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | -21.2 | -64.2 | -89.8 | -64.3 | 44.1 |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | -13.5 | -28.5 | -45.7 | -28.5 | 18.2 |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 247.7 | 221.9 | 199.4 | 221.9 | 26.8 |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | -171.6 | -172.4 | -171.8 | -172.4 | 1.8 |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 177.8 | 173.0 | 172.0 | 173.0 | 5.8 |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 247.6 | 221.9 | 199.0 | 221.9 | 26.6 |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 160.1 | 153.1 | 146.9 | 153.1 | 7.9 |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 226.9 | 202.0 | 181.2 | 202.1 | 25.8 |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 208.2 | 195.4 | 183.8 | 195.4 | 13.8 |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | -19.6 | -63.3 | -89.7 | -63.3 | 44.7 |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | -16.0 | -31.8 | -48.0 | -31.8 | 17.3 |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 241.8 | 216.4 | 195.7 | 216.4 | 26.4 |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | -174.1 | -173.8 | -174.3 | -173.8 | 1.5 |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 231.2 | 225.1 | 218.4 | 225.1 | 7.7 |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 241.8 | 215.9 | 196.0 | 215.9 | 26.9 |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 178.4 | 170.2 | 162.8 | 170.2 | 9.2 |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 237.1 | 212.1 | 188.4 | 212.1 | 26.0 |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 204.3 | 193.2 | 181.7 | 193.2 | 12.5 |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | -31.8 | -71.2 | -93.7 | -71.2 | 40.4 |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | -12.3 | -27.2 | -44.9 | -27.2 | 18.7 |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 251.1 | 226.4 | 202.9 | 226.4 | 25.7 |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | -168.7 | -169.1 | -168.8 | -169.1 | 1.3 |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 130.8 | 129.0 | 129.0 | 129.0 | 2.7 |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 251.0 | 226.2 | 203.0 | 226.2 | 25.7 |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 136.7 | 130.8 | 125.8 | 130.8 | 6.9 |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 156.4 | 153.1 | 149.5 | 153.1 | 4.6 |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 81.1 | 74.5 | 68.8 | 74.5 | 7.6 |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | -140.5 | -141.9 | -143.2 | -141.9 | 2.5 |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | -58.9 | -59.8 | -59.4 | -59.8 | 1.9 |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 124.9 | 121.8 | 118.8 | 121.8 | 4.2 |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 166.2 | 153.4 | 134.6 | 153.4 | 19.8 |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 82.5 | 77.2 | 72.5 | 77.2 | 6.3 |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | -85.8 | -85.8 | -85.6 | -85.8 | 1.2 |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | -49.3 | -54.5 | -57.5 | -54.5 | 6.2 |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 90.0 | 90.0 | 90.0 | 90.0 | 1.0 |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 195.2 | 185.5 | 169.5 | 185.5 | 16.9 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 164.4 | 151.6 | 132.8 | 151.6 | 19.8 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 150.2 | 147.3 | 144.8 | 147.3 | 3.9 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | -82.2 | -82.2 | -81.6 | -82.2 | 1.6 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | -101.7 | -113.6 | -124.3 | -113.6 | 12.9 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 173.6 | 160.0 | 141.4 | 160.0 | 19.6 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 161.4 | 158.6 | 155.9 | 158.6 | 3.9 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | -90.8 | -90.8 | -90.4 | -90.8 | 1.5 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | -113.2 | -125.1 | -135.7 | -125.1 | 12.9 |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 90.0 | 90.0 | 90.0 | 90.0 | 1.0 |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 189.7 | 179.0 | 163.9 | 179.0 | 16.1 |

Largest bound: 44.7 ps (sg13g2_dfrbp_2 D<-CLK hold_rising rise).

### Constraints: grid and refinement

Every table is first searched on our grid (the kit's 4x4 slews plus 100 and 250 ps on each
axis), then at the centre of each of its grid cells. Where bilinear interpolation misses a
centre by more than the direct checks' bar (max(the arc's bound above, 5% of the
centre's value)), the centre's slews join
that table's own axes (a row and a column through it; index_1/index_2 inside the table) and
the new points are searched; then the refined table is checked against all its centres
again, in rounds, until none misses. 9 of 48 tables were refined:

| arc | size | index_1 added (ps) | index_2 added (ps) |
|---|---|---|---|
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 7x7 | 59.3 | 1885.2 |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 7x7 | 59.3 | 1885.2 |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 7 | 59.3 |  |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 7x7 | 59.3 | 889.7 |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 11x10 | 59.3, 175.0, 383.2, 889.7, 1885.2 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 9x8 | 59.3, 175.0, 889.7 | 889.7, 1885.2 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 7x7 | 59.3 | 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 9x8 | 59.3, 175.0, 889.7 | 889.7, 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 7x7 | 59.3 | 1885.2 |

### Constraints vs direct searches at off-grid slew pairs

Three pairs per arc (the issue asks for two; constrained/related slew; min_pulse_width: the
pulse's slew), near a quarter or three quarters of a grid interval so off the lines a
refinement adds through cell centres, searched directly with the table's own probe and criterion, against OpenSTA-style bilinear
interpolation of our table. Bar: error within 5% of the direct value, or within the arc's
bound where the value is near zero.

| arc | slews (ps) | direct (ps) | table (ps) | error (ps) | rel | bar | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 140.0/40.0 | 245.1 | 245.9 | 0.8 | 0.3% | near zero, 26.9 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 450.0/210.0 | 309.9 | 310.6 | 0.7 | 0.2% | near zero, 26.9 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 1600.0/1080.0 | 471.6 | 468.0 | -3.6 | 0.8% | near zero, 26.9 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 140.0/40.0 | 240.0 | 239.4 | -0.6 | 0.2% | near zero, 13.5 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 450.0/210.0 | 296.9 | 297.3 | 0.4 | 0.1% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 1600.0/1080.0 | 446.0 | 440.8 | -5.3 | 1.2% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 140.0/40.0 | -105.8 | -104.6 | 1.1 | 1.1% | near zero, 44.1 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 450.0/210.0 | -172.7 | -170.4 | 2.2 | 1.3% | near zero, 44.1 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 1600.0/1080.0 | -335.0 | -327.0 | 8.0 | 2.4% | near zero, 44.1 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 140.0/40.0 | -74.7 | -74.1 | 0.6 | 0.9% | near zero, 18.2 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 450.0/210.0 | -131.6 | -130.0 | 1.5 | 1.2% | near zero, 18.2 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 1600.0/1080.0 | -256.8 | -250.5 | 6.3 | 2.5% | near zero, 18.2 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 260.0 | 260.9 | 0.9 | 0.3% | near zero, 26.8 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 319.8 | 321.0 | 1.2 | 0.4% | near zero, 26.8 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 504.0 | 501.6 | -2.4 | 0.5% | near zero, 26.8 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -211.5 | -212.9 | -1.4 | 0.7% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -282.9 | -282.8 | 0.1 | 0.0% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -468.3 | -464.6 | 3.7 | 0.8% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 140.0 | 211.5 | 212.2 | 0.8 | 0.4% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 450.0 | 375.0 | 371.3 | -3.7 | 1.0% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 705.3 | 694.1 | -11.2 | 1.6% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 140.0 | 230.8 | 236.7 | 5.9 | 2.5% | near zero, 26.6 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 450.0 | 351.0 | 347.5 | -3.6 | 1.0% | near zero, 26.6 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 568.1 | 559.9 | -8.2 | 1.4% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 216.1 | 213.6 | -2.5 | 1.2% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 395.7 | 391.5 | -4.2 | 1.1% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 734.8 | 723.6 | -11.2 | 1.5% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 140.0/40.0 | 239.6 | 240.7 | 1.0 | 0.4% | near zero, 25.8 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 450.0/210.0 | 306.9 | 307.4 | 0.5 | 0.2% | near zero, 25.8 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 1600.0/1080.0 | 470.7 | 466.9 | -3.8 | 0.8% | near zero, 25.8 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 140.0/40.0 | 240.0 | 239.5 | -0.6 | 0.2% | near zero, 13.8 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 450.0/210.0 | 297.4 | 297.7 | 0.3 | 0.1% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 1600.0/1080.0 | 447.2 | 441.7 | -5.5 | 1.2% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 140.0/40.0 | -104.9 | -103.7 | 1.2 | 1.2% | near zero, 44.7 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 450.0/210.0 | -168.9 | -166.9 | 2.1 | 1.2% | near zero, 44.7 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 1600.0/1080.0 | -331.6 | -322.9 | 8.6 | 2.6% | near zero, 44.7 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 140.0/40.0 | -77.8 | -77.3 | 0.5 | 0.7% | near zero, 17.3 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 450.0/210.0 | -134.8 | -133.4 | 1.4 | 1.0% | near zero, 17.3 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 1600.0/1080.0 | -258.0 | -251.9 | 6.1 | 2.4% | near zero, 17.3 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 254.8 | 255.6 | 0.8 | 0.3% | near zero, 26.4 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 316.6 | 317.8 | 1.2 | 0.4% | near zero, 26.4 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 504.0 | 500.9 | -3.1 | 0.6% | near zero, 26.4 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -213.2 | -214.9 | -1.7 | 0.8% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -285.0 | -284.5 | 0.4 | 0.2% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -471.5 | -467.6 | 3.9 | 0.8% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 140.0 | 245.7 | 250.2 | 4.5 | 1.8% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 450.0 | 384.7 | 382.6 | -2.1 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 1600.0 | 723.9 | 712.6 | -11.3 | 1.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 140.0 | 229.1 | 232.9 | 3.8 | 1.7% | near zero, 26.9 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 450.0 | 350.9 | 347.2 | -3.7 | 1.1% | near zero, 26.9 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 1600.0 | 568.5 | 561.0 | -7.5 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 222.3 | 221.7 | -0.6 | 0.3% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 396.6 | 392.5 | -4.2 | 1.0% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 735.0 | 724.0 | -11.0 | 1.5% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 140.0/40.0 | 249.0 | 250.2 | 1.2 | 0.5% | near zero, 26.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 450.0/210.0 | 311.7 | 312.4 | 0.8 | 0.2% | near zero, 26.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 1600.0/1080.0 | 472.9 | 469.3 | -3.6 | 0.8% | near zero, 26.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 140.0/40.0 | 238.0 | 237.1 | -0.9 | 0.4% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 450.0/210.0 | 294.4 | 294.6 | 0.3 | 0.1% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 1600.0/1080.0 | 442.8 | 437.6 | -5.2 | 1.2% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 140.0/40.0 | -113.8 | -113.2 | 0.6 | 0.5% | near zero, 40.4 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 450.0/210.0 | -185.3 | -183.7 | 1.6 | 0.9% | near zero, 40.4 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 1600.0/1080.0 | -343.7 | -336.9 | 6.8 | 2.0% | near zero, 40.4 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 140.0/40.0 | -73.7 | -72.9 | 0.8 | 1.0% | near zero, 18.7 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 450.0/210.0 | -131.6 | -130.2 | 1.5 | 1.1% | near zero, 18.7 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 1600.0/1080.0 | -256.8 | -250.5 | 6.3 | 2.5% | near zero, 18.7 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 264.3 | 265.2 | 0.9 | 0.3% | near zero, 25.7 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 321.6 | 322.8 | 1.2 | 0.4% | near zero, 25.7 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 504.7 | 502.0 | -2.7 | 0.5% | near zero, 25.7 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -208.2 | -209.6 | -1.4 | 0.7% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -280.7 | -280.0 | 0.6 | 0.2% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -463.5 | -460.1 | 3.4 | 0.7% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 140.0 | 195.7 | 192.1 | -3.6 | 1.8% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 450.0 | 365.2 | 360.6 | -4.6 | 1.3% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 1600.0 | 673.6 | 663.3 | -10.4 | 1.5% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 140.0 | 232.2 | 238.5 | 6.3 | 2.7% | near zero, 25.7 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 450.0 | 351.0 | 347.4 | -3.6 | 1.0% | near zero, 25.7 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 1600.0 | 565.9 | 558.3 | -7.6 | 1.3% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 210.5 | 206.1 | -4.4 | 2.1% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 394.7 | 390.2 | -4.5 | 1.1% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 729.7 | 718.1 | -11.6 | 1.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 140.0/40.0 | 197.3 | 197.1 | -0.2 | 0.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 450.0/210.0 | 260.9 | 260.6 | -0.3 | 0.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 1600.0/1080.0 | 417.9 | 416.2 | -1.7 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 140.0/40.0 | 116.0 | 113.8 | -2.2 | 1.9% | near zero, 7.6 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 450.0/210.0 | 128.4 | 128.6 | 0.2 | 0.1% | near zero, 7.6 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 1600.0/1080.0 | 96.0 | 92.8 | -3.2 | 3.3% | near zero, 7.6 | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 140.0/40.0 | -187.4 | -187.0 | 0.4 | 0.2% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 450.0/210.0 | -249.1 | -248.8 | 0.4 | 0.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 1600.0/1080.0 | -374.1 | -370.6 | 3.5 | 0.9% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 140.0/40.0 | -103.4 | -102.3 | 1.1 | 1.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 450.0/210.0 | -118.2 | -118.0 | 0.1 | 0.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 1600.0/1080.0 | -88.0 | -87.5 | 0.5 | 0.6% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 140.0 | 179.9 | 177.3 | -2.5 | 1.4% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 450.0 | 328.8 | 324.7 | -4.1 | 1.2% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 1600.0 | 587.6 | 577.3 | -10.3 | 1.8% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 140.0/40.0 | 188.9 | 190.1 | 1.2 | 0.6% | near zero, 19.8 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 450.0/210.0 | 240.0 | 241.1 | 1.1 | 0.5% | near zero, 19.8 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 1600.0/1080.0 | 415.7 | 413.1 | -2.6 | 0.6% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 140.0/40.0 | 114.5 | 114.7 | 0.2 | 0.2% | near zero, 6.3 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 450.0/210.0 | 148.4 | 147.8 | -0.6 | 0.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 1600.0/1080.0 | 181.0 | 178.2 | -2.7 | 1.5% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 140.0/40.0 | -125.3 | -127.8 | -2.6 | 2.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 450.0/210.0 | -195.6 | -195.2 | 0.3 | 0.2% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 1600.0/1080.0 | -338.8 | -337.6 | 1.2 | 0.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 140.0/40.0 | -92.5 | -91.4 | 1.1 | 1.2% | near zero, 6.2 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 450.0/210.0 | -121.0 | -120.4 | 0.6 | 0.5% | near zero, 6.2 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 1600.0/1080.0 | -137.0 | -135.3 | 1.7 | 1.2% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 140.0 | 184.0 | 178.9 | -5.1 | 2.8% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 450.0 | 329.2 | 325.1 | -4.1 | 1.2% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 569.2 | 562.6 | -6.6 | 1.2% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 140.0 | 210.0 | 210.6 | 0.7 | 0.3% | near zero, 16.9 | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 450.0 | 346.6 | 343.3 | -3.3 | 1.0% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 606.6 | 598.7 | -7.9 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 140.0/40.0 | 194.6 | 195.2 | 0.6 | 0.3% | near zero, 19.8 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 450.0/210.0 | 260.1 | 261.1 | 1.0 | 0.4% | near zero, 19.8 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 1600.0/1080.0 | 461.3 | 456.9 | -4.5 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 140.0/40.0 | 181.7 | 182.9 | 1.3 | 0.7% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 450.0/210.0 | 241.8 | 240.8 | -1.0 | 0.4% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 1600.0/1080.0 | 357.9 | 350.5 | -7.5 | 2.1% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 140.0/40.0 | -130.5 | -131.4 | -0.9 | 0.7% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 450.0/210.0 | -215.5 | -214.2 | 1.3 | 0.6% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 1600.0/1080.0 | -387.6 | -383.0 | 4.5 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 140.0/40.0 | -150.3 | -151.5 | -1.2 | 0.8% | near zero, 12.9 | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 450.0/210.0 | -218.7 | -216.4 | 2.3 | 1.1% | near zero, 12.9 | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 1600.0/1080.0 | -330.0 | -323.9 | 6.2 | 1.9% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 140.0/40.0 | 204.4 | 205.2 | 0.8 | 0.4% | near zero, 19.6 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 450.0/210.0 | 276.6 | 277.1 | 0.5 | 0.2% | near zero, 19.6 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 1600.0/1080.0 | 500.7 | 495.3 | -5.4 | 1.1% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 140.0/40.0 | 196.1 | 197.2 | 1.0 | 0.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 450.0/210.0 | 245.4 | 244.5 | -0.9 | 0.4% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 1600.0/1080.0 | 345.8 | 339.5 | -6.2 | 1.8% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 140.0/40.0 | -139.5 | -140.9 | -1.4 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 450.0/210.0 | -232.9 | -231.2 | 1.7 | 0.7% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 1600.0/1080.0 | -427.8 | -423.1 | 4.6 | 1.1% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 140.0/40.0 | -165.0 | -165.4 | -0.4 | 0.3% | near zero, 12.9 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 450.0/210.0 | -222.2 | -220.9 | 1.3 | 0.6% | near zero, 12.9 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 1600.0/1080.0 | -318.9 | -313.1 | 5.8 | 1.8% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 140.0 | 184.0 | 178.9 | -5.1 | 2.8% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 450.0 | 329.2 | 325.1 | -4.1 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 569.2 | 562.6 | -6.6 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 140.0 | 205.2 | 204.9 | -0.3 | 0.2% | near zero, 16.1 | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 450.0 | 339.3 | 335.9 | -3.4 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 593.2 | 585.7 | -7.6 | 1.3% | 5% | ok |

144 points (63 near zero): 0 misses; worst |error| 11.6 ps; worst relative error away from zero 2.8%.

### Constraints vs direct searches at every grid-cell centre

The refinement's centre searches (one per grid cell and table, 920 points) against our tables
with the same bar: the hardest points for bilinear interpolation. A refined table holds its
centres as grid points; a table the 50 KB rule took back to the grid keeps its misses here.
6 misses in 5 tables:

| arc | table | misses | worst at (ps) | error (ps) | rel |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | grid | 1 of 25 | 889.7/59.3 | 7.7 | 1.7% |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | grid | 1 of 5 | 889.7 | -15.2 | 3.0% |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | grid | 1 of 25 | 889.7/59.3 | -7.3 | 2.7% |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | grid | 2 of 25 | 889.7/175.0 | 9.1 | 4.3% |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | refined | 1 of 25 | 889.7/59.3 | 7.9 | 2.3% |

### Constraints vs the kit's shipped tables (compare only)

Per arc, over the grid points both tables share: median and worst |ours - kit|, the signed
median of ours - kit, and each table's median value. The kit's criterion is not published.

| arc | n | median \|diff\| (ps) | worst \|diff\| (ps) | signed median (ps) | our median (ps) | kit median (ps) | note |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 16 | 8.5 | 66.4 | 8.5 | 359.6 | 354.7 |  |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 16 | 11.7 | 38.9 | 11.7 | 291.1 | 284.4 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 16 | 20.3 | 133.4 | 7.3 | -220.0 | -242.6 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 16 | 17.3 | 136.5 | -0.1 | -134.4 | -137.3 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 16 | 12.9 | 61.0 | 12.9 | 381.9 | 374.0 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 16 | 10.3 | 35.4 | -10.3 | -347.4 | -341.0 |  |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 4 | 951.8 | 3273.4 | -951.8 | 516.7 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 4 | 1022.8 | 3473.6 | -1022.8 | 445.7 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 926.9 | 3239.1 | -926.9 | 541.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 16 | 8.5 | 57.0 | 8.5 | 358.8 | 354.7 |  |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 16 | 10.8 | 39.2 | 10.8 | 291.9 | 287.0 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 16 | 19.3 | 126.4 | 4.6 | -218.3 | -238.5 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 16 | 13.6 | 109.5 | -3.6 | -135.7 | -132.0 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 16 | 9.5 | 54.7 | 9.5 | 379.7 | 372.8 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 16 | 11.3 | 35.3 | -11.3 | -350.2 | -342.3 |  |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 4 | 940.0 | 3243.3 | -940.0 | 528.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 4 | 1022.3 | 3472.5 | -1022.3 | 446.2 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 4 | 927.2 | 3235.7 | -927.2 | 541.3 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 16 | 10.5 | 68.9 | 8.3 | 361.0 | 358.9 |  |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 16 | 12.9 | 39.0 | 12.9 | 288.5 | 281.7 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 16 | 17.0 | 120.6 | 6.0 | -231.5 | -250.6 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 16 | 17.1 | 153.4 | 3.4 | -134.8 | -141.2 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 16 | 14.1 | 61.6 | 14.1 | 384.9 | 376.9 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 16 | 8.6 | 31.9 | -8.6 | -343.1 | -337.1 |  |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 4 | 970.0 | 3318.6 | -970.0 | 498.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 4 | 1023.6 | 3475.3 | -1023.6 | 444.9 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 928.9 | 3251.2 | -928.9 | 539.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 16 | 14.6 | 145.5 | -4.7 | 378.8 | 355.1 |  |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 16 | 5.3 | 12.1 | -3.1 | 53.9 | 57.5 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 16 | 3.1 | 7.9 | 0.7 | -301.0 | -301.2 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 16 | 3.6 | 7.9 | 0.7 | -44.7 | -44.4 |  |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 4 | 1026.1 | 3440.7 | -1026.1 | 442.4 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 16 | 35.3 | 63.2 | 35.3 | 346.0 | 306.9 |  |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 16 | 19.8 | 40.2 | 19.0 | 114.4 | 88.7 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 16 | 61.6 | 94.2 | -61.6 | -267.0 | -210.9 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 16 | 42.2 | 79.2 | -42.2 | -72.5 | -22.8 |  |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1035.1 | 3449.6 | -1035.1 | 433.4 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1010.8 | 3400.3 | -1010.8 | 457.7 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 16 | 43.5 | 177.4 | 39.1 | 376.4 | 337.3 |  |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 16 | 10.4 | 50.9 | -8.1 | 247.7 | 257.8 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 16 | 53.3 | 91.1 | -53.3 | -292.6 | -245.8 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 16 | 26.5 | 52.1 | -24.4 | -221.4 | -186.4 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 16 | 44.9 | 162.4 | 39.2 | 402.0 | 362.8 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 16 | 11.0 | 45.7 | -1.4 | 244.2 | 244.3 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 16 | 54.1 | 93.5 | -54.1 | -319.3 | -269.7 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 16 | 27.1 | 53.5 | -27.1 | -216.6 | -179.9 |  |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1035.2 | 3449.6 | -1035.2 | 433.4 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1020.7 | 3416.0 | -1020.7 | 447.8 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |

### Matching

- **ours not matched**: sg13g2_a21o_1  when !A1&!A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when !A1&!A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when !A1&A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when !A1&A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when A1&!A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when A1&!A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when A1&A2&!B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1  when A1&A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a21o_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a21o_1 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_1 B1 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a21o_1 X<-A1 combinational when !B1 cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A1 combinational when !B1 rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A1 combinational when !B1 cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A1 combinational when !B1 fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A2 combinational when !B1 cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A2 combinational when !B1 rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A2 combinational when !B1 cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-A2 combinational when !B1 fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (A1 * !A2) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (A1 * !A2) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (A1 * !A2) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (A1 * !A2) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (!A1 * !A2) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (!A1 * !A2) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (!A1 * !A2) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_1 X<-B1 combinational when (!A1 * !A2) fall_transition (positive_unate)
- sg13g2_a21o_1: kit tables we do not write yet: 8 leakage, 8 power
- **ours not matched**: sg13g2_a21o_2  when !A1&!A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when !A1&!A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when !A1&A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when !A1&A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when A1&!A2&!B1&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when A1&!A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when A1&A2&!B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2  when A1&A2&B1&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_a21o_2 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_2 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a21o_2 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_2 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a21o_2 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21o_2 B1 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a21o_2 X<-A1 combinational when !B1 cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A1 combinational when !B1 rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A1 combinational when !B1 cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A1 combinational when !B1 fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A2 combinational when !B1 cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A2 combinational when !B1 rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A2 combinational when !B1 cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-A2 combinational when !B1 fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (A1 * !A2) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (A1 * !A2) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (A1 * !A2) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (A1 * !A2) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (!A1 * !A2) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (!A1 * !A2) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (!A1 * !A2) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_a21o_2 X<-B1 combinational when (!A1 * !A2) fall_transition (positive_unate)
- sg13g2_a21o_2: kit tables we do not write yet: 8 leakage, 8 power
- **ours not matched**: sg13g2_a21oi_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a21oi_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a21oi_1 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_1 B1 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (A1 * !A2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (!A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (!A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (!A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_1 Y<-B1 combinational when (!A1 * !A2) fall_transition (negative_unate)
- sg13g2_a21oi_1: kit tables we do not write yet: 4 power
- **ours not matched**: sg13g2_a21oi_2 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_2 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a21oi_2 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_2 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a21oi_2 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a21oi_2 B1 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (A1 * !A2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (!A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (!A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (!A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a21oi_2 Y<-B1 combinational when (!A1 * !A2) fall_transition (negative_unate)
- sg13g2_a21oi_2: kit tables we do not write yet: 4 power
- paired with a difference: sg13g2_a221oi_1  when !A1&!A2&!B1&B2&!C1&Y leakage_power: when: ours '!A1&!A2&!B1&B2&!C1&Y', kit 'A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1'
- **ours not matched**: sg13g2_a221oi_1  when !A1&!A2&B1&!B2&!C1&Y leakage_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1  when !A1&A2&!B1&!B2&!C1&Y leakage_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1  when !A1&A2&!B1&B2&!C1&Y leakage_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1  when A1&!A2&!B1&!B2&!C1&Y leakage_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1  when A1&!A2&!B1&B2&!C1&Y leakage_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 cell_rise (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 rise_transition (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 cell_fall (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 fall_transition (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 cell_rise (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 rise_transition (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 cell_fall (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 fall_transition (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 when !A1&A2&!B2 rise_power (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 when !A1&A2&!B2 fall_power (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 when !A1&A2&!B1&B2 rise_power (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 Y<-C1 when !A1&A2&!B1&B2 fall_power (5 kit candidates)
- **ours not matched**: sg13g2_a221oi_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 B1 fall_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 B2 rise_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 B2 fall_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 C1 rise_power (no kit table)
- **ours not matched**: sg13g2_a221oi_1 C1 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * B1 * !B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * B1 * !B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * B1 * !B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * B1 * !B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * !B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * !B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * !B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A1 combinational when (A2 * !B1 * !B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * B1 * !B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * B1 * !B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * B1 * !B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * B1 * !B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * !B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * !B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * !B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-A2 combinational when (A1 * !B1 * !B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (A1 * !A2 * B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (A1 * !A2 * B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (A1 * !A2 * B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (A1 * !A2 * B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * A2 * B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * A2 * B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * A2 * B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * A2 * B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * !A2 * B2 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * !A2 * B2 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * !A2 * B2 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B1 combinational when (!A1 * !A2 * B2 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (A1 * !A2 * B1 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (A1 * !A2 * B1 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (A1 * !A2 * B1 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (A1 * !A2 * B1 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * A2 * B1 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * A2 * B1 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * A2 * B1 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * A2 * B1 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * !A2 * B1 * !C1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * !A2 * B1 * !C1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * !A2 * B1 * !C1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-B2 combinational when (!A1 * !A2 * B1 * !C1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (A1 * !A2 * !B1 * !B2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (A1 * !A2 * !B1 * !B2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (A1 * !A2 * !B1 * !B2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (A1 * !A2 * !B1 * !B2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * A2 * !B1 * !B2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * A2 * !B1 * !B2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * A2 * !B1 * !B2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * A2 * !B1 * !B2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * B1 * !B2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * B1 * !B2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * B1 * !B2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * B1 * !B2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * B2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * B2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * B2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * B2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * !B2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * !B2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * !B2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a221oi_1 Y<-C1 combinational when (!A1 * !A2 * !B1 * !B2) fall_transition (negative_unate)
- sg13g2_a221oi_1: kit tables we do not write yet: 34 power
- paired with a difference: sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 cell_rise: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 rise_transition: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 cell_fall: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 fall_transition: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 cell_rise: when: ours 'A1&!B2', kit '(A1 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 rise_transition: when: ours 'A1&!B2', kit '(A1 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 cell_fall: when: ours 'A1&!B2', kit '(A1 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 fall_transition: when: ours 'A1&!B2', kit '(A1 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A1 when A2&!B2 rise_power: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A1 when A2&!B2 fall_power: when: ours 'A2&!B2', kit '(A2 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 when A1&!B2 rise_power: when: ours 'A1&!B2', kit '(A1 * B1)'
- paired with a difference: sg13g2_a22oi_1 Y<-A2 when A1&!B2 fall_power: when: ours 'A1&!B2', kit '(A1 * B1)'
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 cell_fall (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 fall_transition (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 cell_fall (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 fall_transition (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 when !A1&A2&B2 rise_power (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B1 when !A1&A2&B2 fall_power (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 when !A1&A2&B1 rise_power (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 Y<-B2 when !A1&A2&B1 fall_power (2 kit candidates)
- **ours not matched**: sg13g2_a22oi_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 B1 fall_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 B2 rise_power (no kit table)
- **ours not matched**: sg13g2_a22oi_1 B2 fall_power (no kit table)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (A1 * !A2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (!A1 * A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (!A1 * A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (!A1 * A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B1 combinational when (!A1 * A2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (A1 * !A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (A1 * !A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (A1 * !A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (A1 * !A2) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (!A1 * A2) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (!A1 * A2) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (!A1 * A2) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_a22oi_1 Y<-B2 combinational when (!A1 * A2) fall_transition (negative_unate)
- sg13g2_a22oi_1: kit tables we do not write yet: 8 power
- **ours not matched**: sg13g2_and2_1  when !A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_1  when !A&B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_1  when A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_1  when A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_and2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_and2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_and2_1 B fall_power (no kit table)
- sg13g2_and2_1: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_and2_2  when !A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_2  when !A&B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_2  when A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_2  when A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_and2_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_and2_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_and2_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_and2_2 B fall_power (no kit table)
- sg13g2_and2_2: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_and3_1  when !A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when !A&!B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when !A&B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when !A&B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when A&!B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when A&B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1  when A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_and3_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_and3_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_and3_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_and3_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_and3_1 C fall_power (no kit table)
- sg13g2_and3_1: kit tables we do not write yet: 8 leakage
- **ours not matched**: sg13g2_and3_2  when !A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when !A&!B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when !A&B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when !A&B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when A&!B&C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when A&B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2  when A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_and3_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_and3_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_and3_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_and3_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_and3_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_and3_2 C fall_power (no kit table)
- sg13g2_and3_2: kit tables we do not write yet: 8 leakage
- **ours not matched**: sg13g2_and4_1  when !A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&!B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&!B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&!B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when !A&B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&!B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&!B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&!B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1  when A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_and4_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_and4_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_and4_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_and4_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_and4_1 C fall_power (no kit table)
- **ours not matched**: sg13g2_and4_1 D rise_power (no kit table)
- **ours not matched**: sg13g2_and4_1 D fall_power (no kit table)
- sg13g2_and4_1: kit tables we do not write yet: 16 leakage
- **ours not matched**: sg13g2_and4_2  when !A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&!B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&!B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&!B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when !A&B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&!B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&!B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&!B&C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&B&!C&D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&B&C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2  when A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_and4_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_and4_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_and4_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_and4_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_and4_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_and4_2 C fall_power (no kit table)
- **ours not matched**: sg13g2_and4_2 D rise_power (no kit table)
- **ours not matched**: sg13g2_and4_2 D fall_power (no kit table)
- sg13g2_and4_2: kit tables we do not write yet: 16 leakage
- **ours not matched**: sg13g2_decap_4  leakage_power (no kit table)
- **ours not matched**: sg13g2_decap_8  leakage_power (no kit table)
- **ours not matched**: sg13g2_dfrbp_1 CLK when !D&!Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 CLK when !D&!Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 CLK when D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 CLK when D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 CLK when D&!Q | !D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 CLK when D&!Q | !D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 D when !CLK rise_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 D when !CLK fall_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) fall_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when !CLK&D&!Q rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when !CLK&D&!Q fall_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when CLK&D&!Q rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1 RESET_B when CLK&D&!Q fall_power (5 kit candidates)
- sg13g2_dfrbp_1: kit tables we do not write yet: 32 power
- **ours not matched**: sg13g2_dfrbp_2 CLK when !D&!Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 CLK when !D&!Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 CLK when D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 CLK when D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 CLK when D&!Q | !D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 CLK when D&!Q | !D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 D when !CLK rise_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 D when !CLK fall_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) fall_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when !CLK&D&!Q rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when !CLK&D&!Q fall_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when CLK&D&!Q rise_power (5 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2 RESET_B when CLK&D&!Q fall_power (5 kit candidates)
- sg13g2_dfrbp_2: kit tables we do not write yet: 32 power
- **ours not matched**: sg13g2_dfrbpq_1 CLK when !D&!Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 CLK when !D&!Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 CLK when D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 CLK when D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 CLK when D&!Q | !D&Q rise_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 CLK when D&!Q | !D&Q fall_power (7 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 D when !CLK rise_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 D when !CLK fall_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) rise_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbpq_1 RESET_B when (!CLK&!D | Q) | (CLK&!D&!Q) fall_power (3 kit candidates)
- sg13g2_dfrbpq_1: kit tables we do not write yet: 27 power
- sg13g2_dlhq_1: kit tables we do not write yet: 6 power
- **ours not matched**: sg13g2_ebufn_2  when !A&!TE_B&!Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_ebufn_2  when A&!TE_B&Z leakage_power (2 kit candidates)
- kit table with no table of ours: sg13g2_ebufn_2 Z capacitance ()
- kit table with no table of ours: sg13g2_ebufn_2 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_ebufn_2 Z fall_capacitance ()
- sg13g2_ebufn_2: kit tables we do not write yet: 2 leakage, 6 power
- **ours not matched**: sg13g2_ebufn_4  when !A&!TE_B&!Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_ebufn_4  when A&!TE_B&Z leakage_power (2 kit candidates)
- kit table with no table of ours: sg13g2_ebufn_4 Z capacitance ()
- kit table with no table of ours: sg13g2_ebufn_4 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_ebufn_4 Z fall_capacitance ()
- sg13g2_ebufn_4: kit tables we do not write yet: 2 leakage, 6 power
- **ours not matched**: sg13g2_ebufn_8  when !A&!TE_B&!Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_ebufn_8  when A&!TE_B&Z leakage_power (2 kit candidates)
- kit table with no table of ours: sg13g2_ebufn_8 Z capacitance ()
- kit table with no table of ours: sg13g2_ebufn_8 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_ebufn_8 Z fall_capacitance ()
- sg13g2_ebufn_8: kit tables we do not write yet: 2 leakage, 6 power
- **ours not matched**: sg13g2_einvn_2  when !A&TE_B leakage_power (no kit table)
- **ours not matched**: sg13g2_einvn_2  when A&TE_B leakage_power (no kit table)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_enable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_enable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_enable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_enable fall_transition (no kit table)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_disable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_2 Z<-TE_B three_state_disable fall_transition (no kit table)
- kit table with no table of ours: sg13g2_einvn_2 Z capacitance ()
- kit table with no table of ours: sg13g2_einvn_2 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_einvn_2 Z fall_capacitance ()
- kit table with no table of ours: sg13g2_einvn_2 Z<-TE_B three_state_disable_rise cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_einvn_2 Z<-TE_B three_state_disable_rise rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_einvn_2 Z<-TE_B three_state_enable_rise cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_einvn_2 Z<-TE_B three_state_enable_rise rise_transition (negative_unate)
- sg13g2_einvn_2: kit tables we do not write yet: 6 power
- **ours not matched**: sg13g2_einvn_4  when !A&!TE_B&Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4  when !A&TE_B leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4  when A&!TE_B&!Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4  when A&TE_B leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_enable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_enable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_enable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_enable fall_transition (no kit table)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_disable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_4 Z<-TE_B three_state_disable fall_transition (no kit table)
- kit table with no table of ours: sg13g2_einvn_4 Z capacitance ()
- kit table with no table of ours: sg13g2_einvn_4 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_einvn_4 Z fall_capacitance ()
- kit table with no table of ours: sg13g2_einvn_4 Z<-TE_B three_state_disable_rise cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_einvn_4 Z<-TE_B three_state_disable_rise rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_einvn_4 Z<-TE_B three_state_enable_rise cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_einvn_4 Z<-TE_B three_state_enable_rise rise_transition (negative_unate)
- sg13g2_einvn_4: kit tables we do not write yet: 2 leakage, 6 power
- **ours not matched**: sg13g2_einvn_8  when !A&!TE_B&Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8  when !A&TE_B leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8  when A&!TE_B&!Z leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8  when A&TE_B leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_enable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_enable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_enable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_enable fall_transition (no kit table)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_rise (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_disable rise_transition (2 kit candidates)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall (no kit table)
- **ours not matched**: sg13g2_einvn_8 Z<-TE_B three_state_disable fall_transition (no kit table)
- kit table with no table of ours: sg13g2_einvn_8 Z capacitance ()
- kit table with no table of ours: sg13g2_einvn_8 Z rise_capacitance ()
- kit table with no table of ours: sg13g2_einvn_8 Z fall_capacitance ()
- kit table with no table of ours: sg13g2_einvn_8 Z<-TE_B three_state_disable_rise cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_einvn_8 Z<-TE_B three_state_disable_rise rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_einvn_8 Z<-TE_B three_state_enable_rise cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_einvn_8 Z<-TE_B three_state_enable_rise rise_transition (negative_unate)
- sg13g2_einvn_8: kit tables we do not write yet: 2 leakage, 6 power
- sg13g2_fill_1: kit tables we do not write yet: 1 leakage
- sg13g2_fill_2: kit tables we do not write yet: 1 leakage
- sg13g2_fill_4: kit tables we do not write yet: 1 leakage
- sg13g2_fill_8: kit tables we do not write yet: 1 leakage
- paired with a difference: sg13g2_lgcp_1  when !CLK&!GATE&!GCLK leakage_power: when: ours '!CLK&!GATE&!GCLK', kit '!GATE&!GCLK'
- paired with a difference: sg13g2_lgcp_1 CLK when GATE&GCLK | !GATE&!GCLK rise_power: when: ours 'GATE&GCLK | !GATE&!GCLK', kit ''
- paired with a difference: sg13g2_lgcp_1 CLK when GATE&GCLK | !GATE&!GCLK fall_power: when: ours 'GATE&GCLK | !GATE&!GCLK', kit ''
- paired with a difference: sg13g2_lgcp_1 GATE when CLK rise_power: when: ours 'CLK', kit ''
- paired with a difference: sg13g2_lgcp_1 GATE when CLK fall_power: when: ours 'CLK', kit ''
- **ours not matched**: sg13g2_lgcp_1  when CLK&!GATE&!GCLK leakage_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1  when CLK&!GATE&GCLK leakage_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1 CLK when GATE&!GCLK rise_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1 CLK when GATE&!GCLK fall_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1 CLK when !GATE&GCLK rise_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1 CLK when !GATE&GCLK fall_power (no kit table)
- **ours not matched**: sg13g2_mux2_1  when !A0&!A1&!S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when !A0&!A1&S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when !A0&A1&!S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when !A0&A1&S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when A0&!A1&!S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when A0&!A1&S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when A0&A1&!S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1  when A0&A1&S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_1 A0 rise_power (no kit table)
- **ours not matched**: sg13g2_mux2_1 A0 fall_power (no kit table)
- **ours not matched**: sg13g2_mux2_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_mux2_1 A1 fall_power (no kit table)
- sg13g2_mux2_1: kit tables we do not write yet: 8 leakage, 4 power
- **ours not matched**: sg13g2_mux2_2  when !A0&!A1&!S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when !A0&!A1&S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when !A0&A1&!S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when !A0&A1&S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when A0&!A1&!S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when A0&!A1&S&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when A0&A1&!S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2  when A0&A1&S&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_mux2_2 A0 rise_power (no kit table)
- **ours not matched**: sg13g2_mux2_2 A0 fall_power (no kit table)
- **ours not matched**: sg13g2_mux2_2 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_mux2_2 A1 fall_power (no kit table)
- sg13g2_mux2_2: kit tables we do not write yet: 8 leakage, 4 power
- **ours not matched**: sg13g2_nand2_1  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when !A&B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 B fall_power (no kit table)
- sg13g2_nand2_1: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_nand2_2  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_2  when !A&B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_2  when A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_2  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_nand2_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_2 B fall_power (no kit table)
- sg13g2_nand2_2: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_nand2b_1  when !A_N&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_1  when !A_N&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_1  when A_N&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_1  when A_N&B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand2b_1 B fall_power (no kit table)
- sg13g2_nand2b_1: kit tables we do not write yet: 4 leakage, 2 power
- **ours not matched**: sg13g2_nand2b_2  when !A_N&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_2  when !A_N&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_2  when A_N&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_2  when A_N&B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2b_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand2b_2 B fall_power (no kit table)
- sg13g2_nand2b_2: kit tables we do not write yet: 4 leakage, 2 power
- **ours not matched**: sg13g2_nand3_1  when !A&!B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when !A&!B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when !A&B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when !A&B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when A&!B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when A&!B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when A&B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1  when A&B&C&!Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nand3_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nand3_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand3_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_nand3_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_nand3_1 C fall_power (no kit table)
- sg13g2_nand3_1: kit tables we do not write yet: 8 leakage
- **ours not matched**: sg13g2_nand3b_1  when !A_N&!B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when !A_N&!B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when !A_N&B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when !A_N&B&C&!Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when A_N&!B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when A_N&!B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when A_N&B&!C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1  when A_N&B&C&Y leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_nand3b_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand3b_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_nand3b_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_nand3b_1 C fall_power (no kit table)
- sg13g2_nand3b_1: kit tables we do not write yet: 8 leakage, 2 power
- **ours not matched**: sg13g2_nand4_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 C fall_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 D rise_power (no kit table)
- **ours not matched**: sg13g2_nand4_1 D fall_power (no kit table)
- **ours not matched**: sg13g2_nor2_1  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when !A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when A&!B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 B fall_power (no kit table)
- sg13g2_nor2_1: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_nor2_2  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_2  when !A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_2  when A&!B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_2  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor2_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_2 B fall_power (no kit table)
- sg13g2_nor2_2: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_nor2b_1  when !A&!B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_1  when !A&B_N&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_1  when A&!B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_1  when A&B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor2b_1 A fall_power (no kit table)
- sg13g2_nor2b_1: kit tables we do not write yet: 4 leakage, 2 power
- **ours not matched**: sg13g2_nor2b_2  when !A&!B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_2  when !A&B_N&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_2  when A&!B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_2  when A&B_N&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2b_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor2b_2 A fall_power (no kit table)
- sg13g2_nor2b_2: kit tables we do not write yet: 4 leakage, 2 power
- **ours not matched**: sg13g2_nor3_1  when !A&!B&!C&Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when !A&!B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when !A&B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when !A&B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when A&!B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when A&!B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when A&B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1  when A&B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor3_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_nor3_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_1 C fall_power (no kit table)
- sg13g2_nor3_1: kit tables we do not write yet: 7 leakage
- **ours not matched**: sg13g2_nor3_2  when !A&!B&!C&Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when !A&!B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when !A&B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when !A&B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when A&!B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when A&!B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when A&B&!C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2  when A&B&C&!Y leakage_power (7 kit candidates)
- **ours not matched**: sg13g2_nor3_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor3_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_nor3_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_nor3_2 C fall_power (no kit table)
- sg13g2_nor3_2: kit tables we do not write yet: 7 leakage
- **ours not matched**: sg13g2_nor4_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 C fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 D rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_1 D fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 C fall_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 D rise_power (no kit table)
- **ours not matched**: sg13g2_nor4_2 D fall_power (no kit table)
- paired with a difference: sg13g2_o21ai_1 Y<-B1 combinational when A2 cell_rise: when: ours 'A2', kit '(!A1 * A2)'
- paired with a difference: sg13g2_o21ai_1 Y<-B1 combinational when A2 rise_transition: when: ours 'A2', kit '(!A1 * A2)'
- paired with a difference: sg13g2_o21ai_1 Y<-B1 combinational when A2 cell_fall: when: ours 'A2', kit '(!A1 * A2)'
- paired with a difference: sg13g2_o21ai_1 Y<-B1 combinational when A2 fall_transition: when: ours 'A2', kit '(!A1 * A2)'
- paired with a difference: sg13g2_o21ai_1 Y<-B1 when A2 rise_power: when: ours 'A2', kit '(!A1 * A2)'
- paired with a difference: sg13g2_o21ai_1 Y<-B1 when A2 fall_power: when: ours 'A2', kit '(!A1 * A2)'
- **ours not matched**: sg13g2_o21ai_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_o21ai_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_o21ai_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_o21ai_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_o21ai_1 B1 rise_power (no kit table)
- **ours not matched**: sg13g2_o21ai_1 B1 fall_power (no kit table)
- **ours not matched**: sg13g2_or2_1  when !A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_1  when !A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_1  when A&!B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_1  when A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_or2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_or2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_or2_1 B fall_power (no kit table)
- sg13g2_or2_1: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_or2_2  when !A&!B&!X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_2  when !A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_2  when A&!B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_2  when A&B&X leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_or2_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_or2_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_or2_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_or2_2 B fall_power (no kit table)
- sg13g2_or2_2: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_or3_1  when !A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when !A&!B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when !A&B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when !A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when A&!B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when A&!B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when A&B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1  when A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_or3_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_or3_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_or3_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_or3_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_or3_1 C fall_power (no kit table)
- sg13g2_or3_1: kit tables we do not write yet: 8 leakage
- **ours not matched**: sg13g2_or3_2  when !A&!B&!C&!X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when !A&!B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when !A&B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when !A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when A&!B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when A&!B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when A&B&!C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2  when A&B&C&X leakage_power (8 kit candidates)
- **ours not matched**: sg13g2_or3_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_or3_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_or3_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_or3_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_or3_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_or3_2 C fall_power (no kit table)
- sg13g2_or3_2: kit tables we do not write yet: 8 leakage
- **ours not matched**: sg13g2_or4_1  when !A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&!B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&!B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&!B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when !A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&!B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&!B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&!B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&!B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1  when A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_or4_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_or4_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_or4_1 B fall_power (no kit table)
- **ours not matched**: sg13g2_or4_1 C rise_power (no kit table)
- **ours not matched**: sg13g2_or4_1 C fall_power (no kit table)
- **ours not matched**: sg13g2_or4_1 D rise_power (no kit table)
- **ours not matched**: sg13g2_or4_1 D fall_power (no kit table)
- sg13g2_or4_1: kit tables we do not write yet: 16 leakage
- **ours not matched**: sg13g2_or4_2  when !A&!B&!C&!D&!X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&!B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&!B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&!B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when !A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&!B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&!B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&!B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&!B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&B&!C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&B&!C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&B&C&!D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2  when A&B&C&D&X leakage_power (16 kit candidates)
- **ours not matched**: sg13g2_or4_2 A rise_power (no kit table)
- **ours not matched**: sg13g2_or4_2 A fall_power (no kit table)
- **ours not matched**: sg13g2_or4_2 B rise_power (no kit table)
- **ours not matched**: sg13g2_or4_2 B fall_power (no kit table)
- **ours not matched**: sg13g2_or4_2 C rise_power (no kit table)
- **ours not matched**: sg13g2_or4_2 C fall_power (no kit table)
- **ours not matched**: sg13g2_or4_2 D rise_power (no kit table)
- **ours not matched**: sg13g2_or4_2 D fall_power (no kit table)
- sg13g2_or4_2: kit tables we do not write yet: 16 leakage
- paired with a difference: sg13g2_slgcp_1 CLK when GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK rise_power: when: ours 'GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK', kit ''
- paired with a difference: sg13g2_slgcp_1 CLK when GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK fall_power: when: ours 'GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK', kit ''
- paired with a difference: sg13g2_slgcp_1 SCE when !CLK&!GATE rise_power: when: ours '!CLK&!GATE', kit ''
- paired with a difference: sg13g2_slgcp_1 SCE when !CLK&!GATE fall_power: when: ours '!CLK&!GATE', kit ''
- **ours not matched**: sg13g2_slgcp_1  when !CLK&!GATE&!SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when !CLK&!GATE&SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&!SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&!SCE&GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&SCE&GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 CLK when GATE&!GCLK | SCE&!GCLK rise_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 CLK when GATE&!GCLK | SCE&!GCLK fall_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 CLK when !GATE&!SCE&GCLK rise_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 CLK when !GATE&!SCE&GCLK fall_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 GATE when !CLK&!SCE rise_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 GATE when !CLK&!SCE fall_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 GATE when CLK rise_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 GATE when CLK fall_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 GATE when !CLK&SCE rise_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 GATE when !CLK&SCE fall_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1 SCE when CLK rise_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 SCE when CLK fall_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 SCE when !CLK&GATE rise_power (no kit table)
- **ours not matched**: sg13g2_slgcp_1 SCE when !CLK&GATE fall_power (no kit table)
- sg13g2_slgcp_1: kit tables we do not write yet: 2 leakage, 4 power
- **ours not matched**: sg13g2_tiehi  when L_HI leakage_power (no kit table)
- **ours not matched**: sg13g2_tielo  when !L_LO leakage_power (no kit table)

### Whole timed paths

Ring period and divider clock-to-Q against OpenSTA on our library (bar 10%) are the ring bench's (issue 8); not measured here.

## Notes

<!-- notes:begin -->
<!-- notes:end -->
