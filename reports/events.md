# Event bench: every edge's energy where it is spent

Written by `tclsh bench/events.tcl` (issue 20). Each sequential cell runs one closed sequence of
input edges (3.0 ns apart) at two off-grid points; each edge's window runs from its
ramp's start to the next edge, metered in ngspice (power meter, cross-checked against the
supply-current integral within 1%). Booked: our Liberty (`liberty/tt/<cell>.lib`): the edge
pin's internal_power group whose `when` holds in the state before the edge (read from the run),
plus each switching output's arc internal_power at (slew, load), plus load energy, plus
cell_leakage_power over the window. Per edge the load energy is the supply's (C*VDD^2 on a
rising output, 0 on a falling one: the convention the tables were measured in); OpenSTA books
0.5*C*VDD^2 per transition, which is the same sum over a closed cycle (column `OpenSTA` per
cycle). Bars: every edge within 5% (or 0.5 fJ where the metered energy is under 10 fJ);
every cycle within 2%. Energies in fJ.

## sg13g2_dfrbp_1, slew 137 ps, Q 17.3 fF, Q_N 7.1 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.519 | -2.520 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.875 | 8.034 | 8.032 | 0.000 | 0.000 | +0.159 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 50.268 | 50.249 | 7.057 | 18.278 | 24.912 | -0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.511 | 12.123 | 12.121 | 0.000 | 0.000 | -3.1% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.266 | 10.131 | 10.130 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.803 | 8.034 | 8.032 | 0.000 | 0.000 | +0.230 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.618 | 7.306 | 7.305 | 0.000 | 0.000 | -0.312 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.731 | 2.736 | 2.735 | 0.000 | 0.000 | +0.005 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.231 | 19.717 | 19.716 | 0.000 | 0.000 | -2.5% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 36.441 | 36.404 | 7.057 | 19.121 | 10.224 | -0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.221 | 0.239 | 0.237 | 0.000 | 0.000 | +0.018 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.734 | 2.736 | 2.735 | 0.000 | 0.000 | +0.002 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.526 | 12.183 | 12.181 | 0.000 | 0.000 | -2.7% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.008 | 8.034 | 8.032 | 0.000 | 0.000 | +0.025 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 50.233 | 50.249 | 7.057 | 18.278 | 24.912 | +0.0% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 44.461 | 44.417 | 2.573 | 31.619 | 10.224 | -0.1% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.434 | -1.404 | -1.405 | 0.000 | 0.000 | +0.030 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.046 | 19.717 | 19.716 | 0.000 | 0.000 | -1.6% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.238 | 13.270 | 13.269 | 0.000 | 0.000 | +0.2% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.323 | 6.512 | 6.511 | 0.000 | 0.000 | +0.189 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 50.236 | 50.249 | 7.057 | 18.278 | 24.912 | +0.0% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.511 | 12.123 | 12.121 | 0.000 | 0.000 | -3.1% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 44.140 | 44.417 | 2.573 | 31.619 | 10.224 | +0.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.532 | 7.059 | 7.057 | 0.000 | 0.000 | -0.473 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.188 | 12.183 | 12.181 | 0.000 | 0.000 | -0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.542 | -2.519 | -2.520 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.564 | 2.574 | 2.573 | 0.000 | 0.000 | +0.010 fJ | yes |

Cycle: metered 437.384 fJ, booked per edge 435.454 fJ, OpenSTA convention 435.454 fJ: -0.44% (within 2%).

## sg13g2_dfrbp_1, slew 410 ps, Q 43.0 fF, Q_N 3.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.518 | -2.520 | 0.000 | 0.000 | +0.029 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 8.070 | 8.239 | 8.237 | 0.000 | 0.000 | +0.169 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 87.791 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 13.165 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.473 | 10.348 | 10.346 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 8.001 | 8.239 | 8.237 | 0.000 | 0.000 | +0.238 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 8.239 | 7.942 | 7.940 | 0.000 | 0.000 | -0.297 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 3.014 | 3.020 | 3.019 | 0.000 | 0.000 | +0.006 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.985 | 20.308 | 20.306 | 0.000 | 0.000 | -3.2% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 31.777 | 31.796 | 7.689 | 19.353 | 4.752 | +0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.491 | 0.512 | 0.510 | 0.000 | 0.000 | +0.021 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 3.016 | 3.020 | 3.019 | 0.000 | 0.000 | +0.004 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 13.177 | 12.843 | 12.841 | 0.000 | 0.000 | -2.5% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.206 | 8.239 | 8.237 | 0.000 | 0.000 | +0.032 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 87.755 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 39.190 | 39.237 | 2.565 | 31.918 | 4.752 | +0.1% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.341 | -1.331 | -1.332 | 0.000 | 0.000 | +0.010 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.607 | 20.308 | 20.306 | 0.000 | 0.000 | -1.5% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.260 | 13.327 | 13.326 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.422 | 6.584 | 6.583 | 0.000 | 0.000 | +0.162 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 87.759 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 13.165 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 38.794 | 39.237 | 2.565 | 31.918 | 4.752 | +1.1% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 8.151 | 7.685 | 7.683 | 0.000 | 0.000 | -0.466 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.841 | 12.843 | 12.841 | 0.000 | 0.000 | +0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.203 | 1.203 | 1.202 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.542 | -2.518 | -2.520 | 0.000 | 0.000 | +0.024 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.558 | 2.567 | 2.565 | 0.000 | 0.000 | +0.008 fJ | yes |

Cycle: metered 541.682 fJ, booked per edge 540.205 fJ, OpenSTA convention 540.205 fJ: -0.27% (within 2%).

## sg13g2_dfrbpq_1, slew 137 ps, Q 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.875 | 8.033 | 8.032 | 0.000 | 0.000 | +0.159 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 46.044 | 46.043 | 7.049 | 14.081 | 24.912 | -0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.508 | 12.113 | 12.111 | 0.000 | 0.000 | -3.2% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.266 | 10.131 | 10.130 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.803 | 8.033 | 8.032 | 0.000 | 0.000 | +0.230 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.608 | 7.289 | 7.288 | 0.000 | 0.000 | -0.319 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.731 | 2.735 | 2.734 | 0.000 | 0.000 | +0.005 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.227 | 19.717 | 19.716 | 0.000 | 0.000 | -2.5% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 22.009 | 21.978 | 7.049 | 14.928 | 0.000 | -0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.222 | 0.238 | 0.237 | 0.000 | 0.000 | +0.016 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.733 | 2.735 | 2.734 | 0.000 | 0.000 | +0.002 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.524 | 12.178 | 12.177 | 0.000 | 0.000 | -2.8% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.009 | 8.033 | 8.032 | 0.000 | 0.000 | +0.025 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 46.009 | 46.043 | 7.049 | 14.081 | 24.912 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 29.798 | 29.750 | 2.573 | 27.176 | 0.000 | -0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.434 | -1.404 | -1.405 | 0.000 | 0.000 | +0.030 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.044 | 19.717 | 19.716 | 0.000 | 0.000 | -1.6% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.239 | 13.270 | 13.269 | 0.000 | 0.000 | +0.2% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.322 | 6.512 | 6.511 | 0.000 | 0.000 | +0.190 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 46.012 | 46.043 | 7.049 | 14.081 | 24.912 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.508 | 12.113 | 12.111 | 0.000 | 0.000 | -3.2% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.534 | 29.750 | 2.573 | 27.176 | 0.000 | +0.7% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.527 | 7.052 | 7.050 | 0.000 | 0.000 | -0.475 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.184 | 12.178 | 12.177 | 0.000 | 0.000 | -0.1% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | -0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.563 | 2.574 | 2.573 | 0.000 | 0.000 | +0.011 fJ | yes |

Cycle: metered 380.977 fJ, booked per edge 379.017 fJ, OpenSTA convention 379.017 fJ: -0.51% (within 2%).

## sg13g2_dfrbpq_1, slew 410 ps, Q 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.518 | -2.520 | 0.000 | 0.000 | +0.029 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 8.070 | 8.238 | 8.237 | 0.000 | 0.000 | +0.168 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 83.659 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 13.168 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.472 | 10.347 | 10.346 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 8.001 | 8.238 | 8.237 | 0.000 | 0.000 | +0.238 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 8.235 | 7.930 | 7.929 | 0.000 | 0.000 | -0.305 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 3.014 | 3.020 | 3.018 | 0.000 | 0.000 | +0.006 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.982 | 20.308 | 20.306 | 0.000 | 0.000 | -3.2% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 22.902 | 22.922 | 7.684 | 15.236 | 0.000 | +0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.491 | 0.511 | 0.510 | 0.000 | 0.000 | +0.020 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 3.016 | 3.020 | 3.018 | 0.000 | 0.000 | +0.003 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 13.178 | 12.843 | 12.841 | 0.000 | 0.000 | -2.5% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.206 | 8.238 | 8.237 | 0.000 | 0.000 | +0.032 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 83.625 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 30.076 | 30.132 | 2.564 | 27.566 | 0.000 | +0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.341 | -1.331 | -1.333 | 0.000 | 0.000 | +0.009 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.606 | 20.308 | 20.306 | 0.000 | 0.000 | -1.4% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.260 | 13.327 | 13.326 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.423 | 6.584 | 6.582 | 0.000 | 0.000 | +0.161 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 83.628 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 13.168 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.665 | 30.132 | 2.564 | 27.566 | 0.000 | +1.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 8.148 | 7.680 | 7.679 | 0.000 | 0.000 | -0.467 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.841 | 12.843 | 12.841 | 0.000 | 0.000 | +0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.203 | 1.202 | 0.000 | 0.000 | +0.001 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.542 | -2.518 | -2.520 | 0.000 | 0.000 | +0.024 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.558 | 2.566 | 2.564 | 0.000 | 0.000 | +0.008 fJ | yes |

Cycle: metered 502.164 fJ, booked per edge 500.716 fJ, OpenSTA convention 500.716 fJ: -0.29% (within 2%).

## sg13g2_dlhq_1, slew 137 ps, Q 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.372 | 9.177 | 9.176 | 0.000 | 0.000 | -0.195 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.465 | 1.159 | 1.158 | 0.000 | 0.000 | -0.305 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 42.395 | 42.404 | 5.325 | 12.166 | 24.912 | +0.0% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 19.569 | 19.808 | 4.951 | 14.856 | 0.000 | +1.2% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 40.199 | 40.423 | 1.158 | 14.352 | 24.912 | +0.6% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.387 | 9.177 | 9.176 | 0.000 | 0.000 | -0.210 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 5.446 | 5.326 | 5.325 | 0.000 | 0.000 | -0.120 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 8.934 | 9.177 | 9.176 | 0.000 | 0.000 | +0.243 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.292 | 4.952 | 4.951 | 0.000 | 0.000 | -0.340 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 18.423 | 18.403 | 5.325 | 13.077 | 0.000 | -0.1% | yes |

Cycle: metered 160.482 fJ, booked per edge 160.005 fJ, OpenSTA convention 160.005 fJ: -0.30% (within 2%).

## sg13g2_dlhq_1, slew 410 ps, Q 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.971 | 9.778 | 9.777 | 0.000 | 0.000 | -0.192 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.953 | 1.633 | 1.632 | 0.000 | 0.000 | -0.321 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 79.938 | 80.036 | 5.887 | 12.228 | 61.920 | +0.1% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 20.080 | 20.373 | 5.482 | 14.890 | 0.000 | +1.5% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 77.740 | 78.013 | 1.632 | 14.460 | 61.920 | +0.4% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.991 | 9.778 | 9.777 | 0.000 | 0.000 | -0.213 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 6.012 | 5.888 | 5.887 | 0.000 | 0.000 | -0.124 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 9.536 | 9.778 | 9.777 | 0.000 | 0.000 | +0.242 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.811 | 5.483 | 5.482 | 0.000 | 0.000 | -0.328 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 19.100 | 19.140 | 5.887 | 13.253 | 0.000 | +0.2% | yes |

Cycle: metered 240.132 fJ, booked per edge 239.901 fJ, OpenSTA convention 239.901 fJ: -0.10% (within 2%).

## sg13g2_lgcp_1, slew 137 ps, GCLK 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 2.761 | 2.783 | 2.782 | 0.000 | 0.000 | +0.022 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.748 | 11.763 | 11.762 | 0.000 | 0.000 | +0.1% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.064 | 7.743 | 7.742 | 0.000 | 0.000 | -0.321 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 35.820 | 35.755 | 2.782 | 8.060 | 24.912 | -0.2% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.606 | 17.575 | 11.762 | 5.813 | 0.000 | -0.2% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 35.424 | 35.755 | 2.782 | 8.060 | 24.912 | +0.9% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.320 | 1.990 | 1.989 | 0.000 | 0.000 | -0.331 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.448 | 28.485 | 22.671 | 5.813 | 0.000 | +0.1% | yes |
| 8 | CLK rise | CLK rise, gated |  | 2.952 | 2.783 | 2.782 | 0.000 | 0.000 | -0.169 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.947 | -1.906 | -1.907 | 0.000 | 0.000 | +0.041 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 19.754 | 19.827 | 19.826 | 0.000 | 0.000 | +0.4% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.473 | 13.515 | 13.514 | 0.000 | 0.000 | +0.3% | yes |

Cycle: metered 176.424 fJ, booked per edge 176.067 fJ, OpenSTA convention 176.067 fJ: -0.20% (within 2%).

## sg13g2_lgcp_1, slew 410 ps, GCLK 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.322 | 3.352 | 3.351 | 0.000 | 0.000 | +0.030 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 12.358 | 12.377 | 12.376 | 0.000 | 0.000 | +0.2% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.094 | 7.831 | 7.830 | 0.000 | 0.000 | -0.263 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 73.569 | 73.508 | 3.351 | 8.236 | 61.920 | -0.1% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 18.698 | 18.718 | 12.376 | 6.342 | 0.000 | +0.1% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 73.172 | 73.508 | 3.351 | 8.236 | 61.920 | +0.5% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.321 | 1.998 | 1.997 | 0.000 | 0.000 | -0.323 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 29.372 | 29.513 | 23.170 | 6.342 | 0.000 | +0.5% | yes |
| 8 | CLK rise | CLK rise, gated |  | 3.516 | 3.352 | 3.351 | 0.000 | 0.000 | -0.163 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.960 | -1.918 | -1.919 | 0.000 | 0.000 | +0.042 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 20.289 | 20.402 | 20.401 | 0.000 | 0.000 | +0.6% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.573 | 13.640 | 13.639 | 0.000 | 0.000 | +0.5% | yes |

Cycle: metered 256.324 fJ, booked per edge 256.281 fJ, OpenSTA convention 256.281 fJ: -0.02% (within 2%).

## sg13g2_slgcp_1, slew 137 ps, GCLK 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.106 | 3.128 | 3.127 | 0.000 | 0.000 | +0.023 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.031 | 11.048 | 11.047 | 0.000 | 0.000 | +0.1% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 8.828 | 8.507 | 8.506 | 0.000 | 0.000 | -0.321 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 36.055 | 35.984 | 3.127 | 7.944 | 24.912 | -0.2% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.078 | 17.068 | 11.047 | 6.020 | 0.000 | -0.1% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.334 | -0.346 | -0.347 | 0.000 | 0.000 | -0.012 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.869 | 1.868 | 0.000 | 0.000 | -0.312 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 35.664 | 35.984 | 3.127 | 7.944 | 24.912 | +0.9% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 4.681 | 4.694 | 4.692 | 0.000 | 0.000 | +0.013 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 27.211 | 27.239 | 21.217 | 6.020 | 0.000 | +0.1% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.635 | 8.022 | 8.021 | 0.000 | 0.000 | +0.387 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.901 | 13.917 | 13.916 | 0.000 | 0.000 | +0.1% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.288 | 3.128 | 3.127 | 0.000 | 0.000 | -0.160 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.578 | 0.637 | 0.636 | 0.000 | 0.000 | +0.059 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 18.594 | 18.607 | 18.606 | 0.000 | 0.000 | +0.1% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.266 | 15.270 | 15.269 | 0.000 | 0.000 | +0.0% | yes |

Cycle: metered 204.763 fJ, booked per edge 204.755 fJ, OpenSTA convention 204.755 fJ: -0.00% (within 2%).

## sg13g2_slgcp_1, slew 410 ps, GCLK 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.676 | 3.706 | 3.705 | 0.000 | 0.000 | +0.030 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.650 | 11.669 | 11.668 | 0.000 | 0.000 | +0.2% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 9.059 | 8.783 | 8.782 | 0.000 | 0.000 | -0.275 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 73.815 | 73.749 | 3.705 | 8.123 | 61.920 | -0.1% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 18.177 | 18.215 | 11.668 | 6.546 | 0.000 | +0.2% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.331 | -0.346 | -0.347 | 0.000 | 0.000 | -0.015 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.881 | 1.880 | 0.000 | 0.000 | -0.299 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 73.411 | 73.749 | 3.705 | 8.123 | 61.920 | +0.5% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 5.173 | 5.191 | 5.190 | 0.000 | 0.000 | +0.018 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.297 | 28.431 | 21.884 | 6.546 | 0.000 | +0.5% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.944 | 8.274 | 8.273 | 0.000 | 0.000 | +0.330 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 14.305 | 14.329 | 14.328 | 0.000 | 0.000 | +0.2% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.858 | 3.706 | 3.705 | 0.000 | 0.000 | -0.152 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.966 | 1.034 | 1.033 | 0.000 | 0.000 | +0.068 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 19.153 | 19.182 | 19.181 | 0.000 | 0.000 | +0.1% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.389 | 15.417 | 15.416 | 0.000 | 0.000 | +0.2% | yes |

Cycle: metered 286.721 fJ, booked per edge 286.970 fJ, OpenSTA convention 286.970 fJ: +0.09% (within 2%).

## sg13g2_sdfbbp_1, slew 137 ps, Q 17.3 fF, Q_N 7.1 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.136 | 3.175 | 3.173 | 0.000 | 0.000 | +0.039 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.134 | 9.437 | 9.435 | 0.000 | 0.000 | +0.303 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 54.061 | 54.022 | 7.337 | 21.771 | 24.912 | -0.1% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 11.969 | 11.629 | 11.627 | 0.000 | 0.000 | -2.8% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 11.922 | 11.923 | 11.921 | 0.000 | 0.000 | +0.0% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 37.619 | 37.581 | 7.337 | 20.018 | 10.224 | -0.1% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.847 | 0.895 | 0.893 | 0.000 | 0.000 | +0.048 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.335 | 19.922 | 19.920 | 0.000 | 0.000 | -2.0% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 54.012 | 54.022 | 7.337 | 21.771 | 24.912 | +0.0% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 11.975 | 11.629 | 11.627 | 0.000 | 0.000 | -2.9% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.377 | 14.826 | 14.824 | 0.000 | 0.000 | -3.6% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.599 | 1.543 | 1.541 | 0.000 | 0.000 | -0.056 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.275 | 5.103 | 5.101 | 0.000 | 0.000 | -0.172 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 37.564 | 37.581 | 7.337 | 20.018 | 10.224 | +0.0% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 64.450 | 64.628 | 3.802 | 35.911 | 24.912 | +0.3% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.727 | -3.740 | -3.742 | 0.000 | 0.000 | -0.014 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.161 | 20.764 | 20.762 | 0.000 | 0.000 | -1.9% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.134 | 9.162 | 9.160 | 0.000 | 0.000 | +0.028 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.546 | 2.032 | 2.030 | 0.000 | 0.000 | +0.486 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 38.519 | 38.630 | -5.727 | 34.131 | 10.224 | +0.3% | yes |

Cycle: metered 405.909 fJ, booked per edge 404.762 fJ, OpenSTA convention 404.762 fJ: -0.28% (within 2%).

## sg13g2_sdfbbp_1, slew 410 ps, Q 43.0 fF, Q_N 3.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.377 | 3.422 | 3.420 | 0.000 | 0.000 | +0.044 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.225 | 9.541 | 9.539 | 0.000 | 0.000 | +0.316 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 91.776 | 91.801 | 7.995 | 21.884 | 61.920 | +0.0% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 12.640 | 12.309 | 12.307 | 0.000 | 0.000 | -2.6% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 12.250 | 12.251 | 12.249 | 0.000 | 0.000 | +0.0% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 32.677 | 32.717 | 7.995 | 19.968 | 4.752 | +0.1% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.910 | 0.946 | 0.944 | 0.000 | 0.000 | +0.036 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.891 | 20.498 | 20.496 | 0.000 | 0.000 | -1.9% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 91.728 | 91.801 | 7.995 | 21.884 | 61.920 | +0.1% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 12.647 | 12.309 | 12.307 | 0.000 | 0.000 | -2.7% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.363 | 14.861 | 14.859 | 0.000 | 0.000 | -3.3% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.610 | 1.567 | 1.565 | 0.000 | 0.000 | -0.043 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.676 | 5.514 | 5.512 | 0.000 | 0.000 | -0.162 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 32.612 | 32.717 | 7.995 | 19.968 | 4.752 | +0.3% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 101.346 | 101.669 | 3.797 | 35.949 | 61.920 | +0.3% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.727 | -3.738 | -3.740 | 0.000 | 0.000 | -0.012 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.896 | 21.519 | 21.517 | 0.000 | 0.000 | -1.7% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.449 | 9.497 | 9.495 | 0.000 | 0.000 | +0.048 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.637 | 2.075 | 2.073 | 0.000 | 0.000 | +0.437 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 33.126 | 33.303 | -5.414 | 33.962 | 4.752 | +0.5% | yes |

Cycle: metered 507.109 fJ, booked per edge 506.577 fJ, OpenSTA convention 506.577 fJ: -0.10% (within 2%).

## sg13g2_inv_1, slew 137 ps, Y 5.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -1.249 | -1.232 | 0.000 | -1.232 | 0.000 | +0.018 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 11.972 | 11.988 | 0.000 | 4.356 | 7.632 | +0.1% | yes |

Cycle: metered 10.722 fJ, booked per edge 10.756 fJ, OpenSTA convention 10.756 fJ: +0.32% (within 2%).

## sg13g2_inv_1, slew 410 ps, Y 12.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -0.836 | -0.790 | 0.000 | -0.790 | 0.000 | +0.046 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 23.079 | 23.122 | 0.000 | 4.834 | 18.288 | +0.2% | yes |

Cycle: metered 22.243 fJ, booked per edge 22.332 fJ, OpenSTA convention 22.332 fJ: +0.40% (within 2%).

## sg13g2_nand2_1, slew 137 ps, Y 5.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 12.722 | 12.740 | 2.909 | 2.199 | 7.632 | +0.1% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.746 | -0.729 | -2.218 | 1.489 | 0.000 | +0.017 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 14.569 | 14.538 | 2.319 | 4.587 | 7.632 | -0.2% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.909 | 2.909 | 2.909 | 0.000 | 0.000 | -0.000 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.746 | -0.729 | -2.218 | 1.489 | 0.000 | +0.017 fJ | yes |

Cycle: metered 26.404 fJ, booked per edge 26.425 fJ, OpenSTA convention 26.425 fJ: +0.08% (within 2%).

## sg13g2_nand2_1, slew 410 ps, Y 12.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 23.760 | 23.804 | 2.909 | 2.607 | 18.288 | +0.2% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.389 | -0.347 | -2.218 | 1.870 | 0.000 | +0.042 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 25.583 | 25.594 | 2.311 | 4.994 | 18.288 | +0.0% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.910 | 2.909 | 2.909 | 0.000 | 0.000 | -0.001 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.389 | -0.347 | -2.218 | 1.870 | 0.000 | +0.042 fJ | yes |

Cycle: metered 49.172 fJ, booked per edge 49.309 fJ, OpenSTA convention 49.309 fJ: +0.28% (within 2%).

## Per-cycle spread of the tables

The largest per-cycle error of each cell over the points above (OpenSTA convention); the ring
bench (scripts/bench.tcl) adds it to its power bound for the cells it maps.

| cell | worst cycle error |
|---|---|
| sg13g2_dfrbp_1 | 0.44% |
| sg13g2_dfrbpq_1 | 0.51% |
| sg13g2_dlhq_1 | 0.30% |
| sg13g2_lgcp_1 | 0.20% |
| sg13g2_slgcp_1 | 0.09% |
| sg13g2_sdfbbp_1 | 0.28% |
| sg13g2_inv_1 | 0.40% |
| sg13g2_nand2_1 | 0.28% |

Summary: every edge and cycle within its bar; worst edge above 10 fJ 3.6%, worst cycle 0.51%.
