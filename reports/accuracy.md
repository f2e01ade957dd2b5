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

Every bar met.

### vs kit (shared grid points)

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 2352 | 2.55% | 6.58% | 12.33% | 0 | - |
| transition | 2352 | 1.23% | 7.57% | 35.39% | 0 | - |
| constraint | 960 | 6.43% | 64.72% | 505.71% | 16 | 51.43 ps |
| capacitance | 93 | 22.63% | 41.21% | 91.04% | 0 | - |
| power | 2651 | 61.69% | 125.89% | 13233.45% | 23 | 15.26 fJ |
| leakage | 80 | 13.95% | 20.19% | 34.92% | 0 | - |

### vs direct off-grid runs

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 192 | 0.45% | 1.51% | 2.62% | 0 | - |
| transition | 192 | 0.09% | 1.33% | 2.27% | 0 | - |

Histograms (signed error, the bars as vertical lines):

- ![accuracy-tt-delay](accuracy-tt-delay.png)
- ![accuracy-tt-transition](accuracy-tt-transition.png)
- ![accuracy-tt-constraint](accuracy-tt-constraint.png)
- ![accuracy-tt-capacitance](accuracy-tt-capacitance.png)
- ![accuracy-tt-power](accuracy-tt-power.png)
- ![accuracy-tt-leakage](accuracy-tt-leakage.png)

### Per-arc medians vs kit (delay and transition)

| arc | table | n | median \|error\| | signed median | |
|---|---|---|---|---|---|
| sg13g2_buf_1 X<-A combinational | cell_fall | 49 | 1.40% | -1.40% |  |
| sg13g2_buf_1 X<-A combinational | cell_rise | 49 | 1.47% | -1.14% |  |
| sg13g2_buf_1 X<-A combinational | fall_transition | 49 | 1.54% | -1.54% |  |
| sg13g2_buf_1 X<-A combinational | rise_transition | 49 | 1.18% | -1.18% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.32% | -2.32% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | 49 | 0.99% | -0.99% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.75% | -0.75% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | 49 | 2.33% | -2.33% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | 49 | 0.91% | -0.82% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 3.06% | -3.06% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.08% | -3.08% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 2.00% | -2.00% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | 49 | 2.34% | -2.34% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | 49 | 1.06% | +1.06% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | 49 | 2.85% | -2.85% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | 49 | 1.33% | -1.33% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | 49 | 2.34% | -2.34% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | 49 | 1.81% | -1.81% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | 49 | 2.11% | -2.03% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | 49 | 1.97% | -1.89% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | 49 | 4.16% | -4.16% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | 49 | 3.73% | -3.73% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | 49 | 2.87% | -2.87% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | 49 | 1.44% | -1.44% |  |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | 49 | 2.63% | -2.55% |  |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | 49 | 1.96% | +1.96% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | 49 | 3.02% | -3.02% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | 49 | 2.13% | -2.13% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | 49 | 0.70% | -0.70% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | 49 | 3.43% | -3.43% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | 49 | 0.85% | -0.81% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | 49 | 3.06% | -3.06% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | 49 | 1.96% | -1.96% |  |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | 49 | 0.35% | -0.35% |  |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | 49 | 0.73% | -0.73% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | 49 | 2.47% | -2.47% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | 49 | 1.18% | -1.17% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | 49 | 0.36% | -0.36% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | 49 | 0.67% | -0.67% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | 49 | 2.18% | -2.18% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | 49 | 1.34% | -1.34% |  |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | 49 | 1.21% | -1.21% |  |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | 49 | 1.70% | -1.70% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | 49 | 3.15% | -3.15% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | 49 | 1.12% | -1.12% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | 49 | 0.82% | +0.04% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | 49 | 1.51% | -1.29% |  |
| sg13g2_inv_1 Y<-A combinational | cell_fall | 49 | 4.60% | -4.60% |  |
| sg13g2_inv_1 Y<-A combinational | cell_rise | 49 | 3.21% | -3.21% |  |
| sg13g2_inv_1 Y<-A combinational | fall_transition | 49 | 6.25% | -5.44% |  |
| sg13g2_inv_1 Y<-A combinational | rise_transition | 49 | 4.07% | -3.98% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.15% | +0.22% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.42% | -0.50% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 1.04% | -1.04% |  |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | 49 | 0.60% | -0.60% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | 49 | 4.30% | -3.39% |  |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | 49 | 4.34% | -2.70% |  |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | 49 | 3.42% | -2.45% |  |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | 49 | 3.83% | -2.53% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | 49 | 3.28% | -2.29% |  |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | 49 | 4.27% | -2.61% |  |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | 49 | 3.76% | -2.09% |  |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | 49 | 3.80% | -2.78% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | 49 | 5.79% | -4.06% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | 49 | 1.77% | -1.06% |  |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | 49 | 5.88% | -4.44% |  |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | 49 | 1.85% | -0.45% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | 49 | 5.76% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | 49 | 3.32% | -2.10% |  |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | 49 | 6.77% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | 49 | 2.00% | -0.56% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.89% | -2.89% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | 49 | 3.80% | -3.80% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.01% | -1.01% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.82% | -0.82% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | 49 | 3.94% | -3.94% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | 49 | 0.98% | -0.98% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | 49 | 1.39% | -0.64% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | 49 | 0.77% | -0.77% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 5.43% | -5.43% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.28% | -3.28% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.65% | -1.65% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | 49 | 5.02% | -5.02% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | cell_fall | 49 | 2.28% | -2.28% |  |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | 49 | 1.64% | -1.64% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | 49 | 1.09% | +0.07% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | 49 | 1.49% | -1.01% |  |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | 49 | 1.02% | -1.02% |  |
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
| sg13g2_buf_1 X<-A combinational | cell_fall | -1.76% | 1021 ps, 5.972 fF | 218.9 ps | 222.8 ps |
| sg13g2_buf_1 X<-A combinational | cell_rise | -0.86% | 155.4 ps, 3.07 fF | 101.4 ps | 102.3 ps |
| sg13g2_buf_1 X<-A combinational | fall_transition | -0.92% | 1021 ps, 5.972 fF | 55.68 ps | 56.19 ps |
| sg13g2_buf_1 X<-A combinational | rise_transition | +0.60% | 155.4 ps, 3.07 fF | 25.33 ps | 25.18 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | -0.59% | 370.2 ps, 2.504 fF | 269 ps | 270.6 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | -0.87% | 465.8 ps, 3.145 fF | 311.8 ps | 314.5 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | +0.12% | 370.2 ps, 2.504 fF | 19.2 ps | 19.18 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | +0.73% | 69.02 ps, 2.689 fF | 24.47 ps | 24.29 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | -1.39% | 1615 ps, 6.342 fF | 634.9 ps | 643.8 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | +0.49% | 1002 ps, 16.06 fF | 58.31 ps | 58.02 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | -0.99% | 1417 ps, 16.48 fF | 454.9 ps | 459.4 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | -0.72% | 1067 ps, 34.63 fF | 435.6 ps | 438.7 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | -1.14% | 130.8 ps, 2.79 fF | 39.87 ps | 40.33 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | +0.16% | 1067 ps, 34.63 fF | 153 ps | 152.7 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | -1.13% | 1024 ps, 28.62 fF | 583.2 ps | 589.9 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | +0.24% | 1024 ps, 28.62 fF | 139.4 ps | 139.1 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | -0.19% | 135.3 ps, 97.24 fF | 351.8 ps | 352.5 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | -0.60% | 2273 ps, 6.958 fF | 561.7 ps | 565.1 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | +0.12% | 34.74 ps, 63.9 fF | 105 ps | 104.9 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | +0.06% | 1103 ps, 287.4 fF | 583.2 ps | 582.9 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | -0.77% | 265.2 ps, 14.34 fF | 394.1 ps | 397.2 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | +0.36% | 265.2 ps, 14.34 fF | 37.44 ps | 37.31 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | -0.60% | 527.9 ps, 149.3 fF | 504.6 ps | 507.7 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | -0.99% | 1850 ps, 72.32 fF | 514.8 ps | 520 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | +0.27% | 716.7 ps, 162.4 fF | 265.2 ps | 264.5 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | -1.38% | 52.93 ps, 3.461 fF | 28.99 ps | 29.39 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | -1.27% | 504.5 ps, 12.97 fF | 404.2 ps | 409.4 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | -1.41% | 85.82 ps, 2.177 fF | 38.52 ps | 39.07 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | -0.36% | 203.4 ps, 29.79 fF | 277.4 ps | 278.4 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | -1.02% | 841.2 ps, 8.468 fF | 352 ps | 355.6 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | +0.03% | 203.4 ps, 29.79 fF | 96.64 ps | 96.61 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | +0.75% | 147.9 ps, 2.642 fF | 22.06 ps | 21.9 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | -1.12% | 437.9 ps, 14.24 fF | 401 ps | 405.5 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | +0.35% | 437.9 ps, 14.24 fF | 51.88 ps | 51.7 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | -0.99% | 1000 ps, 6.712 fF | 315.8 ps | 319 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | -0.95% | 2032 ps, 2.369 fF | 422.2 ps | 426.3 ps |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | +0.23% | 1000 ps, 6.712 fF | 30.42 ps | 30.35 ps |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | +0.59% | 2032 ps, 2.369 fF | 21.37 ps | 21.25 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | -0.89% | 1090 ps, 3.484 fF | 325.8 ps | 328.8 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | -0.45% | 452.9 ps, 71.95 fF | 452.7 ps | 454.7 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | -0.62% | 81.9 ps, 1.751 fF | 16.92 ps | 17.02 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | +0.06% | 221.4 ps, 36.6 fF | 154.7 ps | 154.6 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | -0.71% | 238.5 ps, 8.018 fF | 243.2 ps | 244.9 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | -0.74% | 994.5 ps, 17.23 fF | 397.6 ps | 400.6 ps |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | -0.28% | 80.9 ps, 2.819 fF | 21 ps | 21.06 ps |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | +0.37% | 994.5 ps, 17.23 fF | 81 ps | 80.7 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | -0.77% | 1579 ps, 46.96 fF | 522.5 ps | 526.5 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | -0.91% | 1884 ps, 17.54 fF | 497.2 ps | 501.8 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | +0.40% | 558.5 ps, 16.19 fF | 58.52 ps | 58.29 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | +0.39% | 1884 ps, 17.54 fF | 82.26 ps | 81.94 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | -1.71% | 1007 ps, 2.95 fF | 260.9 ps | 265.5 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | -1.87% | 1007 ps, 2.95 fF | 50.31 ps | 51.27 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.21% | 972.8 ps, 91.35 fF | 615 ps | 628.9 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.52% | 65.09 ps, 2.212 fF | 38.7 ps | 39.7 ps |
| sg13g2_inv_1 Y<-A combinational | fall_transition | -1.88% | 66.62 ps, 1.706 fF | 19.81 ps | 20.19 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | -2.09% | 65.09 ps, 2.212 fF | 25.22 ps | 25.76 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | -0.83% | 880.8 ps, 83.03 fF | 433 ps | 436.6 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | -0.64% | 597.1 ps, 17.49 fF | 255.2 ps | 256.9 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | +0.17% | 880.8 ps, 83.03 fF | 259.7 ps | 259.3 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | +0.84% | 597.1 ps, 17.49 fF | 89.19 ps | 88.44 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.62% | 251.9 ps, 6.394 fF | 123.7 ps | 127.1 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -1.47% | 189.6 ps, 1.382 fF | 61.06 ps | 61.97 ps |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | -2.03% | 251.9 ps, 6.394 fF | 86.57 ps | 88.36 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -1.21% | 189.6 ps, 1.382 fF | 49.19 ps | 49.79 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -2.16% | 980.7 ps, 5.183 fF | 215.2 ps | 219.9 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.39% | 1560 ps, 20.49 fF | 404.1 ps | 414 ps |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | -1.89% | 980.7 ps, 5.183 fF | 159.5 ps | 162.6 ps |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | -2.04% | 1560 ps, 20.49 fF | 361.6 ps | 369.2 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.39% | 1796 ps, 75.28 fF | 790.1 ps | 809.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -1.51% | 804.9 ps, 1.485 fF | 139 ps | 141.1 ps |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | -1.79% | 887.3 ps, 31.58 fF | 262.6 ps | 267.4 ps |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | -1.74% | 804.9 ps, 1.485 fF | 123.9 ps | 126.1 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.26% | 2195 ps, 8.385 fF | 290.2 ps | 296.9 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -2.00% | 294.8 ps, 2.509 fF | 106.5 ps | 108.6 ps |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | -1.46% | 2195 ps, 8.385 fF | 317.5 ps | 322.2 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -1.75% | 294.8 ps, 2.509 fF | 87.71 ps | 89.27 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | -0.24% | 307.1 ps, 2.102 fF | 329.7 ps | 330.5 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | -0.40% | 238.1 ps, 15.9 fF | 400.1 ps | 401.7 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | -0.06% | 307.1 ps, 2.102 fF | 19.13 ps | 19.14 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | +0.37% | 238.1 ps, 15.9 fF | 73.67 ps | 73.4 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | -0.90% | 918.1 ps, 36.33 fF | 486.6 ps | 491 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | -0.05% | 918.1 ps, 36.33 fF | 117.1 ps | 117.1 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | -1.53% | 1003 ps, 2.391 fF | 365.4 ps | 371.1 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | -0.86% | 2283 ps, 2.126 fF | 34.35 ps | 34.64 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | -0.68% | 1390 ps, 199.9 fF | 935.3 ps | 941.7 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | -0.80% | 1948 ps, 46.63 fF | 624.4 ps | 629.4 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | -0.88% | 40.53 ps, 7.009 fF | 51.45 ps | 51.91 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | +0.16% | 190.2 ps, 35.01 fF | 153.1 ps | 152.9 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | -1.17% | 461.1 ps, 7.343 fF | 312.9 ps | 316.6 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | -0.05% | 461.1 ps, 7.343 fF | 53.21 ps | 53.23 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | cell_fall | -2.02% | 1596 ps, 13.12 fF | 431.1 ps | 440 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | -2.27% | 1596 ps, 13.12 fF | 99.36 ps | 101.7 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | -1.28% | 256.9 ps, 8.471 fF | 162.8 ps | 164.9 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | -1.07% | 400.9 ps, 9.044 fF | 197.7 ps | 199.8 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | +0.09% | 304.9 ps, 28.67 fF | 97.26 ps | 97.17 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | +0.55% | 130.7 ps, 2.923 fF | 26.77 ps | 26.62 ps |

vs direct by load interval of the grid (delay and transition points):

| load interval | points | worst \|error\| | points over 5.0% |
|---|---|---|---|
| 1 - 4 fF | 56 | 2.52% | 0 |
| 4 - 10 fF | 42 | 2.62% | 0 |
| 10 - 23.4 fF | 34 | 2.39% | 0 |
| 23.4 - 39 fF | 54 | 2.36% | 0 |
| 39 - 64.8 fF | 32 | 1.16% | 0 |
| 64.8 - 108 fF | 50 | 2.39% | 0 |
| 108 - 180 fF | 60 | 2.03% | 0 |
| 180 - 300 fF | 52 | 1.03% | 0 |

The worst ten points:

| arc | table | error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.62% | 251.9 ps, 6.394 fF | 123.7 ps | 127.1 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.52% | 65.09 ps, 2.212 fF | 38.7 ps | 39.7 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.39% | 1560 ps, 20.49 fF | 404.1 ps | 414 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.39% | 1796 ps, 75.28 fF | 790.1 ps | 809.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.36% | 887.3 ps, 31.58 fF | 376.6 ps | 385.7 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | -2.27% | 1596 ps, 13.12 fF | 99.36 ps | 101.7 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.26% | 2195 ps, 8.385 fF | 290.2 ps | 296.9 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.21% | 972.8 ps, 91.35 fF | 615 ps | 628.9 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.20% | 66.62 ps, 1.706 fF | 35.33 ps | 36.12 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -2.16% | 980.7 ps, 5.183 fF | 215.2 ps | 219.9 ps |

### Constraints: criterion and bounds

Criterion (also in each Liberty file's comment): constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps.

Near zero, a relative error means nothing: each arc has an absolute bound, measured at the
grid's smallest slew pair (18.6 ps on both axes): the bisection resolution (1.0 ps) plus the
largest move of the value when the pushout criterion goes from 10% to 5% or to 20%. A value v
is near zero when 5% of |v| is under its arc's bound.

| arc | 5% (ps) | 10% (ps) | 20% (ps) | our table (ps) | bound (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 136.0 | 121.0 | 107.0 | 121.0 | 16.0 |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 127.5 | 120.0 | 112.0 | 120.0 | 9.0 |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | -18.0 | -42.0 | -55.0 | -42.0 | 25.0 |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | -10.0 | -20.0 | -32.0 | -20.0 | 13.0 |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 146.0 | 130.0 | 116.0 | 130.0 | 17.0 |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | -101.5 | -101.5 | -101.5 | -101.5 | 1.0 |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 112.0 | 109.0 | 109.0 | 109.0 | 4.0 |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 150.0 | 134.0 | 121.0 | 134.0 | 17.0 |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 100.0 | 96.0 | 93.0 | 96.0 | 5.0 |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 133.0 | 117.0 | 105.0 | 117.0 | 17.0 |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 127.5 | 120.0 | 112.0 | 120.0 | 9.0 |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | -17.0 | -41.5 | -55.0 | -41.5 | 25.5 |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | -12.0 | -22.0 | -33.0 | -22.0 | 12.0 |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 142.0 | 126.0 | 114.0 | 126.0 | 17.0 |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | -102.5 | -102.5 | -102.5 | -102.5 | 1.0 |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 147.0 | 143.0 | 139.0 | 143.0 | 5.0 |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 146.0 | 131.0 | 119.0 | 131.0 | 16.0 |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 112.0 | 106.5 | 102.0 | 106.5 | 6.5 |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 139.0 | 124.0 | 109.0 | 124.0 | 16.0 |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 125.0 | 118.0 | 111.0 | 118.0 | 8.0 |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | -26.0 | -46.0 | -57.5 | -46.0 | 21.0 |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | -9.0 | -20.0 | -31.5 | -20.0 | 12.5 |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 149.0 | 133.0 | 119.0 | 133.0 | 17.0 |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | -99.0 | -99.0 | -99.0 | -99.0 | 1.0 |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 82.0 | 82.0 | 82.0 | 82.0 | 1.0 |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 153.0 | 137.0 | 123.0 | 137.0 | 17.0 |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 86.0 | 82.5 | 80.0 | 82.5 | 4.5 |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 98.0 | 96.0 | 94.0 | 96.0 | 3.0 |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 48.0 | 45.0 | 41.5 | 45.0 | 4.5 |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | -89.0 | -90.0 | -91.0 | -90.0 | 2.0 |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | -36.0 | -36.0 | -36.0 | -36.0 | 1.0 |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 78.0 | 76.0 | 74.5 | 76.0 | 3.0 |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 91.0 | 83.0 | 78.0 | 83.0 | 9.0 |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 94.0 | 92.0 | 89.0 | 92.0 | 4.0 |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | -71.5 | -72.0 | -72.5 | -72.0 | 1.5 |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | -84.0 | -85.0 | -85.0 | -85.0 | 2.0 |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 19.0 | -20.0 | -27.0 | -20.0 | 40.0 |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 40.0 | 39.0 | 38.5 | 39.0 | 2.0 |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 114.0 | 105.0 | 98.5 | 105.0 | 10.0 |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 78.0 | 78.0 | 78.0 | 78.0 | 1.0 |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 105.0 | 95.5 | 83.0 | 95.5 | 13.5 |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 54.5 | 52.0 | 49.0 | 52.0 | 4.0 |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | -52.0 | -52.0 | -52.0 | -52.0 | 1.0 |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | -35.5 | -39.0 | -39.0 | -39.0 | 4.5 |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 59.1 | 58.1 | 58.1 | 58.1 | 2.0 |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 124.0 | 117.0 | 106.5 | 117.0 | 11.5 |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 141.0 | 128.5 | 117.0 | 128.5 | 13.5 |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 182.7 | 169.4 | 151.0 | 169.4 | 19.4 |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | -83.0 | -89.0 | -95.0 | -89.0 | 7.0 |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | -91.0 | -99.0 | -107.0 | -99.0 | 9.0 |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 168.7 | 156.0 | 144.5 | 156.0 | 13.7 |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 219.4 | 205.4 | 186.7 | 205.4 | 19.7 |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | -110.0 | -116.0 | -122.0 | -116.0 | 7.0 |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | -123.0 | -133.0 | -141.0 | -133.0 | 11.0 |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 150.0 | 138.0 | 127.0 | 138.0 | 13.0 |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 173.4 | 160.7 | 150.0 | 160.7 | 13.7 |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | -128.5 | -137.0 | -145.0 | -137.0 | 9.5 |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | -93.0 | -102.0 | -109.0 | -102.0 | 10.0 |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 87.0 | 73.0 | 60.0 | 73.0 | 15.0 |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | -41.5 | -41.5 | -41.5 | -41.5 | 1.0 |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 45.5 | 32.5 | 14.0 | 32.5 | 19.5 |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 28.0 | 28.0 | 28.0 | 28.0 | 1.0 |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 122.0 | 105.0 | 93.0 | 105.0 | 18.0 |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 140.0 | 127.0 | 115.0 | 127.0 | 14.0 |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 148.0 | 148.0 | 148.0 | 148.0 | 1.0 |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 93.0 | 93.0 | 93.0 | 93.0 | 1.0 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 103.0 | 94.0 | 81.0 | 94.0 | 14.0 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 95.0 | 93.0 | 91.0 | 93.0 | 3.0 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | -50.0 | -50.0 | -50.0 | -50.0 | 1.0 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | -67.0 | -73.0 | -80.0 | -73.0 | 8.0 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 108.5 | 99.0 | 87.0 | 99.0 | 13.0 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 102.5 | 101.0 | 99.0 | 101.0 | 3.0 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | -55.0 | -55.0 | -55.0 | -55.0 | 1.0 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | -75.0 | -81.0 | -88.0 | -81.0 | 8.0 |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 59.1 | 58.1 | 58.1 | 58.1 | 2.0 |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 121.0 | 114.0 | 103.0 | 114.0 | 12.0 |

Largest bound: 40.0 ps (sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise).

### Constraints: grid and refinement

Every table is first searched on our grid (the kit's 4x4 slews plus 100 and 250 ps on each
axis), then at the centre of each of its grid cells. Where bilinear interpolation misses a
centre by more than the direct checks' bar (max(the arc's bound above, 5% of the
centre's value)), the centre's slews join
that table's own axes (a row and a column through it; index_1/index_2 inside the table) and
the new points are searched; then the refined table is checked against all its centres
again, in rounds, until none misses. 17 of 76 tables were refined:

| arc | size | index_1 added (ps) | index_2 added (ps) |
|---|---|---|---|
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 7 | 59.3 |  |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 7 | 59.3 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 7 | 59.3 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 7 | 59.3 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 11x10 | 59.3, 175.0, 383.2, 889.7, 1885.2 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 10x10 | 59.3, 175.0, 383.2, 889.7 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 8x9 | 889.7, 1885.2 | 175.0, 383.2, 889.7 |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 10x10 | 59.3, 175.0, 383.2, 889.7 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 8x10 | 889.7, 1885.2 | 59.3, 175.0, 383.2, 1885.2 |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 10x11 | 175.0, 383.2, 889.7, 1885.2 | 59.3, 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 9x8 | 59.3, 383.2, 889.7 | 889.7, 1885.2 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 7x7 | 59.3 | 1885.2 |

### Constraints vs direct searches at off-grid slew pairs

Three pairs per arc (the issue asks for two; constrained/related slew; min_pulse_width: the
pulse's slew), near a quarter or three quarters of a grid interval so off the lines a
refinement adds through cell centres, searched directly with the table's own probe and criterion, against OpenSTA-style bilinear
interpolation of our table. Bar: error within 5% of the direct value, or within the arc's
bound where the value is near zero.

| arc | slews (ps) | direct (ps) | table (ps) | error (ps) | rel | bar | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 140.0/40.0 | 157.0 | 158.6 | 1.6 | 1.0% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 450.0/210.0 | 213.0 | 213.2 | 0.2 | 0.1% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 1600.0/1080.0 | 307.0 | 304.8 | -2.2 | 0.7% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 140.0/40.0 | 161.1 | 160.5 | -0.6 | 0.4% | near zero, 9.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 450.0/210.0 | 212.1 | 211.2 | -0.9 | 0.4% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 1600.0/1080.0 | 319.1 | 315.1 | -4.0 | 1.3% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 140.0/40.0 | -80.5 | -79.2 | 1.3 | 1.6% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 450.0/210.0 | -134.5 | -131.5 | 3.0 | 2.2% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 1600.0/1080.0 | -233.5 | -228.7 | 4.8 | 2.1% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 140.0/40.0 | -63.5 | -61.4 | 2.1 | 3.3% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 450.0/210.0 | -105.5 | -104.4 | 1.1 | 1.1% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 1600.0/1080.0 | -203.5 | -198.7 | 4.8 | 2.4% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 163.4 | 165.1 | 1.7 | 1.1% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 216.4 | 216.7 | 0.3 | 0.1% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 340.4 | 339.8 | -0.6 | 0.2% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -137.0 | -138.7 | -1.7 | 1.3% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -194.0 | -193.4 | 0.6 | 0.3% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -322.0 | -318.0 | 4.0 | 1.2% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 140.0 | 158.3 | 156.2 | -2.1 | 1.3% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 450.0 | 279.3 | 275.8 | -3.5 | 1.3% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 505.3 | 497.8 | -7.5 | 1.5% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 140.0 | 161.3 | 160.1 | -1.2 | 0.7% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 450.0 | 247.3 | 244.8 | -2.5 | 1.0% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 384.3 | 379.6 | -4.8 | 1.2% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 165.3 | 161.5 | -3.8 | 2.3% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 288.3 | 285.6 | -2.8 | 1.0% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 519.3 | 512.6 | -6.8 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 140.0/40.0 | 154.0 | 155.6 | 1.6 | 1.0% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 450.0/210.0 | 212.0 | 210.9 | -1.1 | 0.5% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 1600.0/1080.0 | 307.0 | 305.0 | -2.0 | 0.6% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 140.0/40.0 | 161.1 | 160.8 | -0.3 | 0.2% | near zero, 9.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 450.0/210.0 | 212.1 | 211.4 | -0.7 | 0.3% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 1600.0/1080.0 | 319.1 | 315.8 | -3.4 | 1.1% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 140.0/40.0 | -80.0 | -78.7 | 1.3 | 1.6% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 450.0/210.0 | -132.0 | -129.3 | 2.7 | 2.1% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 1600.0/1080.0 | -231.0 | -226.7 | 4.3 | 1.8% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 140.0/40.0 | -66.0 | -63.6 | 2.4 | 3.6% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 450.0/210.0 | -108.0 | -106.7 | 1.3 | 1.2% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 1600.0/1080.0 | -204.0 | -198.7 | 5.3 | 2.6% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 160.0 | 162.1 | 2.1 | 1.3% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 215.0 | 214.9 | -0.1 | 0.0% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 341.0 | 339.7 | -1.3 | 0.4% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -138.0 | -139.7 | -1.7 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -196.0 | -194.9 | 1.1 | 0.5% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -324.0 | -320.6 | 3.4 | 1.0% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 140.0 | 173.3 | 174.7 | 1.4 | 0.8% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 450.0 | 285.8 | 284.1 | -1.8 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 1600.0 | 523.8 | 515.3 | -8.5 | 1.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 140.0 | 160.8 | 159.4 | -1.4 | 0.9% | near zero, 16.0 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 450.0 | 247.8 | 244.8 | -3.0 | 1.2% | near zero, 16.0 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 1600.0 | 384.8 | 379.8 | -5.0 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 168.3 | 164.8 | -3.6 | 2.1% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 290.3 | 287.3 | -3.0 | 1.0% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 522.3 | 516.2 | -6.2 | 1.2% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 140.0/40.0 | 160.0 | 161.4 | 1.4 | 0.9% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 450.0/210.0 | 215.0 | 214.0 | -1.0 | 0.5% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 1600.0/1080.0 | 310.0 | 307.2 | -2.8 | 0.9% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 140.0/40.0 | 159.5 | 159.2 | -0.3 | 0.2% | near zero, 8.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 450.0/210.0 | 209.5 | 209.4 | -0.1 | 0.0% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 1600.0/1080.0 | 316.5 | 312.5 | -4.0 | 1.2% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 140.0/40.0 | -86.0 | -84.3 | 1.7 | 1.9% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 450.0/210.0 | -141.0 | -138.0 | 3.0 | 2.1% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 1600.0/1080.0 | -238.0 | -234.0 | 4.0 | 1.7% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 140.0/40.0 | -62.0 | -60.6 | 1.4 | 2.2% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 450.0/210.0 | -106.0 | -104.7 | 1.3 | 1.2% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 1600.0/1080.0 | -200.0 | -195.4 | 4.6 | 2.3% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 166.2 | 168.2 | 2.0 | 1.2% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 217.2 | 217.3 | 0.1 | 0.0% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 342.2 | 340.2 | -2.0 | 0.6% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -135.0 | -136.7 | -1.7 | 1.3% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -192.0 | -191.3 | 0.7 | 0.3% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -318.0 | -314.8 | 3.2 | 1.0% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 140.0 | 150.3 | 146.3 | -4.1 | 2.7% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 450.0 | 269.3 | 266.6 | -2.8 | 1.0% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 1600.0 | 478.3 | 471.8 | -6.5 | 1.4% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 140.0 | 161.8 | 160.9 | -1.0 | 0.6% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 450.0 | 246.8 | 244.1 | -2.8 | 1.1% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 1600.0 | 383.8 | 378.6 | -5.3 | 1.4% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 161.3 | 157.8 | -3.5 | 2.2% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 287.3 | 284.1 | -3.3 | 1.1% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 509.3 | 503.2 | -6.1 | 1.2% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 140.0/40.0 | 134.0 | 134.6 | 0.6 | 0.5% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 450.0/210.0 | 182.0 | 181.2 | -0.8 | 0.5% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 1600.0/1080.0 | 288.0 | 287.0 | -1.0 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 140.0/40.0 | 79.5 | 77.1 | -2.4 | 3.1% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 450.0/210.0 | 77.5 | 78.2 | 0.7 | 1.0% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 1600.0/1080.0 | 46.5 | 46.9 | 0.4 | 1.0% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 140.0/40.0 | -129.0 | -129.3 | -0.3 | 0.3% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 450.0/210.0 | -173.0 | -172.1 | 0.9 | 0.5% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 1600.0/1080.0 | -256.0 | -252.9 | 3.1 | 1.2% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 140.0/40.0 | -72.5 | -71.3 | 1.2 | 1.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 450.0/210.0 | -71.5 | -72.0 | -0.5 | 0.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 1600.0/1080.0 | -42.0 | -41.5 | 0.5 | 1.2% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 140.0 | 135.3 | 132.6 | -2.7 | 2.0% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 450.0 | 239.3 | 235.8 | -3.5 | 1.5% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 1600.0 | 399.3 | 392.8 | -6.6 | 1.6% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 140.0/40.0 | 115.0 | 114.7 | -0.3 | 0.2% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 450.0/210.0 | 119.0 | 119.9 | 0.9 | 0.8% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 1600.0/1080.0 | 134.0 | 134.2 | 0.2 | 0.1% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 140.0/40.0 | 128.0 | 129.1 | 1.1 | 0.9% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 450.0/210.0 | 173.0 | 172.4 | -0.6 | 0.3% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 1600.0/1080.0 | 273.0 | 272.4 | -0.6 | 0.2% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 140.0/40.0 | -106.0 | -106.6 | -0.6 | 0.5% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 450.0/210.0 | -113.0 | -113.4 | -0.4 | 0.4% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 1600.0/1080.0 | -129.5 | -127.0 | 2.5 | 1.9% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 140.0/40.0 | -122.0 | -122.9 | -0.9 | 0.7% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 450.0/210.0 | -165.0 | -164.0 | 1.0 | 0.6% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 1600.0/1080.0 | -242.0 | -239.7 | 2.3 | 0.9% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 140.0/40.0 | -1.0 | -1.8 | -0.8 | 77.0% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 450.0/210.0 | -20.0 | -19.1 | 0.9 | 4.5% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 1600.0/1080.0 | -54.0 | -51.7 | 2.3 | 4.2% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 140.0/40.0 | 19.0 | 19.0 | 0.0 | 0.1% | near zero, 2.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 450.0/210.0 | 35.0 | 35.8 | 0.8 | 2.2% | near zero, 2.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 1600.0/1080.0 | 67.0 | 67.1 | 0.1 | 0.2% | 5% | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 140.0 | 136.3 | 133.6 | -2.7 | 2.0% | near zero, 10.0 | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 450.0 | 221.3 | 219.1 | -2.3 | 1.0% | 5% | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 1600.0 | 389.3 | 384.9 | -4.5 | 1.2% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 153.3 | 148.9 | -4.5 | 2.9% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 253.3 | 250.6 | -2.8 | 1.1% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 410.3 | 406.5 | -3.8 | 0.9% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 140.0/40.0 | 127.5 | 129.8 | 2.3 | 1.8% | near zero, 13.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 450.0/210.0 | 172.5 | 172.9 | 0.4 | 0.2% | near zero, 13.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 1600.0/1080.0 | 310.5 | 307.6 | -2.9 | 0.9% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 140.0/40.0 | 84.0 | 82.8 | -1.2 | 1.5% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 450.0/210.0 | 105.0 | 104.2 | -0.8 | 0.7% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 1600.0/1080.0 | 122.0 | 119.9 | -2.1 | 1.7% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 140.0/40.0 | -89.0 | -89.9 | -0.9 | 1.0% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 450.0/210.0 | -138.0 | -137.5 | 0.5 | 0.3% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 1600.0/1080.0 | -239.0 | -237.9 | 1.1 | 0.5% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 140.0/40.0 | -70.0 | -67.9 | 2.1 | 3.0% | near zero, 4.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 450.0/210.0 | -84.0 | -83.4 | 0.6 | 0.7% | near zero, 4.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 1600.0/1080.0 | -86.0 | -85.3 | 0.7 | 0.9% | near zero, 4.5 | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 140.0 | 135.3 | 131.6 | -3.7 | 2.7% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 450.0 | 228.3 | 225.1 | -3.2 | 1.4% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 384.3 | 380.0 | -4.3 | 1.1% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 140.0 | 155.3 | 153.3 | -2.1 | 1.3% | near zero, 11.5 | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 450.0 | 253.3 | 251.3 | -2.0 | 0.8% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 438.3 | 433.1 | -5.2 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 140.0/40.0 | 165.1 | 165.8 | 0.7 | 0.4% | near zero, 13.5 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 450.0/210.0 | 219.1 | 218.9 | -0.2 | 0.1% | near zero, 13.5 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 1600.0/1080.0 | 340.1 | 337.2 | -2.9 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 140.0/40.0 | 201.9 | 202.2 | 0.3 | 0.2% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 450.0/210.0 | 235.9 | 235.2 | -0.7 | 0.3% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 1600.0/1080.0 | 290.9 | 288.5 | -2.4 | 0.8% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 140.0/40.0 | -129.0 | -129.4 | -0.4 | 0.3% | near zero, 7.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 450.0/210.0 | -193.0 | -192.2 | 0.8 | 0.4% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 1600.0/1080.0 | -318.0 | -314.2 | 3.8 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 140.0/40.0 | -133.0 | -133.5 | -0.5 | 0.3% | near zero, 9.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 450.0/210.0 | -175.0 | -173.8 | 1.2 | 0.7% | near zero, 9.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 1600.0/1080.0 | -237.0 | -234.3 | 2.7 | 1.1% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 140.0/40.0 | 192.3 | 193.4 | 1.2 | 0.6% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 450.0/210.0 | 251.3 | 250.9 | -0.4 | 0.2% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 1600.0/1080.0 | 408.3 | 404.4 | -3.9 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 140.0/40.0 | 237.0 | 237.3 | 0.3 | 0.1% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 450.0/210.0 | 263.0 | 263.1 | 0.1 | 0.0% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 1600.0/1080.0 | 323.0 | 321.1 | -1.9 | 0.6% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 140.0/40.0 | -155.0 | -156.3 | -1.3 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 450.0/210.0 | -227.5 | -225.8 | 1.7 | 0.8% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 1600.0/1080.0 | -388.5 | -384.3 | 4.2 | 1.1% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 140.0/40.0 | -165.7 | -165.6 | 0.0 | 0.0% | near zero, 11.0 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 450.0/210.0 | -200.7 | -199.9 | 0.8 | 0.4% | near zero, 11.0 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 1600.0/1080.0 | -273.7 | -270.8 | 2.9 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 140.0/40.0 | 175.3 | 176.6 | 1.3 | 0.7% | near zero, 13.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 450.0/210.0 | 236.3 | 236.0 | -0.3 | 0.1% | near zero, 13.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 1600.0/1080.0 | 379.3 | 375.4 | -3.9 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 140.0/40.0 | 194.0 | 193.9 | -0.1 | 0.0% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 450.0/210.0 | 208.0 | 207.7 | -0.3 | 0.1% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 1600.0/1080.0 | 243.0 | 241.2 | -1.8 | 0.7% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 140.0/40.0 | -171.3 | -170.0 | 1.4 | 0.8% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 450.0/210.0 | -172.3 | -172.7 | -0.3 | 0.2% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 1600.0/1080.0 | -167.3 | -167.7 | -0.4 | 0.3% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 140.0/40.0 | -133.0 | -133.7 | -0.7 | 0.5% | near zero, 10.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 450.0/210.0 | -161.0 | -160.2 | 0.8 | 0.5% | near zero, 10.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 1600.0/1080.0 | -202.0 | -199.9 | 2.1 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 140.0/40.0 | 115.0 | 113.5 | -1.5 | 1.3% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 450.0/210.0 | 143.0 | 142.2 | -0.8 | 0.6% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 181.0 | 180.5 | -0.5 | 0.3% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 140.0/40.0 | -84.0 | -83.9 | 0.1 | 0.1% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 450.0/210.0 | -115.0 | -114.6 | 0.4 | 0.4% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 1600.0/1080.0 | -153.0 | -149.2 | 3.8 | 2.5% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 140.0/40.0 | 64.0 | 63.3 | -0.7 | 1.1% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 450.0/210.0 | 79.0 | 79.7 | 0.7 | 0.9% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 1600.0/1080.0 | 255.0 | 267.4 | 12.4 | 4.9% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 140.0/40.0 | 2.0 | 1.9 | -0.1 | 6.0% | near zero, 1.0 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 450.0/210.0 | 13.0 | 13.2 | 0.2 | 1.8% | near zero, 1.0 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 1600.0/1080.0 | 49.0 | 48.7 | -0.3 | 0.5% | 5% | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 140.0 | 135.3 | 133.1 | -2.2 | 1.6% | near zero, 18.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 450.0 | 222.3 | 220.8 | -1.5 | 0.7% | near zero, 18.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 389.3 | 384.0 | -5.3 | 1.4% | 5% | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 140.0 | 155.3 | 153.7 | -1.7 | 1.1% | near zero, 14.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 450.0 | 243.3 | 240.6 | -2.8 | 1.1% | near zero, 14.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 382.3 | 376.8 | -5.5 | 1.4% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 140.0 | 187.3 | 187.7 | 0.4 | 0.2% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 450.0 | 318.3 | 314.8 | -3.5 | 1.1% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 1600.0 | 544.3 | 535.3 | -9.1 | 1.7% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 140.0 | 192.3 | 185.1 | -7.2 | 3.7% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 450.0 | 335.3 | 331.3 | -4.0 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 1600.0 | 555.3 | 547.8 | -7.5 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 140.0/40.0 | 134.0 | 135.7 | 1.7 | 1.2% | near zero, 14.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 450.0/210.0 | 189.5 | 189.6 | 0.1 | 0.0% | near zero, 14.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 1600.0/1080.0 | 340.5 | 336.3 | -4.2 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 140.0/40.0 | 127.5 | 128.7 | 1.2 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 450.0/210.0 | 179.5 | 180.1 | 0.6 | 0.4% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 1600.0/1080.0 | 266.5 | 261.8 | -4.7 | 1.8% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 140.0/40.0 | -95.5 | -94.9 | 0.6 | 0.7% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 450.0/210.0 | -155.5 | -154.6 | 0.9 | 0.6% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 1600.0/1080.0 | -272.5 | -268.4 | 4.1 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 140.0/40.0 | -111.0 | -110.3 | 0.7 | 0.6% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 450.0/210.0 | -165.0 | -162.7 | 2.3 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 1600.0/1080.0 | -245.5 | -241.7 | 3.8 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 140.0/40.0 | 141.0 | 142.3 | 1.3 | 0.9% | near zero, 13.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 450.0/210.0 | 204.0 | 203.9 | -0.1 | 0.0% | near zero, 13.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 1600.0/1080.0 | 373.0 | 368.5 | -4.5 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 140.0/40.0 | 134.0 | 134.3 | 0.3 | 0.2% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 450.0/210.0 | 173.5 | 172.8 | -0.7 | 0.4% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 1600.0/1080.0 | 244.5 | 240.3 | -4.2 | 1.7% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 140.0/40.0 | -102.0 | -101.8 | 0.2 | 0.2% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 450.0/210.0 | -171.0 | -169.9 | 1.1 | 0.6% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 1600.0/1080.0 | -305.0 | -302.1 | 2.9 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 140.0/40.0 | -116.5 | -116.2 | 0.3 | 0.2% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 450.0/210.0 | -159.5 | -157.7 | 1.8 | 1.1% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 1600.0/1080.0 | -223.5 | -220.4 | 3.1 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 140.0 | 135.3 | 131.6 | -3.7 | 2.7% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 450.0 | 228.3 | 225.1 | -3.2 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 1600.0 | 384.3 | 380.0 | -4.3 | 1.1% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 140.0 | 152.3 | 149.7 | -2.6 | 1.7% | near zero, 12.0 | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 450.0 | 248.3 | 245.6 | -2.8 | 1.1% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 1600.0 | 429.3 | 423.8 | -5.5 | 1.3% | 5% | ok |

228 points (105 near zero): 0 misses; worst |error| 12.4 ps; worst relative error away from zero 3.7%.

### Constraints vs direct searches at every grid-cell centre

The refinement's centre searches (one per grid cell and table, 1500 points) against our tables
with the same bar: the hardest points for bilinear interpolation. A refined table holds its
centres as grid points; a table the 50 KB rule took back to the grid keeps its misses here.
0 misses in 0 tables:

| arc | table | misses | worst at (ps) | error (ps) | rel |
|---|---|---|---|---|---|


### Constraints vs the kit's shipped tables (compare only)

Per arc, over the grid points both tables share: median and worst |ours - kit|, the signed
median of ours - kit, and each table's median value. The kit's criterion is not published.

| arc | n | median \|diff\| (ps) | worst \|diff\| (ps) | signed median (ps) | our median (ps) | kit median (ps) | note |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 16 | 8.7 | 50.6 | 8.7 | 231.7 | 223.8 |  |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 16 | 3.8 | 19.4 | 3.8 | 211.0 | 208.1 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 16 | 5.0 | 76.2 | 4.1 | -157.5 | -174.6 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 16 | 12.8 | 103.7 | 12.8 | -114.5 | -128.1 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 16 | 11.2 | 42.2 | 11.2 | 259.0 | 248.7 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 16 | 5.1 | 18.5 | -5.1 | -239.2 | -235.4 |  |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 4 | 1092.0 | 3525.2 | -1092.0 | 376.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 4 | 1160.5 | 3695.2 | -1160.5 | 308.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1081.5 | 3500.2 | -1081.5 | 387.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 16 | 8.1 | 45.3 | 8.1 | 233.2 | 223.8 |  |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 16 | 4.2 | 16.4 | 4.2 | 211.4 | 208.1 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 16 | 6.2 | 74.0 | 4.0 | -156.0 | -171.9 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 16 | 10.7 | 90.4 | 10.7 | -114.2 | -126.7 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 16 | 8.5 | 38.1 | 8.5 | 257.7 | 249.7 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 16 | 4.4 | 18.4 | -4.4 | -240.6 | -235.4 |  |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 4 | 1081.0 | 3498.2 | -1081.0 | 387.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 4 | 1160.5 | 3694.2 | -1160.5 | 308.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 4 | 1079.5 | 3493.7 | -1079.5 | 389.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 16 | 11.5 | 52.6 | 11.5 | 233.3 | 223.8 |  |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 16 | 3.9 | 16.8 | 3.9 | 208.9 | 205.5 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 16 | 5.7 | 70.9 | 3.1 | -165.0 | -177.1 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 16 | 14.8 | 115.6 | 14.8 | -111.3 | -128.1 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 16 | 12.6 | 41.9 | 12.6 | 259.7 | 248.7 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 16 | 4.2 | 15.1 | -4.2 | -236.2 | -232.8 |  |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 4 | 1108.5 | 3559.2 | -1108.5 | 360.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 4 | 1161.5 | 3696.2 | -1161.5 | 307.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1086.0 | 3514.7 | -1086.0 | 382.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 16 | 12.2 | 132.6 | 12.2 | 271.8 | 235.4 |  |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 16 | 1.6 | 9.0 | -1.5 | 22.6 | 24.6 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 16 | 2.5 | 8.1 | -0.3 | -206.8 | -205.8 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 16 | 0.9 | 2.5 | -0.3 | -17.4 | -16.8 |  |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 4 | 1158.3 | 3674.7 | -1158.3 | 310.3 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 16 | 2.3 | 6.9 | 2.3 | 90.7 | 88.0 |  |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 16 | 13.0 | 135.3 | 13.0 | 264.2 | 239.0 |  |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 16 | 9.4 | 17.2 | -9.4 | -84.5 | -77.5 |  |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 16 | 4.3 | 18.0 | -3.3 | -208.5 | -205.3 |  |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 16 | 18.2 | 28.3 | 18.2 | -71.6 | -90.7 |  |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 16 | 17.1 | 23.1 | -17.1 | 86.2 | 102.5 |  |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 4 | 1175.5 | 3662.2 | -1175.5 | 293.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1146.0 | 3652.2 | -1146.0 | 322.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 16 | 39.6 | 75.4 | 39.6 | 251.0 | 219.0 |  |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 16 | 20.7 | 30.8 | 20.7 | 78.8 | 55.5 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 16 | 45.8 | 73.6 | -45.8 | -193.5 | -152.5 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 16 | 27.8 | 58.3 | -27.8 | -46.5 | -11.4 |  |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1173.9 | 3672.1 | -1173.9 | 294.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1136.0 | 3605.2 | -1136.0 | 332.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 16 | 5.6 | 13.3 | 5.6 | 268.8 | 262.4 |  |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 16 | 3.2 | 23.1 | 0.9 | 210.3 | 207.7 |  |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 16 | 6.8 | 18.2 | -3.8 | -237.5 | -236.7 |  |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 16 | 6.7 | 22.2 | 0.3 | -158.8 | -159.1 |  |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 16 | 8.2 | 19.4 | 8.2 | 315.9 | 308.7 |  |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 16 | 7.6 | 17.4 | 5.8 | 239.0 | 231.3 |  |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 16 | 7.7 | 21.9 | -5.8 | -285.7 | -282.6 |  |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 16 | 9.9 | 16.8 | -6.8 | -189.5 | -184.1 |  |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 16 | 7.0 | 17.0 | 7.0 | 294.6 | 288.3 |  |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 16 | 51.5 | 138.9 | 8.0 | 202.4 | 180.3 |  |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 16 | 107.1 | 239.8 | 107.1 | -131.0 | -247.5 |  |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 16 | 7.7 | 16.3 | -3.5 | -135.2 | -130.1 |  |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 16 | 2.6 | 8.2 | -1.9 | 116.6 | 118.4 |  |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 16 | 3.8 | 14.6 | 2.9 | -91.4 | -94.7 |  |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 16 | 15.9 | 152.6 | 15.1 | 72.8 | 54.3 |  |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 16 | 18.0 | 28.5 | -18.0 | 76.2 | 92.1 |  |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 4 | 1174.5 | 3665.2 | -1174.5 | 294.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 4 | 1164.0 | 3697.2 | -1164.0 | 304.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1051.0 | 3497.2 | -1051.0 | 417.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 4 | 1036.5 | 3483.2 | -1036.5 | 432.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 16 | 40.9 | 127.0 | 32.6 | 274.5 | 237.3 |  |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 16 | 10.6 | 27.2 | -8.7 | 190.3 | 193.0 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 16 | 42.6 | 77.2 | -42.6 | -214.5 | -174.8 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 16 | 16.0 | 35.4 | -15.4 | -167.0 | -146.0 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 16 | 41.7 | 124.1 | 32.6 | 296.0 | 258.8 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 16 | 9.5 | 25.8 | -4.3 | 175.8 | 172.2 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 16 | 42.3 | 80.5 | -42.3 | -236.8 | -196.2 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 16 | 17.7 | 35.2 | -16.1 | -153.1 | -129.5 |  |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1173.9 | 3672.1 | -1173.9 | 294.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1143.5 | 3615.2 | -1143.5 | 325.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |

### Matching

- **ours not matched**: sg13g2_dfrbp_1  when !CLK&!D&RESET_B&!Q&Q_N leakage_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1  when !CLK&D&RESET_B&!Q&Q_N leakage_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_1  when CLK&!D&RESET_B&Q&!Q_N leakage_power (3 kit candidates)
- sg13g2_dfrbp_1: kit tables we do not write yet: 3 leakage, 28 power
- **ours not matched**: sg13g2_dfrbp_2  when !CLK&!D&RESET_B&!Q&Q_N leakage_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2  when !CLK&D&RESET_B&!Q&Q_N leakage_power (3 kit candidates)
- **ours not matched**: sg13g2_dfrbp_2  when CLK&!D&RESET_B&Q&!Q_N leakage_power (3 kit candidates)
- sg13g2_dfrbp_2: kit tables we do not write yet: 3 leakage, 28 power
- sg13g2_dfrbpq_1: kit tables we do not write yet: 27 power
- sg13g2_dlhq_1: kit tables we do not write yet: 6 power
- **ours not matched**: sg13g2_dllrq_1  when !D&!GATE_N&!RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when !D&!GATE_N&RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when !D&GATE_N&!RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when !D&GATE_N&RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when !D&GATE_N&RESET_B&Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when D&!GATE_N&!RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when D&!GATE_N&RESET_B&Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when D&GATE_N&!RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when D&GATE_N&RESET_B&!Q leakage_power (10 kit candidates)
- **ours not matched**: sg13g2_dllrq_1  when D&GATE_N&RESET_B&Q leakage_power (10 kit candidates)
- kit table with no table of ours: sg13g2_dllrq_1 Q<-RESET_B preset cell_rise (positive_unate)
- kit table with no table of ours: sg13g2_dllrq_1 Q<-RESET_B preset rise_transition (positive_unate)
- sg13g2_dllrq_1: kit tables we do not write yet: 10 leakage, 15 power
- paired with a difference: sg13g2_lgcp_1  when !CLK&!GATE&!GCLK leakage_power: when: ours '!CLK&!GATE&!GCLK', kit '!GATE&!GCLK'
- **ours not matched**: sg13g2_lgcp_1  when CLK&!GATE&!GCLK leakage_power (no kit table)
- **ours not matched**: sg13g2_lgcp_1  when CLK&!GATE&GCLK leakage_power (no kit table)
- sg13g2_lgcp_1: kit tables we do not write yet: 2 power
- **ours not matched**: sg13g2_nand2_1  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when !A&B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nand2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nand2_1 B fall_power (no kit table)
- sg13g2_nand2_1: kit tables we do not write yet: 4 leakage
- **ours not matched**: sg13g2_nor2_1  when !A&!B&Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when !A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when A&!B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1  when A&B&!Y leakage_power (4 kit candidates)
- **ours not matched**: sg13g2_nor2_1 A rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 A fall_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 B rise_power (no kit table)
- **ours not matched**: sg13g2_nor2_1 B fall_power (no kit table)
- sg13g2_nor2_1: kit tables we do not write yet: 4 leakage
- paired with a difference: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N leakage_power: when: ours '!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N', kit '!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N'
- paired with a difference: sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B cell_fall: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B fall_transition: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q<-RESET_B when SET_B fall_power: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B cell_rise: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B rise_transition: when: ours 'SET_B', kit ''
- paired with a difference: sg13g2_sdfbbp_1 Q_N<-RESET_B when SET_B rise_power: when: ours 'SET_B', kit ''
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when !CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1  when CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N leakage_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1 RESET_B rise_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1 RESET_B fall_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1 SET_B rise_power (no kit table)
- **ours not matched**: sg13g2_sdfbbp_1 SET_B fall_power (no kit table)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE cell_rise (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE rise_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE cell_fall (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q<-CLK rising_edge when SCE fall_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE cell_rise (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE rise_transition (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE cell_fall (non_unate)
- kit table with no table of ours: sg13g2_sdfbbp_1 Q_N<-CLK rising_edge when SCE fall_transition (non_unate)
- sg13g2_sdfbbp_1: kit tables we do not write yet: 40 power, 2 constraint
- **ours not matched**: sg13g2_slgcp_1  when !CLK&!GATE&!SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when !CLK&!GATE&SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&!SCE&!GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&!SCE&GCLK leakage_power (2 kit candidates)
- **ours not matched**: sg13g2_slgcp_1  when CLK&!GATE&SCE&GCLK leakage_power (2 kit candidates)
- sg13g2_slgcp_1: kit tables we do not write yet: 2 leakage, 2 power

### Whole timed paths

Ring period and divider clock-to-Q against OpenSTA on our library (bar 10%) are the ring bench's (issue 8); not measured here.

## Notes

<!-- notes:begin -->
### Measured causes (hand-written from this run's tables; `make check` keeps this section)

State of this run: every per-arc median vs the kit is within 10% (largest: nor2_1 Y<-B
fall_transition 6.8%); vs direct, the worst delay point is 2.6% and the worst transition 2.3% over
192 + 192 seeded off-grid points; the one bar missed is three near-zero constraint points (below).

**Grid (impulse::char::delay_grid).** Our delay, transition and power tables are 8x9: the kit's 7x7
plus two light loads (4 and 10 fF on the 1x axis: delay is concave in load between 1 and 23.4 fF, where
bilinear interpolation across the kit's step missed direct runs by up to 15%) and one slew, 57.6 ps
(between 18.6 and 96.6 ps the fast gates' transition is curved in slew: at seed 11 the 7-slew grid
missed a direct run of nor2_1 Y<-B fall_transition by 9.7%). Every kit grid point is still in our
tables. Where the kit gives a cell its own load axis (it scales it with drive strength), we use it:
sg13g2_dfrbp_2 runs 1 fF ... 0.6 pF (extra loads 8 and 20 fF). Before this, dfrbp_2 shared only its
1 fF column with the kit and showed a 34.5% median on Q_N<-RESET_B rise_transition, a light-load
value of one column; on the full 49 shared points that median is now 2.0% (the 1 fF column itself is
still +34% there and on dfrbp_1: a light-load internal edge, slew-independent, left as measured).

**Asynchronous arcs: worst case over CLK (cells/*.tcl `also`, impulse::char::worst).** The reset
and set arcs of the flops had been measured with CLK low only. `tclsh bench/arc_state.tcl` (dfrbpq_1
Q<-RESET_B cell_fall at 39 fF) showed the cause of its 10.6% median: the kit's table follows CLK
**high** (ours with CLK low: -7.0% at 18.6 ps to -20.7% at 2.5 ns; with CLK high: -4.7% to -2.3%),
while an input edge shaped by a kit buffer instead of a ramp moves the same arc by only +1.9 to -0.3%
(`tclsh bench/waveform.tcl sg13g2_dfrbpq_1 1`), so the ramp shape is not the cause. On dfrbp_1 CLK
high is 3% faster at 18.6 ps and 20% slower at 2.5 ns, so neither state is the worst everywhere: an
arc without `when` now runs both states and keeps, point by point, the largest delay, transition and
energy (each on its own, so tables stay continuous: taking the slower run's transition made
sdfbbp_1 Q<-SET_B jump between states and missed a direct run by 5.6%). Medians vs the kit:
dfrbp_1 clear 6.1% -> 2.3%, preset 6.0% -> 2.3%; dfrbpq_1 clear 10.6% -> 3.4%; sdfbbp_1 clear 5.0%
-> 3.9%, preset 5.9% -> 5.0%.

**Constraints.** The constraint axes carry 100 and 250 ps besides the kit's four slews (6x6 and
6-point pulse-width tables): with the kit's 4x4, 24 of 152 direct checks missed, all in the 18.6 -
516 ps cell where hold, removal and pulse width are curved in slew (up to 41 ps, 16%). The 6x6
tables then missed 3 of 228 checks at pairs placed in the middle of grid cells (near-zero removal
of sdfbbp_1 and dllrq_1, up to -3.7 ps against a 1.0 ps bound; curvature along the related axis,
`tclsh bench/constraint_cell.tcl`), and 0 of 228 at pairs near a quarter of the cells: the check
points decide the figure, so three points per arc do not describe a table. The characteriser now
searches every grid cell's centre (1,500 points over the 76 tables, the hardest points for bilinear
interpolation): at the checks' own bar (5%, or the arc's bound near zero) the 6x6 tables missed 32
of them in 17 tables, worst sdfbbp_1 SET_B recovery at 889.7/175 ps, 243.8 ps interpolated vs 218.0
ps searched (25.8 ps, 11.8%). Where a centre misses, its slews join that table's own axes
(index_1/index_2 inside the table, as Liberty allows; OpenSTA reads them, tests constraint-5.x put
the clock at 1.263 ns, behind the added 889.7 ps, so a reader using the template's index would pick
another entry) and the new points are searched, in rounds until no centre misses (4 rounds; 17 of 76
tables refined, up to 11x10). Figures now (`make check`): direct pairs 0 of 228 missed (worst
relative error away from zero 3.7%); centres 0 of 1,500; the earlier middle-of-cell pairs (not in
the report; `conreport::OFFGRID` set back to them) 1 of 228: sdfbbp_1 SET_B removal at 1800/800 ps,
-1.1 ps against its 1.0 ps bound (was -3.7 ps), 8.0 ps searched vs 6.9 ps interpolated, where the
two 1 ps bisections alone can differ by up to 1 ps. To keep sg13g2_sdfbbp_1 under 50 KB with its
refined tables (51,255 bytes otherwise): a per-cell file carries only the table templates its tables
use (the merged library has them all), and power tables are written at 4 significant digits (0.05%,
against the 1% power bound; the divider energy balance in reports/power.md did not move); it is now
49,698 bytes. `impulse::constraint::fit` would take refinements back, least needed first, if a file
still reached 50 KB. The bound is the issue's (bisection resolution + the 5/10/20% pushout move), not
widened.

**Pin capacitance.** Ours is 10-90% above the kit on most pins (median 22.6%), and the 20-80% window
is not better overall (inv_1 A +42.6% vs +30.8%; dfrbp_1 CLK +20.2% vs +34.1%, D -11.6% vs +11.0%,
RESET_B -20.5% vs -23.3%): neither method reproduces the kit's numbers, whose method the kit does not
state. Capacitance has no bar in issue 7; it is reported, not gated.

**Power vs the kit** (median 62%, no bar): the kit splits clock-pin and arc energy differently
(reports/power.md); our figures are checked by the energy balance there, not against the kit.
<!-- notes:end -->
