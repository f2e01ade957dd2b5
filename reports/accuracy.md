# Accuracy: our Liberty against the kit and against direct runs

Written by `make check` (scripts/check.tcl, lib/impulse/compare.tcl); every number below comes from that run.
Only the notes section (between the `notes` markers) is written by hand; `make check` keeps it.

Cells (12): sg13g2_buf_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_inv_1, sg13g2_lgcp_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_sdfbbp_1, sg13g2_slgcp_1.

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

**18 bar(s) missed** (`make check` exits 1):

- vs kit: sg13g2_dfrbp_2 Q_N<-RESET_B preset rise_transition median |error| 34.5% > 25%
- vs direct: sg13g2_dfrbp_1 Q_N<-CLK rising_edge fall_transition at slew 242.7 ps load 14.37 fF: |error| 6.42% > 5%
- vs direct: sg13g2_dfrbp_2 Q_N<-RESET_B preset rise_transition at slew 152.6 ps load 4.768 fF: |error| 5.47% > 5%
- vs direct: sg13g2_inv_1 Y<-A combinational cell_rise at slew 111.5 ps load 10.05 fF: |error| 12.28% > 5%
- vs direct: sg13g2_inv_1 Y<-A combinational cell_fall at slew 114.5 ps load 6.272 fF: |error| 14.48% > 5%
- vs direct: sg13g2_nand2_1 Y<-A combinational cell_rise at slew 360.7 ps load 3.851 fF: |error| 12.45% > 5%
- vs direct: sg13g2_nand2_1 Y<-A combinational rise_transition at slew 360.7 ps load 3.851 fF: |error| 9.14% > 5%
- vs direct: sg13g2_nand2_1 Y<-A combinational cell_fall at slew 243.3 ps load 7.24 fF: |error| 12.30% > 5%
- vs direct: sg13g2_nand2_1 Y<-A combinational fall_transition at slew 243.3 ps load 7.24 fF: |error| 6.69% > 5%
- vs direct: sg13g2_nand2_1 Y<-B combinational cell_fall at slew 1943 ps load 5.418 fF: |error| 11.58% > 5%
- vs direct: sg13g2_nand2_1 Y<-B combinational fall_transition at slew 1943 ps load 5.418 fF: |error| 7.69% > 5%
- vs direct: sg13g2_nor2_1 Y<-A combinational cell_rise at slew 804.9 ps load 4.624 fF: |error| 11.17% > 5%
- vs direct: sg13g2_nor2_1 Y<-A combinational rise_transition at slew 804.9 ps load 4.624 fF: |error| 5.90% > 5%
- vs direct: sg13g2_nor2_1 Y<-B combinational cell_rise at slew 571.4 ps load 12.27 fF: |error| 10.62% > 5%
- vs direct: sg13g2_nor2_1 Y<-B combinational rise_transition at slew 571.4 ps load 12.27 fF: |error| 8.61% > 5%
- vs direct: sg13g2_sdfbbp_1 Q<-SET_B preset rise_transition at slew 1003 ps load 11.38 fF: |error| 5.81% > 5%
- vs direct: sg13g2_sdfbbp_1 Q<-SET_B preset rise_transition at slew 2283 ps load 9.408 fF: |error| 7.68% > 5%
- vs direct: sg13g2_sdfbbp_1 Q_N<-SET_B clear fall_transition at slew 2333 ps load 9.87 fF: |error| 15.01% > 5%

### vs kit (shared grid points)

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 2100 | 2.68% | 8.07% | 23.26% | 0 | - |
| transition | 2100 | 1.14% | 8.33% | 35.39% | 0 | - |
| capacitance | 93 | 22.63% | 41.21% | 91.04% | 0 | - |

### vs direct off-grid runs

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 192 | 0.43% | 1.92% | 14.48% | 0 | - |
| transition | 192 | 0.05% | 2.13% | 15.01% | 0 | - |

Histograms (signed error, the bars as vertical lines):

- ![accuracy-tt-delay](accuracy-tt-delay.png)
- ![accuracy-tt-transition](accuracy-tt-transition.png)
- ![accuracy-tt-capacitance](accuracy-tt-capacitance.png)

### Per-arc medians vs kit (delay and transition)

| arc | table | n | median \|error\| | signed median | |
|---|---|---|---|---|---|
| sg13g2_buf_1 X<-A combinational | cell_fall | 49 | 1.40% | -1.40% |  |
| sg13g2_buf_1 X<-A combinational | cell_rise | 49 | 1.47% | -1.14% |  |
| sg13g2_buf_1 X<-A combinational | fall_transition | 49 | 1.54% | -1.54% |  |
| sg13g2_buf_1 X<-A combinational | rise_transition | 49 | 1.18% | -1.18% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.32% | -2.32% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | 49 | 1.00% | -1.00% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.74% | -0.74% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | 49 | 6.14% | -6.14% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | 49 | 0.91% | -0.87% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 3.08% | -3.08% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.08% | -3.08% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.99% | -1.99% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | 49 | 5.97% | -5.97% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | 49 | 1.07% | +1.07% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | 7 | 7.79% | -7.79% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | 7 | 7.29% | -7.29% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | 7 | 11.70% | -11.70% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | 7 | 10.71% | -10.71% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | 7 | 6.80% | -6.80% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | 7 | 5.71% | +5.71% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | 7 | 6.41% | -6.41% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | 7 | 6.98% | -6.98% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | 7 | 10.06% | -10.06% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | 7 | 10.49% | -10.49% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | 7 | 11.80% | -11.80% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | 7 | 34.51% | +34.51% | **over the bar** |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | 49 | 3.02% | -3.02% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | 49 | 2.13% | -2.13% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | 49 | 0.69% | -0.69% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | 49 | 10.65% | -10.65% | over 10.0%: see notes |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | 49 | 0.86% | -0.83% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | 49 | 3.06% | -3.06% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | 49 | 1.96% | -1.96% |  |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | 49 | 0.35% | -0.35% |  |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | 49 | 0.73% | -0.73% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | 49 | 2.46% | -2.46% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | 49 | 1.18% | -1.17% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | 49 | 0.36% | -0.36% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | 49 | 0.66% | -0.66% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | 49 | 2.19% | -2.19% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | 49 | 1.34% | -1.34% |  |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | 49 | 1.17% | -1.17% |  |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | 49 | 1.70% | -1.70% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | 49 | 3.15% | -3.15% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | 49 | 1.14% | -1.14% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | 49 | 0.81% | +0.02% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | 49 | 1.51% | -1.29% |  |
| sg13g2_inv_1 Y<-A combinational | cell_fall | 49 | 4.60% | -4.60% |  |
| sg13g2_inv_1 Y<-A combinational | cell_rise | 49 | 3.21% | -3.21% |  |
| sg13g2_inv_1 Y<-A combinational | fall_transition | 49 | 6.25% | -5.45% |  |
| sg13g2_inv_1 Y<-A combinational | rise_transition | 49 | 4.07% | -3.98% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.15% | +0.22% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.42% | -0.50% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | 49 | 0.61% | -0.61% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | 49 | 4.30% | -3.39% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | 49 | 4.34% | -2.70% |  |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | 49 | 3.42% | -2.45% |  |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | 49 | 3.83% | -2.53% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | 49 | 3.28% | -2.29% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | 49 | 4.27% | -2.61% |  |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | 49 | 3.76% | -2.08% |  |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | 49 | 3.81% | -2.79% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | 49 | 5.79% | -4.06% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | 49 | 1.77% | -1.06% |  |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | 49 | 5.87% | -4.44% |  |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | 49 | 1.85% | -0.45% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | 49 | 5.76% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | 49 | 3.32% | -2.10% |  |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | 49 | 6.77% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | 49 | 2.00% | -0.55% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.89% | -2.89% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | 49 | 3.79% | -3.79% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.01% | -1.01% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.82% | -0.82% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | 49 | 5.05% | -5.05% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | 49 | 1.49% | -0.84% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | 49 | 0.78% | -0.78% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 5.43% | -5.43% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.28% | -3.28% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.65% | -1.65% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | 49 | 5.87% | -5.87% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | 49 | 1.26% | -1.26% |  |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | cell_fall | 49 | 2.30% | -2.30% |  |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | 49 | 1.66% | -1.66% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.09% | +0.07% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.49% | -1.01% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | 49 | 0.74% | -0.74% |  |

### Pin capacitance vs kit

| cell pin | kit capacitance | ours rise / fall | error of capacitance | rise | fall |
|---|---|---|---|---|---|
| sg13g2_buf_1 A | 2.263 fF | 2.799 fF / 2.799 fF | +23.65% | +22.06% | +25.27% |
| sg13g2_dfrbp_1 CLK | 2.796 fF | 3.749 fF / 3.749 fF | +34.07% | +26.23% | +47.84% |
| sg13g2_dfrbp_1 D | 1.55 fF | 1.72 fF / 1.72 fF | +11.03% | +21.44% | +2.26% |
| sg13g2_dfrbp_1 RESET_B | 5.133 fF | 3.935 fF / 3.799 fF | -23.33% | -24.53% | -25.13% |
| sg13g2_dfrbp_2 CLK | 2.806 fF | 3.749 fF / 3.749 fF | +33.62% | +25.80% | +47.34% |
| sg13g2_dfrbp_2 D | 1.553 fF | 1.72 fF / 1.72 fF | +10.76% | +21.12% | +2.03% |
| sg13g2_dfrbp_2 RESET_B | 5.184 fF | 3.935 fF / 3.799 fF | -24.08% | -25.26% | -25.87% |
| sg13g2_dfrbpq_1 CLK | 2.77 fF | 3.749 fF / 3.749 fF | +35.36% | +26.25% | +47.78% |
| sg13g2_dfrbpq_1 D | 1.42 fF | 1.72 fF / 1.72 fF | +21.20% | +22.05% | +20.35% |
| sg13g2_dfrbpq_1 RESET_B | 5.087 fF | 3.935 fF / 3.799 fF | -22.64% | -22.79% | -25.19% |
| sg13g2_dlhq_1 D | 2.283 fF | 2.799 fF / 2.799 fF | +22.61% | +21.05% | +24.20% |
| sg13g2_dlhq_1 GATE | 2.283 fF | 3.224 fF / 3.224 fF | +41.21% | +24.92% | +91.04% |
| sg13g2_dllrq_1 D | 2.039 fF | 2.799 fF / 2.799 fF | +37.29% | +23.97% | +53.80% |
| sg13g2_dllrq_1 GATE_N | 2.171 fF | 3.224 fF / 3.224 fF | +48.51% | +25.61% | +63.40% |
| sg13g2_dllrq_1 RESET_B | 2.985 fF | 2.695 fF / 2.612 fF | -9.70% | -13.06% | -8.98% |
| sg13g2_inv_1 A | 2.867 fF | 3.749 fF / 3.749 fF | +30.75% | +28.42% | +33.15% |
| sg13g2_lgcp_1 CLK | 4.939 fF | 5.518 fF / 5.446 fF | +11.74% | +10.87% | +11.16% |
| sg13g2_lgcp_1 GATE | 2.298 fF | 2.455 fF / 2.385 fF | +6.81% | -4.05% | +17.01% |
| sg13g2_nand2_1 A | 2.886 fF | 3.749 fF / 3.749 fF | +29.91% | +28.05% | +31.82% |
| sg13g2_nand2_1 B | 2.978 fF | 3.693 fF / 3.615 fF | +24.02% | +19.30% | +26.38% |
| sg13g2_nor2_1 A | 3.041 fF | 3.596 fF / 3.61 fF | +18.71% | +19.37% | +17.61% |
| sg13g2_nor2_1 B | 2.919 fF | 3.749 fF / 3.749 fF | +28.43% | +25.27% | +31.76% |
| sg13g2_sdfbbp_1 CLK | 3.021 fF | 3.749 fF / 3.749 fF | +24.10% | +22.40% | +26.28% |
| sg13g2_sdfbbp_1 D | 1.978 fF | 2.133 fF / 2.133 fF | +7.80% | +6.18% | +9.47% |
| sg13g2_sdfbbp_1 RESET_B | 1.739 fF | 2.133 fF / 2.133 fF | +22.63% | +22.63% | +22.63% |
| sg13g2_sdfbbp_1 SCD | 1.977 fF | 2.013 fF / 1.974 fF | +1.81% | +0.81% | +0.86% |
| sg13g2_sdfbbp_1 SCE | 3.542 fF | 4.177 fF / 4.186 fF | +18.16% | +6.70% | +32.04% |
| sg13g2_sdfbbp_1 SET_B | 5.246 fF | 5.459 fF / 5.324 fF | +4.05% | +4.05% | +1.48% |
| sg13g2_slgcp_1 CLK | 4.979 fF | 5.518 fF / 5.446 fF | +10.84% | +9.44% | +10.81% |
| sg13g2_slgcp_1 GATE | 1.93 fF | 2.799 fF / 2.799 fF | +44.98% | +19.92% | +83.27% |
| sg13g2_slgcp_1 SCE | 2.327 fF | 2.684 fF / 2.694 fF | +15.75% | +17.12% | +13.98% |

Alternative measured beside ours: charge integrated only while the input crosses 20% to 80% of VDD, / (0.6 VDD)
(same stimulus and quiet state):

| cell pin | kit | ours (ramp + 1 ns) rise / fall | 20-80% rise / fall | error of max, ours | error of max, 20-80% |
|---|---|---|---|---|---|
| sg13g2_inv_1 A | 2.867 fF | 3.749 fF / 3.749 fF | 4.09 fF / 3.923 fF | +30.75% | +42.64% |
| sg13g2_dfrbp_1 CLK | 2.796 fF | 3.749 fF / 3.749 fF | 3.361 fF / 3.217 fF | +34.07% | +20.18% |
| sg13g2_dfrbp_1 D | 1.55 fF | 1.72 fF / 1.72 fF | 1.339 fF / 1.37 fF | +11.03% | -11.56% |
| sg13g2_dfrbp_1 RESET_B | 5.133 fF | 3.935 fF / 3.799 fF | 4.081 fF / 3.873 fF | -23.33% | -20.49% |

### vs direct: worst per arc

| arc | table | worst error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_buf_1 X<-A combinational | cell_fall | -1.05% | 1021 ps, 28.53 fF | 280.2 ps | 283.2 ps |
| sg13g2_buf_1 X<-A combinational | cell_rise | -1.15% | 155.4 ps, 16.46 fF | 139.6 ps | 141.2 ps |
| sg13g2_buf_1 X<-A combinational | fall_transition | +0.67% | 1021 ps, 28.53 fF | 107.4 ps | 106.7 ps |
| sg13g2_buf_1 X<-A combinational | rise_transition | +1.88% | 155.4 ps, 16.46 fF | 76.64 ps | 75.23 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | -1.17% | 370.2 ps, 12.23 fF | 292 ps | 295.4 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | -1.09% | 913.4 ps, 17.01 fF | 418.7 ps | 423.3 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | +1.82% | 370.2 ps, 12.23 fF | 46.75 ps | 45.92 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | +3.28% | 41.44 ps, 13.61 fF | 66.12 ps | 64.02 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | -0.88% | 1615 ps, 29.49 fF | 588.8 ps | 594 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | +0.09% | 1181 ps, 27.15 fF | 89.98 ps | 89.9 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | -3.72% | 242.7 ps, 14.37 fF | 267.7 ps | 278 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | -0.62% | 1012 ps, 254.6 fF | 1037 ps | 1043 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | -6.42% | 242.7 ps, 14.37 fF | 73.16 ps | 78.17 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | +0.12% | 1067 ps, 57.57 fF | 241.8 ps | 241.5 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | -0.73% | 1024 ps, 47.63 fF | 576.2 ps | 580.5 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | +0.23% | 1024 ps, 47.63 fF | 209.7 ps | 209.2 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | -0.22% | 135.3 ps, 80.91 fF | 333.8 ps | 334.5 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | -0.67% | 2273 ps, 20.07 fF | 581.8 ps | 585.7 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | +0.13% | 50.89 ps, 53.14 fF | 89.46 ps | 89.34 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | +0.89% | 2273 ps, 20.07 fF | 52.81 ps | 52.35 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | -0.57% | 265.2 ps, 31.65 fF | 416.4 ps | 418.8 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | +0.09% | 31.64 ps, 72.47 fF | 118.2 ps | 118.1 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | -0.62% | 1037 ps, 124.5 fF | 547.6 ps | 551.1 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | -2.71% | 87.26 ps, 8.874 fF | 171.8 ps | 176.6 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | +0.25% | 153.2 ps, 123.7 fF | 210.7 ps | 210.1 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | -4.08% | 87.26 ps, 8.874 fF | 39.6 ps | 41.29 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | -2.39% | 152.6 ps, 4.768 fF | 266.5 ps | 273 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | -5.47% | 152.6 ps, 4.768 fF | 43.66 ps | 46.18 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | -0.48% | 388.3 ps, 49.58 fF | 362.3 ps | 364.1 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | -0.92% | 277 ps, 13.26 fF | 268.6 ps | 271.1 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | +0.04% | 388.3 ps, 49.58 fF | 155.1 ps | 155 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | +2.15% | 277 ps, 13.26 fF | 63.44 ps | 62.1 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | -1.43% | 397.1 ps, 11.7 fF | 343 ps | 348 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | +1.72% | 397.1 ps, 11.7 fF | 45.25 ps | 44.49 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | -0.80% | 991.4 ps, 25.3 fF | 358.3 ps | 361.2 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | -1.17% | 2032 ps, 11.22 fF | 447.5 ps | 452.8 ps |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | +0.06% | 1000 ps, 30.45 fF | 98.61 ps | 98.55 ps |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | +2.88% | 2032 ps, 11.22 fF | 55.67 ps | 54.11 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | -1.57% | 144.8 ps, 6.604 fF | 210.2 ps | 213.6 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | -0.53% | 887.5 ps, 119.9 fF | 638.4 ps | 641.8 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | +1.69% | 144.8 ps, 6.604 fF | 30.65 ps | 30.14 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | -0.04% | 424.4 ps, 60.84 fF | 251.4 ps | 251.5 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | -1.39% | 142.8 ps, 14.58 fF | 236.1 ps | 239.4 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | -0.54% | 994.5 ps, 52.92 fF | 497.8 ps | 500.5 ps |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | +0.90% | 142.8 ps, 14.58 fF | 54.04 ps | 53.56 ps |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | +0.05% | 994.5 ps, 52.92 fF | 221.6 ps | 221.5 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | -0.70% | 1579 ps, 78.13 fF | 591.3 ps | 595.4 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | -0.79% | 1884 ps, 32.18 fF | 538.7 ps | 543 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | +0.11% | 558.5 ps, 30.61 fF | 99.87 ps | 99.77 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | +0.13% | 808.6 ps, 31.2 fF | 135.4 ps | 135.2 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | -3.89% | 1007 ps, 15.56 fF | 304.3 ps | 316.6 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | -3.80% | 1007 ps, 15.56 fF | 78.99 ps | 82.12 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -14.48% | 114.5 ps, 6.272 fF | 57.91 ps | 67.72 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -12.28% | 111.5 ps, 10.05 fF | 74.02 ps | 84.38 ps |
| sg13g2_inv_1 Y<-A combinational | fall_transition | -4.81% | 114.5 ps, 6.272 fF | 38.81 ps | 40.77 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | +3.10% | 111.5 ps, 10.05 fF | 59.86 ps | 58.06 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | -0.83% | 880.8 ps, 83.03 fF | 433 ps | 436.6 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | -0.41% | 2335 ps, 53.71 fF | 530.3 ps | 532.5 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | +0.15% | 880.8 ps, 83.03 fF | 259.7 ps | 259.3 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | +0.51% | 2335 ps, 53.71 fF | 243.4 ps | 242.1 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -12.30% | 243.3 ps, 7.24 fF | 114.7 ps | 130.8 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -12.45% | 360.7 ps, 3.851 fF | 91.63 ps | 104.7 ps |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | -6.69% | 243.3 ps, 7.24 fF | 84.32 ps | 90.36 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -9.14% | 360.7 ps, 3.851 fF | 81.88 ps | 90.11 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -11.58% | 1943 ps, 5.418 fF | 266.6 ps | 301.5 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.53% | 1707 ps, 138.1 fF | 1071 ps | 1098 ps |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | -7.69% | 1943 ps, 5.418 fF | 235.5 ps | 255.1 ps |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | -1.62% | 1560 ps, 35.62 fF | 443.6 ps | 450.9 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.35% | 887.3 ps, 52.53 fF | 467.6 ps | 478.9 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -11.17% | 804.9 ps, 4.624 fF | 171.3 ps | 192.8 ps |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | -1.62% | 887.3 ps, 52.53 fF | 313 ps | 318.1 ps |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | -5.90% | 804.9 ps, 4.624 fF | 148 ps | 157.2 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -1.69% | 2195 ps, 34.8 fF | 593.3 ps | 603.5 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -10.62% | 571.4 ps, 12.27 fF | 233.2 ps | 260.9 ps |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | +1.68% | 144.8 ps, 28.46 fF | 98.13 ps | 96.51 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -8.61% | 571.4 ps, 12.27 fF | 196 ps | 214.5 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | -0.89% | 596.1 ps, 9.23 fF | 400 ps | 403.6 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | -0.33% | 238.1 ps, 30.26 fF | 440.4 ps | 441.9 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | +2.13% | 596.1 ps, 9.23 fF | 39.25 ps | 38.43 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | +0.03% | 133.2 ps, 49.69 fF | 207.6 ps | 207.5 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | -0.82% | 918.1 ps, 60.38 fF | 532.3 ps | 536.7 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | -0.04% | 1008 ps, 86.98 fF | 267 ps | 267.2 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | -1.88% | 1003 ps, 11.38 fF | 389.9 ps | 397.3 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | +7.68% | 2283 ps, 9.408 fF | 59.09 ps | 54.88 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | -0.58% | 908.7 ps, 151.7 fF | 781.9 ps | 786.4 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | -0.71% | 1948 ps, 77.58 fF | 710 ps | 715.1 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | +0.16% | 62.46 ps, 31.22 fF | 117.1 ps | 116.9 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | -0.06% | 1462 ps, 165.9 fF | 672.9 ps | 673.3 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | -2.46% | 461.1 ps, 13.48 fF | 325.6 ps | 333.8 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | -0.46% | 461.1 ps, 13.48 fF | 74.49 ps | 74.83 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | cell_fall | -4.89% | 2333 ps, 9.87 fF | 465.1 ps | 489 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | -15.01% | 2333 ps, 9.87 fF | 93.99 ps | 110.6 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | -2.11% | 256.9 ps, 17.69 fF | 183.5 ps | 187.4 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | -1.70% | 130.7 ps, 15.36 fF | 153.7 ps | 156.3 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | +1.12% | 256.9 ps, 17.69 fF | 66.15 ps | 65.41 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | +1.45% | 130.7 ps, 15.36 fF | 74.11 ps | 73.05 ps |

vs direct by load interval of the grid (delay and transition points):

| load interval | points | worst \|error\| | points over 5.0% |
|---|---|---|---|
| 1 - 23.4 fF | 64 | 15.01% | 17 |
| 23.4 - 39 fF | 64 | 1.95% | 0 |
| 39 - 64.8 fF | 66 | 2.35% | 0 |
| 64.8 - 108 fF | 52 | 0.83% | 0 |
| 108 - 180 fF | 68 | 2.53% | 0 |
| 180 - 300 fF | 70 | 1.03% | 0 |

The worst ten points:

| arc | table | error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | -15.01% | 2333 ps, 9.87 fF | 93.99 ps | 110.6 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -14.48% | 114.5 ps, 6.272 fF | 57.91 ps | 67.72 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -12.45% | 360.7 ps, 3.851 fF | 91.63 ps | 104.7 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -12.30% | 243.3 ps, 7.24 fF | 114.7 ps | 130.8 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -12.28% | 111.5 ps, 10.05 fF | 74.02 ps | 84.38 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -11.58% | 1943 ps, 5.418 fF | 266.6 ps | 301.5 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -11.17% | 804.9 ps, 4.624 fF | 171.3 ps | 192.8 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -10.62% | 571.4 ps, 12.27 fF | 233.2 ps | 260.9 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -9.14% | 360.7 ps, 3.851 fF | 81.88 ps | 90.11 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -8.61% | 571.4 ps, 12.27 fF | 196 ps | 214.5 ps |

### Matching

- sg13g2_buf_1: kit tables we do not write yet: 3 leakage, 2 power
- sg13g2_dfrbp_1: kit tables we do not write yet: 13 leakage, 40 power, 9 constraint
- sg13g2_dfrbp_2: kit tables we do not write yet: 13 leakage, 40 power, 9 constraint
- sg13g2_dfrbpq_1: kit tables we do not write yet: 13 leakage, 36 power, 9 constraint
- sg13g2_dlhq_1: kit tables we do not write yet: 7 leakage, 14 power, 5 constraint
- kit table with no table of ours: sg13g2_dllrq_1 Q<-RESET_B preset cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_dllrq_1 Q<-RESET_B preset rise_transition (positive_unate)
- sg13g2_dllrq_1: kit tables we do not write yet: 11 leakage, 26 power, 8 constraint
- sg13g2_inv_1: kit tables we do not write yet: 3 leakage, 2 power
- sg13g2_lgcp_1: kit tables we do not write yet: 4 leakage, 8 power, 6 constraint
- sg13g2_nand2_1: kit tables we do not write yet: 5 leakage, 4 power
- sg13g2_nor2_1: kit tables we do not write yet: 5 leakage, 4 power
- paired with a difference: sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B cell_fall: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B fall_transition: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B cell_rise: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B rise_transition: when: ours 'SET_B', kit ''
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE cell_rise (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE rise_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE cell_fall (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE fall_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE cell_rise (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE rise_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE cell_fall (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE fall_transition (non_unate)
- sg13g2_sdfbbp_1: kit tables we do not write yet: 22 leakage, 56 power, 22 constraint
- sg13g2_slgcp_1: kit tables we do not write yet: 7 leakage, 10 power, 10 constraint

### Whole timed paths

Ring period and divider clock-to-Q against OpenSTA on our library (bar 10%) are the ring bench's (issue 8); not measured here.

## Notes

<!-- notes:begin -->
### Measured causes (hand-written from this run's tables; `make check` keeps this section)

**vs direct misses (all in the first load interval, 1 - 23.4 fF).** The table "vs direct by load
interval" shows every point over 5% lies between the grid's first two loads; the other intervals
stay within the bar. A direct run at grid points gives back the table exactly (checked for inv_1
at (96.6 ps, 1 fF), (96.6 ps, 23.4 fF), (174 ps, 23.4 fF), rise and fall: identical to 6 digits,
and tests/compare.test compare-5.1), so the method is consistent and the error is bilinear
interpolation across a 23x load step where delay vs load is strongly curved at light load (the
output follows the input ramp): e.g. inv_1 cell_fall at 114.5 ps, 6.27 fF, interpolated 57.9 ps,
direct 67.7 ps. The cure is a denser load axis written with the table (the writer already accepts
its own index_1/index_2), which is issue 4's grid choice, not this harness's: the bar is left at 5%.

**vs kit, sg13g2_dfrbp_2 (one over the bar, five over 10%).** The kit characterised dfrbp_2 on its
own load axis (0.001 ... 0.6 pF), ours is the template's (0.001 ... 0.3 pF), so only the 1 fF column
(7 points) is shared and the median is a light-load value. The same arc of dfrbp_1 shows the same
light-load error in its 1 fF column (Q_N<-RESET_B rise_transition: ours 35.5 ps vs kit 26.4 ps,
+34.6%) while its whole-table median is 1.1%; the error is nearly independent of the input slew
(+34.6% at 18.6 ps, +23.2% at 2.5 ns), so it is not the input ramp shape but the cell's own internal
edge at light load. dfrbp_2's other CLK transitions (-10 to -12%) are likewise 1 fF values only.

**vs kit, sg13g2_dfrbpq_1 Q<-RESET_B cell_fall (median 10.6%).** The error grows with the input
slew at every load (at 1 fF: -10.1% at 18.6 ps to -23.3% at 2.5 ns; at 300 fF: -2.9% to -12.4%),
i.e. it depends on the shape of the slow RESET_B edge, not on the load: the reset path switches
late on a falling input, where a linear ramp and a buffer-shaped edge of the same 20-80% slew differ
most. The comparison with a kit-buffer-shaped input on this arc was not run in this session.

**Pin capacitance.** Ours is 10-90% above the kit on most pins (median 22.6%), and the 20-80% window
is not better overall (inv_1 A +42.6% vs +30.8%; dfrbp_1 CLK +20.2% vs +34.1%, D -11.6% vs +11.0%,
RESET_B -20.5% vs -23.3%): neither method reproduces the kit's numbers, whose method the kit does not
state. Capacitance has no bar in issue 7; it is reported, not gated.
<!-- notes:end -->
