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

**1 bar(s) missed** (`make check` exits 1):

- vs kit: sg13g2_dfrbp_2 Q_N<-RESET_B preset rise_transition median |error| 34.5% > 25%

### vs kit (shared grid points)

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 2100 | 2.68% | 8.07% | 23.26% | 0 | - |
| transition | 2100 | 1.14% | 8.33% | 35.38% | 0 | - |
| constraint | 960 | 5.81% | 52.91% | 505.71% | 16 | 51.43 ps |
| capacitance | 93 | 22.63% | 41.21% | 91.04% | 0 | - |
| power | 2399 | 51.94% | 134.02% | 13233.80% | 23 | 15.26 fJ |
| leakage | 80 | 13.95% | 20.19% | 34.92% | 0 | - |

### vs direct off-grid runs

| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |
|---|---|---|---|---|---|---|
| delay | 192 | 0.49% | 1.58% | 2.88% | 0 | - |
| transition | 192 | 0.09% | 1.21% | 3.07% | 0 | - |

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
| sg13g2_buf_1 X<-A combinational | cell_fall | 49 | 1.39% | -1.39% |  |
| sg13g2_buf_1 X<-A combinational | cell_rise | 49 | 1.47% | -1.14% |  |
| sg13g2_buf_1 X<-A combinational | fall_transition | 49 | 1.54% | -1.54% |  |
| sg13g2_buf_1 X<-A combinational | rise_transition | 49 | 1.18% | -1.18% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.32% | -2.32% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | 49 | 0.99% | -0.99% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.03% | -1.03% |  |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.75% | -0.75% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | 49 | 6.14% | -6.14% |  |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | 49 | 0.92% | -0.82% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 3.06% | -3.06% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.08% | -3.08% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.99% | -1.99% |  |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.02% | -1.02% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | 49 | 5.97% | -5.97% |  |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | 49 | 1.06% | +1.06% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | 7 | 7.79% | -7.79% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | 7 | 7.29% | -7.29% |  |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | 7 | 11.68% | -11.68% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | 7 | 10.71% | -10.71% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | 7 | 6.80% | -6.80% |  |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | 7 | 5.68% | +5.68% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | 7 | 6.41% | -6.41% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | 7 | 6.98% | -6.98% |  |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | 7 | 10.06% | -10.06% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | 7 | 10.51% | -10.51% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | 7 | 11.80% | -11.80% | over 10.0%: see notes |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | 7 | 34.51% | +34.51% | **over the bar** |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | 49 | 3.02% | -3.02% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | 49 | 2.13% | -2.13% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | 49 | 1.00% | -1.00% |  |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | 49 | 0.70% | -0.70% |  |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | 49 | 10.64% | -10.64% | over 10.0%: see notes |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | 49 | 0.86% | -0.83% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | 49 | 3.06% | -3.06% |  |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | 49 | 1.96% | -1.96% |  |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | 49 | 0.35% | -0.35% |  |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | 49 | 0.73% | -0.73% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | 49 | 2.47% | -2.47% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | 49 | 1.18% | -1.17% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | 49 | 0.36% | -0.36% |  |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | 49 | 0.66% | -0.66% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | 49 | 2.18% | -2.18% |  |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | 49 | 1.34% | -1.34% |  |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | 49 | 1.21% | -1.21% |  |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | 49 | 1.16% | -1.16% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | 49 | 1.70% | -1.70% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | 49 | 3.15% | -3.15% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | 49 | 1.12% | -1.12% |  |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | 49 | 1.15% | -1.15% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | 49 | 0.82% | +0.04% |  |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | 49 | 1.51% | -1.29% |  |
| sg13g2_inv_1 Y<-A combinational | cell_fall | 49 | 4.60% | -4.60% |  |
| sg13g2_inv_1 Y<-A combinational | cell_rise | 49 | 3.21% | -3.21% |  |
| sg13g2_inv_1 Y<-A combinational | fall_transition | 49 | 6.25% | -5.43% |  |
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
| sg13g2_nand2_1 Y<-B combinational | cell_rise | 49 | 4.27% | -2.62% |  |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | 49 | 3.76% | -2.09% |  |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | 49 | 3.80% | -2.78% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | 49 | 5.79% | -4.06% |  |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | 49 | 1.77% | -1.06% |  |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | 49 | 5.87% | -4.44% |  |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | 49 | 1.85% | -0.45% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | 49 | 5.76% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | 49 | 3.32% | -2.10% |  |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | 49 | 6.77% | -4.36% |  |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | 49 | 2.01% | -0.56% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | 49 | 2.89% | -2.89% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | 49 | 3.80% | -3.80% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | 49 | 1.01% | -1.01% |  |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | 49 | 0.82% | -0.82% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | 49 | 5.03% | -5.03% |  |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | 49 | 1.07% | -1.07% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | 49 | 1.49% | -0.84% |  |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | 49 | 0.77% | -0.77% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | 49 | 5.43% | -5.43% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | 49 | 3.28% | -3.28% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | 49 | 1.65% | -1.65% |  |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | 49 | 1.28% | -1.28% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | 49 | 5.87% | -5.87% |  |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | 49 | 1.27% | -1.27% |  |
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
| sg13g2_buf_1 X<-A combinational | cell_fall | -1.76% | 1021 ps, 5.972 fF | 218.9 ps | 222.8 ps |
| sg13g2_buf_1 X<-A combinational | cell_rise | -0.85% | 155.4 ps, 3.07 fF | 101.4 ps | 102.3 ps |
| sg13g2_buf_1 X<-A combinational | fall_transition | -0.92% | 1021 ps, 5.972 fF | 55.68 ps | 56.19 ps |
| sg13g2_buf_1 X<-A combinational | rise_transition | +0.60% | 155.4 ps, 3.07 fF | 25.33 ps | 25.18 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_fall | -0.61% | 2214 ps, 32.41 fF | 523.4 ps | 526.7 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | cell_rise | -1.02% | 913.4 ps, 3.145 fF | 379.1 ps | 383 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | fall_transition | +0.12% | 370.2 ps, 2.504 fF | 19.2 ps | 19.18 ps |
| sg13g2_dfrbp_1 Q<-CLK rising_edge | rise_transition | +0.68% | 41.44 ps, 2.689 fF | 24.45 ps | 24.29 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | cell_fall | -1.05% | 1615 ps, 6.342 fF | 534.7 ps | 540.4 ps |
| sg13g2_dfrbp_1 Q<-RESET_B clear | fall_transition | +0.49% | 1002 ps, 16.06 fF | 58.31 ps | 58.02 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_fall | -1.00% | 242.7 ps, 2.79 fF | 225.6 ps | 227.9 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | cell_rise | -0.72% | 1067 ps, 34.63 fF | 435.6 ps | 438.7 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | fall_transition | -1.21% | 242.7 ps, 2.79 fF | 39.94 ps | 40.43 ps |
| sg13g2_dfrbp_1 Q_N<-CLK rising_edge | rise_transition | +0.16% | 1067 ps, 34.63 fF | 153 ps | 152.7 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | cell_rise | -0.88% | 1024 ps, 28.62 fF | 520.9 ps | 525.5 ps |
| sg13g2_dfrbp_1 Q_N<-RESET_B preset | rise_transition | +0.24% | 1024 ps, 28.62 fF | 139.4 ps | 139.1 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_fall | -0.30% | 135.3 ps, 48.62 fF | 297.7 ps | 298.6 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | cell_rise | -0.58% | 462.2 ps, 44.67 fF | 413.8 ps | 416.2 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | fall_transition | +0.23% | 50.89 ps, 31.95 fF | 59.3 ps | 59.17 ps |
| sg13g2_dfrbp_2 Q<-CLK rising_edge | rise_transition | +0.13% | 37.8 ps, 50.58 fF | 110.4 ps | 110.3 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | cell_fall | -0.73% | 265.2 ps, 7.171 fF | 383.3 ps | 386.1 ps |
| sg13g2_dfrbp_2 Q<-RESET_B clear | fall_transition | +0.16% | 31.64 ps, 43.58 fF | 76.87 ps | 76.75 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_fall | -0.75% | 1037 ps, 74.68 fF | 487.4 ps | 491.1 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | cell_rise | -1.10% | 1850 ps, 36.16 fF | 460.6 ps | 465.7 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | fall_transition | +0.31% | 703.3 ps, 118 fF | 203.5 ps | 202.8 ps |
| sg13g2_dfrbp_2 Q_N<-CLK rising_edge | rise_transition | -0.44% | 87.26 ps, 2.055 fF | 25.9 ps | 26.01 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | cell_rise | -1.01% | 504.5 ps, 6.486 fF | 361.7 ps | 365.4 ps |
| sg13g2_dfrbp_2 Q_N<-RESET_B preset | rise_transition | -0.72% | 504.5 ps, 6.486 fF | 50.16 ps | 50.53 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_fall | -0.55% | 388.3 ps, 29.79 fF | 318.2 ps | 320 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | cell_rise | -1.02% | 841.2 ps, 8.468 fF | 352 ps | 355.6 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | fall_transition | +0.04% | 388.3 ps, 29.79 fF | 96.64 ps | 96.6 ps |
| sg13g2_dfrbpq_1 Q<-CLK rising_edge | rise_transition | +0.74% | 277 ps, 2.642 fF | 22.09 ps | 21.92 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | cell_fall | -1.01% | 444.6 ps, 6.802 fF | 342.4 ps | 345.9 ps |
| sg13g2_dfrbpq_1 Q<-RESET_B clear | fall_transition | +0.35% | 437.9 ps, 14.24 fF | 51.88 ps | 51.7 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_fall | -0.99% | 1000 ps, 6.712 fF | 315.8 ps | 319 ps |
| sg13g2_dlhq_1 Q<-D combinational | cell_rise | -0.95% | 2032 ps, 2.369 fF | 422.2 ps | 426.3 ps |
| sg13g2_dlhq_1 Q<-D combinational | fall_transition | +0.23% | 1000 ps, 6.712 fF | 30.42 ps | 30.35 ps |
| sg13g2_dlhq_1 Q<-D combinational | rise_transition | +0.58% | 2032 ps, 2.369 fF | 21.37 ps | 21.25 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_fall | -1.00% | 2162 ps, 3.484 fF | 382.9 ps | 386.7 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | cell_rise | -0.66% | 887.5 ps, 71.95 fF | 506.4 ps | 509.8 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | fall_transition | -0.59% | 144.8 ps, 1.751 fF | 16.92 ps | 17.02 ps |
| sg13g2_dlhq_1 Q<-GATE rising_edge | rise_transition | +0.07% | 424.4 ps, 36.6 fF | 154.7 ps | 154.6 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_fall | -0.71% | 238.5 ps, 8.018 fF | 243.2 ps | 244.9 ps |
| sg13g2_dllrq_1 Q<-D combinational | cell_rise | -0.74% | 994.5 ps, 17.23 fF | 397.6 ps | 400.6 ps |
| sg13g2_dllrq_1 Q<-D combinational | fall_transition | -0.27% | 142.8 ps, 2.819 fF | 21.01 ps | 21.06 ps |
| sg13g2_dllrq_1 Q<-D combinational | rise_transition | +0.37% | 994.5 ps, 17.23 fF | 81 ps | 80.7 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_fall | -0.77% | 1579 ps, 46.96 fF | 522.5 ps | 526.5 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | cell_rise | -0.91% | 1884 ps, 17.54 fF | 497.2 ps | 501.8 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | fall_transition | +0.40% | 558.5 ps, 16.19 fF | 58.52 ps | 58.29 ps |
| sg13g2_dllrq_1 Q<-GATE_N falling_edge | rise_transition | +0.40% | 1884 ps, 17.54 fF | 82.27 ps | 81.94 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | cell_fall | -1.71% | 1007 ps, 2.95 fF | 260.9 ps | 265.5 ps |
| sg13g2_dllrq_1 Q<-RESET_B clear | fall_transition | -1.87% | 1007 ps, 2.95 fF | 50.31 ps | 51.27 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.54% | 114.5 ps, 1.706 fF | 45.26 ps | 46.44 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.88% | 111.5 ps, 2.212 fF | 48.66 ps | 50.11 ps |
| sg13g2_inv_1 Y<-A combinational | fall_transition | -2.25% | 114.5 ps, 1.706 fF | 28.56 ps | 29.22 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | -2.35% | 111.5 ps, 2.212 fF | 34.92 ps | 35.76 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_fall | -0.83% | 880.8 ps, 83.03 fF | 433 ps | 436.6 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | cell_rise | -0.64% | 597.1 ps, 17.49 fF | 255.2 ps | 256.9 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | fall_transition | +0.17% | 880.8 ps, 83.03 fF | 259.7 ps | 259.3 ps |
| sg13g2_lgcp_1 GCLK<-CLK combinational | rise_transition | +0.84% | 597.1 ps, 17.49 fF | 89.19 ps | 88.44 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.62% | 251.9 ps, 6.394 fF | 123.7 ps | 127.1 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_rise | -1.58% | 360.7 ps, 1.382 fF | 77.34 ps | 78.58 ps |
| sg13g2_nand2_1 Y<-A combinational | fall_transition | -2.16% | 243.3 ps, 1.836 fF | 61.35 ps | 62.71 ps |
| sg13g2_nand2_1 Y<-A combinational | rise_transition | -1.17% | 360.7 ps, 1.382 fF | 73.22 ps | 74.09 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_fall | -2.20% | 1943 ps, 5.183 fF | 290.4 ps | 297 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.53% | 1707 ps, 138.1 fF | 1071 ps | 1098 ps |
| sg13g2_nand2_1 Y<-B combinational | fall_transition | +3.07% | 77.81 ps, 4.692 fF | 42.52 ps | 41.25 ps |
| sg13g2_nand2_1 Y<-B combinational | rise_transition | -2.04% | 1560 ps, 20.49 fF | 361.6 ps | 369.2 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.39% | 1796 ps, 75.28 fF | 790.1 ps | 809.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_rise | -1.51% | 804.9 ps, 1.485 fF | 139 ps | 141.1 ps |
| sg13g2_nor2_1 Y<-A combinational | fall_transition | -1.79% | 887.3 ps, 31.58 fF | 262.6 ps | 267.4 ps |
| sg13g2_nor2_1 Y<-A combinational | rise_transition | -1.74% | 804.9 ps, 1.485 fF | 123.9 ps | 126.1 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.44% | 144.8 ps, 5.945 fF | 76.27 ps | 78.18 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_rise | -1.97% | 571.4 ps, 2.509 fF | 136.4 ps | 139.1 ps |
| sg13g2_nor2_1 Y<-B combinational | fall_transition | -1.47% | 144.8 ps, 5.945 fF | 47 ps | 47.71 ps |
| sg13g2_nor2_1 Y<-B combinational | rise_transition | -1.66% | 571.4 ps, 2.509 fF | 123.5 ps | 125.6 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_fall | -0.31% | 596.1 ps, 2.102 fF | 383.1 ps | 384.3 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | cell_rise | -0.40% | 238.1 ps, 15.9 fF | 400.1 ps | 401.7 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | fall_transition | -0.04% | 596.1 ps, 2.102 fF | 19.14 ps | 19.14 ps |
| sg13g2_sdfbbp_1 Q<-CLK rising_edge | rise_transition | +0.37% | 238.1 ps, 15.9 fF | 73.67 ps | 73.4 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | cell_fall | -0.91% | 918.1 ps, 36.33 fF | 479.1 ps | 483.5 ps |
| sg13g2_sdfbbp_1 Q<-RESET_B clear when SET_B | fall_transition | +0.05% | 918.1 ps, 36.33 fF | 117 ps | 117 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | cell_rise | -1.48% | 1003 ps, 2.391 fF | 364.1 ps | 369.5 ps |
| sg13g2_sdfbbp_1 Q<-SET_B preset | rise_transition | -0.86% | 2283 ps, 2.126 fF | 34.35 ps | 34.64 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_fall | -0.68% | 1390 ps, 199.9 fF | 935.3 ps | 941.7 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | cell_rise | -0.80% | 1948 ps, 46.63 fF | 624.4 ps | 629.4 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | fall_transition | -0.89% | 62.46 ps, 7.009 fF | 51.45 ps | 51.91 ps |
| sg13g2_sdfbbp_1 Q_N<-CLK rising_edge | rise_transition | +0.10% | 361.9 ps, 35.01 fF | 153.1 ps | 152.9 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | cell_rise | -1.20% | 461.1 ps, 7.343 fF | 308.5 ps | 312.3 ps |
| sg13g2_sdfbbp_1 Q_N<-RESET_B preset when SET_B | rise_transition | -0.14% | 461.1 ps, 7.343 fF | 51.46 ps | 51.53 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | cell_fall | -2.02% | 1596 ps, 13.12 fF | 431.1 ps | 440 ps |
| sg13g2_sdfbbp_1 Q_N<-SET_B clear | fall_transition | -2.27% | 1596 ps, 13.12 fF | 99.36 ps | 101.7 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_fall | -1.28% | 256.9 ps, 8.471 fF | 162.8 ps | 164.9 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | cell_rise | -1.07% | 400.9 ps, 9.044 fF | 197.7 ps | 199.8 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | fall_transition | +0.19% | 129.3 ps, 32.56 fF | 106.3 ps | 106.1 ps |
| sg13g2_slgcp_1 GCLK<-CLK combinational | rise_transition | +0.55% | 130.7 ps, 2.923 fF | 26.77 ps | 26.62 ps |

vs direct by load interval of the grid (delay and transition points):

| load interval | points | worst \|error\| | points over 5.0% |
|---|---|---|---|
| 1 - 4 fF | 58 | 2.88% | 0 |
| 4 - 10 fF | 44 | 3.07% | 0 |
| 10 - 23.4 fF | 32 | 2.39% | 0 |
| 23.4 - 39 fF | 60 | 2.36% | 0 |
| 39 - 64.8 fF | 38 | 1.42% | 0 |
| 64.8 - 108 fF | 42 | 2.39% | 0 |
| 108 - 180 fF | 62 | 2.53% | 0 |
| 180 - 300 fF | 48 | 1.03% | 0 |

The worst ten points:

| arc | table | error | at (slew, load) | interpolated | direct |
|---|---|---|---|---|---|
| sg13g2_nand2_1 Y<-B combinational | fall_transition | +3.07% | 77.81 ps, 4.692 fF | 42.52 ps | 41.25 ps |
| sg13g2_inv_1 Y<-A combinational | cell_rise | -2.88% | 111.5 ps, 2.212 fF | 48.66 ps | 50.11 ps |
| sg13g2_nand2_1 Y<-A combinational | cell_fall | -2.62% | 251.9 ps, 6.394 fF | 123.7 ps | 127.1 ps |
| sg13g2_inv_1 Y<-A combinational | cell_fall | -2.54% | 114.5 ps, 1.706 fF | 45.26 ps | 46.44 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.53% | 1707 ps, 138.1 fF | 1071 ps | 1098 ps |
| sg13g2_nor2_1 Y<-B combinational | cell_fall | -2.44% | 144.8 ps, 5.945 fF | 76.27 ps | 78.18 ps |
| sg13g2_nand2_1 Y<-B combinational | cell_rise | -2.39% | 1560 ps, 20.49 fF | 404.1 ps | 414 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.39% | 1796 ps, 75.28 fF | 790.1 ps | 809.4 ps |
| sg13g2_nor2_1 Y<-A combinational | cell_fall | -2.36% | 887.3 ps, 31.58 fF | 376.6 ps | 385.7 ps |
| sg13g2_inv_1 Y<-A combinational | rise_transition | -2.35% | 111.5 ps, 2.212 fF | 34.92 ps | 35.76 ps |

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

**vs direct: the first load interval, and the 9-load grid.** On the kit's 7-load axis, 17 off-grid
points missed 5%, all between the grid's first two loads (1 - 23.4 fF); direct runs at grid points
gave back the table exactly, so the error was bilinear interpolation across a 23x load step where
delay is strongly concave in load at light load (inv_1 A->Y fall at a 114.5 ps slew: 41.8, 53.7,
67.7, 79.9 and 111.7 ps at 1, 3, 6.27, 10 and 23.4 fF; interpolated at 6.27 fF: 57.9 ps). Our delay,
transition and power tables now carry two more loads, 4 fF and 10 fF (impulse::char::delay_grid;
templates TIMING_DELAY_7x7ds1_impulse_7x9 and POWER_7x7ds1_impulse_7x9, copies of the kit's with
the longer index_2, since ABC rejects a table longer than its template). Every kit grid point is
still in our tables, so the vs-kit comparison is unchanged; vs direct, the worst point is now 2.9%
(delay) and 3.1% (transition).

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
