# Accuracy: our Liberty against the kit and against direct runs

Written by `make check` (scripts/check.tcl, lib/impulse/compare.tcl); every number below comes from that run.
Only the notes section (between the `notes` markers) is written by hand; `make check` keeps it.

Cells (66): sg13g2_a21o_1, sg13g2_a21o_2, sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_1, sg13g2_and3_2, sg13g2_and4_1, sg13g2_and4_2, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_ebufn_2, sg13g2_ebufn_4, sg13g2_ebufn_8, sg13g2_einvn_2, sg13g2_einvn_4, sg13g2_einvn_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1, sg13g2_inv_16, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_mux2_1, sg13g2_mux2_2, sg13g2_mux4_1, sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nand2b_1, sg13g2_nand2b_2, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_nand4_1, sg13g2_nor2_1, sg13g2_nor2_2, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_nor3_1, sg13g2_nor3_2, sg13g2_nor4_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or3_1, sg13g2_or3_2, sg13g2_or4_1, sg13g2_or4_2, sg13g2_tiehi, sg13g2_tielo, sg13g2_xnor2_1, sg13g2_xor2_1.

## Method

- **vs kit**: every table of liberty/tt/<cell>.lib is paired with the kit's shipped table of the same cell, pin, related pin,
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

## Corner tt

### Bars

**109 bar(s) missed** (`make check` exits 1):

- vs kit: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise median |error| 74.2% > 25%
- vs kit: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition median |error| 33.3% > 25%
- vs kit: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_rise median |error| 121.4% > 25%
- vs kit: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition median |error| 36.7% > 25%
- vs kit: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise median |error| 184.4% > 25%
- vs kit: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition median |error| 38.9% > 25%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise at slew 958.9 ps load 73.51 fF: |error| 15.62% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise at slew 866.5 ps load 145.9 fF: |error| 34.89% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise at slew 822.5 ps load 6.482 fF: |error| 8.57% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_rise at slew 978 ps load 107.8 fF: |error| 28.15% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition at slew 958.9 ps load 73.51 fF: |error| 90.73% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition at slew 866.5 ps load 145.9 fF: |error| 95.30% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition at slew 822.5 ps load 6.482 fF: |error| 40.88% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable rise_transition at slew 978 ps load 107.8 fF: |error| 93.53% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_fall at slew 2305 ps load 303.2 fF: |error| 13.00% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_fall at slew 560.5 ps load 41.37 fF: |error| 19.28% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable cell_fall at slew 119.8 ps load 13.6 fF: |error| 24.63% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable fall_transition at slew 2305 ps load 303.2 fF: |error| 72.88% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable fall_transition at slew 560.5 ps load 41.37 fF: |error| 56.90% > 5%
- vs direct: sg13g2_ebufn_2 Z<-TE_B three_state_disable fall_transition at slew 119.8 ps load 13.6 fF: |error| 56.05% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_rise at slew 210.1 ps load 14.04 fF: |error| 20.21% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_rise at slew 570.9 ps load 346.9 fF: |error| 68.61% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_rise at slew 23.71 ps load 16.56 fF: |error| 26.61% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_rise at slew 63.87 ps load 491.9 fF: |error| 241.71% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition at slew 210.1 ps load 14.04 fF: |error| 57.91% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition at slew 570.9 ps load 346.9 fF: |error| 97.29% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition at slew 23.71 ps load 16.56 fF: |error| 63.07% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable rise_transition at slew 63.87 ps load 491.9 fF: |error| 98.20% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 503.3 ps load 128 fF: |error| 6.37% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 1733 ps load 11.02 fF: |error| 5.22% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 1986 ps load 28.99 fF: |error| 6.76% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable cell_fall at slew 1087 ps load 155.8 fF: |error| 7.26% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable fall_transition at slew 503.3 ps load 128 fF: |error| 88.47% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable fall_transition at slew 1733 ps load 11.02 fF: |error| 15.99% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable fall_transition at slew 1986 ps load 28.99 fF: |error| 32.16% > 5%
- vs direct: sg13g2_ebufn_4 Z<-TE_B three_state_disable fall_transition at slew 1087 ps load 155.8 fF: |error| 84.59% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_enable cell_rise at slew 1116 ps load 25.45 fF: |error| 5.17% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_enable cell_rise at slew 2094 ps load 66.3 fF: |error| 9.99% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_enable cell_rise at slew 2264 ps load 25.93 fF: |error| 121.71% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise at slew 1592 ps load 1045 fF: |error| 65.56% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise at slew 244.1 ps load 305.8 fF: |error| 167.05% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise at slew 151.8 ps load 25.04 fF: |error| 24.51% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_rise at slew 107.7 ps load 123.2 fF: |error| 27.08% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition at slew 1592 ps load 1045 fF: |error| 98.38% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition at slew 244.1 ps load 305.8 fF: |error| 94.99% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition at slew 151.8 ps load 25.04 fF: |error| 59.88% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable rise_transition at slew 107.7 ps load 123.2 fF: |error| 88.40% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 41.62 ps load 42.68 fF: |error| 36.49% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 595.1 ps load 1173 fF: |error| 186.95% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 71.78 ps load 176.1 fF: |error| 514.03% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable cell_fall at slew 2134 ps load 1632 fF: |error| 51.87% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable fall_transition at slew 41.62 ps load 42.68 fF: |error| 69.44% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable fall_transition at slew 595.1 ps load 1173 fF: |error| 98.18% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable fall_transition at slew 71.78 ps load 176.1 fF: |error| 90.47% > 5%
- vs direct: sg13g2_ebufn_8 Z<-TE_B three_state_disable fall_transition at slew 2134 ps load 1632 fF: |error| 97.71% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_rise at slew 70.16 ps load 8.111 fF: |error| 18.11% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_rise at slew 49.05 ps load 16.85 fF: |error| 27.70% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_rise at slew 751.5 ps load 57.54 fF: |error| 10.14% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_rise at slew 1612 ps load 66.15 fF: |error| 10.04% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable rise_transition at slew 70.16 ps load 8.111 fF: |error| 57.31% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable rise_transition at slew 49.05 ps load 16.85 fF: |error| 75.45% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable rise_transition at slew 751.5 ps load 57.54 fF: |error| 88.74% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable rise_transition at slew 1612 ps load 66.15 fF: |error| 87.75% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 146.8 ps load 71.79 fF: |error| 8.34% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 72.54 ps load 98.54 fF: |error| 78.50% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 525 ps load 111.4 fF: |error| 22.17% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable cell_fall at slew 304.1 ps load 6.693 fF: |error| 16.43% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable fall_transition at slew 146.8 ps load 71.79 fF: |error| 87.67% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable fall_transition at slew 72.54 ps load 98.54 fF: |error| 92.90% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable fall_transition at slew 525 ps load 111.4 fF: |error| 80.81% > 5%
- vs direct: sg13g2_einvn_2 Z<-TE_B three_state_disable fall_transition at slew 304.1 ps load 6.693 fF: |error| 22.92% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise at slew 2312 ps load 376.6 fF: |error| 42.37% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise at slew 33.95 ps load 21.03 fF: |error| 30.16% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise at slew 50.46 ps load 89.28 fF: |error| 111.24% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_rise at slew 150.7 ps load 296.1 fF: |error| 138.70% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable rise_transition at slew 2312 ps load 376.6 fF: |error| 97.23% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable rise_transition at slew 33.95 ps load 21.03 fF: |error| 70.66% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable rise_transition at slew 50.46 ps load 89.28 fF: |error| 91.34% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable rise_transition at slew 150.7 ps load 296.1 fF: |error| 97.20% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_fall at slew 33 ps load 13.71 fF: |error| 26.38% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_fall at slew 88.64 ps load 230 fF: |error| 169.55% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_fall at slew 1844 ps load 123.5 fF: |error| 5.97% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable cell_fall at slew 1831 ps load 93.13 fF: |error| 11.38% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable fall_transition at slew 33 ps load 13.71 fF: |error| 56.32% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable fall_transition at slew 88.64 ps load 230 fF: |error| 95.62% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable fall_transition at slew 1844 ps load 123.5 fF: |error| 72.12% > 5%
- vs direct: sg13g2_einvn_4 Z<-TE_B three_state_disable fall_transition at slew 1831 ps load 93.13 fF: |error| 65.54% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_rise at slew 164.3 ps load 250.6 fF: |error| 200.50% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_rise at slew 2344 ps load 1924 fF: |error| 60.28% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_rise at slew 143 ps load 241.6 fF: |error| 217.34% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_rise at slew 149.3 ps load 23.63 fF: |error| 24.43% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable rise_transition at slew 164.3 ps load 250.6 fF: |error| 94.22% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable rise_transition at slew 2344 ps load 1924 fF: |error| 99.12% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable rise_transition at slew 143 ps load 241.6 fF: |error| 94.02% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable rise_transition at slew 149.3 ps load 23.63 fF: |error| 59.83% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall at slew 236.3 ps load 1012 fF: |error| 107.92% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall at slew 36.98 ps load 109.2 fF: |error| 48.67% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall at slew 67.33 ps load 464.9 fF: |error| 544.11% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable cell_fall at slew 1809 ps load 593.6 fF: |error| 41.89% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable fall_transition at slew 236.3 ps load 1012 fF: |error| 98.12% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable fall_transition at slew 36.98 ps load 109.2 fF: |error| 85.93% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable fall_transition at slew 67.33 ps load 464.9 fF: |error| 96.30% > 5%
- vs direct: sg13g2_einvn_8 Z<-TE_B three_state_disable fall_transition at slew 1809 ps load 593.6 fF: |error| 94.51% > 5%
- vs direct: sg13g2_inv_4 Y<-A combinational cell_fall at slew 140 ps load 10.07 fF: |error| 5.22% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational cell_rise at slew 86.39 ps load 9.654 fF: |error| 7.05% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational rise_transition at slew 86.39 ps load 9.654 fF: |error| 5.79% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational cell_fall at slew 499.4 ps load 17.34 fF: |error| 6.76% > 5%
- vs direct: sg13g2_inv_8 Y<-A combinational fall_transition at slew 499.4 ps load 17.34 fF: |error| 5.30% > 5%
- vs direct: sg13g2_nand2b_2 Y<-B combinational rise_transition at slew 35.44 ps load 5.497 fF: |error| 6.38% > 5%

### vs kit (shared grid points)

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 15190 | 2.51% | 8.33% | 484.34% | 0 | - |
| transition | 15190 | 1.80% | 10.70% | 231.50% | 0 | - |
| capacitance | 423 | 18.32% | 28.97% | 68.28% | 0 | - |
| power | 15022 | 27.95% | 113.72% | 3602.79% | 0 | - |
| leakage | 219 | 26.96% | 72.13% | 94.55% | 0 | - |

### vs direct off-grid runs

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 1368 | 0.40% | 2.12% | 544.11% | 0 | - |
| transition | 1368 | 0.18% | 1.75% | 99.12% | 0 | - |

Histograms (signed error, the bars as vertical lines):

- ![accuracy-tt-delay](accuracy-tt-delay.png)
- ![accuracy-tt-transition](accuracy-tt-transition.png)
- ![accuracy-tt-capacitance](accuracy-tt-capacitance.png)
- ![accuracy-tt-power](accuracy-tt-power.png)
- ![accuracy-tt-leakage](accuracy-tt-leakage.png)

### Per-arc medians vs kit (delay and transition)

| arc | table | n | median \|error\| | signed median | |
|---|---|---|---|---|---|
| sg13g2_a21o_1 X<-A1 combinational | cell_fall | 49 | 1.05% | -0.53% |  |
| sg13g2_a21o_1 X<-A1 combinational | cell_rise | 49 | 1.41% | -0.49% |  |
| sg13g2_a21o_1 X<-A1 combinational | fall_transition | 49 | 1.76% | -1.76% |  |
| sg13g2_a21o_1 X<-A1 combinational | rise_transition | 49 | 0.76% | -0.76% |  |
| sg13g2_a21o_1 X<-A2 combinational | cell_fall | 49 | 1.08% | +0.10% |  |
| sg13g2_a21o_1 X<-A2 combinational | cell_rise | 49 | 1.30% | -0.08% |  |
| sg13g2_a21o_1 X<-A2 combinational | fall_transition | 49 | 1.63% | -1.63% |  |
| sg13g2_a21o_1 X<-A2 combinational | rise_transition | 49 | 0.66% | -0.66% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_fall | 49 | 1.05% | -0.65% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_rise | 49 | 1.31% | -0.23% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | fall_transition | 49 | 1.73% | -1.73% |  |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | rise_transition | 49 | 0.71% | -0.69% |  |
| sg13g2_a21o_1 X<-B1 combinational | cell_fall | 49 | 1.06% | -0.39% |  |
| sg13g2_a21o_1 X<-B1 combinational | cell_rise | 49 | 1.61% | -0.05% |  |
| sg13g2_a21o_1 X<-B1 combinational | fall_transition | 49 | 1.56% | -1.56% |  |
| sg13g2_a21o_1 X<-B1 combinational | rise_transition | 49 | 0.72% | -0.71% |  |
| sg13g2_a21o_2 X<-A1 combinational | cell_fall | 49 | 2.79% | -2.79% |  |
| sg13g2_a21o_2 X<-A1 combinational | cell_rise | 49 | 2.04% | -2.04% |  |
| sg13g2_a21o_2 X<-A1 combinational | fall_transition | 49 | 2.29% | -2.29% |  |
| sg13g2_a21o_2 X<-A1 combinational | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_a21o_2 X<-A2 combinational | cell_fall | 49 | 2.09% | -2.09% |  |
| sg13g2_a21o_2 X<-A2 combinational | cell_rise | 49 | 1.57% | -1.57% |  |
| sg13g2_a21o_2 X<-A2 combinational | fall_transition | 49 | 2.16% | -2.16% |  |
| sg13g2_a21o_2 X<-A2 combinational | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_fall | 49 | 3.51% | -3.51% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_rise | 49 | 2.04% | -2.04% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | fall_transition | 49 | 2.31% | -2.31% |  |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | rise_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_a21o_2 X<-B1 combinational | cell_fall | 49 | 2.55% | -2.55% |  |
| sg13g2_a21o_2 X<-B1 combinational | cell_rise | 49 | 1.80% | -1.80% |  |
| sg13g2_a21o_2 X<-B1 combinational | fall_transition | 49 | 2.18% | -2.18% |  |
| sg13g2_a21o_2 X<-B1 combinational | rise_transition | 49 | 0.95% | -0.95% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_fall | 49 | 4.21% | -3.44% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_rise | 49 | 2.17% | -1.45% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | fall_transition | 49 | 4.22% | -2.67% |  |
| sg13g2_a21oi_1 Y<-A1 combinational | rise_transition | 49 | 2.03% | -0.69% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_fall | 49 | 3.11% | -2.28% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_rise | 49 | 1.97% | -1.41% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | fall_transition | 49 | 3.45% | -2.47% |  |
| sg13g2_a21oi_1 Y<-A2 combinational | rise_transition | 49 | 1.84% | -0.85% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_fall | 49 | 5.95% | -4.85% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_rise | 49 | 3.30% | -2.24% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | fall_transition | 49 | 6.73% | -4.80% |  |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | rise_transition | 49 | 2.24% | -0.92% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_fall | 49 | 5.99% | -4.92% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_rise | 49 | 3.25% | -2.29% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | fall_transition | 49 | 6.48% | -5.37% |  |
| sg13g2_a21oi_1 Y<-B1 combinational | rise_transition | 49 | 2.08% | -1.09% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_fall | 49 | 5.42% | -5.42% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_rise | 49 | 3.75% | -3.75% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | fall_transition | 49 | 4.92% | -4.92% |  |
| sg13g2_a21oi_2 Y<-A1 combinational | rise_transition | 49 | 2.62% | -2.62% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_fall | 49 | 4.30% | -4.30% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_rise | 49 | 3.54% | -3.54% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | fall_transition | 49 | 4.03% | -4.03% |  |
| sg13g2_a21oi_2 Y<-A2 combinational | rise_transition | 49 | 2.39% | -2.39% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_fall | 49 | 6.49% | -6.49% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_rise | 49 | 4.25% | -4.25% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | fall_transition | 49 | 6.61% | -5.81% |  |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | rise_transition | 49 | 3.21% | -3.21% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_fall | 49 | 6.32% | -6.32% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_rise | 49 | 3.83% | -3.83% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | fall_transition | 49 | 6.05% | -6.05% |  |
| sg13g2_a21oi_2 Y<-B1 combinational | rise_transition | 49 | 3.02% | -3.02% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_fall | 49 | 4.29% | -3.96% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_rise | 49 | 0.82% | -0.65% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | fall_transition | 49 | 4.46% | -0.43% |  |
| sg13g2_a221oi_1 Y<-A1 combinational | rise_transition | 49 | 1.09% | -1.09% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_fall | 49 | 3.11% | -2.71% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_rise | 49 | 0.63% | -0.36% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | fall_transition | 49 | 3.00% | -0.46% |  |
| sg13g2_a221oi_1 Y<-A2 combinational | rise_transition | 49 | 0.78% | -0.76% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_fall | 49 | 4.36% | -4.13% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_rise | 49 | 1.91% | -1.78% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | fall_transition | 49 | 3.07% | -2.97% |  |
| sg13g2_a221oi_1 Y<-B1 combinational | rise_transition | 49 | 1.31% | -1.31% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_fall | 49 | 3.60% | -3.22% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_rise | 49 | 1.65% | -1.23% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | fall_transition | 49 | 3.36% | -2.48% |  |
| sg13g2_a221oi_1 Y<-B2 combinational | rise_transition | 49 | 0.81% | -0.81% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_fall | 49 | 4.93% | -4.93% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_rise | 49 | 16.73% | +16.73% | over 10.0%: see notes |
| sg13g2_a221oi_1 Y<-C1 combinational | fall_transition | 49 | 6.82% | -2.61% |  |
| sg13g2_a221oi_1 Y<-C1 combinational | rise_transition | 49 | 19.74% | +19.74% | over 10.0%: see notes |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_fall | 49 | 4.03% | -2.42% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_rise | 49 | 2.12% | -1.29% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | fall_transition | 49 | 3.43% | -1.93% |  |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | rise_transition | 49 | 2.26% | -0.66% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_fall | 49 | 4.03% | -2.42% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_rise | 49 | 1.84% | +0.58% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | fall_transition | 49 | 4.61% | +0.18% |  |
| sg13g2_a22oi_1 Y<-A1 combinational | rise_transition | 49 | 2.07% | -0.10% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_fall | 49 | 2.81% | -1.13% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_rise | 49 | 1.45% | -0.66% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | fall_transition | 49 | 2.27% | -1.14% |  |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | rise_transition | 49 | 1.29% | -0.17% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_fall | 49 | 2.81% | -1.13% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_rise | 49 | 2.03% | +1.17% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | fall_transition | 49 | 3.26% | +0.38% |  |
| sg13g2_a22oi_1 Y<-A2 combinational | rise_transition | 49 | 2.17% | +0.54% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_fall | 49 | 3.27% | -2.32% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_rise | 49 | 2.95% | -1.95% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | fall_transition | 49 | 2.75% | -1.51% |  |
| sg13g2_a22oi_1 Y<-B1 combinational | rise_transition | 49 | 2.05% | -0.53% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_fall | 49 | 4.42% | -3.48% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_rise | 49 | 2.97% | -1.74% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | fall_transition | 49 | 3.31% | -1.19% |  |
| sg13g2_a22oi_1 Y<-B2 combinational | rise_transition | 49 | 1.90% | -0.23% |  |
| sg13g2_and2_1 X<-A combinational | cell_fall | 49 | 1.42% | -0.47% |  |
| sg13g2_and2_1 X<-A combinational | cell_rise | 49 | 1.54% | +0.02% |  |
| sg13g2_and2_1 X<-A combinational | fall_transition | 49 | 1.52% | -1.52% |  |
| sg13g2_and2_1 X<-A combinational | rise_transition | 49 | 0.86% | -0.86% |  |
| sg13g2_and2_1 X<-B combinational | cell_fall | 49 | 1.34% | -0.24% |  |
| sg13g2_and2_1 X<-B combinational | cell_rise | 49 | 1.21% | +0.07% |  |
| sg13g2_and2_1 X<-B combinational | fall_transition | 49 | 1.61% | -1.61% |  |
| sg13g2_and2_1 X<-B combinational | rise_transition | 49 | 0.83% | -0.83% |  |
| sg13g2_and2_2 X<-A combinational | cell_fall | 49 | 3.52% | -3.52% |  |
| sg13g2_and2_2 X<-A combinational | cell_rise | 49 | 2.85% | -2.85% |  |
| sg13g2_and2_2 X<-A combinational | fall_transition | 49 | 2.12% | -2.12% |  |
| sg13g2_and2_2 X<-A combinational | rise_transition | 49 | 1.34% | -1.34% |  |
| sg13g2_and2_2 X<-B combinational | cell_fall | 49 | 2.77% | -2.77% |  |
| sg13g2_and2_2 X<-B combinational | cell_rise | 49 | 2.38% | -2.38% |  |
| sg13g2_and2_2 X<-B combinational | fall_transition | 49 | 2.08% | -2.08% |  |
| sg13g2_and2_2 X<-B combinational | rise_transition | 49 | 1.30% | -1.30% |  |
| sg13g2_and3_1 X<-A combinational | cell_fall | 49 | 1.08% | -0.56% |  |
| sg13g2_and3_1 X<-A combinational | cell_rise | 49 | 1.37% | -0.35% |  |
| sg13g2_and3_1 X<-A combinational | fall_transition | 49 | 1.60% | -1.60% |  |
| sg13g2_and3_1 X<-A combinational | rise_transition | 49 | 0.78% | -0.78% |  |
| sg13g2_and3_1 X<-B combinational | cell_fall | 49 | 1.41% | -0.39% |  |
| sg13g2_and3_1 X<-B combinational | cell_rise | 49 | 1.12% | -0.27% |  |
| sg13g2_and3_1 X<-B combinational | fall_transition | 49 | 1.61% | -1.61% |  |
| sg13g2_and3_1 X<-B combinational | rise_transition | 49 | 0.68% | -0.68% |  |
| sg13g2_and3_1 X<-C combinational | cell_fall | 49 | 1.46% | -0.31% |  |
| sg13g2_and3_1 X<-C combinational | cell_rise | 49 | 0.99% | +0.24% |  |
| sg13g2_and3_1 X<-C combinational | fall_transition | 49 | 1.48% | -1.48% |  |
| sg13g2_and3_1 X<-C combinational | rise_transition | 49 | 0.64% | -0.64% |  |
| sg13g2_and3_2 X<-A combinational | cell_fall | 49 | 3.61% | -3.61% |  |
| sg13g2_and3_2 X<-A combinational | cell_rise | 49 | 3.32% | -3.32% |  |
| sg13g2_and3_2 X<-A combinational | fall_transition | 49 | 2.36% | -2.36% |  |
| sg13g2_and3_2 X<-A combinational | rise_transition | 49 | 1.96% | -1.96% |  |
| sg13g2_and3_2 X<-B combinational | cell_fall | 49 | 2.97% | -2.97% |  |
| sg13g2_and3_2 X<-B combinational | cell_rise | 49 | 2.98% | -2.98% |  |
| sg13g2_and3_2 X<-B combinational | fall_transition | 49 | 2.41% | -2.41% |  |
| sg13g2_and3_2 X<-B combinational | rise_transition | 49 | 1.89% | -1.89% |  |
| sg13g2_and3_2 X<-C combinational | cell_fall | 49 | 2.86% | -2.86% |  |
| sg13g2_and3_2 X<-C combinational | cell_rise | 49 | 2.32% | -2.32% |  |
| sg13g2_and3_2 X<-C combinational | fall_transition | 49 | 2.27% | -2.27% |  |
| sg13g2_and3_2 X<-C combinational | rise_transition | 49 | 1.86% | -1.86% |  |
| sg13g2_and4_1 X<-A combinational | cell_fall | 49 | 1.29% | +0.30% |  |
| sg13g2_and4_1 X<-A combinational | cell_rise | 49 | 1.60% | -0.06% |  |
| sg13g2_and4_1 X<-A combinational | fall_transition | 49 | 1.56% | -1.56% |  |
| sg13g2_and4_1 X<-A combinational | rise_transition | 49 | 1.13% | -1.13% |  |
| sg13g2_and4_1 X<-B combinational | cell_fall | 49 | 1.43% | +0.34% |  |
| sg13g2_and4_1 X<-B combinational | cell_rise | 49 | 1.15% | +0.35% |  |
| sg13g2_and4_1 X<-B combinational | fall_transition | 49 | 1.32% | -1.32% |  |
| sg13g2_and4_1 X<-B combinational | rise_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_and4_1 X<-C combinational | cell_fall | 49 | 1.57% | +0.40% |  |
| sg13g2_and4_1 X<-C combinational | cell_rise | 49 | 1.07% | +1.07% |  |
| sg13g2_and4_1 X<-C combinational | fall_transition | 49 | 1.22% | -1.22% |  |
| sg13g2_and4_1 X<-C combinational | rise_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_and4_1 X<-D combinational | cell_fall | 49 | 1.57% | +0.34% |  |
| sg13g2_and4_1 X<-D combinational | cell_rise | 49 | 1.41% | +1.41% |  |
| sg13g2_and4_1 X<-D combinational | fall_transition | 49 | 1.19% | -1.19% |  |
| sg13g2_and4_1 X<-D combinational | rise_transition | 49 | 0.97% | -0.97% |  |
| sg13g2_and4_2 X<-A combinational | cell_fall | 49 | 2.86% | -2.86% |  |
| sg13g2_and4_2 X<-A combinational | cell_rise | 49 | 2.89% | -2.89% |  |
| sg13g2_and4_2 X<-A combinational | fall_transition | 49 | 2.00% | -2.00% |  |
| sg13g2_and4_2 X<-A combinational | rise_transition | 49 | 2.01% | -2.01% |  |
| sg13g2_and4_2 X<-B combinational | cell_fall | 49 | 2.39% | -2.39% |  |
| sg13g2_and4_2 X<-B combinational | cell_rise | 49 | 2.44% | -2.44% |  |
| sg13g2_and4_2 X<-B combinational | fall_transition | 49 | 2.04% | -2.04% |  |
| sg13g2_and4_2 X<-B combinational | rise_transition | 49 | 1.93% | -1.93% |  |
| sg13g2_and4_2 X<-C combinational | cell_fall | 49 | 2.26% | -2.26% |  |
| sg13g2_and4_2 X<-C combinational | cell_rise | 49 | 1.88% | -1.88% |  |
| sg13g2_and4_2 X<-C combinational | fall_transition | 49 | 2.00% | -2.00% |  |
| sg13g2_and4_2 X<-C combinational | rise_transition | 49 | 1.87% | -1.87% |  |
| sg13g2_and4_2 X<-D combinational | cell_fall | 49 | 2.14% | -2.14% |  |
| sg13g2_and4_2 X<-D combinational | cell_rise | 49 | 1.30% | -1.30% |  |
| sg13g2_and4_2 X<-D combinational | fall_transition | 49 | 2.05% | -2.05% |  |
| sg13g2_and4_2 X<-D combinational | rise_transition | 49 | 1.90% | -1.90% |  |
| sg13g2_buf_1 X<-A combinational | cell_fall | 49 | 1.40% | -1.40% |  |
| sg13g2_buf_1 X<-A combinational | cell_rise | 49 | 1.47% | -1.14% |  |
| sg13g2_buf_1 X<-A combinational | fall_transition | 49 | 1.54% | -1.54% |  |
| sg13g2_buf_1 X<-A combinational | rise_transition | 49 | 1.18% | -1.18% |  |
| sg13g2_buf_16 X<-A combinational | cell_fall | 49 | 8.86% | -8.86% |  |
| sg13g2_buf_16 X<-A combinational | cell_rise | 49 | 6.70% | -6.70% |  |
| sg13g2_buf_16 X<-A combinational | fall_transition | 49 | 3.73% | -3.73% |  |
| sg13g2_buf_16 X<-A combinational | rise_transition | 49 | 2.39% | -2.39% |  |
| sg13g2_buf_2 X<-A combinational | cell_fall | 49 | 4.64% | -4.64% |  |
| sg13g2_buf_2 X<-A combinational | cell_rise | 49 | 3.11% | -3.11% |  |
| sg13g2_buf_2 X<-A combinational | fall_transition | 49 | 2.23% | -2.23% |  |
| sg13g2_buf_2 X<-A combinational | rise_transition | 49 | 1.69% | -1.69% |  |
| sg13g2_buf_4 X<-A combinational | cell_fall | 49 | 6.57% | -6.57% |  |
| sg13g2_buf_4 X<-A combinational | cell_rise | 49 | 5.53% | -5.53% |  |
| sg13g2_buf_4 X<-A combinational | fall_transition | 49 | 2.85% | -2.85% |  |
| sg13g2_buf_4 X<-A combinational | rise_transition | 49 | 1.73% | -1.73% |  |
| sg13g2_buf_8 X<-A combinational | cell_fall | 49 | 7.88% | -7.88% |  |
| sg13g2_buf_8 X<-A combinational | cell_rise | 49 | 5.79% | -5.79% |  |
| sg13g2_buf_8 X<-A combinational | fall_transition | 49 | 3.41% | -3.41% |  |
| sg13g2_buf_8 X<-A combinational | rise_transition | 49 | 1.85% | -1.85% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_fall | 49 | 3.45% | -3.45% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_rise | 49 | 2.42% | -2.42% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | fall_transition | 49 | 1.40% | -1.40% |  |
| sg13g2_dlygate4sd1_1 X<-A combinational | rise_transition | 49 | 0.66% | -0.66% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_fall | 49 | 3.39% | -3.39% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_rise | 49 | 2.28% | -2.28% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | fall_transition | 49 | 1.37% | -1.37% |  |
| sg13g2_dlygate4sd2_1 X<-A combinational | rise_transition | 49 | 0.70% | -0.70% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_fall | 49 | 3.18% | -3.18% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_rise | 49 | 2.22% | -2.22% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | fall_transition | 49 | 1.54% | -1.54% |  |
| sg13g2_dlygate4sd3_1 X<-A combinational | rise_transition | 49 | 0.72% | -0.72% |  |
| sg13g2_ebufn_2 Z<-A combinational | cell_rise | 49 | 0.23% | +0.23% |  |
| sg13g2_ebufn_2 Z<-A combinational | rise_transition | 49 | 2.49% | +2.49% |  |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_rise | 49 | 74.22% | +74.22% | **over the bar** |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | rise_transition | 49 | 33.31% | -23.68% | **over the bar** |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_rise | 49 | 1.98% | +1.21% |  |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | rise_transition | 49 | 4.59% | +4.59% |  |
| sg13g2_ebufn_4 Z<-A combinational | cell_rise | 49 | 1.72% | -1.71% |  |
| sg13g2_ebufn_4 Z<-A combinational | rise_transition | 49 | 1.37% | +1.37% |  |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_rise | 49 | 121.40% | +121.40% | **over the bar** |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | rise_transition | 49 | 36.75% | -1.00% | **over the bar** |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_rise | 49 | 1.58% | -0.41% |  |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | rise_transition | 49 | 2.23% | +1.55% |  |
| sg13g2_ebufn_8 Z<-A combinational | cell_rise | 49 | 2.50% | -2.43% |  |
| sg13g2_ebufn_8 Z<-A combinational | rise_transition | 49 | 1.43% | +0.86% |  |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | 49 | 184.43% | +184.43% | **over the bar** |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | rise_transition | 49 | 38.90% | +30.85% | **over the bar** |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_rise | 49 | 1.95% | -1.38% |  |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | rise_transition | 49 | 1.83% | +0.45% |  |
| sg13g2_einvn_2 Z<-A combinational | cell_rise | 49 | 2.45% | -0.69% |  |
| sg13g2_einvn_2 Z<-A combinational | rise_transition | 49 | 3.34% | +0.29% |  |
| sg13g2_einvn_4 Z<-A combinational | cell_rise | 49 | 2.73% | -0.85% |  |
| sg13g2_einvn_4 Z<-A combinational | rise_transition | 49 | 3.48% | +0.07% |  |
| sg13g2_einvn_8 Z<-A combinational | cell_rise | 49 | 2.98% | -1.38% |  |
| sg13g2_einvn_8 Z<-A combinational | rise_transition | 49 | 3.10% | -0.35% |  |
| sg13g2_inv_1 Y<-A combinational | cell_fall | 49 | 4.60% | -4.60% |  |
| sg13g2_inv_1 Y<-A combinational | cell_rise | 49 | 3.21% | -3.21% |  |
| sg13g2_inv_1 Y<-A combinational | fall_transition | 49 | 6.25% | -5.44% |  |
| sg13g2_inv_1 Y<-A combinational | rise_transition | 49 | 4.07% | -3.98% |  |
| sg13g2_inv_16 Y<-A combinational | cell_fall | 49 | 9.03% | -9.03% |  |
| sg13g2_inv_16 Y<-A combinational | cell_rise | 49 | 6.95% | -6.95% |  |
| sg13g2_inv_16 Y<-A combinational | fall_transition | 49 | 7.31% | -7.31% |  |
| sg13g2_inv_16 Y<-A combinational | rise_transition | 49 | 5.25% | -5.25% |  |
| sg13g2_inv_2 Y<-A combinational | cell_fall | 49 | 5.90% | -5.90% |  |
| sg13g2_inv_2 Y<-A combinational | cell_rise | 49 | 5.57% | -5.57% |  |
| sg13g2_inv_2 Y<-A combinational | fall_transition | 49 | 5.97% | -5.73% |  |
| sg13g2_inv_2 Y<-A combinational | rise_transition | 49 | 4.21% | -4.01% |  |
| sg13g2_inv_4 Y<-A combinational | cell_fall | 49 | 6.63% | -6.63% |  |
| sg13g2_inv_4 Y<-A combinational | cell_rise | 49 | 5.89% | -5.89% |  |
| sg13g2_inv_4 Y<-A combinational | fall_transition | 49 | 6.96% | -5.76% |  |
| sg13g2_inv_4 Y<-A combinational | rise_transition | 49 | 4.40% | -4.27% |  |
| sg13g2_inv_8 Y<-A combinational | cell_fall | 49 | 7.74% | -7.74% |  |
| sg13g2_inv_8 Y<-A combinational | cell_rise | 49 | 6.02% | -6.02% |  |
| sg13g2_inv_8 Y<-A combinational | fall_transition | 49 | 6.64% | -6.21% |  |
| sg13g2_inv_8 Y<-A combinational | rise_transition | 49 | 4.29% | -4.29% |  |
| sg13g2_mux2_1 X<-A0 combinational | cell_fall | 49 | 1.03% | -0.06% |  |
| sg13g2_mux2_1 X<-A0 combinational | cell_rise | 49 | 1.64% | -0.10% |  |
| sg13g2_mux2_1 X<-A0 combinational | fall_transition | 49 | 1.77% | -1.77% |  |
| sg13g2_mux2_1 X<-A0 combinational | rise_transition | 49 | 1.01% | -0.66% |  |
| sg13g2_mux2_1 X<-A1 combinational | cell_fall | 49 | 0.91% | -0.20% |  |
| sg13g2_mux2_1 X<-A1 combinational | cell_rise | 49 | 1.19% | +0.27% |  |
| sg13g2_mux2_1 X<-A1 combinational | fall_transition | 49 | 1.96% | -1.96% |  |
| sg13g2_mux2_1 X<-A1 combinational | rise_transition | 49 | 1.09% | -1.09% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_fall | 49 | 1.02% | +0.05% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_rise | 49 | 1.26% | -0.12% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | fall_transition | 49 | 1.79% | -1.79% |  |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | rise_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_fall | 49 | 1.21% | -0.82% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_rise | 49 | 0.91% | -0.91% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | fall_transition | 49 | 1.72% | -1.72% |  |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | rise_transition | 49 | 0.98% | -0.98% |  |
| sg13g2_mux2_1 X<-S combinational | cell_fall | 49 | 4.28% | +4.28% |  |
| sg13g2_mux2_1 X<-S combinational | cell_rise | 49 | 4.08% | +4.08% |  |
| sg13g2_mux2_1 X<-S combinational | fall_transition | 49 | 1.75% | -1.75% |  |
| sg13g2_mux2_1 X<-S combinational | rise_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_mux2_2 X<-A0 combinational | cell_fall | 49 | 2.66% | -2.66% |  |
| sg13g2_mux2_2 X<-A0 combinational | cell_rise | 49 | 2.01% | -2.01% |  |
| sg13g2_mux2_2 X<-A0 combinational | fall_transition | 49 | 2.52% | -2.52% |  |
| sg13g2_mux2_2 X<-A0 combinational | rise_transition | 49 | 1.04% | -0.86% |  |
| sg13g2_mux2_2 X<-A1 combinational | cell_fall | 49 | 2.66% | -2.66% |  |
| sg13g2_mux2_2 X<-A1 combinational | cell_rise | 49 | 2.03% | -1.97% |  |
| sg13g2_mux2_2 X<-A1 combinational | fall_transition | 49 | 2.53% | -2.53% |  |
| sg13g2_mux2_2 X<-A1 combinational | rise_transition | 49 | 1.41% | -1.41% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_fall | 49 | 2.35% | -2.35% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_rise | 49 | 1.79% | -1.79% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | fall_transition | 49 | 2.53% | -2.53% |  |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | rise_transition | 49 | 1.35% | -1.35% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_fall | 49 | 2.36% | -2.36% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_rise | 49 | 2.14% | -2.14% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | fall_transition | 49 | 2.18% | -2.18% |  |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | rise_transition | 49 | 1.30% | -1.30% |  |
| sg13g2_mux2_2 X<-S combinational | cell_fall | 49 | 2.01% | +1.04% |  |
| sg13g2_mux2_2 X<-S combinational | cell_rise | 49 | 1.79% | +1.32% |  |
| sg13g2_mux2_2 X<-S combinational | fall_transition | 49 | 2.52% | -2.52% |  |
| sg13g2_mux2_2 X<-S combinational | rise_transition | 49 | 1.35% | -1.35% |  |
| sg13g2_mux4_1 X<-A0 combinational | cell_fall | 49 | 0.96% | +0.96% |  |
| sg13g2_mux4_1 X<-A0 combinational | cell_rise | 49 | 1.07% | +0.18% |  |
| sg13g2_mux4_1 X<-A0 combinational | fall_transition | 49 | 0.86% | -0.86% |  |
| sg13g2_mux4_1 X<-A0 combinational | rise_transition | 49 | 0.90% | -0.90% |  |
| sg13g2_mux4_1 X<-A1 combinational | cell_fall | 49 | 1.19% | +1.19% |  |
| sg13g2_mux4_1 X<-A1 combinational | cell_rise | 49 | 1.25% | +0.34% |  |
| sg13g2_mux4_1 X<-A1 combinational | fall_transition | 49 | 0.84% | -0.84% |  |
| sg13g2_mux4_1 X<-A1 combinational | rise_transition | 49 | 0.89% | -0.89% |  |
| sg13g2_mux4_1 X<-A2 combinational | cell_fall | 49 | 1.58% | -1.58% |  |
| sg13g2_mux4_1 X<-A2 combinational | cell_rise | 49 | 1.82% | -1.82% |  |
| sg13g2_mux4_1 X<-A2 combinational | fall_transition | 49 | 1.17% | -1.17% |  |
| sg13g2_mux4_1 X<-A2 combinational | rise_transition | 49 | 0.96% | -0.96% |  |
| sg13g2_mux4_1 X<-A3 combinational | cell_fall | 49 | 1.37% | -1.37% |  |
| sg13g2_mux4_1 X<-A3 combinational | cell_rise | 49 | 1.70% | -1.70% |  |
| sg13g2_mux4_1 X<-A3 combinational | fall_transition | 49 | 1.24% | -1.24% |  |
| sg13g2_mux4_1 X<-A3 combinational | rise_transition | 49 | 0.98% | -0.98% |  |
| sg13g2_mux4_1 X<-S0 combinational | cell_fall | 49 | 4.73% | +4.73% |  |
| sg13g2_mux4_1 X<-S0 combinational | cell_rise | 49 | 4.23% | +4.23% |  |
| sg13g2_mux4_1 X<-S0 combinational | fall_transition | 49 | 1.13% | -1.13% |  |
| sg13g2_mux4_1 X<-S0 combinational | rise_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | cell_fall | 49 | 0.75% | -0.57% |  |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | cell_rise | 49 | 0.93% | -0.93% |  |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | fall_transition | 49 | 1.22% | -1.22% |  |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | rise_transition | 49 | 0.89% | -0.89% |  |
| sg13g2_mux4_1 X<-S1 combinational | cell_fall | 49 | 4.05% | +4.05% |  |
| sg13g2_mux4_1 X<-S1 combinational | cell_rise | 49 | 3.77% | +3.77% |  |
| sg13g2_mux4_1 X<-S1 combinational | fall_transition | 49 | 0.94% | -0.86% |  |
| sg13g2_mux4_1 X<-S1 combinational | rise_transition | 49 | 0.98% | -0.91% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | 49 | 4.30% | -3.39% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | 49 | 4.34% | -2.70% |  |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | 49 | 3.42% | -2.45% |  |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | 49 | 3.83% | -2.53% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | 49 | 3.28% | -2.29% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | 49 | 4.27% | -2.61% |  |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | 49 | 3.76% | -2.09% |  |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | 49 | 3.80% | -2.78% |  |
| sg13g2_nand2_2 Y<-A combinational | cell_fall | 49 | 5.66% | -5.66% |  |
| sg13g2_nand2_2 Y<-A combinational | cell_rise | 49 | 5.48% | -5.48% |  |
| sg13g2_nand2_2 Y<-A combinational | fall_transition | 49 | 4.41% | -4.41% |  |
| sg13g2_nand2_2 Y<-A combinational | rise_transition | 49 | 4.32% | -4.15% |  |
| sg13g2_nand2_2 Y<-B combinational | cell_fall | 49 | 5.02% | -5.02% |  |
| sg13g2_nand2_2 Y<-B combinational | cell_rise | 49 | 4.55% | -4.55% |  |
| sg13g2_nand2_2 Y<-B combinational | fall_transition | 49 | 4.51% | -4.51% |  |
| sg13g2_nand2_2 Y<-B combinational | rise_transition | 49 | 4.21% | -4.21% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_fall | 49 | 0.80% | -0.80% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_rise | 49 | 1.35% | -1.07% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | fall_transition | 49 | 0.74% | -0.72% |  |
| sg13g2_nand2b_1 Y<-A_N combinational | rise_transition | 49 | 1.02% | -0.99% |  |
| sg13g2_nand2b_1 Y<-B combinational | cell_fall | 49 | 3.56% | -2.60% |  |
| sg13g2_nand2b_1 Y<-B combinational | cell_rise | 49 | 3.81% | -2.80% |  |
| sg13g2_nand2b_1 Y<-B combinational | fall_transition | 49 | 3.47% | -2.65% |  |
| sg13g2_nand2b_1 Y<-B combinational | rise_transition | 49 | 3.69% | -2.91% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_fall | 49 | 4.25% | -4.25% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_rise | 49 | 3.25% | -3.25% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | fall_transition | 49 | 2.44% | -2.44% |  |
| sg13g2_nand2b_2 Y<-A_N combinational | rise_transition | 49 | 1.33% | -1.33% |  |
| sg13g2_nand2b_2 Y<-B combinational | cell_fall | 49 | 5.67% | -5.67% |  |
| sg13g2_nand2b_2 Y<-B combinational | cell_rise | 49 | 5.30% | -5.30% |  |
| sg13g2_nand2b_2 Y<-B combinational | fall_transition | 49 | 4.46% | -4.41% |  |
| sg13g2_nand2b_2 Y<-B combinational | rise_transition | 49 | 4.19% | -4.09% |  |
| sg13g2_nand3_1 Y<-A combinational | cell_fall | 49 | 3.73% | -2.62% |  |
| sg13g2_nand3_1 Y<-A combinational | cell_rise | 49 | 3.85% | -3.05% |  |
| sg13g2_nand3_1 Y<-A combinational | fall_transition | 49 | 2.32% | -0.92% |  |
| sg13g2_nand3_1 Y<-A combinational | rise_transition | 49 | 3.68% | -3.13% |  |
| sg13g2_nand3_1 Y<-B combinational | cell_fall | 49 | 2.87% | -1.70% |  |
| sg13g2_nand3_1 Y<-B combinational | cell_rise | 49 | 3.76% | -2.76% |  |
| sg13g2_nand3_1 Y<-B combinational | fall_transition | 49 | 2.07% | -1.09% |  |
| sg13g2_nand3_1 Y<-B combinational | rise_transition | 49 | 4.06% | -2.79% |  |
| sg13g2_nand3_1 Y<-C combinational | cell_fall | 49 | 1.98% | -0.86% |  |
| sg13g2_nand3_1 Y<-C combinational | cell_rise | 49 | 3.69% | -2.68% |  |
| sg13g2_nand3_1 Y<-C combinational | fall_transition | 49 | 1.73% | -0.72% |  |
| sg13g2_nand3_1 Y<-C combinational | rise_transition | 49 | 3.63% | -2.69% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_fall | 49 | 0.56% | -0.56% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_rise | 49 | 1.12% | -0.72% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | fall_transition | 49 | 0.61% | -0.59% |  |
| sg13g2_nand3b_1 Y<-A_N combinational | rise_transition | 49 | 0.53% | -0.51% |  |
| sg13g2_nand3b_1 Y<-B combinational | cell_fall | 49 | 2.69% | -1.96% |  |
| sg13g2_nand3b_1 Y<-B combinational | cell_rise | 49 | 3.80% | -2.90% |  |
| sg13g2_nand3b_1 Y<-B combinational | fall_transition | 49 | 2.42% | -1.46% |  |
| sg13g2_nand3b_1 Y<-B combinational | rise_transition | 49 | 3.37% | -2.89% |  |
| sg13g2_nand3b_1 Y<-C combinational | cell_fall | 49 | 1.93% | -1.11% |  |
| sg13g2_nand3b_1 Y<-C combinational | cell_rise | 49 | 3.73% | -2.81% |  |
| sg13g2_nand3b_1 Y<-C combinational | fall_transition | 49 | 2.05% | -1.24% |  |
| sg13g2_nand3b_1 Y<-C combinational | rise_transition | 49 | 3.73% | -2.84% |  |
| sg13g2_nand4_1 Y<-A combinational | cell_fall | 49 | 2.84% | -1.85% |  |
| sg13g2_nand4_1 Y<-A combinational | cell_rise | 49 | 4.36% | -2.59% |  |
| sg13g2_nand4_1 Y<-A combinational | fall_transition | 49 | 1.59% | -0.16% |  |
| sg13g2_nand4_1 Y<-A combinational | rise_transition | 49 | 4.31% | -2.52% |  |
| sg13g2_nand4_1 Y<-B combinational | cell_fall | 49 | 2.03% | -1.11% |  |
| sg13g2_nand4_1 Y<-B combinational | cell_rise | 49 | 4.27% | -2.51% |  |
| sg13g2_nand4_1 Y<-B combinational | fall_transition | 49 | 1.16% | -0.16% |  |
| sg13g2_nand4_1 Y<-B combinational | rise_transition | 49 | 4.28% | -2.44% |  |
| sg13g2_nand4_1 Y<-C combinational | cell_fall | 49 | 1.36% | -0.37% |  |
| sg13g2_nand4_1 Y<-C combinational | cell_rise | 49 | 4.23% | -2.48% |  |
| sg13g2_nand4_1 Y<-C combinational | fall_transition | 49 | 1.18% | -0.12% |  |
| sg13g2_nand4_1 Y<-C combinational | rise_transition | 49 | 3.52% | -2.34% |  |
| sg13g2_nand4_1 Y<-D combinational | cell_fall | 49 | 0.90% | +0.08% |  |
| sg13g2_nand4_1 Y<-D combinational | cell_rise | 49 | 4.01% | -2.46% |  |
| sg13g2_nand4_1 Y<-D combinational | fall_transition | 49 | 1.20% | -0.13% |  |
| sg13g2_nand4_1 Y<-D combinational | rise_transition | 49 | 3.45% | -2.24% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | 49 | 5.79% | -4.06% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | 49 | 1.77% | -1.06% |  |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | 49 | 5.88% | -4.44% |  |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | 49 | 1.85% | -0.45% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | 49 | 5.76% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | 49 | 3.32% | -2.10% |  |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | 49 | 6.77% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | 49 | 2.00% | -0.56% |  |
| sg13g2_nor2_2 Y<-A combinational | cell_fall | 49 | 5.45% | -5.45% |  |
| sg13g2_nor2_2 Y<-A combinational | cell_rise | 49 | 3.66% | -3.66% |  |
| sg13g2_nor2_2 Y<-A combinational | fall_transition | 49 | 6.86% | -6.86% |  |
| sg13g2_nor2_2 Y<-A combinational | rise_transition | 49 | 3.79% | -3.79% |  |
| sg13g2_nor2_2 Y<-B combinational | cell_fall | 49 | 5.75% | -5.75% |  |
| sg13g2_nor2_2 Y<-B combinational | cell_rise | 49 | 3.99% | -3.99% |  |
| sg13g2_nor2_2 Y<-B combinational | fall_transition | 49 | 6.60% | -6.38% |  |
| sg13g2_nor2_2 Y<-B combinational | rise_transition | 49 | 4.11% | -4.11% |  |
| sg13g2_nor2b_1 Y<-A combinational | cell_fall | 49 | 5.84% | -4.32% |  |
| sg13g2_nor2b_1 Y<-A combinational | cell_rise | 49 | 3.36% | -2.14% |  |
| sg13g2_nor2b_1 Y<-A combinational | fall_transition | 49 | 6.77% | -4.38% |  |
| sg13g2_nor2b_1 Y<-A combinational | rise_transition | 49 | 2.08% | -0.60% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_fall | 49 | 1.54% | -1.54% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_rise | 49 | 0.47% | -0.28% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | fall_transition | 49 | 1.09% | -1.08% |  |
| sg13g2_nor2b_1 Y<-B_N combinational | rise_transition | 49 | 0.23% | -0.14% |  |
| sg13g2_nor2b_2 Y<-A combinational | cell_fall | 49 | 6.84% | -6.84% |  |
| sg13g2_nor2b_2 Y<-A combinational | cell_rise | 49 | 3.91% | -3.91% |  |
| sg13g2_nor2b_2 Y<-A combinational | fall_transition | 49 | 6.78% | -6.46% |  |
| sg13g2_nor2b_2 Y<-A combinational | rise_transition | 49 | 2.50% | -2.50% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_fall | 49 | 4.84% | -4.84% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_rise | 49 | 2.60% | -2.60% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | fall_transition | 49 | 1.66% | -1.66% |  |
| sg13g2_nor2b_2 Y<-B_N combinational | rise_transition | 49 | 0.78% | -0.78% |  |
| sg13g2_nor3_1 Y<-A combinational | cell_fall | 49 | 5.62% | -4.16% |  |
| sg13g2_nor3_1 Y<-A combinational | cell_rise | 49 | 0.72% | -0.18% |  |
| sg13g2_nor3_1 Y<-A combinational | fall_transition | 49 | 5.74% | -5.49% |  |
| sg13g2_nor3_1 Y<-A combinational | rise_transition | 49 | 0.59% | -0.20% |  |
| sg13g2_nor3_1 Y<-B combinational | cell_fall | 49 | 5.78% | -4.71% |  |
| sg13g2_nor3_1 Y<-B combinational | cell_rise | 49 | 1.70% | -0.83% |  |
| sg13g2_nor3_1 Y<-B combinational | fall_transition | 49 | 6.65% | -5.08% |  |
| sg13g2_nor3_1 Y<-B combinational | rise_transition | 49 | 0.58% | -0.34% |  |
| sg13g2_nor3_1 Y<-C combinational | cell_fall | 49 | 5.19% | -4.91% |  |
| sg13g2_nor3_1 Y<-C combinational | cell_rise | 49 | 2.32% | -1.87% |  |
| sg13g2_nor3_1 Y<-C combinational | fall_transition | 49 | 7.11% | -5.40% |  |
| sg13g2_nor3_1 Y<-C combinational | rise_transition | 49 | 0.63% | -0.20% |  |
| sg13g2_nor3_2 Y<-A combinational | cell_fall | 49 | 5.94% | -5.94% |  |
| sg13g2_nor3_2 Y<-A combinational | cell_rise | 49 | 2.78% | -2.78% |  |
| sg13g2_nor3_2 Y<-A combinational | fall_transition | 49 | 6.54% | -6.54% |  |
| sg13g2_nor3_2 Y<-A combinational | rise_transition | 49 | 1.87% | -1.87% |  |
| sg13g2_nor3_2 Y<-B combinational | cell_fall | 49 | 6.36% | -6.36% |  |
| sg13g2_nor3_2 Y<-B combinational | cell_rise | 49 | 3.46% | -3.46% |  |
| sg13g2_nor3_2 Y<-B combinational | fall_transition | 49 | 6.61% | -6.61% |  |
| sg13g2_nor3_2 Y<-B combinational | rise_transition | 49 | 2.29% | -2.29% |  |
| sg13g2_nor3_2 Y<-C combinational | cell_fall | 49 | 6.96% | -6.96% |  |
| sg13g2_nor3_2 Y<-C combinational | cell_rise | 49 | 3.94% | -3.94% |  |
| sg13g2_nor3_2 Y<-C combinational | fall_transition | 49 | 5.90% | -5.90% |  |
| sg13g2_nor3_2 Y<-C combinational | rise_transition | 49 | 2.52% | -2.52% |  |
| sg13g2_nor4_1 Y<-A combinational | cell_fall | 49 | 5.35% | -4.21% |  |
| sg13g2_nor4_1 Y<-A combinational | cell_rise | 49 | 0.97% | +0.52% |  |
| sg13g2_nor4_1 Y<-A combinational | fall_transition | 49 | 5.77% | -4.47% |  |
| sg13g2_nor4_1 Y<-A combinational | rise_transition | 49 | 0.52% | +0.03% |  |
| sg13g2_nor4_1 Y<-B combinational | cell_fall | 49 | 5.91% | -4.32% |  |
| sg13g2_nor4_1 Y<-B combinational | cell_rise | 49 | 0.75% | +0.15% |  |
| sg13g2_nor4_1 Y<-B combinational | fall_transition | 49 | 6.07% | -4.84% |  |
| sg13g2_nor4_1 Y<-B combinational | rise_transition | 49 | 0.70% | +0.02% |  |
| sg13g2_nor4_1 Y<-C combinational | cell_fall | 49 | 5.91% | -4.46% |  |
| sg13g2_nor4_1 Y<-C combinational | cell_rise | 49 | 1.20% | -0.38% |  |
| sg13g2_nor4_1 Y<-C combinational | fall_transition | 49 | 5.90% | -4.52% |  |
| sg13g2_nor4_1 Y<-C combinational | rise_transition | 49 | 0.91% | -0.01% |  |
| sg13g2_nor4_1 Y<-D combinational | cell_fall | 49 | 6.19% | -4.65% |  |
| sg13g2_nor4_1 Y<-D combinational | cell_rise | 49 | 1.93% | -1.36% |  |
| sg13g2_nor4_1 Y<-D combinational | fall_transition | 49 | 6.38% | -4.80% |  |
| sg13g2_nor4_1 Y<-D combinational | rise_transition | 49 | 0.86% | +0.04% |  |
| sg13g2_nor4_2 Y<-A combinational | cell_fall | 49 | 6.49% | -6.49% |  |
| sg13g2_nor4_2 Y<-A combinational | cell_rise | 49 | 2.70% | -2.70% |  |
| sg13g2_nor4_2 Y<-A combinational | fall_transition | 49 | 6.93% | -6.93% |  |
| sg13g2_nor4_2 Y<-A combinational | rise_transition | 49 | 2.12% | -2.12% |  |
| sg13g2_nor4_2 Y<-B combinational | cell_fall | 49 | 6.76% | -6.76% |  |
| sg13g2_nor4_2 Y<-B combinational | cell_rise | 49 | 3.01% | -3.01% |  |
| sg13g2_nor4_2 Y<-B combinational | fall_transition | 49 | 7.24% | -7.24% |  |
| sg13g2_nor4_2 Y<-B combinational | rise_transition | 49 | 2.44% | -2.44% |  |
| sg13g2_nor4_2 Y<-C combinational | cell_fall | 49 | 6.78% | -6.78% |  |
| sg13g2_nor4_2 Y<-C combinational | cell_rise | 49 | 3.54% | -3.54% |  |
| sg13g2_nor4_2 Y<-C combinational | fall_transition | 49 | 6.61% | -6.61% |  |
| sg13g2_nor4_2 Y<-C combinational | rise_transition | 49 | 2.33% | -2.33% |  |
| sg13g2_nor4_2 Y<-D combinational | cell_fall | 49 | 6.90% | -6.90% |  |
| sg13g2_nor4_2 Y<-D combinational | cell_rise | 49 | 3.82% | -3.82% |  |
| sg13g2_nor4_2 Y<-D combinational | fall_transition | 49 | 6.15% | -6.15% |  |
| sg13g2_nor4_2 Y<-D combinational | rise_transition | 49 | 2.56% | -2.56% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_fall | 49 | 2.96% | -2.22% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_rise | 49 | 1.47% | -0.81% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | fall_transition | 49 | 3.24% | -1.67% |  |
| sg13g2_o21ai_1 Y<-A1 combinational | rise_transition | 49 | 0.77% | -0.26% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_fall | 49 | 3.05% | -2.29% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_rise | 49 | 2.81% | -2.02% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | fall_transition | 49 | 2.98% | -1.94% |  |
| sg13g2_o21ai_1 Y<-A2 combinational | rise_transition | 49 | 1.16% | -0.16% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_fall | 49 | 4.67% | -3.27% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_rise | 49 | 4.51% | -3.18% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | fall_transition | 49 | 3.35% | -1.74% |  |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | rise_transition | 49 | 4.25% | -1.95% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_fall | 49 | 4.20% | -0.96% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_rise | 49 | 4.24% | -2.85% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | fall_transition | 49 | 4.10% | -0.13% |  |
| sg13g2_o21ai_1 Y<-B1 combinational | rise_transition | 49 | 4.00% | +0.39% |  |
| sg13g2_or2_1 X<-A combinational | cell_fall | 49 | 0.89% | -0.48% |  |
| sg13g2_or2_1 X<-A combinational | cell_rise | 49 | 1.55% | -0.11% |  |
| sg13g2_or2_1 X<-A combinational | fall_transition | 49 | 1.56% | -1.56% |  |
| sg13g2_or2_1 X<-A combinational | rise_transition | 49 | 0.58% | -0.58% |  |
| sg13g2_or2_1 X<-B combinational | cell_fall | 49 | 1.02% | -0.99% |  |
| sg13g2_or2_1 X<-B combinational | cell_rise | 49 | 1.32% | -0.33% |  |
| sg13g2_or2_1 X<-B combinational | fall_transition | 49 | 1.60% | -1.60% |  |
| sg13g2_or2_1 X<-B combinational | rise_transition | 49 | 0.66% | -0.64% |  |
| sg13g2_or2_2 X<-A combinational | cell_fall | 49 | 3.84% | -3.84% |  |
| sg13g2_or2_2 X<-A combinational | cell_rise | 49 | 2.58% | -2.58% |  |
| sg13g2_or2_2 X<-A combinational | fall_transition | 49 | 2.80% | -2.80% |  |
| sg13g2_or2_2 X<-A combinational | rise_transition | 49 | 1.17% | -1.17% |  |
| sg13g2_or2_2 X<-B combinational | cell_fall | 49 | 4.60% | -4.60% |  |
| sg13g2_or2_2 X<-B combinational | cell_rise | 49 | 2.89% | -2.89% |  |
| sg13g2_or2_2 X<-B combinational | fall_transition | 49 | 2.76% | -2.76% |  |
| sg13g2_or2_2 X<-B combinational | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_or3_1 X<-A combinational | cell_fall | 49 | 0.72% | -0.09% |  |
| sg13g2_or3_1 X<-A combinational | cell_rise | 49 | 1.79% | -0.56% |  |
| sg13g2_or3_1 X<-A combinational | fall_transition | 49 | 1.41% | -1.41% |  |
| sg13g2_or3_1 X<-A combinational | rise_transition | 49 | 0.44% | -0.44% |  |
| sg13g2_or3_1 X<-B combinational | cell_fall | 49 | 1.03% | -1.03% |  |
| sg13g2_or3_1 X<-B combinational | cell_rise | 49 | 1.38% | -0.74% |  |
| sg13g2_or3_1 X<-B combinational | fall_transition | 49 | 1.51% | -1.51% |  |
| sg13g2_or3_1 X<-B combinational | rise_transition | 49 | 0.46% | -0.46% |  |
| sg13g2_or3_1 X<-C combinational | cell_fall | 49 | 1.88% | -1.88% |  |
| sg13g2_or3_1 X<-C combinational | cell_rise | 49 | 1.11% | -0.82% |  |
| sg13g2_or3_1 X<-C combinational | fall_transition | 49 | 1.63% | -1.63% |  |
| sg13g2_or3_1 X<-C combinational | rise_transition | 49 | 0.50% | -0.50% |  |
| sg13g2_or3_2 X<-A combinational | cell_fall | 49 | 3.08% | -3.08% |  |
| sg13g2_or3_2 X<-A combinational | cell_rise | 49 | 2.39% | -2.39% |  |
| sg13g2_or3_2 X<-A combinational | fall_transition | 49 | 2.88% | -2.88% |  |
| sg13g2_or3_2 X<-A combinational | rise_transition | 49 | 1.08% | -1.08% |  |
| sg13g2_or3_2 X<-B combinational | cell_fall | 49 | 4.32% | -4.32% |  |
| sg13g2_or3_2 X<-B combinational | cell_rise | 49 | 2.66% | -2.66% |  |
| sg13g2_or3_2 X<-B combinational | fall_transition | 49 | 3.06% | -3.06% |  |
| sg13g2_or3_2 X<-B combinational | rise_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_or3_2 X<-C combinational | cell_fall | 49 | 5.31% | -5.31% |  |
| sg13g2_or3_2 X<-C combinational | cell_rise | 49 | 3.17% | -3.17% |  |
| sg13g2_or3_2 X<-C combinational | fall_transition | 49 | 3.06% | -3.06% |  |
| sg13g2_or3_2 X<-C combinational | rise_transition | 49 | 1.09% | -1.09% |  |
| sg13g2_or4_1 X<-A combinational | cell_fall | 49 | 1.75% | +1.75% |  |
| sg13g2_or4_1 X<-A combinational | cell_rise | 49 | 1.94% | -0.59% |  |
| sg13g2_or4_1 X<-A combinational | fall_transition | 49 | 1.35% | -1.35% |  |
| sg13g2_or4_1 X<-A combinational | rise_transition | 49 | 0.68% | -0.67% |  |
| sg13g2_or4_1 X<-B combinational | cell_fall | 49 | 0.88% | +0.88% |  |
| sg13g2_or4_1 X<-B combinational | cell_rise | 49 | 1.92% | -0.55% |  |
| sg13g2_or4_1 X<-B combinational | fall_transition | 49 | 1.33% | -1.33% |  |
| sg13g2_or4_1 X<-B combinational | rise_transition | 49 | 0.66% | -0.66% |  |
| sg13g2_or4_1 X<-C combinational | cell_fall | 49 | 0.69% | +0.53% |  |
| sg13g2_or4_1 X<-C combinational | cell_rise | 49 | 1.80% | -0.22% |  |
| sg13g2_or4_1 X<-C combinational | fall_transition | 49 | 1.35% | -1.35% |  |
| sg13g2_or4_1 X<-C combinational | rise_transition | 49 | 0.71% | -0.71% |  |
| sg13g2_or4_1 X<-D combinational | cell_fall | 49 | 0.87% | -0.44% |  |
| sg13g2_or4_1 X<-D combinational | cell_rise | 49 | 1.54% | -0.23% |  |
| sg13g2_or4_1 X<-D combinational | fall_transition | 49 | 1.35% | -1.35% |  |
| sg13g2_or4_1 X<-D combinational | rise_transition | 49 | 0.74% | -0.74% |  |
| sg13g2_or4_2 X<-A combinational | cell_fall | 49 | 1.72% | -1.72% |  |
| sg13g2_or4_2 X<-A combinational | cell_rise | 49 | 2.06% | -2.06% |  |
| sg13g2_or4_2 X<-A combinational | fall_transition | 49 | 3.10% | -3.10% |  |
| sg13g2_or4_2 X<-A combinational | rise_transition | 49 | 1.12% | -1.12% |  |
| sg13g2_or4_2 X<-B combinational | cell_fall | 49 | 2.42% | -2.42% |  |
| sg13g2_or4_2 X<-B combinational | cell_rise | 49 | 2.20% | -2.20% |  |
| sg13g2_or4_2 X<-B combinational | fall_transition | 49 | 3.08% | -3.08% |  |
| sg13g2_or4_2 X<-B combinational | rise_transition | 49 | 1.38% | -1.38% |  |
| sg13g2_or4_2 X<-C combinational | cell_fall | 49 | 3.05% | -3.05% |  |
| sg13g2_or4_2 X<-C combinational | cell_rise | 49 | 2.13% | -2.13% |  |
| sg13g2_or4_2 X<-C combinational | fall_transition | 49 | 2.94% | -2.94% |  |
| sg13g2_or4_2 X<-C combinational | rise_transition | 49 | 1.33% | -1.33% |  |
| sg13g2_or4_2 X<-D combinational | cell_fall | 49 | 4.02% | -4.02% |  |
| sg13g2_or4_2 X<-D combinational | cell_rise | 49 | 2.53% | -2.53% |  |
| sg13g2_or4_2 X<-D combinational | fall_transition | 49 | 3.07% | -3.07% |  |
| sg13g2_or4_2 X<-D combinational | rise_transition | 49 | 1.25% | -1.25% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_fall | 49 | 3.57% | -3.02% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_rise | 49 | 1.71% | -1.14% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | fall_transition | 49 | 3.58% | -2.21% |  |
| sg13g2_xnor2_1 Y<-A combinational when !B | rise_transition | 49 | 1.44% | -0.33% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_fall | 49 | 0.73% | +0.01% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_rise | 49 | 0.99% | +0.19% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | fall_transition | 49 | 0.69% | -0.68% |  |
| sg13g2_xnor2_1 Y<-A combinational when B | rise_transition | 49 | 0.48% | -0.46% |  |
| sg13g2_xnor2_1 Y<-A combinational | cell_fall | 49 | 4.38% | +0.10% |  |
| sg13g2_xnor2_1 Y<-A combinational | cell_rise | 49 | 2.15% | -1.14% |  |
| sg13g2_xnor2_1 Y<-A combinational | fall_transition | 49 | 3.58% | -2.21% |  |
| sg13g2_xnor2_1 Y<-A combinational | rise_transition | 49 | 1.44% | -0.33% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_fall | 49 | 3.66% | -2.91% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_rise | 49 | 2.75% | -1.90% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | fall_transition | 49 | 3.32% | -1.79% |  |
| sg13g2_xnor2_1 Y<-B combinational when !A | rise_transition | 49 | 2.00% | -0.46% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_fall | 49 | 0.92% | -0.56% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_rise | 49 | 1.32% | +0.08% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | fall_transition | 49 | 1.53% | -1.42% |  |
| sg13g2_xnor2_1 Y<-B combinational when A | rise_transition | 49 | 0.51% | -0.47% |  |
| sg13g2_xnor2_1 Y<-B combinational | cell_fall | 49 | 4.59% | +0.00% |  |
| sg13g2_xnor2_1 Y<-B combinational | cell_rise | 49 | 3.39% | -1.90% |  |
| sg13g2_xnor2_1 Y<-B combinational | fall_transition | 49 | 3.57% | -0.31% |  |
| sg13g2_xnor2_1 Y<-B combinational | rise_transition | 49 | 2.00% | -0.46% |  |
| sg13g2_xor2_1 X<-A combinational when !B | cell_fall | 49 | 0.95% | -0.28% |  |
| sg13g2_xor2_1 X<-A combinational when !B | cell_rise | 49 | 1.00% | -0.24% |  |
| sg13g2_xor2_1 X<-A combinational when !B | fall_transition | 49 | 1.33% | -1.33% |  |
| sg13g2_xor2_1 X<-A combinational when !B | rise_transition | 49 | 0.46% | -0.45% |  |
| sg13g2_xor2_1 X<-A combinational when B | cell_fall | 49 | 3.23% | -2.35% |  |
| sg13g2_xor2_1 X<-A combinational when B | cell_rise | 49 | 2.25% | -1.83% |  |
| sg13g2_xor2_1 X<-A combinational when B | fall_transition | 49 | 3.21% | -2.35% |  |
| sg13g2_xor2_1 X<-A combinational when B | rise_transition | 49 | 1.94% | -0.86% |  |
| sg13g2_xor2_1 X<-A combinational | cell_fall | 49 | 3.86% | -2.26% |  |
| sg13g2_xor2_1 X<-A combinational | cell_rise | 49 | 2.59% | -0.04% |  |
| sg13g2_xor2_1 X<-A combinational | fall_transition | 49 | 3.21% | -2.35% |  |
| sg13g2_xor2_1 X<-A combinational | rise_transition | 49 | 1.94% | -0.86% |  |
| sg13g2_xor2_1 X<-B combinational when !A | cell_fall | 49 | 1.22% | -1.22% |  |
| sg13g2_xor2_1 X<-B combinational when !A | cell_rise | 49 | 0.90% | -0.51% |  |
| sg13g2_xor2_1 X<-B combinational when !A | fall_transition | 49 | 1.34% | -1.34% |  |
| sg13g2_xor2_1 X<-B combinational when !A | rise_transition | 49 | 0.77% | -0.70% |  |
| sg13g2_xor2_1 X<-B combinational when A | cell_fall | 49 | 4.12% | -3.45% |  |
| sg13g2_xor2_1 X<-B combinational when A | cell_rise | 49 | 2.00% | -1.92% |  |
| sg13g2_xor2_1 X<-B combinational when A | fall_transition | 49 | 4.24% | -2.63% |  |
| sg13g2_xor2_1 X<-B combinational when A | rise_transition | 49 | 1.94% | -0.62% |  |
| sg13g2_xor2_1 X<-B combinational | cell_fall | 49 | 5.44% | -3.11% |  |
| sg13g2_xor2_1 X<-B combinational | cell_rise | 49 | 2.75% | -0.11% |  |
| sg13g2_xor2_1 X<-B combinational | fall_transition | 49 | 4.24% | -2.63% |  |
| sg13g2_xor2_1 X<-B combinational | rise_transition | 49 | 2.60% | -0.11% |  |

### Pin capacitance vs kit

| cell pin | kit capacitance | ours rise / fall | error of capacitance | rise | fall |
|---|---|---|---|---|---|
| sg13g2_a21o_1 A1 | 2.718 fF | 3.158 fF / 3.171 fF | +16.70% | +16.54% | +16.37% |
| sg13g2_a21o_1 A2 | 2.807 fF | 3.11 fF / 3.054 fF | +10.78% | +9.07% | +10.52% |
| sg13g2_a21o_1 B1 | 2.632 fF | 3.3 fF / 3.3 fF | +25.40% | +22.40% | +28.54% |
| sg13g2_a21o_2 A1 | 2.899 fF | 3.382 fF / 3.395 fF | +17.13% | +18.07% | +15.77% |
| sg13g2_a21o_2 A2 | 2.892 fF | 3.327 fF / 3.26 fF | +15.02% | +13.95% | +13.78% |
| sg13g2_a21o_2 B1 | 2.749 fF | 3.524 fF / 3.524 fF | +28.22% | +26.07% | +30.44% |
| sg13g2_a21oi_1 A1 | 3.014 fF | 3.59 fF / 3.605 fF | +19.61% | +20.24% | +18.51% |
| sg13g2_a21oi_1 A2 | 3.049 fF | 3.535 fF / 3.47 fF | +15.92% | +14.18% | +15.56% |
| sg13g2_a21oi_1 B1 | 2.878 fF | 3.749 fF / 3.749 fF | +30.25% | +27.13% | +33.53% |
| sg13g2_a21oi_2 A1 | 5.813 fF | 6.448 fF / 6.473 fF | +11.35% | +11.98% | +10.31% |
| sg13g2_a21oi_2 A2 | 6.08 fF | 6.358 fF / 6.257 fF | +4.56% | +3.02% | +4.47% |
| sg13g2_a21oi_2 B1 | 5.64 fF | 6.719 fF / 6.72 fF | +19.14% | +16.22% | +22.21% |
| sg13g2_a221oi_1 A1 | 2.967 fF | 3.57 fF / 3.588 fF | +20.94% | +21.36% | +19.91% |
| sg13g2_a221oi_1 A2 | 3.002 fF | 3.514 fF / 3.453 fF | +17.05% | +15.20% | +16.87% |
| sg13g2_a221oi_1 B1 | 2.925 fF | 3.59 fF / 3.605 fF | +23.26% | +23.12% | +22.91% |
| sg13g2_a221oi_1 B2 | 3.021 fF | 3.535 fF / 3.47 fF | +17.03% | +14.57% | +17.39% |
| sg13g2_a221oi_1 C1 | 2.856 fF | 3.749 fF / 3.749 fF | +31.27% | +27.80% | +34.94% |
| sg13g2_a22oi_1 A1 | 3.104 fF | 3.595 fF / 3.61 fF | +16.30% | +16.70% | +15.45% |
| sg13g2_a22oi_1 A2 | 3.096 fF | 3.54 fF / 3.475 fF | +14.34% | +12.48% | +14.14% |
| sg13g2_a22oi_1 B1 | 3.038 fF | 3.693 fF / 3.615 fF | +21.58% | +16.33% | +24.61% |
| sg13g2_a22oi_1 B2 | 3.015 fF | 3.749 fF / 3.749 fF | +24.33% | +21.77% | +27.00% |
| sg13g2_and2_1 A | 2.543 fF | 3 fF / 3 fF | +18.00% | +17.91% | +18.09% |
| sg13g2_and2_1 B | 2.536 fF | 2.952 fF / 2.883 fF | +16.40% | +14.00% | +16.14% |
| sg13g2_and2_2 A | 2.539 fF | 3 fF / 3 fF | +18.19% | +17.99% | +18.37% |
| sg13g2_and2_2 B | 2.553 fF | 2.952 fF / 2.883 fF | +15.62% | +13.04% | +15.56% |
| sg13g2_and3_1 A | 2.536 fF | 3 fF / 3 fF | +18.32% | +18.65% | +17.99% |
| sg13g2_and3_1 B | 2.514 fF | 2.952 fF / 2.883 fF | +17.41% | +15.47% | +16.63% |
| sg13g2_and3_1 C | 2.522 fF | 2.944 fF / 2.867 fF | +16.72% | +14.27% | +16.16% |
| sg13g2_and3_2 A | 2.554 fF | 3 fF / 3 fF | +17.45% | +17.62% | +17.28% |
| sg13g2_and3_2 B | 2.524 fF | 2.952 fF / 2.883 fF | +16.96% | +14.83% | +16.39% |
| sg13g2_and3_2 C | 2.528 fF | 2.944 fF / 2.867 fF | +16.47% | +13.86% | +16.09% |
| sg13g2_and4_1 A | 2.37 fF | 3 fF / 3 fF | +26.61% | +27.32% | +25.90% |
| sg13g2_and4_1 B | 2.496 fF | 2.952 fF / 2.883 fF | +18.28% | +16.67% | +17.14% |
| sg13g2_and4_1 C | 2.491 fF | 2.944 fF / 2.867 fF | +18.19% | +16.15% | +17.15% |
| sg13g2_and4_1 D | 2.499 fF | 2.94 fF / 2.856 fF | +17.65% | +15.20% | +16.79% |
| sg13g2_and4_2 A | 2.374 fF | 3 fF / 3 fF | +26.40% | +26.86% | +25.94% |
| sg13g2_and4_2 B | 2.493 fF | 2.952 fF / 2.883 fF | +18.43% | +16.60% | +17.51% |
| sg13g2_and4_2 C | 2.49 fF | 2.944 fF / 2.867 fF | +18.23% | +15.97% | +17.40% |
| sg13g2_and4_2 D | 2.497 fF | 2.94 fF / 2.856 fF | +17.75% | +15.08% | +17.10% |
| sg13g2_buf_1 A | 2.263 fF | 2.799 fF / 2.799 fF | +23.65% | +22.06% | +25.27% |
| sg13g2_buf_16 A | 17.05 fF | 18.6 fF / 18.6 fF | +9.11% | +7.30% | +10.97% |
| sg13g2_buf_2 A | 2.619 fF | 3.3 fF / 3.3 fF | +25.99% | +23.92% | +28.13% |
| sg13g2_buf_4 A | 3.702 fF | 4.522 fF / 4.523 fF | +22.16% | +17.18% | +27.57% |
| sg13g2_buf_8 A | 8.566 fF | 9.69 fF / 9.69 fF | +13.13% | +11.26% | +15.05% |
| sg13g2_dlygate4sd1_1 A | 1.486 fF | 1.72 fF / 1.72 fF | +15.74% | +16.86% | +14.64% |
| sg13g2_dlygate4sd2_1 A | 1.483 fF | 1.72 fF / 1.72 fF | +16.04% | +17.22% | +14.88% |
| sg13g2_dlygate4sd3_1 A | 1.502 fF | 1.72 fF / 1.72 fF | +14.56% | +15.99% | +13.16% |
| sg13g2_ebufn_2 A | 2.617 fF | 3.3 fF / 3.3 fF | +26.11% | +24.27% | +27.99% |
| sg13g2_ebufn_2 TE_B | 6.381 fF | 6.13 fF / 6.142 fF | -3.74% | -6.83% | -0.63% |
| sg13g2_ebufn_4 A | 2.959 fF | 3.749 fF / 3.749 fF | +26.68% | +24.68% | +28.74% |
| sg13g2_ebufn_4 TE_B | 10.45 fF | 9.196 fF / 9.222 fF | -11.73% | -15.00% | -8.46% |
| sg13g2_ebufn_8 A | 5.773 fF | 6.719 fF / 6.72 fF | +16.40% | +14.48% | +18.37% |
| sg13g2_ebufn_8 TE_B | 17.56 fF | 14.43 fF / 14.48 fF | -17.52% | -20.92% | -14.14% |
| sg13g2_einvn_2 A | 4.082 fF | 6.719 fF / 6.72 fF | +64.62% | +61.11% | +68.28% |
| sg13g2_einvn_2 TE_B | 4.86 fF | 5.031 fF / 5.036 fF | +3.61% | -9.56% | +21.13% |
| sg13g2_einvn_4 A | 7.962 fF | 12.66 fF / 12.66 fF | +59.02% | +55.62% | +62.57% |
| sg13g2_einvn_4 TE_B | 9.063 fF | 9.323 fF / 9.332 fF | +2.96% | -10.32% | +20.72% |
| sg13g2_einvn_8 A | 15.75 fF | 24.54 fF / 24.54 fF | +55.82% | +52.44% | +59.34% |
| sg13g2_einvn_8 TE_B | 15.55 fF | 14.67 fF / 14.69 fF | -5.56% | -16.85% | +9.11% |
| sg13g2_inv_1 A | 2.867 fF | 3.749 fF / 3.749 fF | +30.75% | +28.42% | +33.15% |
| sg13g2_inv_16 A | 43.54 fF | 48.31 fF / 48.31 fF | +10.95% | +9.01% | +12.96% |
| sg13g2_inv_2 A | 5.675 fF | 6.719 fF / 6.72 fF | +18.41% | +16.32% | +20.57% |
| sg13g2_inv_4 A | 11.22 fF | 12.66 fF / 12.66 fF | +12.83% | +10.84% | +14.89% |
| sg13g2_inv_8 A | 22.45 fF | 24.54 fF / 24.54 fF | +9.32% | +7.39% | +11.31% |
| sg13g2_mux2_1 A0 | 2.781 fF | 3.524 fF / 3.524 fF | +26.74% | +24.83% | +28.71% |
| sg13g2_mux2_1 A1 | 2.885 fF | 3.524 fF / 3.524 fF | +22.17% | +20.40% | +23.99% |
| sg13g2_mux2_1 S | 5.05 fF | 6.13 fF / 6.063 fF | +21.38% | +20.28% | +21.17% |
| sg13g2_mux2_2 A0 | 2.772 fF | 3.524 fF / 3.524 fF | +27.13% | +25.34% | +28.97% |
| sg13g2_mux2_2 A1 | 2.875 fF | 3.524 fF / 3.524 fF | +22.57% | +20.90% | +24.28% |
| sg13g2_mux2_2 S | 5.042 fF | 6.13 fF / 6.063 fF | +21.57% | +20.46% | +21.36% |
| sg13g2_mux4_1 A0 | 2.782 fF | 3.114 fF / 3.058 fF | +11.93% | +10.21% | +11.64% |
| sg13g2_mux4_1 A1 | 2.76 fF | 3.114 fF / 3.058 fF | +12.85% | +11.21% | +12.45% |
| sg13g2_mux4_1 A2 | 2.781 fF | 3.114 fF / 3.058 fF | +11.98% | +10.33% | +11.62% |
| sg13g2_mux4_1 A3 | 2.843 fF | 3.114 fF / 3.058 fF | +9.55% | +8.01% | +9.11% |
| sg13g2_mux4_1 S0 | 8.249 fF | 8.589 fF / 8.701 fF | +5.48% | -12.63% | +30.51% |
| sg13g2_mux4_1 S1 | 5.018 fF | 6.6 fF / 6.6 fF | +31.53% | +30.09% | +32.99% |
| sg13g2_nand2_1 A | 2.886 fF | 3.749 fF / 3.749 fF | +29.91% | +28.05% | +31.82% |
| sg13g2_nand2_1 B | 2.978 fF | 3.693 fF / 3.615 fF | +24.02% | +19.30% | +26.38% |
| sg13g2_nand2_2 A | 5.592 fF | 6.642 fF / 6.642 fF | +18.79% | +16.84% | +20.79% |
| sg13g2_nand2_2 B | 5.713 fF | 6.554 fF / 6.432 fF | +14.71% | +10.10% | +17.50% |
| sg13g2_nand2b_1 A_N | 2.242 fF | 2.799 fF / 2.799 fF | +24.82% | +23.17% | +26.51% |
| sg13g2_nand2b_1 B | 3.025 fF | 3.693 fF / 3.615 fF | +22.08% | +17.49% | +24.35% |
| sg13g2_nand2b_2 A_N | 2.2 fF | 2.798 fF / 2.799 fF | +27.23% | +25.37% | +29.13% |
| sg13g2_nand2b_2 B | 5.616 fF | 6.642 fF / 6.642 fF | +18.28% | +16.35% | +20.26% |
| sg13g2_nand3_1 A | 2.88 fF | 3.749 fF / 3.749 fF | +30.19% | +28.57% | +31.84% |
| sg13g2_nand3_1 B | 3.009 fF | 3.693 fF / 3.615 fF | +22.73% | +18.57% | +24.47% |
| sg13g2_nand3_1 C | 2.979 fF | 3.684 fF / 3.596 fF | +23.67% | +18.84% | +25.82% |
| sg13g2_nand3b_1 A_N | 2.223 fF | 2.799 fF / 2.799 fF | +25.92% | +24.24% | +27.64% |
| sg13g2_nand3b_1 B | 2.973 fF | 3.693 fF / 3.615 fF | +24.23% | +19.96% | +26.07% |
| sg13g2_nand3b_1 C | 2.99 fF | 3.684 fF / 3.596 fF | +23.23% | +18.43% | +25.37% |
| sg13g2_nand4_1 A | 2.871 fF | 3.749 fF / 3.749 fF | +30.59% | +29.16% | +32.03% |
| sg13g2_nand4_1 B | 3.01 fF | 3.693 fF / 3.615 fF | +22.69% | +18.88% | +24.07% |
| sg13g2_nand4_1 C | 3.029 fF | 3.684 fF / 3.596 fF | +21.63% | +17.40% | +23.16% |
| sg13g2_nand4_1 D | 2.999 fF | 3.68 fF / 3.584 fF | +22.68% | +17.89% | +24.55% |
| sg13g2_nor2_1 A | 3.041 fF | 3.596 fF / 3.61 fF | +18.71% | +19.37% | +17.61% |
| sg13g2_nor2_1 B | 2.919 fF | 3.749 fF / 3.749 fF | +28.43% | +25.27% | +31.76% |
| sg13g2_nor2_2 A | 5.803 fF | 6.456 fF / 6.48 fF | +11.67% | +12.13% | +10.80% |
| sg13g2_nor2_2 B | 5.604 fF | 6.719 fF / 6.72 fF | +19.90% | +16.84% | +23.13% |
| sg13g2_nor2b_1 A | 2.923 fF | 3.749 fF / 3.749 fF | +28.24% | +25.07% | +31.57% |
| sg13g2_nor2b_1 B_N | 2.266 fF | 2.799 fF / 2.799 fF | +23.51% | +21.88% | +25.18% |
| sg13g2_nor2b_2 A | 5.672 fF | 6.642 fF / 6.642 fF | +17.11% | +13.96% | +20.43% |
| sg13g2_nor2b_2 B_N | 2.68 fF | 3.3 fF / 3.3 fF | +23.12% | +21.10% | +25.20% |
| sg13g2_nor3_1 A | 3.011 fF | 3.644 fF / 3.66 fF | +21.55% | +22.68% | +19.92% |
| sg13g2_nor3_1 B | 3.022 fF | 3.663 fF / 3.677 fF | +21.66% | +21.59% | +21.27% |
| sg13g2_nor3_1 C | 2.899 fF | 3.816 fF / 3.816 fF | +31.65% | +28.22% | +35.27% |
| sg13g2_nor3_2 A | 5.76 fF | 6.423 fF / 6.451 fF | +12.00% | +12.80% | +10.73% |
| sg13g2_nor3_2 B | 5.752 fF | 6.456 fF / 6.48 fF | +12.67% | +12.28% | +12.63% |
| sg13g2_nor3_2 C | 5.572 fF | 6.719 fF / 6.72 fF | +20.60% | +17.00% | +24.43% |
| sg13g2_nor4_1 A | 2.987 fF | 3.562 fF / 3.581 fF | +19.89% | +20.63% | +18.53% |
| sg13g2_nor4_1 B | 3.003 fF | 3.576 fF / 3.593 fF | +19.63% | +19.46% | +19.27% |
| sg13g2_nor4_1 C | 2.972 fF | 3.596 fF / 3.61 fF | +21.44% | +20.41% | +22.01% |
| sg13g2_nor4_1 D | 2.833 fF | 3.749 fF / 3.749 fF | +32.35% | +28.19% | +36.79% |
| sg13g2_nor4_2 A | 5.762 fF | 6.398 fF / 6.43 fF | +11.61% | +12.33% | +10.33% |
| sg13g2_nor4_2 B | 5.717 fF | 6.423 fF / 6.451 fF | +12.83% | +12.69% | +12.48% |
| sg13g2_nor4_2 C | 5.672 fF | 6.456 fF / 6.48 fF | +14.25% | +13.26% | +14.82% |
| sg13g2_nor4_2 D | 5.534 fF | 6.719 fF / 6.72 fF | +21.42% | +17.50% | +25.61% |
| sg13g2_o21ai_1 A1 | 3.372 fF | 3.879 fF / 3.821 fF | +15.04% | +11.97% | +16.54% |
| sg13g2_o21ai_1 A2 | 3.341 fF | 4.035 fF / 3.963 fF | +20.80% | +14.39% | +25.68% |
| sg13g2_o21ai_1 B1 | 3.21 fF | 4.097 fF / 4.098 fF | +27.67% | +24.18% | +31.35% |
| sg13g2_or2_1 A | 2.469 fF | 2.683 fF / 2.694 fF | +9.13% | +9.11% | +8.71% |
| sg13g2_or2_1 B | 2.297 fF | 2.799 fF / 2.799 fF | +21.83% | +19.14% | +24.65% |
| sg13g2_or2_2 A | 2.456 fF | 2.683 fF / 2.694 fF | +9.69% | +9.78% | +9.17% |
| sg13g2_or2_2 B | 2.284 fF | 2.799 fF / 2.799 fF | +22.55% | +19.80% | +25.43% |
| sg13g2_or3_1 A | 2.594 fF | 2.944 fF / 2.959 fF | +14.05% | +13.02% | +14.52% |
| sg13g2_or3_1 B | 2.528 fF | 2.961 fF / 2.974 fF | +17.66% | +15.48% | +19.39% |
| sg13g2_or3_1 C | 2.403 fF | 3.098 fF / 3.098 fF | +28.94% | +23.96% | +34.32% |
| sg13g2_or3_2 A | 2.586 fF | 2.944 fF / 2.959 fF | +14.42% | +13.49% | +14.79% |
| sg13g2_or3_2 B | 2.522 fF | 2.961 fF / 2.974 fF | +17.94% | +15.84% | +19.59% |
| sg13g2_or3_2 C | 2.397 fF | 3.098 fF / 3.098 fF | +29.28% | +24.18% | +34.81% |
| sg13g2_or4_1 A | 2.588 fF | 2.931 fF / 2.948 fF | +13.93% | +12.68% | +14.51% |
| sg13g2_or4_1 B | 2.497 fF | 2.944 fF / 2.959 fF | +18.48% | +16.26% | +20.17% |
| sg13g2_or4_1 C | 2.464 fF | 2.961 fF / 2.974 fF | +20.68% | +17.73% | +23.22% |
| sg13g2_or4_1 D | 2.382 fF | 3.098 fF / 3.098 fF | +30.06% | +24.60% | +36.01% |
| sg13g2_or4_2 A | 2.568 fF | 2.931 fF / 2.948 fF | +14.81% | +13.65% | +15.29% |
| sg13g2_or4_2 B | 2.495 fF | 2.944 fF / 2.959 fF | +18.57% | +16.49% | +20.12% |
| sg13g2_or4_2 C | 2.463 fF | 2.961 fF / 2.974 fF | +20.72% | +17.87% | +23.15% |
| sg13g2_or4_2 D | 2.378 fF | 3.098 fF / 3.098 fF | +30.29% | +24.77% | +36.32% |
| sg13g2_xnor2_1 A | 5.622 fF | 5.828 fF / 5.692 fF | +3.66% | +3.05% | +1.86% |
| sg13g2_xnor2_1 B | 5.088 fF | 5.445 fF / 5.48 fF | +7.70% | +6.57% | +8.15% |
| sg13g2_xor2_1 A | 5.745 fF | 5.811 fF / 5.758 fF | +1.15% | -0.04% | +1.43% |
| sg13g2_xor2_1 B | 5.136 fF | 4.91 fF / 5.057 fF | -1.54% | -5.89% | +0.05% |

Alternative measured beside ours: charge integrated only while the input crosses 20% to 80% of VDD, / (0.6 VDD)
(same stimulus and quiet state):

| cell pin | kit | ours (ramp + 1 ns) rise / fall | 20-80% rise / fall | error of max, ours | error of max, 20-80% |
|---|---|---|---|---|---|
| sg13g2_inv_1 A | 2.867 fF | 3.749 fF / 3.749 fF | 4.09 fF / 3.923 fF | +30.75% | +42.64% |

### vs direct: worst per arc

| arc | table | worst error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_a21o_1 X<-A1 combinational | cell_fall | -1.16% | 255.7 ps, 8.161 fF | 184.1 ps | 186.3 ps |
| sg13g2_a21o_1 X<-A1 combinational | cell_rise | -0.32% | 76.25 ps, 1.798 fF | 103.1 ps | 103.4 ps |
| sg13g2_a21o_1 X<-A1 combinational | fall_transition | -0.56% | 255.7 ps, 8.161 fF | 44.69 ps | 44.94 ps |
| sg13g2_a21o_1 X<-A1 combinational | rise_transition | +0.22% | 71.18 ps, 7.216 fF | 43.31 ps | 43.22 ps |
| sg13g2_a21o_1 X<-A2 combinational | cell_fall | -0.36% | 198.5 ps, 48.23 fF | 280.4 ps | 281.4 ps |
| sg13g2_a21o_1 X<-A2 combinational | cell_rise | -1.05% | 487.4 ps, 20.67 fF | 276.6 ps | 279.5 ps |
| sg13g2_a21o_1 X<-A2 combinational | fall_transition | +0.19% | 198.5 ps, 48.23 fF | 156.9 ps | 156.6 ps |
| sg13g2_a21o_1 X<-A2 combinational | rise_transition | +0.38% | 487.4 ps, 20.67 fF | 98.77 ps | 98.39 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_fall | -1.41% | 420.8 ps, 7.314 fF | 200.8 ps | 203.6 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | cell_rise | -0.23% | 529.7 ps, 202.9 fF | 724.8 ps | 726.4 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | fall_transition | +0.13% | 88.34 ps, 48.45 fF | 156.3 ps | 156.1 ps |
| sg13g2_a21o_1 X<-B1 combinational when !A1&A2 | rise_transition | +0.02% | 401.3 ps, 238.7 fF | 962.6 ps | 962.3 ps |
| sg13g2_a21o_1 X<-B1 combinational | cell_fall | -1.33% | 253.5 ps, 2.964 fF | 171.7 ps | 174 ps |
| sg13g2_a21o_1 X<-B1 combinational | cell_rise | -2.04% | 1951 ps, 7.567 fF | 330 ps | 336.8 ps |
| sg13g2_a21o_1 X<-B1 combinational | fall_transition | -1.28% | 2133 ps, 3.022 fF | 74.54 ps | 75.51 ps |
| sg13g2_a21o_1 X<-B1 combinational | rise_transition | -1.66% | 1951 ps, 7.567 fF | 99.5 ps | 101.2 ps |
| sg13g2_a21o_2 X<-A1 combinational | cell_fall | -1.55% | 479.6 ps, 1.93 fF | 224.9 ps | 228.5 ps |
| sg13g2_a21o_2 X<-A1 combinational | cell_rise | -0.47% | 278.7 ps, 114 fF | 341.5 ps | 343.1 ps |
| sg13g2_a21o_2 X<-A1 combinational | fall_transition | -1.08% | 479.6 ps, 1.93 fF | 35.17 ps | 35.55 ps |
| sg13g2_a21o_2 X<-A1 combinational | rise_transition | +0.06% | 34.51 ps, 11.33 fF | 39 ps | 38.98 ps |
| sg13g2_a21o_2 X<-A2 combinational | cell_fall | -0.78% | 2173 ps, 107.5 fF | 614.1 ps | 618.9 ps |
| sg13g2_a21o_2 X<-A2 combinational | cell_rise | -1.42% | 845.4 ps, 18.5 fF | 313.3 ps | 317.9 ps |
| sg13g2_a21o_2 X<-A2 combinational | fall_transition | +0.22% | 2173 ps, 107.5 fF | 205.1 ps | 204.7 ps |
| sg13g2_a21o_2 X<-A2 combinational | rise_transition | +0.55% | 131.7 ps, 7.132 fF | 31.7 ps | 31.52 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_fall | -0.97% | 1660 ps, 106.8 fF | 542 ps | 547.3 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | cell_rise | -1.29% | 1134 ps, 16.35 fF | 271.7 ps | 275.2 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | fall_transition | +0.80% | 1660 ps, 106.8 fF | 198.5 ps | 196.9 ps |
| sg13g2_a21o_2 X<-B1 combinational when !A1&A2 | rise_transition | +0.71% | 1794 ps, 84.24 fF | 195 ps | 193.6 ps |
| sg13g2_a21o_2 X<-B1 combinational | cell_fall | -1.06% | 375.6 ps, 10.83 fF | 247.8 ps | 250.5 ps |
| sg13g2_a21o_2 X<-B1 combinational | cell_rise | -1.46% | 63.46 ps, 3.866 fF | 75.05 ps | 76.16 ps |
| sg13g2_a21o_2 X<-B1 combinational | fall_transition | +0.32% | 1081 ps, 154.3 fF | 256.3 ps | 255.4 ps |
| sg13g2_a21o_2 X<-B1 combinational | rise_transition | -1.04% | 63.46 ps, 3.866 fF | 20.47 ps | 20.69 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_fall | -1.75% | 2056 ps, 2.171 fF | 280 ps | 285 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | cell_rise | -1.13% | 503.9 ps, 30.37 fF | 367.8 ps | 372 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | fall_transition | -1.69% | 2056 ps, 2.171 fF | 253.1 ps | 257.4 ps |
| sg13g2_a21oi_1 Y<-A1 combinational | rise_transition | +1.25% | 503.9 ps, 30.37 fF | 298.2 ps | 294.5 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_fall | -2.04% | 471.4 ps, 12.41 fF | 229.6 ps | 234.4 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | cell_rise | -1.30% | 286.1 ps, 5.702 fF | 161.9 ps | 164.1 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | fall_transition | +1.25% | 430.3 ps, 35.58 fF | 241.8 ps | 238.8 ps |
| sg13g2_a21oi_1 Y<-A2 combinational | rise_transition | -0.25% | 286.1 ps, 5.702 fF | 100.2 ps | 100.5 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_fall | -2.87% | 249.1 ps, 18.4 fF | 150.6 ps | 155 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | cell_rise | -2.77% | 908.5 ps, 19.47 fF | 384.4 ps | 395.4 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | fall_transition | +1.95% | 755 ps, 133.3 fF | 457.5 ps | 448.8 ps |
| sg13g2_a21oi_1 Y<-B1 combinational when !A1&A2 | rise_transition | -2.28% | 908.5 ps, 19.47 fF | 322.7 ps | 330.3 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_fall | -2.30% | 885.2 ps, 44.95 fF | 428.8 ps | 439 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | cell_rise | -1.54% | 2187 ps, 33.84 fF | 770.6 ps | 782.6 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | fall_transition | +1.65% | 913.4 ps, 270.8 fF | 843.9 ps | 830.2 ps |
| sg13g2_a21oi_1 Y<-B1 combinational | rise_transition | -1.35% | 2187 ps, 33.84 fF | 660.3 ps | 669.4 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_fall | -2.34% | 440.3 ps, 5.751 fF | 139.5 ps | 142.9 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | cell_rise | -2.12% | 890.7 ps, 41.84 fF | 368.3 ps | 376.2 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | fall_transition | -2.50% | 440.3 ps, 5.751 fF | 98.19 ps | 100.7 ps |
| sg13g2_a21oi_2 Y<-A1 combinational | rise_transition | -1.22% | 2007 ps, 57.8 fF | 502.9 ps | 509.2 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_fall | -0.41% | 2074 ps, 506.7 fF | 1819 ps | 1826 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | cell_rise | -2.06% | 1961 ps, 16.66 fF | 345 ps | 352.3 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | fall_transition | +1.16% | 2074 ps, 506.7 fF | 1488 ps | 1471 ps |
| sg13g2_a21oi_2 Y<-A2 combinational | rise_transition | -1.86% | 1961 ps, 16.66 fF | 309.8 ps | 315.7 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_fall | -3.59% | 79.61 ps, 3.124 fF | 37.5 ps | 38.89 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | cell_rise | +0.03% | 69.3 ps, 23.82 fF | 112.2 ps | 112.2 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | fall_transition | -2.89% | 79.61 ps, 3.124 fF | 21.7 ps | 22.35 ps |
| sg13g2_a21oi_2 Y<-B1 combinational when !A1&A2 | rise_transition | +0.40% | 69.3 ps, 23.82 fF | 112.3 ps | 111.9 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_fall | -3.49% | 434.8 ps, 28.32 fF | 175.8 ps | 182.2 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | cell_rise | -2.14% | 2159 ps, 5.395 fF | 254.6 ps | 260.2 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | fall_transition | -2.10% | 434.8 ps, 28.32 fF | 132.2 ps | 135 ps |
| sg13g2_a21oi_2 Y<-B1 combinational | rise_transition | -1.86% | 2159 ps, 5.395 fF | 267 ps | 272 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_fall | -0.88% | 896.1 ps, 86.07 fF | 755.3 ps | 762 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | cell_rise | -1.45% | 1735 ps, 2.235 fF | 309.4 ps | 313.9 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | fall_transition | +1.97% | 896.1 ps, 86.07 fF | 584.1 ps | 572.8 ps |
| sg13g2_a221oi_1 Y<-A1 combinational | rise_transition | +0.91% | 858.5 ps, 49.22 fF | 681 ps | 674.8 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_fall | -1.81% | 1942 ps, 34.12 fF | 700.8 ps | 713.8 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | cell_rise | -1.15% | 516.1 ps, 6.29 fF | 294.4 ps | 297.9 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | fall_transition | +1.40% | 259.6 ps, 18.79 fF | 163.8 ps | 161.6 ps |
| sg13g2_a221oi_1 Y<-A2 combinational | rise_transition | -0.54% | 2378 ps, 5.954 fF | 366.2 ps | 368.1 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_fall | -1.87% | 2014 ps, 8.581 fF | 400.6 ps | 408.2 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | cell_rise | -0.83% | 2345 ps, 2.013 fF | 348.1 ps | 351 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | fall_transition | -1.41% | 2014 ps, 8.581 fF | 386.7 ps | 392.2 ps |
| sg13g2_a221oi_1 Y<-B1 combinational | rise_transition | -0.76% | 2345 ps, 2.013 fF | 328.2 ps | 330.7 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_fall | -1.28% | 1117 ps, 3.076 fF | 246.5 ps | 249.7 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | cell_rise | -0.81% | 2333 ps, 5.122 fF | 472.2 ps | 476 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | fall_transition | +0.97% | 518.6 ps, 74.06 fF | 453.7 ps | 449.4 ps |
| sg13g2_a221oi_1 Y<-B2 combinational | rise_transition | -0.87% | 2333 ps, 5.122 fF | 388.7 ps | 392.1 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | cell_fall | -1.67% | 978.5 ps, 131.2 fF | 732.1 ps | 744.6 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | cell_rise | +0.20% | 81.04 ps, 3.472 fF | 91.41 ps | 91.23 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | fall_transition | +2.38% | 978.5 ps, 131.2 fF | 500.4 ps | 488.8 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B1&B2 | rise_transition | +1.31% | 155 ps, 6.739 fF | 133.4 ps | 131.7 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | cell_fall | -2.48% | 383.4 ps, 7.109 fF | 135 ps | 138.4 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | cell_rise | -1.91% | 2146 ps, 18.82 fF | 683.9 ps | 697.2 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | fall_transition | -1.42% | 864.8 ps, 44.67 fF | 298.4 ps | 302.7 ps |
| sg13g2_a221oi_1 Y<-C1 combinational when !A1&A2&!B2 | rise_transition | -1.75% | 2146 ps, 18.82 fF | 593.1 ps | 603.7 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_fall | -1.47% | 29.93 ps, 1.783 fF | 28.63 ps | 29.06 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | cell_rise | -1.65% | 402 ps, 5.336 fF | 236.3 ps | 240.2 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | fall_transition | +4.39% | 29.93 ps, 1.783 fF | 27.03 ps | 25.9 ps |
| sg13g2_a221oi_1 Y<-C1 combinational | rise_transition | +1.25% | 998 ps, 84.83 fF | 1126 ps | 1112 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_fall | -0.04% | 64.39 ps, 8.839 fF | 100.6 ps | 100.6 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | cell_rise | -1.05% | 280.8 ps, 11.56 fF | 200.6 ps | 202.7 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | fall_transition | +1.13% | 127.1 ps, 18.66 fF | 137.2 ps | 135.6 ps |
| sg13g2_a22oi_1 Y<-A1 combinational when A2&!B2 | rise_transition | +1.37% | 280.8 ps, 11.56 fF | 139.6 ps | 137.7 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_fall | -2.14% | 2013 ps, 12.99 fF | 493.2 ps | 504 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | cell_rise | -1.59% | 1859 ps, 2.94 fF | 279.7 ps | 284.3 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | fall_transition | -1.85% | 2013 ps, 12.99 fF | 420.1 ps | 428 ps |
| sg13g2_a22oi_1 Y<-A1 combinational | rise_transition | -1.87% | 1859 ps, 2.94 fF | 268.7 ps | 273.8 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_fall | -1.37% | 973.6 ps, 37.03 fF | 510.9 ps | 518 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | cell_rise | -2.24% | 797.3 ps, 14.51 fF | 335.7 ps | 343.4 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | fall_transition | -0.43% | 973.6 ps, 37.03 fF | 340.3 ps | 341.8 ps |
| sg13g2_a22oi_1 Y<-A2 combinational when A1&!B2 | rise_transition | -1.11% | 797.3 ps, 14.51 fF | 242.3 ps | 245.1 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_fall | -1.48% | 874.5 ps, 43.32 fF | 517.7 ps | 525.4 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | cell_rise | -1.03% | 594 ps, 5.829 fF | 246.1 ps | 248.7 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | fall_transition | +0.09% | 874.5 ps, 43.32 fF | 361.1 ps | 360.8 ps |
| sg13g2_a22oi_1 Y<-A2 combinational | rise_transition | -0.61% | 2334 ps, 9.38 fF | 389.8 ps | 392.2 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | cell_fall | -2.74% | 1873 ps, 12.6 fF | 402.2 ps | 413.6 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | cell_rise | -1.30% | 2315 ps, 55.43 fF | 1029 ps | 1043 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | fall_transition | -2.03% | 1873 ps, 12.6 fF | 318.2 ps | 324.8 ps |
| sg13g2_a22oi_1 Y<-B1 combinational when !A1&A2&B2 | rise_transition | +1.18% | 158.8 ps, 7.356 fF | 107.5 ps | 106.2 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_fall | -1.42% | 2325 ps, 8.121 fF | 379.4 ps | 384.9 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | cell_rise | -1.66% | 2159 ps, 30.69 fF | 757.5 ps | 770.3 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | fall_transition | -0.82% | 2325 ps, 8.121 fF | 360.8 ps | 363.8 ps |
| sg13g2_a22oi_1 Y<-B1 combinational | rise_transition | -1.47% | 2159 ps, 30.69 fF | 644.8 ps | 654.5 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | cell_fall | -1.48% | 106.8 ps, 2.249 fF | 68.04 ps | 69.06 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | cell_rise | -2.12% | 264.8 ps, 2.63 fF | 111.4 ps | 113.8 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | fall_transition | -1.16% | 106.8 ps, 2.249 fF | 42.41 ps | 42.91 ps |
| sg13g2_a22oi_1 Y<-B2 combinational when !A1&A2&B1 | rise_transition | -1.66% | 264.8 ps, 2.63 fF | 91.17 ps | 92.7 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_fall | -1.28% | 84.88 ps, 1.877 fF | 60.33 ps | 61.11 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | cell_rise | -1.88% | 1518 ps, 31.88 fF | 646 ps | 658.4 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | fall_transition | +1.27% | 84.88 ps, 1.877 fF | 47.22 ps | 46.63 ps |
| sg13g2_a22oi_1 Y<-B2 combinational | rise_transition | -1.55% | 1518 ps, 31.88 fF | 540.4 ps | 549 ps |
| sg13g2_and2_1 X<-A combinational | cell_fall | -1.95% | 1860 ps, 2.318 fF | 270.5 ps | 275.8 ps |
| sg13g2_and2_1 X<-A combinational | cell_rise | -0.90% | 280.7 ps, 8.573 fF | 168.2 ps | 169.8 ps |
| sg13g2_and2_1 X<-A combinational | fall_transition | -1.85% | 1860 ps, 2.318 fF | 64.13 ps | 65.34 ps |
| sg13g2_and2_1 X<-A combinational | rise_transition | +0.43% | 280.7 ps, 8.573 fF | 51.56 ps | 51.34 ps |
| sg13g2_and2_1 X<-B combinational | cell_fall | -0.72% | 156.6 ps, 3.548 fF | 122.1 ps | 123 ps |
| sg13g2_and2_1 X<-B combinational | cell_rise | -1.26% | 493.7 ps, 14.51 fF | 229.1 ps | 232 ps |
| sg13g2_and2_1 X<-B combinational | fall_transition | +0.09% | 156.6 ps, 3.548 fF | 24.68 ps | 24.66 ps |
| sg13g2_and2_1 X<-B combinational | rise_transition | +1.01% | 493.7 ps, 14.51 fF | 76.55 ps | 75.78 ps |
| sg13g2_and2_2 X<-A combinational | cell_fall | -0.40% | 299.5 ps, 116.6 fF | 302.7 ps | 303.9 ps |
| sg13g2_and2_2 X<-A combinational | cell_rise | -0.97% | 48.31 ps, 3.175 fF | 90.15 ps | 91.03 ps |
| sg13g2_and2_2 X<-A combinational | fall_transition | +0.16% | 31.95 ps, 41.16 fF | 73.07 ps | 72.96 ps |
| sg13g2_and2_2 X<-A combinational | rise_transition | -0.92% | 48.31 ps, 3.175 fF | 23.98 ps | 24.2 ps |
| sg13g2_and2_2 X<-B combinational | cell_fall | -0.72% | 248.7 ps, 111.3 fF | 292.3 ps | 294.4 ps |
| sg13g2_and2_2 X<-B combinational | cell_rise | -0.37% | 2373 ps, 111.1 fF | 610.6 ps | 612.9 ps |
| sg13g2_and2_2 X<-B combinational | fall_transition | +0.15% | 248.7 ps, 111.3 fF | 177 ps | 176.7 ps |
| sg13g2_and2_2 X<-B combinational | rise_transition | +0.41% | 2373 ps, 111.1 fF | 256.8 ps | 255.8 ps |
| sg13g2_and3_1 X<-A combinational | cell_fall | -1.84% | 919.7 ps, 1.476 fF | 217 ps | 221.1 ps |
| sg13g2_and3_1 X<-A combinational | cell_rise | -1.08% | 538.3 ps, 14.43 fF | 268.3 ps | 271.3 ps |
| sg13g2_and3_1 X<-A combinational | fall_transition | -1.79% | 919.7 ps, 1.476 fF | 43.19 ps | 43.98 ps |
| sg13g2_and3_1 X<-A combinational | rise_transition | +0.99% | 538.3 ps, 14.43 fF | 83.65 ps | 82.83 ps |
| sg13g2_and3_1 X<-B combinational | cell_fall | -1.41% | 505.7 ps, 9.179 fF | 221.9 ps | 225.1 ps |
| sg13g2_and3_1 X<-B combinational | cell_rise | -0.72% | 2344 ps, 1.958 fF | 403.6 ps | 406.5 ps |
| sg13g2_and3_1 X<-B combinational | fall_transition | -0.06% | 505.7 ps, 9.179 fF | 49.76 ps | 49.79 ps |
| sg13g2_and3_1 X<-B combinational | rise_transition | -1.13% | 2344 ps, 1.958 fF | 74.38 ps | 75.22 ps |
| sg13g2_and3_1 X<-C combinational | cell_fall | -1.07% | 2140 ps, 34.62 fF | 481.3 ps | 486.6 ps |
| sg13g2_and3_1 X<-C combinational | cell_rise | -1.02% | 914.9 ps, 25.1 fF | 361.1 ps | 364.9 ps |
| sg13g2_and3_1 X<-C combinational | fall_transition | +0.35% | 2140 ps, 34.62 fF | 138.4 ps | 137.9 ps |
| sg13g2_and3_1 X<-C combinational | rise_transition | +0.37% | 914.9 ps, 25.1 fF | 126.3 ps | 125.8 ps |
| sg13g2_and3_2 X<-A combinational | cell_fall | -0.65% | 270.9 ps, 111 fF | 294.8 ps | 296.7 ps |
| sg13g2_and3_2 X<-A combinational | cell_rise | -1.07% | 2172 ps, 17.96 fF | 501.3 ps | 506.7 ps |
| sg13g2_and3_2 X<-A combinational | fall_transition | +0.32% | 270.9 ps, 111 fF | 176.7 ps | 176.1 ps |
| sg13g2_and3_2 X<-A combinational | rise_transition | -1.04% | 2172 ps, 17.96 fF | 118.9 ps | 120.1 ps |
| sg13g2_and3_2 X<-B combinational | cell_fall | -1.46% | 759.2 ps, 28.16 fF | 312.5 ps | 317.2 ps |
| sg13g2_and3_2 X<-B combinational | cell_rise | -0.71% | 543.5 ps, 66.29 fF | 375.4 ps | 378.1 ps |
| sg13g2_and3_2 X<-B combinational | fall_transition | +0.34% | 759.2 ps, 28.16 fF | 74.77 ps | 74.51 ps |
| sg13g2_and3_2 X<-B combinational | rise_transition | -0.73% | 53.28 ps, 6.156 fF | 37.77 ps | 38.05 ps |
| sg13g2_and3_2 X<-C combinational | cell_fall | -1.12% | 879 ps, 118.5 fF | 454.8 ps | 459.9 ps |
| sg13g2_and3_2 X<-C combinational | cell_rise | -0.85% | 2175 ps, 59.99 fF | 565.7 ps | 570.6 ps |
| sg13g2_and3_2 X<-C combinational | fall_transition | -1.22% | 61.5 ps, 3.455 fF | 21.72 ps | 21.99 ps |
| sg13g2_and3_2 X<-C combinational | rise_transition | +0.45% | 2175 ps, 59.99 fF | 174.6 ps | 173.8 ps |
| sg13g2_and4_1 X<-A combinational | cell_fall | -1.71% | 459.1 ps, 8.069 fF | 202.1 ps | 205.6 ps |
| sg13g2_and4_1 X<-A combinational | cell_rise | -0.48% | 764.9 ps, 74.18 fF | 522.2 ps | 524.7 ps |
| sg13g2_and4_1 X<-A combinational | fall_transition | +0.31% | 37.35 ps, 15.26 fF | 56.03 ps | 55.86 ps |
| sg13g2_and4_1 X<-A combinational | rise_transition | +0.10% | 24.54 ps, 43.64 fF | 192.2 ps | 192 ps |
| sg13g2_and4_1 X<-B combinational | cell_fall | -1.84% | 998.9 ps, 2.754 fF | 267.7 ps | 272.7 ps |
| sg13g2_and4_1 X<-B combinational | cell_rise | -0.46% | 261.8 ps, 27.86 fF | 299.7 ps | 301.1 ps |
| sg13g2_and4_1 X<-B combinational | fall_transition | -1.95% | 998.9 ps, 2.754 fF | 47.47 ps | 48.42 ps |
| sg13g2_and4_1 X<-B combinational | rise_transition | +0.56% | 261.8 ps, 27.86 fF | 133.4 ps | 132.7 ps |
| sg13g2_and4_1 X<-C combinational | cell_fall | -0.73% | 147.2 ps, 6.239 fF | 142.4 ps | 143.4 ps |
| sg13g2_and4_1 X<-C combinational | cell_rise | -1.40% | 907.5 ps, 3.074 fF | 324.1 ps | 328.7 ps |
| sg13g2_and4_1 X<-C combinational | fall_transition | +1.12% | 147.2 ps, 6.239 fF | 33.04 ps | 32.67 ps |
| sg13g2_and4_1 X<-C combinational | rise_transition | -1.15% | 907.5 ps, 3.074 fF | 55.47 ps | 56.11 ps |
| sg13g2_and4_1 X<-D combinational | cell_fall | -0.65% | 1129 ps, 58.95 fF | 474.4 ps | 477.6 ps |
| sg13g2_and4_1 X<-D combinational | cell_rise | -1.00% | 1680 ps, 29.83 fF | 507.4 ps | 512.6 ps |
| sg13g2_and4_1 X<-D combinational | fall_transition | +0.24% | 1129 ps, 58.95 fF | 193.2 ps | 192.7 ps |
| sg13g2_and4_1 X<-D combinational | rise_transition | -1.52% | 2182 ps, 5.599 fF | 86.83 ps | 88.17 ps |
| sg13g2_and4_2 X<-A combinational | cell_fall | -1.42% | 765 ps, 38.25 fF | 317.7 ps | 322.3 ps |
| sg13g2_and4_2 X<-A combinational | cell_rise | -1.37% | 2132 ps, 34.73 fF | 601.9 ps | 610.2 ps |
| sg13g2_and4_2 X<-A combinational | fall_transition | +0.23% | 765 ps, 38.25 fF | 89.06 ps | 88.85 ps |
| sg13g2_and4_2 X<-A combinational | rise_transition | -0.70% | 2132 ps, 34.73 fF | 150.1 ps | 151.2 ps |
| sg13g2_and4_2 X<-B combinational | cell_fall | -1.09% | 115.4 ps, 3.411 fF | 121.8 ps | 123.2 ps |
| sg13g2_and4_2 X<-B combinational | cell_rise | -1.00% | 943.2 ps, 61.38 fF | 495 ps | 500 ps |
| sg13g2_and4_2 X<-B combinational | fall_transition | +0.19% | 1039 ps, 101.6 fF | 175.2 ps | 174.8 ps |
| sg13g2_and4_2 X<-B combinational | rise_transition | -1.32% | 2330 ps, 13.47 fF | 114.6 ps | 116.1 ps |
| sg13g2_and4_2 X<-C combinational | cell_fall | -1.60% | 448.2 ps, 25.37 fF | 268.3 ps | 272.6 ps |
| sg13g2_and4_2 X<-C combinational | cell_rise | -0.98% | 27.05 ps, 3.537 fF | 169 ps | 170.7 ps |
| sg13g2_and4_2 X<-C combinational | fall_transition | +0.29% | 448.2 ps, 25.37 fF | 62.43 ps | 62.24 ps |
| sg13g2_and4_2 X<-C combinational | rise_transition | -1.60% | 27.05 ps, 3.537 fF | 39.95 ps | 40.6 ps |
| sg13g2_and4_2 X<-D combinational | cell_fall | -0.99% | 557 ps, 42.86 fF | 327.5 ps | 330.7 ps |
| sg13g2_and4_2 X<-D combinational | cell_rise | -1.27% | 815.4 ps, 13.9 fF | 368.9 ps | 373.7 ps |
| sg13g2_and4_2 X<-D combinational | fall_transition | +0.17% | 557 ps, 42.86 fF | 87.66 ps | 87.51 ps |
| sg13g2_and4_2 X<-D combinational | rise_transition | -0.58% | 471.7 ps, 14.66 fF | 68.03 ps | 68.43 ps |
| sg13g2_buf_1 X<-A combinational | cell_fall | -1.76% | 1021 ps, 5.972 fF | 218.9 ps | 222.8 ps |
| sg13g2_buf_1 X<-A combinational | cell_rise | -0.86% | 155.4 ps, 3.07 fF | 101.4 ps | 102.3 ps |
| sg13g2_buf_1 X<-A combinational | fall_transition | -0.92% | 1021 ps, 5.972 fF | 55.68 ps | 56.19 ps |
| sg13g2_buf_1 X<-A combinational | rise_transition | +0.60% | 155.4 ps, 3.07 fF | 25.33 ps | 25.18 ps |
| sg13g2_buf_16 X<-A combinational | cell_fall | -2.05% | 379.8 ps, 14.5 fF | 151.8 ps | 154.9 ps |
| sg13g2_buf_16 X<-A combinational | cell_rise | -0.65% | 203.9 ps, 298.5 fF | 167.7 ps | 168.8 ps |
| sg13g2_buf_16 X<-A combinational | fall_transition | -2.11% | 379.8 ps, 14.5 fF | 29.06 ps | 29.69 ps |
| sg13g2_buf_16 X<-A combinational | rise_transition | +0.66% | 77.79 ps, 115.3 fF | 37.97 ps | 37.72 ps |
| sg13g2_buf_2 X<-A combinational | cell_fall | -0.65% | 1694 ps, 302.5 fF | 646.7 ps | 651 ps |
| sg13g2_buf_2 X<-A combinational | cell_rise | -0.73% | 1104 ps, 50.05 fF | 340 ps | 342.5 ps |
| sg13g2_buf_2 X<-A combinational | fall_transition | +0.32% | 1694 ps, 302.5 fF | 467.7 ps | 466.2 ps |
| sg13g2_buf_2 X<-A combinational | rise_transition | +0.43% | 53.44 ps, 10.4 fF | 30.47 ps | 30.34 ps |
| sg13g2_buf_4 X<-A combinational | cell_fall | -1.32% | 829.5 ps, 110 fF | 293.7 ps | 297.7 ps |
| sg13g2_buf_4 X<-A combinational | cell_rise | -1.99% | 957.7 ps, 8.026 fF | 289.1 ps | 294.9 ps |
| sg13g2_buf_4 X<-A combinational | fall_transition | +0.48% | 829.5 ps, 110 fF | 109 ps | 108.5 ps |
| sg13g2_buf_4 X<-A combinational | rise_transition | -1.96% | 957.7 ps, 8.026 fF | 57.32 ps | 58.47 ps |
| sg13g2_buf_8 X<-A combinational | cell_fall | -0.98% | 911.2 ps, 409.9 fF | 358.5 ps | 362.1 ps |
| sg13g2_buf_8 X<-A combinational | cell_rise | -0.80% | 588.5 ps, 69.31 fF | 218.4 ps | 220.1 ps |
| sg13g2_buf_8 X<-A combinational | fall_transition | +0.18% | 911.2 ps, 409.9 fF | 173.5 ps | 173.2 ps |
| sg13g2_buf_8 X<-A combinational | rise_transition | +0.13% | 40.28 ps, 94.59 fF | 55.56 ps | 55.49 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_fall | -0.85% | 892.9 ps, 54.06 fF | 448.2 ps | 452 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | cell_rise | -1.14% | 996.5 ps, 12.69 fF | 298.4 ps | 301.8 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | fall_transition | +0.07% | 2380 ps, 102.1 fF | 311.3 ps | 311.1 ps |
| sg13g2_dlygate4sd1_1 X<-A combinational | rise_transition | +0.16% | 996.5 ps, 12.69 fF | 60.87 ps | 60.77 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_fall | -1.13% | 911.4 ps, 12.31 fF | 446.5 ps | 451.6 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | cell_rise | -0.90% | 976.7 ps, 34.64 fF | 438 ps | 442 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | fall_transition | +0.19% | 911.4 ps, 12.31 fF | 51.51 ps | 51.41 ps |
| sg13g2_dlygate4sd2_1 X<-A combinational | rise_transition | +0.38% | 369.7 ps, 7.338 fF | 41.18 ps | 41.03 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_fall | -0.81% | 1644 ps, 94.27 fF | 1004 ps | 1012 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | cell_rise | -0.92% | 1809 ps, 36.34 fF | 781.2 ps | 788.5 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | fall_transition | -0.35% | 204.4 ps, 8.24 fF | 54.24 ps | 54.43 ps |
| sg13g2_dlygate4sd3_1 X<-A combinational | rise_transition | +0.16% | 1079 ps, 12.48 fF | 70.06 ps | 69.95 ps |
| sg13g2_ebufn_2 Z<-A combinational | cell_fall | -1.55% | 963.7 ps, 18.79 fF | 276.2 ps | 280.6 ps |
| sg13g2_ebufn_2 Z<-A combinational | cell_rise | -0.14% | 389.5 ps, 350 fF | 1168 ps | 1170 ps |
| sg13g2_ebufn_2 Z<-A combinational | fall_transition | +0.43% | 2074 ps, 96.19 fF | 285.7 ps | 284.5 ps |
| sg13g2_ebufn_2 Z<-A combinational | rise_transition | +0.02% | 28.96 ps, 19.01 fF | 90.56 ps | 90.55 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_fall | -24.63% | 119.8 ps, 13.6 fF | 116.9 ps | 155.1 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | cell_rise | +34.89% | 866.5 ps, 145.9 fF | 239.2 ps | 177.3 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | fall_transition | -72.88% | 2305 ps, 303.2 fF | 1281 ps | 4723 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_disable | rise_transition | -95.30% | 866.5 ps, 145.9 fF | 97.86 ps | 2080 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_fall | -1.18% | 1063 ps, 7.684 fF | 197.8 ps | 200.2 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | cell_rise | -0.85% | 115.7 ps, 15.37 fF | 105.5 ps | 106.4 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | fall_transition | -0.21% | 1063 ps, 7.684 fF | 47.87 ps | 47.97 ps |
| sg13g2_ebufn_2 Z<-TE_B three_state_enable | rise_transition | +1.47% | 236.7 ps, 40.56 fF | 194.7 ps | 191.8 ps |
| sg13g2_ebufn_4 Z<-A combinational | cell_fall | -1.06% | 205.8 ps, 22.05 fF | 175.5 ps | 177.4 ps |
| sg13g2_ebufn_4 Z<-A combinational | cell_rise | -0.42% | 280.4 ps, 131.5 fF | 353.4 ps | 354.9 ps |
| sg13g2_ebufn_4 Z<-A combinational | fall_transition | +0.63% | 205.8 ps, 22.05 fF | 49.83 ps | 49.52 ps |
| sg13g2_ebufn_4 Z<-A combinational | rise_transition | +0.06% | 151.9 ps, 86.85 fF | 189.4 ps | 189.2 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_fall | +7.26% | 1087 ps, 155.8 fF | 313.9 ps | 292.7 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_rise | +241.71% | 63.87 ps, 491.9 fF | 236.8 ps | 69.28 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | fall_transition | -88.47% | 503.3 ps, 128 fF | 220.3 ps | 1911 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | rise_transition | -98.20% | 63.87 ps, 491.9 fF | 124.7 ps | 6928 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_fall | -0.80% | 257.3 ps, 81.24 fF | 217.3 ps | 219 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | cell_rise | -3.38% | 1623 ps, 94.58 fF | 452 ps | 467.8 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | fall_transition | +0.22% | 141.5 ps, 55.43 fF | 91.88 ps | 91.68 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_enable | rise_transition | -0.96% | 605.2 ps, 24.79 fF | 145.4 ps | 146.8 ps |
| sg13g2_ebufn_8 Z<-A combinational | cell_fall | -1.11% | 1601 ps, 246.4 fF | 488.1 ps | 493.6 ps |
| sg13g2_ebufn_8 Z<-A combinational | cell_rise | -1.08% | 1105 ps, 26.3 fF | 312.3 ps | 315.8 ps |
| sg13g2_ebufn_8 Z<-A combinational | fall_transition | +1.34% | 149.2 ps, 27.21 fF | 37.12 ps | 36.63 ps |
| sg13g2_ebufn_8 Z<-A combinational | rise_transition | -0.86% | 1105 ps, 26.3 fF | 76.89 ps | 77.55 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +514.03% | 71.78 ps, 176.1 fF | 406.4 ps | 66.19 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | +167.05% | 244.1 ps, 305.8 fF | 465.5 ps | 174.3 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | fall_transition | -98.18% | 595.1 ps, 1173 fF | 301.3 ps | 1.652e+04 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | rise_transition | -98.38% | 1592 ps, 1045 fF | 238 ps | 1.47e+04 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_fall | -1.01% | 838.9 ps, 224.4 fF | 389.1 ps | 393 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_rise | -121.71% | 2264 ps, 25.93 fF | -1.512 ps | 6.965 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | fall_transition | +0.49% | 838.9 ps, 224.4 fF | 177.1 ps | 176.2 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | rise_transition | -1.44% | 2094 ps, 66.3 fF | 368 ps | 373.4 ps |
| sg13g2_einvn_2 Z<-A combinational | cell_fall | -2.02% | 989.9 ps, 115.6 fF | 612 ps | 624.6 ps |
| sg13g2_einvn_2 Z<-A combinational | cell_rise | -1.14% | 518.6 ps, 71.09 fF | 408.7 ps | 413.4 ps |
| sg13g2_einvn_2 Z<-A combinational | fall_transition | +1.54% | 1524 ps, 268 fF | 875.3 ps | 862 ps |
| sg13g2_einvn_2 Z<-A combinational | rise_transition | +1.39% | 518.6 ps, 71.09 fF | 344.2 ps | 339.5 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_fall | +78.50% | 72.54 ps, 98.54 fF | 115.2 ps | 64.51 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | cell_rise | -27.70% | 49.05 ps, 16.85 fF | 142.7 ps | 197.3 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | fall_transition | -92.90% | 72.54 ps, 98.54 fF | 101.9 ps | 1435 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_disable | rise_transition | -88.74% | 751.5 ps, 57.54 fF | 96.41 ps | 856.5 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | cell_fall | -1.12% | 546.3 ps, 18.25 fF | 209.9 ps | 212.3 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | cell_rise | -1.61% | 196.1 ps, 16.92 fF | 130.4 ps | 132.5 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | fall_transition | +0.42% | 546.3 ps, 18.25 fF | 66.14 ps | 65.87 ps |
| sg13g2_einvn_2 Z<-TE_B three_state_enable | rise_transition | +0.73% | 196.1 ps, 16.92 fF | 98 ps | 97.28 ps |
| sg13g2_einvn_4 Z<-A combinational | cell_fall | -2.19% | 2322 ps, 83.65 fF | 531.7 ps | 543.6 ps |
| sg13g2_einvn_4 Z<-A combinational | cell_rise | -3.28% | 239.7 ps, 29.38 fF | 130.4 ps | 134.8 ps |
| sg13g2_einvn_4 Z<-A combinational | fall_transition | -1.62% | 2322 ps, 83.65 fF | 475.4 ps | 483.2 ps |
| sg13g2_einvn_4 Z<-A combinational | rise_transition | -2.06% | 239.7 ps, 29.38 fF | 105 ps | 107.2 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_fall | +169.55% | 88.64 ps, 230 fF | 209.6 ps | 77.75 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_rise | +138.70% | 150.7 ps, 296.1 fF | 253.1 ps | 106 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | fall_transition | -95.62% | 88.64 ps, 230 fF | 145.1 ps | 3315 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | rise_transition | -97.23% | 2312 ps, 376.6 fF | 147.9 ps | 5330 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | cell_fall | -1.69% | 1525 ps, 32.9 fF | 285.5 ps | 290.5 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | cell_rise | -3.08% | 1961 ps, 121.7 fF | 561 ps | 578.8 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | fall_transition | -0.45% | 1525 ps, 32.9 fF | 76.38 ps | 76.72 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_enable | rise_transition | +0.66% | 1066 ps, 648.6 fF | 1357 ps | 1348 ps |
| sg13g2_einvn_8 Z<-A combinational | cell_fall | -1.05% | 164.9 ps, 25.64 fF | 72.4 ps | 73.17 ps |
| sg13g2_einvn_8 Z<-A combinational | cell_rise | -2.94% | 282.1 ps, 61.67 fF | 142.5 ps | 146.8 ps |
| sg13g2_einvn_8 Z<-A combinational | fall_transition | +2.09% | 422.2 ps, 371.7 fF | 287.5 ps | 281.6 ps |
| sg13g2_einvn_8 Z<-A combinational | rise_transition | -1.90% | 282.1 ps, 61.67 fF | 116.5 ps | 118.7 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_fall | +544.11% | 67.33 ps, 464.9 fF | 401.9 ps | 62.4 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_rise | +217.34% | 143 ps, 241.6 fF | 432.2 ps | 136.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | fall_transition | -98.12% | 236.3 ps, 1012 fF | 268.9 ps | 1.429e+04 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | rise_transition | -99.12% | 2344 ps, 1924 fF | 236.2 ps | 2.69e+04 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | cell_fall | -0.91% | 422.9 ps, 243.8 fF | 325.2 ps | 328.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | cell_rise | -3.10% | 1952 ps, 266.8 fF | 587.8 ps | 606.6 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | fall_transition | -0.36% | 422.9 ps, 243.8 fF | 177.5 ps | 178.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_enable | rise_transition | -0.71% | 1952 ps, 266.8 fF | 566.3 ps | 570.3 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.21% | 972.8 ps, 91.35 fF | 615 ps | 628.9 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.52% | 65.09 ps, 2.212 fF | 38.7 ps | 39.7 ps |
| sg13g2_inv_1 Y<-A combinational | fall_transition | -1.88% | 66.62 ps, 1.706 fF | 19.81 ps | 20.19 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | -2.09% | 65.09 ps, 2.212 fF | 25.22 ps | 25.76 ps |
| sg13g2_inv_16 Y<-A combinational | cell_fall | -3.43% | 940.6 ps, 115.6 fF | 180 ps | 186.4 ps |
| sg13g2_inv_16 Y<-A combinational | cell_rise | -1.96% | 63.17 ps, 94.83 fF | 49.2 ps | 50.19 ps |
| sg13g2_inv_16 Y<-A combinational | fall_transition | -2.94% | 940.6 ps, 115.6 fF | 161.6 ps | 166.5 ps |
| sg13g2_inv_16 Y<-A combinational | rise_transition | +2.17% | 63.17 ps, 94.83 fF | 34.83 ps | 34.09 ps |
| sg13g2_inv_2 Y<-A combinational | cell_fall | -1.17% | 590.7 ps, 70.81 fF | 310.6 ps | 314.3 ps |
| sg13g2_inv_2 Y<-A combinational | cell_rise | -3.87% | 253.7 ps, 1.748 fF | 47.27 ps | 49.17 ps |
| sg13g2_inv_2 Y<-A combinational | fall_transition | +1.35% | 213.2 ps, 83.31 fF | 139.7 ps | 137.8 ps |
| sg13g2_inv_2 Y<-A combinational | rise_transition | -2.95% | 253.7 ps, 1.748 fF | 44.94 ps | 46.31 ps |
| sg13g2_inv_4 Y<-A combinational | cell_fall | -5.22% | 140 ps, 10.07 fF | 49.62 ps | 52.36 ps |
| sg13g2_inv_4 Y<-A combinational | cell_rise | -2.33% | 117 ps, 33.42 fF | 76 ps | 77.82 ps |
| sg13g2_inv_4 Y<-A combinational | fall_transition | -4.56% | 140 ps, 10.07 fF | 33.44 ps | 35.04 ps |
| sg13g2_inv_4 Y<-A combinational | rise_transition | +1.43% | 269.2 ps, 226.9 fF | 243 ps | 239.6 ps |
| sg13g2_inv_8 Y<-A combinational | cell_fall | -6.76% | 499.4 ps, 17.34 fF | 80.6 ps | 86.44 ps |
| sg13g2_inv_8 Y<-A combinational | cell_rise | -7.05% | 86.39 ps, 9.654 fF | 32.15 ps | 34.59 ps |
| sg13g2_inv_8 Y<-A combinational | fall_transition | -5.30% | 499.4 ps, 17.34 fF | 73.76 ps | 77.89 ps |
| sg13g2_inv_8 Y<-A combinational | rise_transition | -5.79% | 86.39 ps, 9.654 fF | 23.78 ps | 25.24 ps |
| sg13g2_mux2_1 X<-A0 combinational | cell_fall | -1.09% | 428.7 ps, 11.87 fF | 257.9 ps | 260.7 ps |
| sg13g2_mux2_1 X<-A0 combinational | cell_rise | -1.77% | 940 ps, 5.314 fF | 278.3 ps | 283.3 ps |
| sg13g2_mux2_1 X<-A0 combinational | fall_transition | +0.44% | 2362 ps, 57.47 fF | 219.9 ps | 218.9 ps |
| sg13g2_mux2_1 X<-A0 combinational | rise_transition | -1.41% | 940 ps, 5.314 fF | 72.07 ps | 73.1 ps |
| sg13g2_mux2_1 X<-A1 combinational | cell_fall | -1.30% | 1037 ps, 3.257 fF | 315.8 ps | 320 ps |
| sg13g2_mux2_1 X<-A1 combinational | cell_rise | -0.54% | 426.3 ps, 103.2 fF | 483.5 ps | 486.1 ps |
| sg13g2_mux2_1 X<-A1 combinational | fall_transition | -1.87% | 1037 ps, 3.257 fF | 72.61 ps | 73.99 ps |
| sg13g2_mux2_1 X<-A1 combinational | rise_transition | -0.79% | 44.11 ps, 1.598 fF | 25 ps | 25.2 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_fall | -1.11% | 1853 ps, 48.75 fF | 517.9 ps | 523.7 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | cell_rise | -1.61% | 472.1 ps, 3.008 fF | 205.5 ps | 208.8 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | fall_transition | -0.58% | 42.11 ps, 2.972 fF | 28.86 ps | 29.02 ps |
| sg13g2_mux2_1 X<-S combinational when !A0&A1 | rise_transition | -1.16% | 1447 ps, 7.092 fF | 68.95 ps | 69.76 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_fall | -0.65% | 1655 ps, 85.17 fF | 565.3 ps | 569 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | cell_rise | -0.63% | 1132 ps, 18.16 fF | 332.3 ps | 334.4 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | fall_transition | +0.08% | 307.2 ps, 19.12 fF | 74.57 ps | 74.51 ps |
| sg13g2_mux2_1 X<-S combinational when A0&!A1 | rise_transition | +0.34% | 1132 ps, 18.16 fF | 84.88 ps | 84.59 ps |
| sg13g2_mux2_1 X<-S combinational | cell_fall | -0.95% | 463.2 ps, 8.061 fF | 266.4 ps | 269 ps |
| sg13g2_mux2_1 X<-S combinational | cell_rise | -1.73% | 1721 ps, 13.66 fF | 390.4 ps | 397.3 ps |
| sg13g2_mux2_1 X<-S combinational | fall_transition | -0.37% | 46.64 ps, 3.474 fF | 30.5 ps | 30.62 ps |
| sg13g2_mux2_1 X<-S combinational | rise_transition | +0.39% | 1032 ps, 34.36 fF | 155.1 ps | 154.5 ps |
| sg13g2_mux2_2 X<-A0 combinational | cell_fall | -1.02% | 516.9 ps, 53.17 fF | 356.3 ps | 360 ps |
| sg13g2_mux2_2 X<-A0 combinational | cell_rise | -1.28% | 1015 ps, 41.74 fF | 382.5 ps | 387.5 ps |
| sg13g2_mux2_2 X<-A0 combinational | fall_transition | +0.35% | 1421 ps, 187.8 fF | 313.1 ps | 312 ps |
| sg13g2_mux2_2 X<-A0 combinational | rise_transition | +1.31% | 143.4 ps, 12.27 fF | 45.68 ps | 45.09 ps |
| sg13g2_mux2_2 X<-A1 combinational | cell_fall | -1.25% | 528.1 ps, 16.94 fF | 303.7 ps | 307.5 ps |
| sg13g2_mux2_2 X<-A1 combinational | cell_rise | -1.45% | 1540 ps, 40.27 fF | 443 ps | 449.5 ps |
| sg13g2_mux2_2 X<-A1 combinational | fall_transition | -0.46% | 528.1 ps, 16.94 fF | 73.74 ps | 74.09 ps |
| sg13g2_mux2_2 X<-A1 combinational | rise_transition | -2.13% | 1411 ps, 5.367 fF | 82.81 ps | 84.62 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_fall | -1.48% | 840.9 ps, 2.02 fF | 301.7 ps | 306.3 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | cell_rise | -0.57% | 272.5 ps, 55.87 fF | 261.8 ps | 263.3 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | fall_transition | -1.59% | 840.9 ps, 2.02 fF | 43.86 ps | 44.56 ps |
| sg13g2_mux2_2 X<-S combinational when !A0&A1 | rise_transition | +0.15% | 272.5 ps, 55.87 fF | 125.3 ps | 125.1 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_fall | -0.84% | 2269 ps, 4.587 fF | 428.5 ps | 432.1 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | cell_rise | -1.01% | 1552 ps, 18.3 fF | 347.5 ps | 351.1 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | fall_transition | -1.39% | 106.1 ps, 2.44 fF | 28.56 ps | 28.96 ps |
| sg13g2_mux2_2 X<-S combinational when A0&!A1 | rise_transition | +0.12% | 1552 ps, 18.3 fF | 53.67 ps | 53.61 ps |
| sg13g2_mux2_2 X<-S combinational | cell_fall | -0.64% | 567.2 ps, 16.57 fF | 305.6 ps | 307.6 ps |
| sg13g2_mux2_2 X<-S combinational | cell_rise | -1.94% | 863.1 ps, 5.054 fF | 286 ps | 291.7 ps |
| sg13g2_mux2_2 X<-S combinational | fall_transition | -0.45% | 87.38 ps, 11.59 fF | 43.69 ps | 43.89 ps |
| sg13g2_mux2_2 X<-S combinational | rise_transition | -2.39% | 835.8 ps, 3.469 fF | 43.01 ps | 44.07 ps |
| sg13g2_mux4_1 X<-A0 combinational | cell_fall | -0.45% | 68.33 ps, 18.7 fF | 249.9 ps | 251 ps |
| sg13g2_mux4_1 X<-A0 combinational | cell_rise | -1.17% | 1477 ps, 2.27 fF | 451.6 ps | 456.9 ps |
| sg13g2_mux4_1 X<-A0 combinational | fall_transition | -0.27% | 68.33 ps, 18.7 fF | 86.03 ps | 86.26 ps |
| sg13g2_mux4_1 X<-A0 combinational | rise_transition | -1.38% | 1477 ps, 2.27 fF | 53.41 ps | 54.16 ps |
| sg13g2_mux4_1 X<-A1 combinational | cell_fall | -1.16% | 469 ps, 7.779 fF | 323.1 ps | 326.9 ps |
| sg13g2_mux4_1 X<-A1 combinational | cell_rise | -0.79% | 2362 ps, 15.6 fF | 625.9 ps | 630.8 ps |
| sg13g2_mux4_1 X<-A1 combinational | fall_transition | -0.64% | 469 ps, 7.779 fF | 59.07 ps | 59.45 ps |
| sg13g2_mux4_1 X<-A1 combinational | rise_transition | -0.43% | 2362 ps, 15.6 fF | 116.4 ps | 116.9 ps |
| sg13g2_mux4_1 X<-A2 combinational | cell_fall | -1.15% | 1863 ps, 52.51 fF | 647.8 ps | 655.4 ps |
| sg13g2_mux4_1 X<-A2 combinational | cell_rise | -0.82% | 383.4 ps, 3.443 fF | 266.9 ps | 269.1 ps |
| sg13g2_mux4_1 X<-A2 combinational | fall_transition | -0.74% | 523.5 ps, 6.255 fF | 55.15 ps | 55.56 ps |
| sg13g2_mux4_1 X<-A2 combinational | rise_transition | -0.28% | 383.4 ps, 3.443 fF | 40.14 ps | 40.25 ps |
| sg13g2_mux4_1 X<-A3 combinational | cell_fall | -0.94% | 1113 ps, 1.705 fF | 393.7 ps | 397.4 ps |
| sg13g2_mux4_1 X<-A3 combinational | cell_rise | -0.47% | 604.8 ps, 20.11 fF | 380.8 ps | 382.6 ps |
| sg13g2_mux4_1 X<-A3 combinational | fall_transition | -0.86% | 1113 ps, 1.705 fF | 49.15 ps | 49.58 ps |
| sg13g2_mux4_1 X<-A3 combinational | rise_transition | +0.14% | 604.8 ps, 20.11 fF | 104.4 ps | 104.2 ps |
| sg13g2_mux4_1 X<-S0 combinational | cell_fall | -0.82% | 2170 ps, 30.1 fF | 604.9 ps | 609.9 ps |
| sg13g2_mux4_1 X<-S0 combinational | cell_rise | -0.93% | 891.3 ps, 2.701 fF | 352 ps | 355.3 ps |
| sg13g2_mux4_1 X<-S0 combinational | fall_transition | +0.18% | 210.4 ps, 58.26 fF | 196.7 ps | 196.3 ps |
| sg13g2_mux4_1 X<-S0 combinational | rise_transition | -1.58% | 891.3 ps, 2.701 fF | 54.55 ps | 55.42 ps |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | cell_fall | -0.97% | 1726 ps, 31.84 fF | 426.4 ps | 430.6 ps |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | cell_rise | -0.81% | 1120 ps, 3.533 fF | 260.3 ps | 262.5 ps |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | fall_transition | +0.16% | 148.7 ps, 53.92 fF | 183.3 ps | 183 ps |
| sg13g2_mux4_1 X<-S1 combinational when A1&!A3&S0 | rise_transition | +0.49% | 208.7 ps, 12.9 fF | 71.1 ps | 70.75 ps |
| sg13g2_mux4_1 X<-S1 combinational | cell_fall | -0.73% | 585 ps, 18.69 fF | 292 ps | 294.1 ps |
| sg13g2_mux4_1 X<-S1 combinational | cell_rise | -1.72% | 1545 ps, 13.52 fF | 346.1 ps | 352.2 ps |
| sg13g2_mux4_1 X<-S1 combinational | fall_transition | +0.59% | 2045 ps, 98.49 fF | 330.4 ps | 328.5 ps |
| sg13g2_mux4_1 X<-S1 combinational | rise_transition | -0.80% | 1545 ps, 13.52 fF | 111.5 ps | 112.4 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.62% | 251.9 ps, 6.394 fF | 123.7 ps | 127.1 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -1.47% | 189.6 ps, 1.382 fF | 61.06 ps | 61.97 ps |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | -2.03% | 251.9 ps, 6.394 fF | 86.57 ps | 88.36 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -1.21% | 189.6 ps, 1.382 fF | 49.19 ps | 49.79 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -2.16% | 980.7 ps, 5.183 fF | 215.2 ps | 219.9 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.39% | 1560 ps, 20.49 fF | 404.1 ps | 414 ps |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | -1.89% | 980.7 ps, 5.183 fF | 159.5 ps | 162.6 ps |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | -2.04% | 1560 ps, 20.49 fF | 361.6 ps | 369.2 ps |
| sg13g2_nand2_2 Y<-A combinational | cell_fall | -3.45% | 131.2 ps, 4.351 fF | 63.1 ps | 65.36 ps |
| sg13g2_nand2_2 Y<-A combinational | cell_rise | -3.98% | 1747 ps, 28.49 fF | 315.8 ps | 328.9 ps |
| sg13g2_nand2_2 Y<-A combinational | fall_transition | -3.25% | 131.2 ps, 4.351 fF | 41.69 ps | 43.09 ps |
| sg13g2_nand2_2 Y<-A combinational | rise_transition | -2.70% | 1747 ps, 28.49 fF | 333.2 ps | 342.4 ps |
| sg13g2_nand2_2 Y<-B combinational | cell_fall | -2.76% | 938.2 ps, 12.85 fF | 219.1 ps | 225.3 ps |
| sg13g2_nand2_2 Y<-B combinational | cell_rise | -1.27% | 1164 ps, 191.4 fF | 747.6 ps | 757.2 ps |
| sg13g2_nand2_2 Y<-B combinational | fall_transition | -2.30% | 938.2 ps, 12.85 fF | 160.8 ps | 164.5 ps |
| sg13g2_nand2_2 Y<-B combinational | rise_transition | +0.39% | 1164 ps, 191.4 fF | 558.5 ps | 556.3 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_fall | -0.49% | 1042 ps, 59.61 fF | 460.1 ps | 462.3 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | cell_rise | -0.84% | 1504 ps, 30.22 fF | 357.8 ps | 360.8 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | fall_transition | +0.26% | 154.4 ps, 14.68 fF | 97.1 ps | 96.85 ps |
| sg13g2_nand2b_1 Y<-A_N combinational | rise_transition | +0.80% | 1504 ps, 30.22 fF | 148.2 ps | 147.1 ps |
| sg13g2_nand2b_1 Y<-B combinational | cell_fall | -0.66% | 158 ps, 3.663 fF | 91.93 ps | 92.54 ps |
| sg13g2_nand2b_1 Y<-B combinational | cell_rise | -2.25% | 2297 ps, 13.25 fF | 380.1 ps | 388.9 ps |
| sg13g2_nand2b_1 Y<-B combinational | fall_transition | -0.17% | 158 ps, 3.663 fF | 49.14 ps | 49.23 ps |
| sg13g2_nand2b_1 Y<-B combinational | rise_transition | +2.13% | 115.1 ps, 13.16 fF | 75.56 ps | 73.98 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_fall | -1.38% | 212.8 ps, 3.944 fF | 152.7 ps | 154.8 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | cell_rise | -1.15% | 727.6 ps, 14.21 fF | 255.9 ps | 258.9 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | fall_transition | +0.20% | 36.75 ps, 15.65 fF | 57.4 ps | 57.29 ps |
| sg13g2_nand2b_2 Y<-A_N combinational | rise_transition | -0.20% | 727.6 ps, 14.21 fF | 63.5 ps | 63.63 ps |
| sg13g2_nand2b_2 Y<-B combinational | cell_fall | -0.77% | 735.4 ps, 149.3 fF | 620.9 ps | 625.7 ps |
| sg13g2_nand2b_2 Y<-B combinational | cell_rise | -3.57% | 500.6 ps, 34.24 fF | 210.1 ps | 217.8 ps |
| sg13g2_nand2b_2 Y<-B combinational | fall_transition | +1.41% | 735.4 ps, 149.3 fF | 481 ps | 474.3 ps |
| sg13g2_nand2b_2 Y<-B combinational | rise_transition | +6.38% | 35.44 ps, 5.497 fF | 21.54 ps | 20.25 ps |
| sg13g2_nand3_1 Y<-A combinational | cell_fall | -1.72% | 2219 ps, 6.952 fF | 401.8 ps | 408.8 ps |
| sg13g2_nand3_1 Y<-A combinational | cell_rise | -2.32% | 1739 ps, 35.52 fF | 543.8 ps | 556.7 ps |
| sg13g2_nand3_1 Y<-A combinational | fall_transition | +1.47% | 128.7 ps, 8.788 fF | 102.7 ps | 101.2 ps |
| sg13g2_nand3_1 Y<-A combinational | rise_transition | +2.02% | 1703 ps, 217 fF | 1049 ps | 1028 ps |
| sg13g2_nand3_1 Y<-B combinational | cell_fall | -2.53% | 1608 ps, 16.83 fF | 494.3 ps | 507.2 ps |
| sg13g2_nand3_1 Y<-B combinational | cell_rise | -1.61% | 306.5 ps, 6.312 fF | 131.7 ps | 133.9 ps |
| sg13g2_nand3_1 Y<-B combinational | fall_transition | -2.06% | 1608 ps, 16.83 fF | 363.7 ps | 371.3 ps |
| sg13g2_nand3_1 Y<-B combinational | rise_transition | -1.33% | 306.5 ps, 6.312 fF | 97.15 ps | 98.46 ps |
| sg13g2_nand3_1 Y<-C combinational | cell_fall | -0.07% | 128.8 ps, 29.1 fF | 264.4 ps | 264.5 ps |
| sg13g2_nand3_1 Y<-C combinational | cell_rise | -1.94% | 917 ps, 95.24 fF | 667.4 ps | 680.6 ps |
| sg13g2_nand3_1 Y<-C combinational | fall_transition | +0.00% | 607.9 ps, 211.9 fF | 1694 ps | 1694 ps |
| sg13g2_nand3_1 Y<-C combinational | rise_transition | +1.83% | 1050 ps, 143.2 fF | 684.5 ps | 672.2 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_fall | -1.27% | 873.3 ps, 5.063 fF | 237.9 ps | 241 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | cell_rise | -0.41% | 990.1 ps, 160.5 fF | 669.2 ps | 672 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | fall_transition | +0.69% | 873.3 ps, 5.063 fF | 82.39 ps | 81.82 ps |
| sg13g2_nand3b_1 Y<-A_N combinational | rise_transition | -0.04% | 569.6 ps, 142.6 fF | 586.1 ps | 586.3 ps |
| sg13g2_nand3b_1 Y<-B combinational | cell_fall | -0.01% | 1570 ps, 239.8 fF | 2014 ps | 2015 ps |
| sg13g2_nand3b_1 Y<-B combinational | cell_rise | -2.42% | 224.9 ps, 6.93 fF | 116.2 ps | 119.1 ps |
| sg13g2_nand3b_1 Y<-B combinational | fall_transition | +0.87% | 1570 ps, 239.8 fF | 1940 ps | 1924 ps |
| sg13g2_nand3b_1 Y<-B combinational | rise_transition | -1.84% | 224.9 ps, 6.93 fF | 82.35 ps | 83.89 ps |
| sg13g2_nand3b_1 Y<-C combinational | cell_fall | -0.84% | 113.9 ps, 1.664 fF | 95.18 ps | 95.98 ps |
| sg13g2_nand3b_1 Y<-C combinational | cell_rise | -2.36% | 930.6 ps, 28.77 fF | 393.9 ps | 403.4 ps |
| sg13g2_nand3b_1 Y<-C combinational | fall_transition | +1.17% | 78.92 ps, 1.473 fF | 42.55 ps | 42.06 ps |
| sg13g2_nand3b_1 Y<-C combinational | rise_transition | -1.80% | 930.6 ps, 28.77 fF | 305.6 ps | 311.2 ps |
| sg13g2_nand4_1 Y<-A combinational | cell_fall | -2.05% | 919.9 ps, 11.7 fF | 377.5 ps | 385.4 ps |
| sg13g2_nand4_1 Y<-A combinational | cell_rise | -0.06% | 27.86 ps, 7.029 fF | 48.43 ps | 48.45 ps |
| sg13g2_nand4_1 Y<-A combinational | fall_transition | -1.65% | 919.9 ps, 11.7 fF | 297.7 ps | 302.7 ps |
| sg13g2_nand4_1 Y<-A combinational | rise_transition | +2.84% | 42.16 ps, 5.166 fF | 38.79 ps | 37.72 ps |
| sg13g2_nand4_1 Y<-B combinational | cell_fall | -0.03% | 119.8 ps, 14.74 fF | 217 ps | 217 ps |
| sg13g2_nand4_1 Y<-B combinational | cell_rise | -1.33% | 146.9 ps, 3.378 fF | 85.02 ps | 86.17 ps |
| sg13g2_nand4_1 Y<-B combinational | fall_transition | +0.49% | 1669 ps, 251 fF | 2653 ps | 2640 ps |
| sg13g2_nand4_1 Y<-B combinational | rise_transition | +1.17% | 554.9 ps, 62.09 fF | 323.4 ps | 319.7 ps |
| sg13g2_nand4_1 Y<-C combinational | cell_fall | -1.32% | 436.7 ps, 4.914 fF | 219.5 ps | 222.4 ps |
| sg13g2_nand4_1 Y<-C combinational | cell_rise | -1.76% | 1472 ps, 8.57 fF | 301.9 ps | 307.3 ps |
| sg13g2_nand4_1 Y<-C combinational | fall_transition | +0.33% | 300.3 ps, 26.24 fF | 321.9 ps | 320.8 ps |
| sg13g2_nand4_1 Y<-C combinational | rise_transition | -1.43% | 1472 ps, 8.57 fF | 288.1 ps | 292.3 ps |
| sg13g2_nand4_1 Y<-D combinational | cell_fall | -0.74% | 2337 ps, 2.483 fF | 347.6 ps | 350.2 ps |
| sg13g2_nand4_1 Y<-D combinational | cell_rise | -0.18% | 120.3 ps, 18.27 fF | 129.9 ps | 130.2 ps |
| sg13g2_nand4_1 Y<-D combinational | fall_transition | -0.68% | 2337 ps, 2.483 fF | 282.8 ps | 284.8 ps |
| sg13g2_nand4_1 Y<-D combinational | rise_transition | +1.61% | 120.3 ps, 18.27 fF | 105.7 ps | 104 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.39% | 1796 ps, 75.28 fF | 790.1 ps | 809.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -1.51% | 804.9 ps, 1.485 fF | 139 ps | 141.1 ps |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | -1.79% | 887.3 ps, 31.58 fF | 262.6 ps | 267.4 ps |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | -1.74% | 804.9 ps, 1.485 fF | 123.9 ps | 126.1 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.26% | 2195 ps, 8.385 fF | 290.2 ps | 296.9 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -2.00% | 294.8 ps, 2.509 fF | 106.5 ps | 108.6 ps |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | -1.46% | 2195 ps, 8.385 fF | 317.5 ps | 322.2 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -1.75% | 294.8 ps, 2.509 fF | 87.71 ps | 89.27 ps |
| sg13g2_nor2_2 Y<-A combinational | cell_fall | -2.83% | 41.68 ps, 1.469 fF | 29.38 ps | 30.23 ps |
| sg13g2_nor2_2 Y<-A combinational | cell_rise | -1.87% | 2164 ps, 20.2 fF | 360.7 ps | 367.6 ps |
| sg13g2_nor2_2 Y<-A combinational | fall_transition | +3.89% | 41.68 ps, 1.469 fF | 15.14 ps | 14.58 ps |
| sg13g2_nor2_2 Y<-A combinational | rise_transition | -1.30% | 2164 ps, 20.2 fF | 340.9 ps | 345.4 ps |
| sg13g2_nor2_2 Y<-B combinational | cell_fall | -2.96% | 1688 ps, 7.675 fF | 174 ps | 179.3 ps |
| sg13g2_nor2_2 Y<-B combinational | cell_rise | -1.51% | 748.2 ps, 70.63 fF | 480.7 ps | 488.1 ps |
| sg13g2_nor2_2 Y<-B combinational | fall_transition | -1.77% | 1688 ps, 7.675 fF | 213.3 ps | 217.2 ps |
| sg13g2_nor2_2 Y<-B combinational | rise_transition | +1.47% | 87.6 ps, 7.355 fF | 53.55 ps | 52.77 ps |
| sg13g2_nor2b_1 Y<-A combinational | cell_fall | -2.91% | 859.4 ps, 8.065 fF | 194.4 ps | 200.2 ps |
| sg13g2_nor2b_1 Y<-A combinational | cell_rise | -2.62% | 933.2 ps, 7.474 fF | 245.9 ps | 252.6 ps |
| sg13g2_nor2b_1 Y<-A combinational | fall_transition | -2.16% | 859.4 ps, 8.065 fF | 166.8 ps | 170.5 ps |
| sg13g2_nor2b_1 Y<-A combinational | rise_transition | -2.24% | 933.2 ps, 7.474 fF | 222.2 ps | 227.3 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_fall | -0.88% | 1456 ps, 28.83 fF | 319.9 ps | 322.8 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | cell_rise | -1.32% | 1032 ps, 2.456 fF | 251.6 ps | 254.9 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | fall_transition | +0.52% | 1456 ps, 28.83 fF | 118.9 ps | 118.3 ps |
| sg13g2_nor2b_1 Y<-B_N combinational | rise_transition | +0.37% | 608.2 ps, 3.129 fF | 52.4 ps | 52.21 ps |
| sg13g2_nor2b_2 Y<-A combinational | cell_fall | -4.63% | 46.29 ps, 3.539 fF | 29.76 ps | 31.2 ps |
| sg13g2_nor2b_2 Y<-A combinational | cell_rise | +0.04% | 197.7 ps, 61.95 fF | 269.7 ps | 269.6 ps |
| sg13g2_nor2b_2 Y<-A combinational | fall_transition | -2.79% | 143.3 ps, 2.231 fF | 31.15 ps | 32.04 ps |
| sg13g2_nor2b_2 Y<-A combinational | rise_transition | +0.91% | 197.7 ps, 61.95 fF | 267.7 ps | 265.3 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_fall | -0.62% | 305.8 ps, 25.86 fF | 186.7 ps | 187.9 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | cell_rise | -0.56% | 1625 ps, 159.1 fF | 789.9 ps | 794.3 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | fall_transition | +0.37% | 305.8 ps, 25.86 fF | 60.21 ps | 59.99 ps |
| sg13g2_nor2b_2 Y<-B_N combinational | rise_transition | +0.03% | 24.62 ps, 18.31 fF | 89.78 ps | 89.75 ps |
| sg13g2_nor3_1 Y<-A combinational | cell_fall | -2.18% | 988 ps, 31.89 fF | 404.1 ps | 413.1 ps |
| sg13g2_nor3_1 Y<-A combinational | cell_rise | -1.28% | 401.6 ps, 3.044 fF | 179.2 ps | 181.6 ps |
| sg13g2_nor3_1 Y<-A combinational | fall_transition | -1.58% | 988 ps, 31.89 fF | 283.7 ps | 288.2 ps |
| sg13g2_nor3_1 Y<-A combinational | rise_transition | +0.71% | 217.7 ps, 12.04 fF | 192.8 ps | 191.5 ps |
| sg13g2_nor3_1 Y<-B combinational | cell_fall | -2.73% | 1087 ps, 16.03 fF | 308.6 ps | 317.3 ps |
| sg13g2_nor3_1 Y<-B combinational | cell_rise | -2.35% | 1585 ps, 14.73 fF | 498 ps | 510 ps |
| sg13g2_nor3_1 Y<-B combinational | fall_transition | -2.09% | 1087 ps, 16.03 fF | 243.2 ps | 248.4 ps |
| sg13g2_nor3_1 Y<-B combinational | rise_transition | -1.77% | 1585 ps, 14.73 fF | 413 ps | 420.4 ps |
| sg13g2_nor3_1 Y<-C combinational | cell_fall | -2.40% | 2354 ps, 6.14 fF | 245.7 ps | 251.8 ps |
| sg13g2_nor3_1 Y<-C combinational | cell_rise | +0.06% | 72.09 ps, 7.29 fF | 126.5 ps | 126.4 ps |
| sg13g2_nor3_1 Y<-C combinational | fall_transition | -1.29% | 2354 ps, 6.14 fF | 323 ps | 327.2 ps |
| sg13g2_nor3_1 Y<-C combinational | rise_transition | +0.44% | 983.2 ps, 143.6 fF | 1777 ps | 1769 ps |
| sg13g2_nor3_2 Y<-A combinational | cell_fall | -2.32% | 1700 ps, 2.323 fF | 203.1 ps | 207.9 ps |
| sg13g2_nor3_2 Y<-A combinational | cell_rise | -0.91% | 1656 ps, 140.7 fF | 1049 ps | 1059 ps |
| sg13g2_nor3_2 Y<-A combinational | fall_transition | -2.06% | 1700 ps, 2.323 fF | 198 ps | 202.2 ps |
| sg13g2_nor3_2 Y<-A combinational | rise_transition | +0.58% | 1656 ps, 140.7 fF | 979 ps | 973.3 ps |
| sg13g2_nor3_2 Y<-B combinational | cell_fall | -2.15% | 286.2 ps, 12.7 fF | 118.4 ps | 121 ps |
| sg13g2_nor3_2 Y<-B combinational | cell_rise | -1.67% | 414.1 ps, 6.809 fF | 165.8 ps | 168.6 ps |
| sg13g2_nor3_2 Y<-B combinational | fall_transition | -1.73% | 286.2 ps, 12.7 fF | 77.29 ps | 78.65 ps |
| sg13g2_nor3_2 Y<-B combinational | rise_transition | +0.94% | 130.3 ps, 18.59 fF | 146.9 ps | 145.5 ps |
| sg13g2_nor3_2 Y<-C combinational | cell_fall | -3.29% | 1076 ps, 5.988 fF | 137.4 ps | 142.1 ps |
| sg13g2_nor3_2 Y<-C combinational | cell_rise | -2.33% | 411.9 ps, 26.53 fF | 274 ps | 280.5 ps |
| sg13g2_nor3_2 Y<-C combinational | fall_transition | -2.00% | 1076 ps, 5.988 fF | 156.5 ps | 159.7 ps |
| sg13g2_nor3_2 Y<-C combinational | rise_transition | -1.61% | 270.3 ps, 11.17 fF | 133.5 ps | 135.7 ps |
| sg13g2_nor4_1 Y<-A combinational | cell_fall | -2.28% | 526 ps, 18.45 fF | 252.9 ps | 258.8 ps |
| sg13g2_nor4_1 Y<-A combinational | cell_rise | -0.82% | 1798 ps, 35.41 fF | 837.7 ps | 844.6 ps |
| sg13g2_nor4_1 Y<-A combinational | fall_transition | -1.63% | 526 ps, 18.45 fF | 164.8 ps | 167.6 ps |
| sg13g2_nor4_1 Y<-A combinational | rise_transition | -0.13% | 1798 ps, 35.41 fF | 756 ps | 757 ps |
| sg13g2_nor4_1 Y<-B combinational | cell_fall | -2.89% | 843 ps, 16.74 fF | 300.9 ps | 309.9 ps |
| sg13g2_nor4_1 Y<-B combinational | cell_rise | -0.95% | 1981 ps, 55.42 fF | 1197 ps | 1209 ps |
| sg13g2_nor4_1 Y<-B combinational | fall_transition | -2.19% | 843 ps, 16.74 fF | 215.1 ps | 219.9 ps |
| sg13g2_nor4_1 Y<-B combinational | rise_transition | +0.54% | 1981 ps, 55.42 fF | 1094 ps | 1088 ps |
| sg13g2_nor4_1 Y<-C combinational | cell_fall | -2.01% | 1062 ps, 29.5 fF | 408.6 ps | 416.9 ps |
| sg13g2_nor4_1 Y<-C combinational | cell_rise | -1.22% | 216.7 ps, 3.082 fF | 181.1 ps | 183.3 ps |
| sg13g2_nor4_1 Y<-C combinational | fall_transition | -1.39% | 734 ps, 2.329 fF | 131.7 ps | 133.5 ps |
| sg13g2_nor4_1 Y<-C combinational | rise_transition | +0.91% | 216.7 ps, 3.082 fF | 134.2 ps | 133 ps |
| sg13g2_nor4_1 Y<-D combinational | cell_fall | -1.90% | 1647 ps, 221.9 fF | 1225 ps | 1249 ps |
| sg13g2_nor4_1 Y<-D combinational | cell_rise | -1.66% | 537.2 ps, 13.12 fF | 368.6 ps | 374.8 ps |
| sg13g2_nor4_1 Y<-D combinational | fall_transition | +2.12% | 1647 ps, 221.9 fF | 841.3 ps | 823.8 ps |
| sg13g2_nor4_1 Y<-D combinational | rise_transition | +0.98% | 1128 ps, 51.56 fF | 964.7 ps | 955.3 ps |
| sg13g2_nor4_2 Y<-A combinational | cell_fall | -2.17% | 878.7 ps, 153.7 fF | 557.9 ps | 570.3 ps |
| sg13g2_nor4_2 Y<-A combinational | cell_rise | -1.20% | 1404 ps, 33.45 fF | 505.8 ps | 512 ps |
| sg13g2_nor4_2 Y<-A combinational | fall_transition | +0.20% | 878.7 ps, 153.7 fF | 368.1 ps | 367.4 ps |
| sg13g2_nor4_2 Y<-A combinational | rise_transition | -0.76% | 2035 ps, 10.42 fF | 314.8 ps | 317.2 ps |
| sg13g2_nor4_2 Y<-B combinational | cell_fall | -1.63% | 383.1 ps, 55.46 fF | 238 ps | 241.9 ps |
| sg13g2_nor4_2 Y<-B combinational | cell_rise | -1.55% | 1602 ps, 12.9 fF | 377.5 ps | 383.5 ps |
| sg13g2_nor4_2 Y<-B combinational | fall_transition | +1.40% | 1082 ps, 429.4 fF | 719.5 ps | 709.6 ps |
| sg13g2_nor4_2 Y<-B combinational | rise_transition | -1.32% | 1602 ps, 12.9 fF | 323.4 ps | 327.7 ps |
| sg13g2_nor4_2 Y<-C combinational | cell_fall | -2.07% | 1534 ps, 43.47 fF | 415.3 ps | 424.1 ps |
| sg13g2_nor4_2 Y<-C combinational | cell_rise | -0.79% | 1389 ps, 50.34 fF | 714.7 ps | 720.4 ps |
| sg13g2_nor4_2 Y<-C combinational | fall_transition | -1.47% | 1534 ps, 43.47 fF | 340.6 ps | 345.6 ps |
| sg13g2_nor4_2 Y<-C combinational | rise_transition | +0.86% | 88.54 ps, 2.277 fF | 75.42 ps | 74.78 ps |
| sg13g2_nor4_2 Y<-D combinational | cell_fall | -2.61% | 1137 ps, 37.32 fF | 321.2 ps | 329.8 ps |
| sg13g2_nor4_2 Y<-D combinational | cell_rise | -2.40% | 269.2 ps, 3.188 fF | 127.4 ps | 130.6 ps |
| sg13g2_nor4_2 Y<-D combinational | fall_transition | -1.66% | 1137 ps, 37.32 fF | 263.1 ps | 267.6 ps |
| sg13g2_nor4_2 Y<-D combinational | rise_transition | -1.83% | 269.2 ps, 3.188 fF | 111.8 ps | 113.9 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_fall | -2.02% | 1495 ps, 7.435 fF | 290.9 ps | 296.9 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | cell_rise | -0.04% | 52.19 ps, 78.01 fF | 614.5 ps | 614.7 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | fall_transition | -1.72% | 1495 ps, 7.435 fF | 243 ps | 247.2 ps |
| sg13g2_o21ai_1 Y<-A1 combinational | rise_transition | +0.45% | 1052 ps, 159.1 fF | 1563 ps | 1556 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_fall | -3.06% | 1693 ps, 2.437 fF | 166.3 ps | 171.6 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | cell_rise | -0.73% | 2281 ps, 3.66 fF | 412.8 ps | 415.9 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | fall_transition | -2.06% | 1693 ps, 2.437 fF | 208.2 ps | 212.6 ps |
| sg13g2_o21ai_1 Y<-A2 combinational | rise_transition | +1.04% | 1151 ps, 91.42 fF | 969 ps | 959.1 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_fall | -1.74% | 162.5 ps, 6.851 fF | 102.4 ps | 104.2 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | cell_rise | -2.47% | 243.1 ps, 2.021 fF | 83.52 ps | 85.63 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | fall_transition | -0.74% | 1168 ps, 36.46 fF | 409.2 ps | 412.3 ps |
| sg13g2_o21ai_1 Y<-B1 combinational when A2 | rise_transition | -2.26% | 243.1 ps, 2.021 fF | 62.51 ps | 63.96 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_fall | -0.44% | 2150 ps, 254.3 fF | 1896 ps | 1904 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | cell_rise | -1.99% | 1485 ps, 52.49 fF | 696.2 ps | 710.4 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | fall_transition | +1.54% | 2150 ps, 254.3 fF | 1559 ps | 1535 ps |
| sg13g2_o21ai_1 Y<-B1 combinational | rise_transition | -1.59% | 1485 ps, 52.49 fF | 538.7 ps | 547.4 ps |
| sg13g2_or2_1 X<-A combinational | cell_fall | -1.04% | 269.5 ps, 3.301 fF | 172 ps | 173.8 ps |
| sg13g2_or2_1 X<-A combinational | cell_rise | -1.57% | 439.4 ps, 4.769 fF | 186.8 ps | 189.8 ps |
| sg13g2_or2_1 X<-A combinational | fall_transition | -0.57% | 269.5 ps, 3.301 fF | 33.18 ps | 33.37 ps |
| sg13g2_or2_1 X<-A combinational | rise_transition | -0.75% | 2294 ps, 8.948 fF | 92.23 ps | 92.93 ps |
| sg13g2_or2_1 X<-B combinational | cell_fall | -0.97% | 2306 ps, 19.34 fF | 437.2 ps | 441.5 ps |
| sg13g2_or2_1 X<-B combinational | cell_rise | -0.60% | 254 ps, 49.7 fF | 262.1 ps | 263.7 ps |
| sg13g2_or2_1 X<-B combinational | fall_transition | -0.17% | 2306 ps, 19.34 fF | 120.1 ps | 120.3 ps |
| sg13g2_or2_1 X<-B combinational | rise_transition | +0.37% | 302.6 ps, 9.355 fF | 51.48 ps | 51.29 ps |
| sg13g2_or2_2 X<-A combinational | cell_fall | -1.20% | 1057 ps, 10.03 fF | 332.1 ps | 336.1 ps |
| sg13g2_or2_2 X<-A combinational | cell_rise | -0.44% | 91.06 ps, 1.705 fF | 93.05 ps | 93.46 ps |
| sg13g2_or2_2 X<-A combinational | fall_transition | -0.91% | 1057 ps, 10.03 fF | 67.16 ps | 67.77 ps |
| sg13g2_or2_2 X<-A combinational | rise_transition | +0.29% | 28.99 ps, 26.14 fF | 62.32 ps | 62.14 ps |
| sg13g2_or2_2 X<-B combinational | cell_fall | -0.80% | 139.4 ps, 2.823 fF | 151.3 ps | 152.6 ps |
| sg13g2_or2_2 X<-B combinational | cell_rise | -0.95% | 895.1 ps, 101 fF | 406.5 ps | 410.4 ps |
| sg13g2_or2_2 X<-B combinational | fall_transition | -0.11% | 2272 ps, 394.4 fF | 613.8 ps | 614.5 ps |
| sg13g2_or2_2 X<-B combinational | rise_transition | +0.32% | 895.1 ps, 101 fF | 217.4 ps | 216.7 ps |
| sg13g2_or3_1 X<-A combinational | cell_fall | -0.78% | 1109 ps, 21.75 fF | 372.3 ps | 375.2 ps |
| sg13g2_or3_1 X<-A combinational | cell_rise | -1.83% | 899 ps, 5.75 fF | 296.1 ps | 301.6 ps |
| sg13g2_or3_1 X<-A combinational | fall_transition | -0.16% | 598.8 ps, 18.75 fF | 88.79 ps | 88.93 ps |
| sg13g2_or3_1 X<-A combinational | rise_transition | +0.77% | 204.8 ps, 7.06 fF | 41.4 ps | 41.08 ps |
| sg13g2_or3_1 X<-B combinational | cell_fall | -1.14% | 2244 ps, 18.33 fF | 468.7 ps | 474.1 ps |
| sg13g2_or3_1 X<-B combinational | cell_rise | -1.12% | 850.1 ps, 29.11 fF | 340.1 ps | 344 ps |
| sg13g2_or3_1 X<-B combinational | fall_transition | -1.31% | 1400 ps, 6.708 fF | 76.83 ps | 77.85 ps |
| sg13g2_or3_1 X<-B combinational | rise_transition | +0.51% | 850.1 ps, 29.11 fF | 132.1 ps | 131.4 ps |
| sg13g2_or3_1 X<-C combinational | cell_fall | -1.38% | 809.4 ps, 3.07 fF | 274.5 ps | 278.3 ps |
| sg13g2_or3_1 X<-C combinational | cell_rise | -0.38% | 561.4 ps, 100.5 fF | 469.5 ps | 471.3 ps |
| sg13g2_or3_1 X<-C combinational | fall_transition | -1.40% | 809.4 ps, 3.07 fF | 54.67 ps | 55.44 ps |
| sg13g2_or3_1 X<-C combinational | rise_transition | +0.07% | 309.6 ps, 31.43 fF | 135.8 ps | 135.7 ps |
| sg13g2_or3_2 X<-A combinational | cell_fall | -0.55% | 159.4 ps, 6.13 fF | 216.2 ps | 217.4 ps |
| sg13g2_or3_2 X<-A combinational | cell_rise | -1.09% | 1555 ps, 70.16 fF | 523.8 ps | 529.6 ps |
| sg13g2_or3_2 X<-A combinational | fall_transition | -0.94% | 159.4 ps, 6.13 fF | 43.69 ps | 44.11 ps |
| sg13g2_or3_2 X<-A combinational | rise_transition | +0.54% | 1555 ps, 70.16 fF | 167.4 ps | 166.5 ps |
| sg13g2_or3_2 X<-B combinational | cell_fall | -1.08% | 487.3 ps, 22.95 fF | 323.3 ps | 326.8 ps |
| sg13g2_or3_2 X<-B combinational | cell_rise | -0.86% | 1768 ps, 240.4 fF | 754.4 ps | 760.9 ps |
| sg13g2_or3_2 X<-B combinational | fall_transition | +0.47% | 419.5 ps, 187.9 fF | 305.6 ps | 304.2 ps |
| sg13g2_or3_2 X<-B combinational | rise_transition | +0.27% | 33.95 ps, 37.56 fF | 84.93 ps | 84.71 ps |
| sg13g2_or3_2 X<-C combinational | cell_fall | -0.14% | 91.88 ps, 99.89 fF | 307.7 ps | 308.1 ps |
| sg13g2_or3_2 X<-C combinational | cell_rise | -0.87% | 278.1 ps, 37.51 fF | 211.8 ps | 213.6 ps |
| sg13g2_or3_2 X<-C combinational | fall_transition | +0.13% | 111.6 ps, 172.8 fF | 281.5 ps | 281.1 ps |
| sg13g2_or3_2 X<-C combinational | rise_transition | +0.65% | 278.1 ps, 37.51 fF | 87.56 ps | 87 ps |
| sg13g2_or4_1 X<-A combinational | cell_fall | -0.84% | 2256 ps, 12.66 fF | 472.5 ps | 476.5 ps |
| sg13g2_or4_1 X<-A combinational | cell_rise | -1.45% | 235.4 ps, 3.202 fF | 162.9 ps | 165.3 ps |
| sg13g2_or4_1 X<-A combinational | fall_transition | -0.81% | 2256 ps, 12.66 fF | 112.9 ps | 113.8 ps |
| sg13g2_or4_1 X<-A combinational | rise_transition | +0.55% | 1860 ps, 48.27 fF | 214.4 ps | 213.3 ps |
| sg13g2_or4_1 X<-B combinational | cell_fall | -0.76% | 874.2 ps, 37.32 fF | 471.8 ps | 475.4 ps |
| sg13g2_or4_1 X<-B combinational | cell_rise | -0.22% | 260.1 ps, 256.9 fF | 871.2 ps | 873.2 ps |
| sg13g2_or4_1 X<-B combinational | fall_transition | -0.63% | 128.6 ps, 3.166 fF | 44.54 ps | 44.82 ps |
| sg13g2_or4_1 X<-B combinational | rise_transition | +0.04% | 164.9 ps, 21.95 fF | 98.07 ps | 98.04 ps |
| sg13g2_or4_1 X<-C combinational | cell_fall | -1.11% | 789.6 ps, 6.457 fF | 353.7 ps | 357.7 ps |
| sg13g2_or4_1 X<-C combinational | cell_rise | -0.44% | 2269 ps, 119.4 fF | 751 ps | 754.3 ps |
| sg13g2_or4_1 X<-C combinational | fall_transition | -0.98% | 789.6 ps, 6.457 fF | 70.66 ps | 71.36 ps |
| sg13g2_or4_1 X<-C combinational | rise_transition | +0.07% | 2269 ps, 119.4 fF | 492.6 ps | 492.3 ps |
| sg13g2_or4_1 X<-D combinational | cell_fall | -1.48% | 888.7 ps, 1.948 fF | 323.4 ps | 328.2 ps |
| sg13g2_or4_1 X<-D combinational | cell_rise | -1.50% | 799.5 ps, 9.232 fF | 254.6 ps | 258.5 ps |
| sg13g2_or4_1 X<-D combinational | fall_transition | -1.70% | 888.7 ps, 1.948 fF | 58.42 ps | 59.43 ps |
| sg13g2_or4_1 X<-D combinational | rise_transition | -0.99% | 2376 ps, 8.361 fF | 102.8 ps | 103.8 ps |
| sg13g2_or4_2 X<-A combinational | cell_fall | -1.13% | 490.2 ps, 33.04 fF | 409.1 ps | 413.8 ps |
| sg13g2_or4_2 X<-A combinational | cell_rise | -0.99% | 766.9 ps, 61.41 fF | 405 ps | 409.1 ps |
| sg13g2_or4_2 X<-A combinational | fall_transition | -0.46% | 490.2 ps, 33.04 fF | 103.4 ps | 103.9 ps |
| sg13g2_or4_2 X<-A combinational | rise_transition | +0.33% | 766.9 ps, 61.41 fF | 141 ps | 140.5 ps |
| sg13g2_or4_2 X<-B combinational | cell_fall | -0.13% | 45.43 ps, 150.1 fF | 464.4 ps | 465 ps |
| sg13g2_or4_2 X<-B combinational | cell_rise | -1.99% | 1713 ps, 30.04 fF | 484.9 ps | 494.7 ps |
| sg13g2_or4_2 X<-B combinational | fall_transition | +0.11% | 45.43 ps, 150.1 fF | 263.4 ps | 263.1 ps |
| sg13g2_or4_2 X<-B combinational | rise_transition | +0.75% | 300.4 ps, 37.34 fF | 88.08 ps | 87.42 ps |
| sg13g2_or4_2 X<-C combinational | cell_fall | -1.11% | 2121 ps, 4.269 fF | 538.5 ps | 544.6 ps |
| sg13g2_or4_2 X<-C combinational | cell_rise | -1.96% | 1911 ps, 11.37 fF | 431.2 ps | 439.8 ps |
| sg13g2_or4_2 X<-C combinational | fall_transition | -1.11% | 2121 ps, 4.269 fF | 96.71 ps | 97.8 ps |
| sg13g2_or4_2 X<-C combinational | rise_transition | -1.99% | 1911 ps, 11.37 fF | 88.62 ps | 90.41 ps |
| sg13g2_or4_2 X<-D combinational | cell_fall | -0.87% | 1822 ps, 164 fF | 775.1 ps | 781.9 ps |
| sg13g2_or4_2 X<-D combinational | cell_rise | -1.08% | 294.3 ps, 12.32 fF | 183.4 ps | 185.4 ps |
| sg13g2_or4_2 X<-D combinational | fall_transition | +0.69% | 1822 ps, 164 fF | 303.7 ps | 301.7 ps |
| sg13g2_or4_2 X<-D combinational | rise_transition | +0.61% | 294.3 ps, 12.32 fF | 43.87 ps | 43.6 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_fall | -1.98% | 846.7 ps, 5.052 fF | 232.3 ps | 237 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | cell_rise | -0.13% | 78.3 ps, 17.5 fF | 175.1 ps | 175.3 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | fall_transition | -1.59% | 846.7 ps, 5.052 fF | 149.4 ps | 151.8 ps |
| sg13g2_xnor2_1 Y<-A combinational when !B | rise_transition | -0.01% | 78.3 ps, 17.5 fF | 174.8 ps | 174.8 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_fall | -0.55% | 1615 ps, 98.94 fF | 718.5 ps | 722.5 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | cell_rise | -1.20% | 1064 ps, 13.93 fF | 302 ps | 305.7 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | fall_transition | +0.02% | 1615 ps, 98.94 fF | 556 ps | 555.9 ps |
| sg13g2_xnor2_1 Y<-A combinational when B | rise_transition | +0.86% | 1064 ps, 13.93 fF | 89.15 ps | 88.4 ps |
| sg13g2_xnor2_1 Y<-A combinational | cell_fall | +0.54% | 363.5 ps, 166.3 fF | 858.3 ps | 853.7 ps |
| sg13g2_xnor2_1 Y<-A combinational | cell_rise | -2.55% | 911.8 ps, 15.93 fF | 352 ps | 361.2 ps |
| sg13g2_xnor2_1 Y<-A combinational | fall_transition | -0.15% | 26.95 ps, 1.996 fF | 35.39 ps | 35.45 ps |
| sg13g2_xnor2_1 Y<-A combinational | rise_transition | -1.43% | 911.8 ps, 15.93 fF | 268.8 ps | 272.7 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_fall | -1.67% | 257 ps, 4.85 fF | 124.8 ps | 126.9 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | cell_rise | -0.74% | 561.3 ps, 35.31 fF | 446.4 ps | 449.8 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | fall_transition | +1.19% | 2190 ps, 245.1 fF | 1456 ps | 1439 ps |
| sg13g2_xnor2_1 Y<-B combinational when !A | rise_transition | +1.21% | 111.2 ps, 7.993 fF | 101.8 ps | 100.6 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_fall | -1.09% | 1811 ps, 25.32 fF | 402.2 ps | 406.6 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | cell_rise | -0.80% | 431 ps, 31.53 fF | 264.2 ps | 266.3 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | fall_transition | +0.58% | 1811 ps, 25.32 fF | 172.8 ps | 171.8 ps |
| sg13g2_xnor2_1 Y<-B combinational when A | rise_transition | +0.31% | 976.8 ps, 56.13 fF | 242.3 ps | 241.6 ps |
| sg13g2_xnor2_1 Y<-B combinational | cell_fall | -0.89% | 568.9 ps, 6.283 fF | 216.3 ps | 218.2 ps |
| sg13g2_xnor2_1 Y<-B combinational | cell_rise | -0.72% | 2321 ps, 3.429 fF | 346.7 ps | 349.3 ps |
| sg13g2_xnor2_1 Y<-B combinational | fall_transition | +2.04% | 232.3 ps, 27.07 fF | 175 ps | 171.5 ps |
| sg13g2_xnor2_1 Y<-B combinational | rise_transition | -1.29% | 162.3 ps, 2.118 fF | 70.95 ps | 71.88 ps |
| sg13g2_xor2_1 X<-A combinational when !B | cell_fall | -1.58% | 1975 ps, 2.884 fF | 293.7 ps | 298.5 ps |
| sg13g2_xor2_1 X<-A combinational when !B | cell_rise | -0.40% | 1611 ps, 116.2 fF | 1005 ps | 1009 ps |
| sg13g2_xor2_1 X<-A combinational when !B | fall_transition | -1.76% | 1584 ps, 2.37 fF | 60.45 ps | 61.53 ps |
| sg13g2_xor2_1 X<-A combinational when !B | rise_transition | +0.02% | 1611 ps, 116.2 fF | 954.8 ps | 954.6 ps |
| sg13g2_xor2_1 X<-A combinational when B | cell_fall | -0.95% | 149.6 ps, 3.032 fF | 97.37 ps | 98.31 ps |
| sg13g2_xor2_1 X<-A combinational when B | cell_rise | -1.81% | 1473 ps, 6.217 fF | 296.2 ps | 301.7 ps |
| sg13g2_xor2_1 X<-A combinational when B | fall_transition | +0.18% | 149.6 ps, 3.032 fF | 50.51 ps | 50.41 ps |
| sg13g2_xor2_1 X<-A combinational when B | rise_transition | -1.72% | 1473 ps, 6.217 fF | 248.5 ps | 252.9 ps |
| sg13g2_xor2_1 X<-A combinational | cell_fall | -0.64% | 311.4 ps, 6.857 fF | 184.6 ps | 185.8 ps |
| sg13g2_xor2_1 X<-A combinational | cell_rise | +0.37% | 497.1 ps, 208.7 fF | 1414 ps | 1408 ps |
| sg13g2_xor2_1 X<-A combinational | fall_transition | -0.46% | 311.4 ps, 6.857 fF | 92.04 ps | 92.46 ps |
| sg13g2_xor2_1 X<-A combinational | rise_transition | -0.01% | 497.1 ps, 208.7 fF | 1704 ps | 1705 ps |
| sg13g2_xor2_1 X<-B combinational when !A | cell_fall | -0.97% | 277.8 ps, 19.21 fF | 205 ps | 207 ps |
| sg13g2_xor2_1 X<-B combinational when !A | cell_rise | -1.08% | 240.7 ps, 1.954 fF | 145 ps | 146.6 ps |
| sg13g2_xor2_1 X<-B combinational when !A | fall_transition | +0.47% | 2340 ps, 56.29 fF | 205.4 ps | 204.5 ps |
| sg13g2_xor2_1 X<-B combinational when !A | rise_transition | +1.25% | 240.7 ps, 1.954 fF | 46.45 ps | 45.87 ps |
| sg13g2_xor2_1 X<-B combinational when A | cell_fall | -0.80% | 593.6 ps, 47.76 fF | 459 ps | 462.7 ps |
| sg13g2_xor2_1 X<-B combinational when A | cell_rise | -0.90% | 110.7 ps, 1.354 fF | 80.5 ps | 81.23 ps |
| sg13g2_xor2_1 X<-B combinational when A | fall_transition | +1.35% | 253 ps, 35.58 fF | 225 ps | 222 ps |
| sg13g2_xor2_1 X<-B combinational when A | rise_transition | +1.00% | 444.6 ps, 52.17 fF | 453.1 ps | 448.6 ps |
| sg13g2_xor2_1 X<-B combinational | cell_fall | -0.27% | 151.6 ps, 16.48 fF | 168.4 ps | 168.8 ps |
| sg13g2_xor2_1 X<-B combinational | cell_rise | -0.60% | 123.1 ps, 2.05 fF | 116 ps | 116.7 ps |
| sg13g2_xor2_1 X<-B combinational | fall_transition | +1.73% | 151.6 ps, 16.48 fF | 119.3 ps | 117.3 ps |
| sg13g2_xor2_1 X<-B combinational | rise_transition | +4.09% | 123.1 ps, 2.05 fF | 49.53 ps | 47.58 ps |

vs direct by load interval of the grid (delay and transition points):

| load interval | points | worst \|error\| | points over 5.0% |
|---|---|---|---|
| 1 - 4 fF | 262 | 4.63% | 0 |
| 4 - 10 fF | 270 | 57.31% | 9 |
| 10 - 23.4 fF | 308 | 75.45% | 17 |
| 23.4 - 39 fF | 288 | 121.71% | 8 |
| 39 - 64.8 fF | 314 | 88.74% | 6 |
| 64.8 - 108 fF | 352 | 111.24% | 15 |
| 108 - 180 fF | 370 | 514.03% | 16 |
| 180 - 300 fF | 336 | 217.34% | 8 |

The worst ten points:

| arc | table | error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_fall | +544.11% | 67.33 ps, 464.9 fF | 401.9 ps | 62.4 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +514.03% | 71.78 ps, 176.1 fF | 406.4 ps | 66.19 ps |
| sg13g2_ebufn_4 Z<-TE_B three_state_disable | cell_rise | +241.71% | 63.87 ps, 491.9 fF | 236.8 ps | 69.28 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_rise | +217.34% | 143 ps, 241.6 fF | 432.2 ps | 136.2 ps |
| sg13g2_einvn_8 Z<-TE_B three_state_disable | cell_rise | +200.50% | 164.3 ps, 250.6 fF | 439 ps | 146.1 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_fall | +186.95% | 595.1 ps, 1173 fF | 458.8 ps | 159.9 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_fall | +169.55% | 88.64 ps, 230 fF | 209.6 ps | 77.75 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_disable | cell_rise | +167.05% | 244.1 ps, 305.8 fF | 465.5 ps | 174.3 ps |
| sg13g2_einvn_4 Z<-TE_B three_state_disable | cell_rise | +138.70% | 150.7 ps, 296.1 fF | 253.1 ps | 106 ps |
| sg13g2_ebufn_8 Z<-TE_B three_state_enable | cell_rise | -121.71% | 2264 ps, 25.93 fF | -1.512 ps | 6.965 ps |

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
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&!A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&!A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&!A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&!A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&!A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&!A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&!A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&!A1&A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&!A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&!A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&!A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&!A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&!A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&!A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&!A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&A3&!S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when !A0&A1&A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&!A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&!A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&!A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&!A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&!A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&!A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&!A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&A3&S0&!S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&!A1&A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&!A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&!A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&!A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&A3&!S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&!A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&!A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&!A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&!A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&!A3&S0&S1&!X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&A3&!S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&A3&!S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&A3&S0&!S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1  when A0&A1&A2&A3&S0&S1&X leakage_power (64 kit candidates)
- **ours not matched**: sg13g2_mux4_1 A0 rise_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A0 fall_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A1 rise_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A1 fall_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A2 rise_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A2 fall_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A3 rise_power (no kit table)
- **ours not matched**: sg13g2_mux4_1 A3 fall_power (no kit table)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A2 * A3 * S1) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A2 * A3 * S1) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A2 * A3 * S1) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A2 * A3 * S1) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A0 * A1 * !S1) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A0 * A1 * !S1) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A0 * A1 * !S1) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (!A0 * A1 * !S1) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A2 * !A3 * S1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A2 * !A3 * S1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A2 * !A3 * S1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A2 * !A3 * S1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A0 * !A1 * !S1) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A0 * !A1 * !S1) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A0 * !A1 * !S1) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S0 combinational when (A0 * !A1 * !S1) fall_transition (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A1 * A3 * S0) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A1 * A3 * S0) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A1 * A3 * S0) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A1 * A3 * S0) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A0 * A2 * !S0) cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A0 * A2 * !S0) rise_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A0 * A2 * !S0) cell_fall (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (!A0 * A2 * !S0) fall_transition (positive_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (A0 * !A2 * !S0) cell_rise (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (A0 * !A2 * !S0) rise_transition (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (A0 * !A2 * !S0) cell_fall (negative_unate)
- kit table with no table of ours: sg13g2_mux4_1 X<-S1 combinational when (A0 * !A2 * !S0) fall_transition (negative_unate)
- sg13g2_mux4_1: kit tables we do not write yet: 64 leakage, 30 power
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
- **ours not matched**: sg13g2_tiehi  when L_HI leakage_power (no kit table)
- **ours not matched**: sg13g2_tielo  when !L_LO leakage_power (no kit table)

### Whole timed paths

Ring period and divider clock-to-Q against OpenSTA on our library (bar 10%) are the ring bench's (issue 8); not measured here.

## Notes

<!-- notes:begin -->
<!-- notes:end -->
