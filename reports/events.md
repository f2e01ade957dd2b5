# Event bench: every edge's energy where it is spent

Written by `tclsh bench/events.tcl` (issue 20). Each sequential cell runs one closed sequence of
input edges (3.0 ns apart) at 4 off-grid points (the last two the ring bench's own slews
and loads); each edge's window runs from its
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
| 1 | D rise | D rise, CLK low (master flips) |  | 7.874 | 8.034 | 8.032 | 0.000 | 0.000 | +0.160 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 50.263 | 50.249 | 7.057 | 18.278 | 24.912 | -0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.509 | 12.123 | 12.121 | 0.000 | 0.000 | -3.1% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.265 | 10.131 | 10.130 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.802 | 8.034 | 8.032 | 0.000 | 0.000 | +0.231 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.616 | 7.306 | 7.305 | 0.000 | 0.000 | -0.310 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.731 | 2.736 | 2.735 | 0.000 | 0.000 | +0.005 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.228 | 19.717 | 19.716 | 0.000 | 0.000 | -2.5% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 36.435 | 36.404 | 7.057 | 19.121 | 10.224 | -0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.221 | 0.239 | 0.237 | 0.000 | 0.000 | +0.018 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.733 | 2.736 | 2.735 | 0.000 | 0.000 | +0.003 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.524 | 12.183 | 12.181 | 0.000 | 0.000 | -2.7% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.008 | 8.034 | 8.032 | 0.000 | 0.000 | +0.025 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 50.227 | 50.249 | 7.057 | 18.278 | 24.912 | +0.0% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 44.456 | 44.417 | 2.573 | 31.619 | 10.224 | -0.1% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.433 | -1.404 | -1.405 | 0.000 | 0.000 | +0.029 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.043 | 19.717 | 19.716 | 0.000 | 0.000 | -1.6% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.237 | 13.270 | 13.269 | 0.000 | 0.000 | +0.2% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.322 | 6.512 | 6.511 | 0.000 | 0.000 | +0.190 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 50.231 | 50.249 | 7.057 | 18.278 | 24.912 | +0.0% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.509 | 12.123 | 12.121 | 0.000 | 0.000 | -3.1% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 44.135 | 44.417 | 2.573 | 31.619 | 10.224 | +0.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.530 | 7.059 | 7.057 | 0.000 | 0.000 | -0.471 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.185 | 12.183 | 12.181 | 0.000 | 0.000 | -0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.203 | 1.202 | 1.201 | 0.000 | 0.000 | -0.001 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.519 | -2.520 | 0.000 | 0.000 | +0.024 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.564 | 2.574 | 2.573 | 0.000 | 0.000 | +0.010 fJ | yes |

Cycle: metered 437.328 fJ, booked per edge 435.454 fJ, OpenSTA convention 435.454 fJ: -0.43% (within 2%).

## sg13g2_dfrbp_1, slew 410 ps, Q 43.0 fF, Q_N 3.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.518 | -2.520 | 0.000 | 0.000 | +0.029 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 8.069 | 8.239 | 8.237 | 0.000 | 0.000 | +0.169 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 87.787 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 13.164 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.472 | 10.348 | 10.346 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 8.000 | 8.239 | 8.237 | 0.000 | 0.000 | +0.239 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 8.238 | 7.942 | 7.940 | 0.000 | 0.000 | -0.296 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 3.014 | 3.020 | 3.019 | 0.000 | 0.000 | +0.006 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.982 | 20.308 | 20.306 | 0.000 | 0.000 | -3.2% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 31.772 | 31.796 | 7.689 | 19.353 | 4.752 | +0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.492 | 0.512 | 0.510 | 0.000 | 0.000 | +0.020 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 3.015 | 3.020 | 3.019 | 0.000 | 0.000 | +0.005 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 13.176 | 12.843 | 12.841 | 0.000 | 0.000 | -2.5% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.205 | 8.239 | 8.237 | 0.000 | 0.000 | +0.033 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 87.751 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 39.186 | 39.237 | 2.565 | 31.918 | 4.752 | +0.1% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.340 | -1.331 | -1.332 | 0.000 | 0.000 | +0.009 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.604 | 20.308 | 20.306 | 0.000 | 0.000 | -1.4% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.259 | 13.327 | 13.326 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.421 | 6.584 | 6.583 | 0.000 | 0.000 | +0.163 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 87.755 | 87.844 | 7.689 | 18.234 | 61.920 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 13.164 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 38.791 | 39.237 | 2.565 | 31.918 | 4.752 | +1.1% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 8.150 | 7.685 | 7.683 | 0.000 | 0.000 | -0.465 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.839 | 12.843 | 12.841 | 0.000 | 0.000 | +0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.203 | 1.203 | 1.202 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.542 | -2.518 | -2.520 | 0.000 | 0.000 | +0.024 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.558 | 2.567 | 2.565 | 0.000 | 0.000 | +0.008 fJ | yes |

Cycle: metered 541.640 fJ, booked per edge 540.205 fJ, OpenSTA convention 540.205 fJ: -0.26% (within 2%).

## sg13g2_dfrbp_1, slew 20 ps, Q 8.8 fF, Q_N 1.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.957 | 8.110 | 8.109 | 0.000 | 0.000 | +0.153 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 38.149 | 38.143 | 7.393 | 18.148 | 12.600 | -0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.776 | 12.386 | 12.385 | 0.000 | 0.000 | -3.1% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.416 | 10.279 | 10.277 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.885 | 8.110 | 8.109 | 0.000 | 0.000 | +0.225 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.963 | 7.639 | 7.637 | 0.000 | 0.000 | -0.324 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.807 | 2.814 | 2.812 | 0.000 | 0.000 | +0.006 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.462 | 20.065 | 20.063 | 0.000 | 0.000 | -1.9% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 28.692 | 28.646 | 7.393 | 18.775 | 2.477 | -0.2% | yes |
| 10 | D rise | D rise, CLK high |  | 0.299 | 0.316 | 0.315 | 0.000 | 0.000 | +0.017 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.810 | 2.814 | 2.812 | 0.000 | 0.000 | +0.003 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.801 | 12.446 | 12.445 | 0.000 | 0.000 | -2.8% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.091 | 8.110 | 8.109 | 0.000 | 0.000 | +0.019 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 38.114 | 38.143 | 7.393 | 18.148 | 12.600 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 37.015 | 36.936 | 2.640 | 31.818 | 2.477 | -0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.326 | -1.296 | -1.298 | 0.000 | 0.000 | +0.030 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.407 | 20.065 | 20.063 | 0.000 | 0.000 | -1.7% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.569 | 13.596 | 13.595 | 0.000 | 0.000 | +0.2% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.548 | 6.737 | 6.735 | 0.000 | 0.000 | +0.189 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 38.117 | 38.143 | 7.393 | 18.148 | 12.600 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.777 | 12.386 | 12.385 | 0.000 | 0.000 | -3.1% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 36.719 | 36.936 | 2.640 | 31.818 | 2.477 | +0.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.876 | 7.395 | 7.393 | 0.000 | 0.000 | -0.481 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.457 | 12.446 | 12.445 | 0.000 | 0.000 | -0.1% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.613 | 2.641 | 2.640 | 0.000 | 0.000 | +0.028 fJ | yes |

Cycle: metered 382.107 fJ, booked per edge 380.170 fJ, OpenSTA convention 380.170 fJ: -0.51% (within 2%).

## sg13g2_dfrbp_1, slew 56 ps, Q 8.8 fF, Q_N 1.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.905 | 8.073 | 8.072 | 0.000 | 0.000 | +0.169 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 37.849 | 37.936 | 7.222 | 18.113 | 12.600 | +0.2% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.558 | 12.246 | 12.245 | 0.000 | 0.000 | -2.5% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.334 | 10.214 | 10.212 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.833 | 8.073 | 8.072 | 0.000 | 0.000 | +0.240 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.704 | 7.469 | 7.468 | 0.000 | 0.000 | -0.234 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.718 | 2.765 | 2.764 | 0.000 | 0.000 | +0.047 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.245 | 19.892 | 19.891 | 0.000 | 0.000 | -1.7% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q Q_N | 28.436 | 28.483 | 7.222 | 18.783 | 2.477 | +0.2% | yes |
| 10 | D rise | D rise, CLK high |  | 0.216 | 0.270 | 0.268 | 0.000 | 0.000 | +0.054 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.720 | 2.765 | 2.764 | 0.000 | 0.000 | +0.045 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.577 | 12.306 | 12.305 | 0.000 | 0.000 | -2.2% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.039 | 8.073 | 8.072 | 0.000 | 0.000 | +0.034 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q Q_N | 37.813 | 37.936 | 7.222 | 18.113 | 12.600 | +0.3% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q Q_N | 36.738 | 36.675 | 2.610 | 31.587 | 2.477 | -0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.395 | -1.343 | -1.345 | 0.000 | 0.000 | +0.052 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.155 | 19.892 | 19.891 | 0.000 | 0.000 | -1.3% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.390 | 13.456 | 13.455 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.424 | 6.644 | 6.642 | 0.000 | 0.000 | +0.219 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q Q_N | 37.816 | 37.936 | 7.222 | 18.113 | 12.600 | +0.3% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.559 | 12.246 | 12.245 | 0.000 | 0.000 | -2.5% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q Q_N | 36.449 | 36.675 | 2.610 | 31.587 | 2.477 | +0.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.618 | 7.225 | 7.223 | 0.000 | 0.000 | -0.393 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.237 | 12.306 | 12.305 | 0.000 | 0.000 | +0.6% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.575 | 2.611 | 2.610 | 0.000 | 0.000 | +0.036 fJ | yes |

Cycle: metered 377.624 fJ, booked per edge 376.988 fJ, OpenSTA convention 376.988 fJ: -0.17% (within 2%).

## sg13g2_dfrbpq_1, slew 137 ps, Q 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.874 | 8.033 | 8.032 | 0.000 | 0.000 | +0.159 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 46.040 | 46.043 | 7.049 | 14.081 | 24.912 | +0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.506 | 12.113 | 12.111 | 0.000 | 0.000 | -3.1% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.265 | 10.131 | 10.130 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.802 | 8.033 | 8.032 | 0.000 | 0.000 | +0.231 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.606 | 7.289 | 7.288 | 0.000 | 0.000 | -0.317 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.730 | 2.735 | 2.734 | 0.000 | 0.000 | +0.005 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.224 | 19.717 | 19.716 | 0.000 | 0.000 | -2.5% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 22.006 | 21.978 | 7.049 | 14.928 | 0.000 | -0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.221 | 0.238 | 0.237 | 0.000 | 0.000 | +0.017 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.733 | 2.735 | 2.734 | 0.000 | 0.000 | +0.002 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.521 | 12.178 | 12.177 | 0.000 | 0.000 | -2.7% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.009 | 8.033 | 8.032 | 0.000 | 0.000 | +0.025 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 46.005 | 46.043 | 7.049 | 14.081 | 24.912 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 29.793 | 29.750 | 2.573 | 27.176 | 0.000 | -0.1% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.433 | -1.404 | -1.405 | 0.000 | 0.000 | +0.029 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.042 | 19.717 | 19.716 | 0.000 | 0.000 | -1.6% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.236 | 13.270 | 13.269 | 0.000 | 0.000 | +0.3% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.322 | 6.512 | 6.511 | 0.000 | 0.000 | +0.190 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 46.008 | 46.043 | 7.049 | 14.081 | 24.912 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.506 | 12.113 | 12.111 | 0.000 | 0.000 | -3.1% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.530 | 29.750 | 2.573 | 27.176 | 0.000 | +0.7% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.524 | 7.052 | 7.050 | 0.000 | 0.000 | -0.472 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.182 | 12.178 | 12.177 | 0.000 | 0.000 | -0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | -0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.563 | 2.574 | 2.573 | 0.000 | 0.000 | +0.011 fJ | yes |

Cycle: metered 380.927 fJ, booked per edge 379.017 fJ, OpenSTA convention 379.017 fJ: -0.50% (within 2%).

## sg13g2_dfrbpq_1, slew 410 ps, Q 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.518 | -2.520 | 0.000 | 0.000 | +0.029 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 8.069 | 8.238 | 8.237 | 0.000 | 0.000 | +0.169 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 83.655 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 13.168 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.471 | 10.347 | 10.346 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 8.000 | 8.238 | 8.237 | 0.000 | 0.000 | +0.239 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 8.234 | 7.930 | 7.929 | 0.000 | 0.000 | -0.304 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 3.013 | 3.020 | 3.018 | 0.000 | 0.000 | +0.007 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.979 | 20.308 | 20.306 | 0.000 | 0.000 | -3.2% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 22.899 | 22.922 | 7.684 | 15.236 | 0.000 | +0.1% | yes |
| 10 | D rise | D rise, CLK high |  | 0.491 | 0.511 | 0.510 | 0.000 | 0.000 | +0.020 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 3.016 | 3.020 | 3.018 | 0.000 | 0.000 | +0.003 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 13.177 | 12.843 | 12.841 | 0.000 | 0.000 | -2.5% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.205 | 8.238 | 8.237 | 0.000 | 0.000 | +0.033 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 83.621 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 30.073 | 30.132 | 2.564 | 27.566 | 0.000 | +0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.341 | -1.331 | -1.333 | 0.000 | 0.000 | +0.009 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.605 | 20.308 | 20.306 | 0.000 | 0.000 | -1.4% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.259 | 13.327 | 13.326 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.421 | 6.584 | 6.582 | 0.000 | 0.000 | +0.163 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 83.625 | 83.716 | 7.684 | 14.111 | 61.920 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 13.167 | 12.773 | 12.771 | 0.000 | 0.000 | -3.0% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.662 | 30.132 | 2.564 | 27.566 | 0.000 | +1.6% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 8.147 | 7.680 | 7.679 | 0.000 | 0.000 | -0.466 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.839 | 12.843 | 12.841 | 0.000 | 0.000 | +0.0% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.203 | 1.203 | 1.202 | 0.000 | 0.000 | +0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.518 | -2.520 | 0.000 | 0.000 | +0.025 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.559 | 2.566 | 2.564 | 0.000 | 0.000 | +0.007 fJ | yes |

Cycle: metered 502.127 fJ, booked per edge 500.716 fJ, OpenSTA convention 500.716 fJ: -0.28% (within 2%).

## sg13g2_dfrbpq_1, slew 20 ps, Q 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.957 | 8.110 | 8.109 | 0.000 | 0.000 | +0.153 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 34.098 | 34.084 | 7.380 | 14.103 | 12.600 | -0.0% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.765 | 12.366 | 12.365 | 0.000 | 0.000 | -3.1% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.415 | 10.279 | 10.277 | 0.000 | 0.000 | -1.3% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.885 | 8.110 | 8.109 | 0.000 | 0.000 | +0.225 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.948 | 7.617 | 7.616 | 0.000 | 0.000 | -0.331 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.807 | 2.813 | 2.812 | 0.000 | 0.000 | +0.006 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.452 | 20.055 | 20.054 | 0.000 | 0.000 | -1.9% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 22.138 | 22.092 | 7.380 | 14.711 | 0.000 | -0.2% | yes |
| 10 | D rise | D rise, CLK high |  | 0.300 | 0.316 | 0.314 | 0.000 | 0.000 | +0.016 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.810 | 2.813 | 2.812 | 0.000 | 0.000 | +0.004 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.792 | 12.436 | 12.435 | 0.000 | 0.000 | -2.8% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.090 | 8.110 | 8.109 | 0.000 | 0.000 | +0.019 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 34.063 | 34.084 | 7.380 | 14.103 | 12.600 | +0.1% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 30.223 | 30.150 | 2.639 | 27.509 | 0.000 | -0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.327 | -1.297 | -1.298 | 0.000 | 0.000 | +0.030 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.396 | 20.055 | 20.054 | 0.000 | 0.000 | -1.7% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.569 | 13.596 | 13.595 | 0.000 | 0.000 | +0.2% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.548 | 6.737 | 6.735 | 0.000 | 0.000 | +0.189 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 34.067 | 34.084 | 7.380 | 14.103 | 12.600 | +0.1% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.765 | 12.366 | 12.365 | 0.000 | 0.000 | -3.1% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.955 | 30.150 | 2.639 | 27.509 | 0.000 | +0.7% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.863 | 7.382 | 7.381 | 0.000 | 0.000 | -0.481 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.447 | 12.436 | 12.435 | 0.000 | 0.000 | -0.1% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | -0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.612 | 2.640 | 2.639 | 0.000 | 0.000 | +0.028 fJ | yes |

Cycle: metered 349.753 fJ, booked per edge 347.744 fJ, OpenSTA convention 347.744 fJ: -0.57% (within 2%).

## sg13g2_dfrbpq_1, slew 56 ps, Q 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release, CLK low, D 0 |  | -2.548 | -2.520 | -2.521 | 0.000 | 0.000 | +0.028 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 7.905 | 8.073 | 8.072 | 0.000 | 0.000 | +0.169 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q | 33.790 | 33.868 | 7.211 | 14.056 | 12.600 | +0.2% | yes |
| 3 | CLK fall | CLK fall, master holds (D = Q) |  | 12.551 | 12.231 | 12.229 | 0.000 | 0.000 | -2.6% | yes |
| 4 | D fall | D fall, CLK low (master flips) |  | 10.334 | 10.213 | 10.212 | 0.000 | 0.000 | -1.2% | yes |
| 5 | D rise | D rise, CLK low (master flips) |  | 7.832 | 8.073 | 8.072 | 0.000 | 0.000 | +0.241 fJ | yes |
| 6 | CLK rise | CLK rise, Q unchanged |  | 7.690 | 7.449 | 7.448 | 0.000 | 0.000 | -0.241 fJ | yes |
| 7 | D fall | D fall, CLK high |  | 2.718 | 2.765 | 2.764 | 0.000 | 0.000 | +0.047 fJ | yes |
| 8 | CLK fall | CLK fall, master flips (D != Q) |  | 20.238 | 19.887 | 19.886 | 0.000 | 0.000 | -1.7% | yes |
| 9 | CLK rise | CLK rise, Q falls | Q | 21.889 | 21.932 | 7.211 | 14.720 | 0.000 | +0.2% | yes |
| 10 | D rise | D rise, CLK high |  | 0.216 | 0.269 | 0.267 | 0.000 | 0.000 | +0.053 fJ | yes |
| 11 | D fall | D fall, CLK high |  | 2.721 | 2.765 | 2.764 | 0.000 | 0.000 | +0.044 fJ | yes |
| 12 | CLK fall | CLK fall, master holds (D toggled twice) |  | 12.572 | 12.296 | 12.295 | 0.000 | 0.000 | -2.2% | yes |
| 13 | D rise | D rise, CLK low (master flips) |  | 8.038 | 8.073 | 8.072 | 0.000 | 0.000 | +0.035 fJ | yes |
| 14 | CLK rise | CLK rise, Q rises | Q | 33.756 | 33.868 | 7.211 | 14.056 | 12.600 | +0.3% | yes |
| 15 | RESET_B fall | async assert, Q falls, CLK high | Q | 29.946 | 29.886 | 2.609 | 27.276 | 0.000 | -0.2% | yes |
| 16 | RESET_B rise | async release, CLK high, D 1 |  | -1.396 | -1.344 | -1.345 | 0.000 | 0.000 | +0.052 fJ | yes |
| 17 | CLK fall | CLK fall, master flips (D != Q) |  | 20.149 | 19.887 | 19.886 | 0.000 | 0.000 | -1.3% | yes |
| 18 | RESET_B fall | async assert, Q held, master cleared (CLK low, D 1) |  | 13.389 | 13.456 | 13.455 | 0.000 | 0.000 | +0.5% | yes |
| 19 | RESET_B rise | async release, CLK low, D 1 (master flips) |  | 6.424 | 6.643 | 6.642 | 0.000 | 0.000 | +0.219 fJ | yes |
| 20 | CLK rise | CLK rise, Q rises | Q | 33.759 | 33.868 | 7.211 | 14.056 | 12.600 | +0.3% | yes |
| 21 | CLK fall | CLK fall, master holds (D = Q) |  | 12.551 | 12.231 | 12.229 | 0.000 | 0.000 | -2.6% | yes |
| 22 | RESET_B fall | async assert, Q falls, CLK low | Q | 29.676 | 29.886 | 2.609 | 27.276 | 0.000 | +0.7% | yes |
| 23 | CLK rise | CLK rise, in reset (D 1) |  | 7.608 | 7.214 | 7.213 | 0.000 | 0.000 | -0.394 fJ | yes |
| 24 | CLK fall | CLK fall, in reset (D 1, master held cleared) |  | 12.231 | 12.296 | 12.295 | 0.000 | 0.000 | +0.5% | yes |
| 25 | D fall | D fall, CLK low, in reset |  | 1.202 | 1.202 | 1.201 | 0.000 | 0.000 | -0.000 fJ | yes |
| 26 | RESET_B rise | async release, CLK low, D 0 |  | -2.543 | -2.520 | -2.521 | 0.000 | 0.000 | +0.023 fJ | yes |
| 27 | RESET_B fall | async assert, Q held (CLK low, D 0) |  | 2.575 | 2.610 | 2.609 | 0.000 | 0.000 | +0.035 fJ | yes |

Cycle: metered 345.275 fJ, booked per edge 344.558 fJ, OpenSTA convention 344.558 fJ: -0.21% (within 2%).

## sg13g2_dlhq_1, slew 137 ps, Q 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.370 | 9.177 | 9.176 | 0.000 | 0.000 | -0.193 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.464 | 1.159 | 1.158 | 0.000 | 0.000 | -0.305 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 42.391 | 42.404 | 5.325 | 12.166 | 24.912 | +0.0% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 19.569 | 19.808 | 4.951 | 14.856 | 0.000 | +1.2% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 40.198 | 40.423 | 1.158 | 14.352 | 24.912 | +0.6% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.385 | 9.177 | 9.176 | 0.000 | 0.000 | -0.208 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 5.444 | 5.326 | 5.325 | 0.000 | 0.000 | -0.118 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 8.931 | 9.177 | 9.176 | 0.000 | 0.000 | +0.246 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.291 | 4.952 | 4.951 | 0.000 | 0.000 | -0.339 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 18.421 | 18.403 | 5.325 | 13.077 | 0.000 | -0.1% | yes |

Cycle: metered 160.463 fJ, booked per edge 160.005 fJ, OpenSTA convention 160.005 fJ: -0.29% (within 2%).

## sg13g2_dlhq_1, slew 410 ps, Q 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.970 | 9.778 | 9.777 | 0.000 | 0.000 | -0.191 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.953 | 1.633 | 1.632 | 0.000 | 0.000 | -0.320 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 79.935 | 80.036 | 5.887 | 12.228 | 61.920 | +0.1% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 20.078 | 20.373 | 5.482 | 14.890 | 0.000 | +1.5% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 77.739 | 78.013 | 1.632 | 14.460 | 61.920 | +0.4% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.990 | 9.778 | 9.777 | 0.000 | 0.000 | -0.212 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 6.011 | 5.888 | 5.887 | 0.000 | 0.000 | -0.123 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 9.535 | 9.778 | 9.777 | 0.000 | 0.000 | +0.243 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.811 | 5.483 | 5.482 | 0.000 | 0.000 | -0.328 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 19.097 | 19.140 | 5.887 | 13.253 | 0.000 | +0.2% | yes |

Cycle: metered 240.119 fJ, booked per edge 239.901 fJ, OpenSTA convention 239.901 fJ: -0.09% (within 2%).

## sg13g2_dlhq_1, slew 20 ps, Q 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.572 | 9.377 | 9.376 | 0.000 | 0.000 | -0.196 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.603 | 1.341 | 1.340 | 0.000 | 0.000 | -0.261 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 30.438 | 30.399 | 5.596 | 12.202 | 12.600 | -0.1% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 19.651 | 19.879 | 5.012 | 14.866 | 0.000 | +1.2% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 28.021 | 28.244 | 1.340 | 14.303 | 12.600 | +0.8% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.571 | 9.377 | 9.376 | 0.000 | 0.000 | -0.195 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 5.730 | 5.597 | 5.596 | 0.000 | 0.000 | -0.133 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 9.119 | 9.377 | 9.376 | 0.000 | 0.000 | +0.257 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.359 | 5.013 | 5.012 | 0.000 | 0.000 | -0.346 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 18.546 | 18.505 | 5.596 | 12.909 | 0.000 | -0.2% | yes |

Cycle: metered 137.610 fJ, booked per edge 137.108 fJ, OpenSTA convention 137.108 fJ: -0.36% (within 2%).

## sg13g2_dlhq_1, slew 56 ps, Q 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | GATE fall | gate close, Q = D |  | 9.388 | 9.263 | 9.262 | 0.000 | 0.000 | -0.124 fJ | yes |
| 1 | D rise | D rise, latch closed |  | 1.456 | 1.240 | 1.239 | 0.000 | 0.000 | -0.216 fJ | yes |
| 2 | GATE rise | gate open, Q rises | Q | 30.135 | 30.193 | 5.455 | 12.137 | 12.600 | +0.2% | yes |
| 3 | D fall | D fall, latch open, Q falls | Q | 19.487 | 19.771 | 4.960 | 14.810 | 0.000 | +1.5% | yes |
| 4 | D rise | D rise, latch open, Q rises | Q | 27.816 | 28.106 | 1.239 | 14.266 | 12.600 | +1.0% | yes |
| 5 | GATE fall | gate close, Q = D |  | 9.398 | 9.263 | 9.262 | 0.000 | 0.000 | -0.135 fJ | yes |
| 6 | GATE rise | gate open, Q unchanged |  | 5.503 | 5.456 | 5.455 | 0.000 | 0.000 | -0.047 fJ | yes |
| 7 | GATE fall | gate close, Q = D |  | 8.946 | 9.263 | 9.262 | 0.000 | 0.000 | +0.317 fJ | yes |
| 8 | D fall | D fall, latch closed |  | 5.250 | 4.961 | 4.960 | 0.000 | 0.000 | -0.289 fJ | yes |
| 9 | GATE rise | gate open, Q falls | Q | 18.331 | 18.376 | 5.455 | 12.920 | 0.000 | +0.2% | yes |

Cycle: metered 135.709 fJ, booked per edge 135.893 fJ, OpenSTA convention 135.893 fJ: +0.14% (within 2%).

## sg13g2_lgcp_1, slew 137 ps, GCLK 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 2.758 | 2.783 | 2.782 | 0.000 | 0.000 | +0.025 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.746 | 11.763 | 11.762 | 0.000 | 0.000 | +0.1% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.063 | 7.743 | 7.742 | 0.000 | 0.000 | -0.320 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 35.817 | 35.755 | 2.782 | 8.060 | 24.912 | -0.2% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.602 | 17.575 | 11.762 | 5.813 | 0.000 | -0.2% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 35.420 | 35.755 | 2.782 | 8.060 | 24.912 | +0.9% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.320 | 1.990 | 1.989 | 0.000 | 0.000 | -0.331 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.445 | 28.485 | 22.671 | 5.813 | 0.000 | +0.1% | yes |
| 8 | CLK rise | CLK rise, gated |  | 2.949 | 2.783 | 2.782 | 0.000 | 0.000 | -0.166 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.947 | -1.906 | -1.907 | 0.000 | 0.000 | +0.041 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 19.752 | 19.827 | 19.826 | 0.000 | 0.000 | +0.4% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.470 | 13.515 | 13.514 | 0.000 | 0.000 | +0.3% | yes |

Cycle: metered 176.397 fJ, booked per edge 176.067 fJ, OpenSTA convention 176.067 fJ: -0.19% (within 2%).

## sg13g2_lgcp_1, slew 410 ps, GCLK 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.321 | 3.352 | 3.351 | 0.000 | 0.000 | +0.032 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 12.356 | 12.377 | 12.376 | 0.000 | 0.000 | +0.2% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.093 | 7.831 | 7.830 | 0.000 | 0.000 | -0.262 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 73.568 | 73.508 | 3.351 | 8.236 | 61.920 | -0.1% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 18.696 | 18.718 | 12.376 | 6.342 | 0.000 | +0.1% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 73.171 | 73.508 | 3.351 | 8.236 | 61.920 | +0.5% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.320 | 1.998 | 1.997 | 0.000 | 0.000 | -0.322 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 29.369 | 29.513 | 23.170 | 6.342 | 0.000 | +0.5% | yes |
| 8 | CLK rise | CLK rise, gated |  | 3.515 | 3.352 | 3.351 | 0.000 | 0.000 | -0.162 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.959 | -1.918 | -1.919 | 0.000 | 0.000 | +0.041 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 20.286 | 20.402 | 20.401 | 0.000 | 0.000 | +0.6% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.572 | 13.640 | 13.639 | 0.000 | 0.000 | +0.5% | yes |

Cycle: metered 256.308 fJ, booked per edge 256.281 fJ, OpenSTA convention 256.281 fJ: -0.01% (within 2%).

## sg13g2_lgcp_1, slew 20 ps, GCLK 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.056 | 3.071 | 3.070 | 0.000 | 0.000 | +0.015 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.987 | 12.006 | 12.005 | 0.000 | 0.000 | +0.2% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.363 | 7.985 | 7.984 | 0.000 | 0.000 | -0.377 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 23.985 | 23.904 | 3.070 | 8.232 | 12.600 | -0.3% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.991 | 17.937 | 12.005 | 5.931 | 0.000 | -0.3% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 23.592 | 23.904 | 3.070 | 8.232 | 12.600 | +1.3% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.320 | 2.014 | 2.013 | 0.000 | 0.000 | -0.307 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.911 | 28.896 | 22.964 | 5.931 | 0.000 | -0.1% | yes |
| 8 | CLK rise | CLK rise, gated |  | 3.245 | 3.071 | 3.070 | 0.000 | 0.000 | -0.173 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.920 | -1.884 | -1.885 | 0.000 | 0.000 | +0.036 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 20.176 | 20.194 | 20.193 | 0.000 | 0.000 | +0.1% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.657 | 13.688 | 13.687 | 0.000 | 0.000 | +0.2% | yes |

Cycle: metered 155.363 fJ, booked per edge 154.786 fJ, OpenSTA convention 154.786 fJ: -0.37% (within 2%).

## sg13g2_lgcp_1, slew 56 ps, GCLK 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 2.818 | 2.922 | 2.921 | 0.000 | 0.000 | +0.104 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.771 | 11.870 | 11.869 | 0.000 | 0.000 | +0.8% | yes |
| 2 | GATE rise | gate open, CLK low (latch flips) |  | 8.217 | 7.888 | 7.887 | 0.000 | 0.000 | -0.329 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 23.603 | 23.617 | 2.921 | 8.095 | 12.600 | +0.1% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.614 | 17.650 | 11.869 | 5.780 | 0.000 | +0.2% | yes |
| 5 | CLK rise | CLK rise, GCLK rises | GCLK | 23.209 | 23.617 | 2.921 | 8.095 | 12.600 | +1.8% | yes |
| 6 | GATE fall | gate close, CLK high (latch holds) |  | 2.320 | 2.001 | 2.000 | 0.000 | 0.000 | -0.319 fJ | yes |
| 7 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.517 | 28.596 | 22.815 | 5.780 | 0.000 | +0.3% | yes |
| 8 | CLK rise | CLK rise, gated |  | 3.008 | 2.922 | 2.921 | 0.000 | 0.000 | -0.086 fJ | yes |
| 9 | GATE rise | gate open, CLK high (latch holds) |  | -1.933 | -1.893 | -1.894 | 0.000 | 0.000 | +0.041 fJ | yes |
| 10 | CLK fall | CLK fall, latch flips, GCLK held |  | 19.886 | 20.012 | 20.011 | 0.000 | 0.000 | +0.6% | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.566 | 13.618 | 13.617 | 0.000 | 0.000 | +0.4% | yes |

Cycle: metered 152.594 fJ, booked per edge 152.822 fJ, OpenSTA convention 152.822 fJ: +0.15% (within 2%).

## sg13g2_slgcp_1, slew 137 ps, GCLK 17.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.103 | 3.128 | 3.127 | 0.000 | 0.000 | +0.025 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.029 | 11.048 | 11.047 | 0.000 | 0.000 | +0.2% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 8.826 | 8.507 | 8.506 | 0.000 | 0.000 | -0.319 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 36.052 | 35.984 | 3.127 | 7.944 | 24.912 | -0.2% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.075 | 17.068 | 11.047 | 6.020 | 0.000 | -0.0% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.334 | -0.346 | -0.347 | 0.000 | 0.000 | -0.012 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.869 | 1.868 | 0.000 | 0.000 | -0.312 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 35.660 | 35.984 | 3.127 | 7.944 | 24.912 | +0.9% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 4.681 | 4.694 | 4.692 | 0.000 | 0.000 | +0.013 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 27.206 | 27.239 | 21.217 | 6.020 | 0.000 | +0.1% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.634 | 8.022 | 8.021 | 0.000 | 0.000 | +0.388 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.899 | 13.917 | 13.916 | 0.000 | 0.000 | +0.1% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.286 | 3.128 | 3.127 | 0.000 | 0.000 | -0.158 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.578 | 0.637 | 0.636 | 0.000 | 0.000 | +0.059 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 18.590 | 18.607 | 18.606 | 0.000 | 0.000 | +0.1% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.266 | 15.270 | 15.269 | 0.000 | 0.000 | +0.0% | yes |

Cycle: metered 204.732 fJ, booked per edge 204.755 fJ, OpenSTA convention 204.755 fJ: +0.01% (within 2%).

## sg13g2_slgcp_1, slew 410 ps, GCLK 43.0 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.674 | 3.706 | 3.705 | 0.000 | 0.000 | +0.031 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.649 | 11.669 | 11.668 | 0.000 | 0.000 | +0.2% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 9.057 | 8.783 | 8.782 | 0.000 | 0.000 | -0.274 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 73.813 | 73.749 | 3.705 | 8.123 | 61.920 | -0.1% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 18.176 | 18.215 | 11.668 | 6.546 | 0.000 | +0.2% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.331 | -0.346 | -0.347 | 0.000 | 0.000 | -0.015 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.881 | 1.880 | 0.000 | 0.000 | -0.299 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 73.409 | 73.749 | 3.705 | 8.123 | 61.920 | +0.5% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 5.173 | 5.191 | 5.190 | 0.000 | 0.000 | +0.018 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 28.294 | 28.431 | 21.884 | 6.546 | 0.000 | +0.5% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.943 | 8.274 | 8.273 | 0.000 | 0.000 | +0.331 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 14.304 | 14.329 | 14.328 | 0.000 | 0.000 | +0.2% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.857 | 3.706 | 3.705 | 0.000 | 0.000 | -0.151 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.966 | 1.034 | 1.033 | 0.000 | 0.000 | +0.068 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 19.150 | 19.182 | 19.181 | 0.000 | 0.000 | +0.2% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.388 | 15.417 | 15.416 | 0.000 | 0.000 | +0.2% | yes |

Cycle: metered 286.702 fJ, booked per edge 286.970 fJ, OpenSTA convention 286.970 fJ: +0.09% (within 2%).

## sg13g2_slgcp_1, slew 20 ps, GCLK 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.402 | 3.417 | 3.416 | 0.000 | 0.000 | +0.015 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.258 | 11.276 | 11.275 | 0.000 | 0.000 | +0.2% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 9.060 | 8.682 | 8.681 | 0.000 | 0.000 | -0.378 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 24.215 | 24.129 | 3.416 | 8.111 | 12.600 | -0.4% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.457 | 17.422 | 11.275 | 6.146 | 0.000 | -0.2% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.334 | -0.346 | -0.347 | 0.000 | 0.000 | -0.012 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.854 | 1.853 | 0.000 | 0.000 | -0.327 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 23.826 | 24.129 | 3.416 | 8.111 | 12.600 | +1.3% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 4.733 | 4.748 | 4.747 | 0.000 | 0.000 | +0.015 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 27.585 | 27.572 | 21.425 | 6.146 | 0.000 | -0.0% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.871 | 8.248 | 8.247 | 0.000 | 0.000 | +0.377 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 14.044 | 14.058 | 14.057 | 0.000 | 0.000 | +0.1% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.583 | 3.417 | 3.416 | 0.000 | 0.000 | -0.166 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.763 | 0.817 | 0.816 | 0.000 | 0.000 | +0.054 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 18.966 | 18.964 | 18.963 | 0.000 | 0.000 | -0.0% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.420 | 15.419 | 15.418 | 0.000 | 0.000 | -0.0% | yes |

Cycle: metered 184.032 fJ, booked per edge 183.807 fJ, OpenSTA convention 183.807 fJ: -0.12% (within 2%).

## sg13g2_slgcp_1, slew 56 ps, GCLK 8.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | CLK rise | CLK rise, gated |  | 3.162 | 3.267 | 3.266 | 0.000 | 0.000 | +0.105 fJ | yes |
| 1 | CLK fall | CLK fall, gated |  | 11.047 | 11.150 | 11.149 | 0.000 | 0.000 | +0.9% | yes |
| 2 | SCE rise | scan enable rise, CLK low (latch flips) |  | 8.930 | 8.604 | 8.603 | 0.000 | 0.000 | -0.326 fJ | yes |
| 3 | CLK rise | CLK rise, GCLK rises | GCLK | 23.832 | 23.841 | 3.266 | 7.974 | 12.600 | +0.0% | yes |
| 4 | CLK fall | CLK fall, GCLK falls | GCLK | 17.082 | 17.141 | 11.149 | 5.991 | 0.000 | +0.3% | yes |
| 5 | GATE rise | gate open, CLK low, SCE high (latch holds) |  | -0.334 | -0.346 | -0.347 | 0.000 | 0.000 | -0.012 fJ | yes |
| 6 | SCE fall | scan enable fall, CLK low, GATE high (latch holds) |  | 2.181 | 1.860 | 1.859 | 0.000 | 0.000 | -0.322 fJ | yes |
| 7 | CLK rise | CLK rise, GCLK rises | GCLK | 23.442 | 23.841 | 3.266 | 7.974 | 12.600 | +1.7% | yes |
| 8 | GATE fall | gate close, CLK high (latch holds) |  | 4.632 | 4.700 | 4.699 | 0.000 | 0.000 | +0.067 fJ | yes |
| 9 | CLK fall | CLK fall, GCLK falls, latch flips | GCLK | 27.202 | 27.291 | 21.299 | 5.991 | 0.000 | +0.3% | yes |
| 10 | GATE rise | gate open, CLK low (latch flips) |  | 7.752 | 8.152 | 8.151 | 0.000 | 0.000 | +0.400 fJ | yes |
| 11 | GATE fall | gate close, CLK low (latch flips) |  | 13.936 | 13.984 | 13.982 | 0.000 | 0.000 | +0.3% | yes |
| 12 | CLK rise | CLK rise, gated |  | 3.343 | 3.267 | 3.266 | 0.000 | 0.000 | -0.076 fJ | yes |
| 13 | SCE rise | scan enable rise, CLK high (latch holds) |  | 0.618 | 0.724 | 0.723 | 0.000 | 0.000 | +0.105 fJ | yes |
| 14 | CLK fall | CLK fall, latch flips, GCLK held |  | 18.700 | 18.787 | 18.786 | 0.000 | 0.000 | +0.5% | yes |
| 15 | SCE fall | scan enable fall, CLK low (latch flips) |  | 15.337 | 15.358 | 15.357 | 0.000 | 0.000 | +0.1% | yes |

Cycle: metered 180.863 fJ, booked per edge 181.620 fJ, OpenSTA convention 181.620 fJ: +0.42% (within 2%).

## sg13g2_sdfbbp_1, slew 137 ps, Q 17.3 fF, Q_N 7.1 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.136 | 3.175 | 3.173 | 0.000 | 0.000 | +0.039 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.133 | 9.437 | 9.435 | 0.000 | 0.000 | +0.303 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 54.056 | 54.022 | 7.337 | 21.771 | 24.912 | -0.1% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 11.967 | 11.629 | 11.627 | 0.000 | 0.000 | -2.8% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 11.921 | 11.923 | 11.921 | 0.000 | 0.000 | +0.0% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 37.615 | 37.581 | 7.337 | 20.018 | 10.224 | -0.1% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.846 | 0.895 | 0.893 | 0.000 | 0.000 | +0.049 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.332 | 19.922 | 19.920 | 0.000 | 0.000 | -2.0% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 54.007 | 54.022 | 7.337 | 21.771 | 24.912 | +0.0% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 11.973 | 11.629 | 11.627 | 0.000 | 0.000 | -2.9% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.377 | 14.826 | 14.824 | 0.000 | 0.000 | -3.6% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.599 | 1.543 | 1.541 | 0.000 | 0.000 | -0.056 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.275 | 5.103 | 5.101 | 0.000 | 0.000 | -0.172 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 37.558 | 37.581 | 7.337 | 20.018 | 10.224 | +0.1% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 64.446 | 64.628 | 3.802 | 35.911 | 24.912 | +0.3% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.727 | -3.740 | -3.742 | 0.000 | 0.000 | -0.014 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.157 | 20.764 | 20.762 | 0.000 | 0.000 | -1.9% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.134 | 9.162 | 9.160 | 0.000 | 0.000 | +0.028 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.546 | 1.773 | 1.772 | 0.000 | 0.000 | +0.227 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 38.516 | 38.630 | -5.727 | 34.131 | 10.224 | +0.3% | yes |

Cycle: metered 405.867 fJ, booked per edge 404.503 fJ, OpenSTA convention 404.503 fJ: -0.34% (within 2%).

## sg13g2_sdfbbp_1, slew 410 ps, Q 43.0 fF, Q_N 3.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.377 | 3.422 | 3.420 | 0.000 | 0.000 | +0.044 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.224 | 9.541 | 9.539 | 0.000 | 0.000 | +0.317 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 91.773 | 91.801 | 7.995 | 21.884 | 61.920 | +0.0% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 12.639 | 12.309 | 12.307 | 0.000 | 0.000 | -2.6% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 12.249 | 12.251 | 12.249 | 0.000 | 0.000 | +0.0% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 32.672 | 32.717 | 7.995 | 19.968 | 4.752 | +0.1% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.910 | 0.946 | 0.944 | 0.000 | 0.000 | +0.036 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.888 | 20.498 | 20.496 | 0.000 | 0.000 | -1.9% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 91.726 | 91.801 | 7.995 | 21.884 | 61.920 | +0.1% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 12.645 | 12.309 | 12.307 | 0.000 | 0.000 | -2.7% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.363 | 14.861 | 14.859 | 0.000 | 0.000 | -3.3% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.609 | 1.567 | 1.565 | 0.000 | 0.000 | -0.042 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.676 | 5.514 | 5.512 | 0.000 | 0.000 | -0.162 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 32.608 | 32.717 | 7.995 | 19.968 | 4.752 | +0.3% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 101.343 | 101.669 | 3.797 | 35.949 | 61.920 | +0.3% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.727 | -3.738 | -3.740 | 0.000 | 0.000 | -0.012 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.894 | 21.519 | 21.517 | 0.000 | 0.000 | -1.7% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.448 | 9.496 | 9.494 | 0.000 | 0.000 | +0.048 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.637 | 1.859 | 1.857 | 0.000 | 0.000 | +0.222 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 33.124 | 33.303 | -5.414 | 33.962 | 4.752 | +0.5% | yes |

Cycle: metered 507.078 fJ, booked per edge 506.361 fJ, OpenSTA convention 506.361 fJ: -0.14% (within 2%).

## sg13g2_sdfbbp_1, slew 20 ps, Q 8.8 fF, Q_N 1.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.306 | 3.339 | 3.337 | 0.000 | 0.000 | +0.033 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.331 | 9.623 | 9.621 | 0.000 | 0.000 | +0.293 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 41.771 | 41.737 | 7.676 | 21.459 | 12.600 | -0.1% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 12.232 | 11.887 | 11.885 | 0.000 | 0.000 | -2.8% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 12.050 | 12.049 | 12.047 | 0.000 | 0.000 | -0.0% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 30.091 | 30.058 | 7.676 | 19.903 | 2.477 | -0.1% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.993 | 1.038 | 1.036 | 0.000 | 0.000 | +0.044 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.687 | 20.256 | 20.254 | 0.000 | 0.000 | -2.1% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 41.724 | 41.737 | 7.676 | 21.459 | 12.600 | +0.0% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 12.240 | 11.887 | 11.885 | 0.000 | 0.000 | -2.9% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.472 | 14.921 | 14.919 | 0.000 | 0.000 | -3.6% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.591 | 1.520 | 1.518 | 0.000 | 0.000 | -0.071 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.304 | 5.128 | 5.126 | 0.000 | 0.000 | -0.176 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 30.047 | 30.058 | 7.676 | 19.903 | 2.477 | +0.0% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 52.862 | 52.965 | 3.851 | 36.512 | 12.600 | +0.2% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.728 | -3.741 | -3.743 | 0.000 | 0.000 | -0.013 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.412 | 21.007 | 21.005 | 0.000 | 0.000 | -1.9% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.330 | 9.354 | 9.352 | 0.000 | 0.000 | +0.024 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.775 | 2.000 | 1.998 | 0.000 | 0.000 | +0.226 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 30.755 | 30.863 | -5.624 | 34.008 | 2.477 | +0.4% | yes |

Cycle: metered 349.244 fJ, booked per edge 347.686 fJ, OpenSTA convention 347.686 fJ: -0.45% (within 2%).

## sg13g2_sdfbbp_1, slew 56 ps, Q 8.8 fF, Q_N 1.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_B rise | async release (RESET_B), CLK low, D 0 |  | 3.188 | 3.260 | 3.258 | 0.000 | 0.000 | +0.072 fJ | yes |
| 1 | D rise | D rise, CLK low (master flips) |  | 9.239 | 9.549 | 9.547 | 0.000 | 0.000 | +0.310 fJ | yes |
| 2 | CLK rise | CLK rise, Q rises | Q Q_N | 41.521 | 41.596 | 7.502 | 21.492 | 12.600 | +0.2% | yes |
| 3 | CLK fall | CLK fall, master holds |  | 12.008 | 11.747 | 11.745 | 0.000 | 0.000 | -2.2% | yes |
| 4 | SCE rise | scan enable rise, CLK low, SCD != D (master flips) |  | 11.932 | 11.979 | 11.977 | 0.000 | 0.000 | +0.4% | yes |
| 5 | CLK rise | CLK rise, Q falls (scan data) | Q Q_N | 29.774 | 29.832 | 7.502 | 19.852 | 2.477 | +0.2% | yes |
| 6 | SCD rise | scan data rise, CLK high |  | 0.913 | 0.978 | 0.976 | 0.000 | 0.000 | +0.065 fJ | yes |
| 7 | CLK fall | CLK fall, master flips (SCD != Q) |  | 20.446 | 20.092 | 20.090 | 0.000 | 0.000 | -1.7% | yes |
| 8 | CLK rise | CLK rise, Q rises (scan data) | Q Q_N | 41.473 | 41.596 | 7.502 | 21.492 | 12.600 | +0.3% | yes |
| 9 | CLK fall | CLK fall, master holds |  | 12.015 | 11.747 | 11.745 | 0.000 | 0.000 | -2.2% | yes |
| 10 | SCD fall | scan data fall, CLK low (master flips) |  | 15.429 | 14.883 | 14.881 | 0.000 | 0.000 | -3.5% | yes |
| 11 | D fall | D fall, CLK low, scan selected |  | 1.594 | 1.528 | 1.526 | 0.000 | 0.000 | -0.066 fJ | yes |
| 12 | SCE fall | scan enable fall, CLK low, D = SCD |  | 5.230 | 5.096 | 5.094 | 0.000 | 0.000 | -0.134 fJ | yes |
| 13 | CLK rise | CLK rise, Q falls | Q Q_N | 29.723 | 29.832 | 7.502 | 19.852 | 2.477 | +0.4% | yes |
| 14 | SET_B fall | async set, Q rises, CLK high | Q Q_N | 52.460 | 52.584 | 3.829 | 36.153 | 12.600 | +0.2% | yes |
| 15 | SET_B rise | async set release, CLK high |  | -3.728 | -3.741 | -3.743 | 0.000 | 0.000 | -0.014 fJ | yes |
| 16 | CLK fall | CLK fall, master flips (D != Q) |  | 21.179 | 20.867 | 20.865 | 0.000 | 0.000 | -1.5% | yes |
| 17 | SET_B fall | async set, Q held, master set (CLK low, D 0) |  | 9.194 | 9.261 | 9.259 | 0.000 | 0.000 | +0.066 fJ | yes |
| 18 | SET_B rise | async set release, CLK low, D 0 (master flips) |  | 1.639 | 1.904 | 1.902 | 0.000 | 0.000 | +0.264 fJ | yes |
| 19 | RESET_B fall | async reset, Q falls, CLK low | Q Q_N | 30.620 | 30.770 | -5.680 | 33.971 | 2.477 | +0.5% | yes |

Cycle: metered 345.852 fJ, booked per edge 345.359 fJ, OpenSTA convention 345.359 fJ: -0.14% (within 2%).

## sg13g2_inv_1, slew 137 ps, Y 5.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -1.250 | -1.232 | 0.000 | -1.232 | 0.000 | +0.018 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 11.971 | 11.988 | 0.000 | 4.356 | 7.632 | +0.1% | yes |

Cycle: metered 10.721 fJ, booked per edge 10.756 fJ, OpenSTA convention 10.756 fJ: +0.33% (within 2%).

## sg13g2_inv_1, slew 410 ps, Y 12.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -0.836 | -0.790 | 0.000 | -0.790 | 0.000 | +0.046 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 23.079 | 23.122 | 0.000 | 4.834 | 18.288 | +0.2% | yes |

Cycle: metered 22.243 fJ, booked per edge 22.332 fJ, OpenSTA convention 22.332 fJ: +0.40% (within 2%).

## sg13g2_inv_1, slew 20 ps, Y 3.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -1.057 | -1.055 | 0.000 | -1.055 | 0.000 | +0.002 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 9.841 | 9.845 | 0.000 | 4.445 | 5.400 | +0.004 fJ | yes |

Cycle: metered 8.784 fJ, booked per edge 8.791 fJ, OpenSTA convention 8.791 fJ: +0.07% (within 2%).

## sg13g2_inv_1, slew 56 ps, Y 3.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A rise | A rise, Y falls | Y | -1.263 | -1.260 | 0.000 | -1.261 | 0.000 | +0.003 fJ | yes |
| 1 | A fall | A fall, Y rises | Y | 9.685 | 9.688 | 0.000 | 4.288 | 5.400 | +0.003 fJ | yes |

Cycle: metered 8.422 fJ, booked per edge 8.428 fJ, OpenSTA convention 8.428 fJ: +0.07% (within 2%).

## sg13g2_nand2_1, slew 137 ps, Y 5.3 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 12.722 | 12.740 | 2.909 | 2.199 | 7.632 | +0.1% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.747 | -0.729 | -2.218 | 1.489 | 0.000 | +0.017 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 14.568 | 14.538 | 2.319 | 4.587 | 7.632 | -0.2% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.909 | 2.909 | 2.909 | 0.000 | 0.000 | -0.000 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.747 | -0.729 | -2.218 | 1.489 | 0.000 | +0.017 fJ | yes |

Cycle: metered 26.402 fJ, booked per edge 26.425 fJ, OpenSTA convention 26.425 fJ: +0.09% (within 2%).

## sg13g2_nand2_1, slew 410 ps, Y 12.7 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 23.760 | 23.804 | 2.909 | 2.607 | 18.288 | +0.2% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.389 | -0.347 | -2.218 | 1.870 | 0.000 | +0.042 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 25.583 | 25.594 | 2.311 | 4.994 | 18.288 | +0.0% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.910 | 2.909 | 2.909 | 0.000 | 0.000 | -0.001 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.389 | -0.347 | -2.218 | 1.870 | 0.000 | +0.042 fJ | yes |

Cycle: metered 49.171 fJ, booked per edge 49.309 fJ, OpenSTA convention 49.309 fJ: +0.28% (within 2%).

## sg13g2_nand2_1, slew 20 ps, Y 3.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 10.719 | 10.721 | 2.909 | 2.412 | 5.400 | +0.0% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.502 | -0.500 | -2.218 | 1.718 | 0.000 | +0.003 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 12.518 | 12.469 | 2.373 | 4.696 | 5.400 | -0.4% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.909 | 2.909 | 2.909 | 0.000 | 0.000 | +0.000 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.502 | -0.500 | -2.218 | 1.718 | 0.000 | +0.003 fJ | yes |

Cycle: metered 22.838 fJ, booked per edge 22.796 fJ, OpenSTA convention 22.796 fJ: -0.18% (within 2%).

## sg13g2_nand2_1, slew 56 ps, Y 3.8 fF

| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | A fall | A fall, Y rises | Y | 10.502 | 10.505 | 2.909 | 2.195 | 5.400 | +0.0% | yes |
| 1 | A rise | A rise, Y falls | Y | -0.723 | -0.720 | -2.218 | 1.498 | 0.000 | +0.003 fJ | yes |
| 2 | B fall | B fall, Y rises | Y | 12.354 | 12.322 | 2.349 | 4.573 | 5.400 | -0.3% | yes |
| 3 | A fall | A fall, Y held (B low) |  | 2.909 | 2.909 | 2.909 | 0.000 | 0.000 | +0.000 fJ | yes |
| 4 | B rise | B rise, Y held (A low) |  | -2.304 | -2.304 | -2.304 | 0.000 | 0.000 | +0.000 fJ | yes |
| 5 | A rise | A rise, Y falls | Y | -0.723 | -0.720 | -2.218 | 1.498 | 0.000 | +0.003 fJ | yes |

Cycle: metered 22.015 fJ, booked per edge 21.992 fJ, OpenSTA convention 21.992 fJ: -0.10% (within 2%).

## Per-cycle spread of the tables

The largest per-cycle error of each cell over the points above (OpenSTA convention); the ring
bench (scripts/bench.tcl) adds it to its power bound for the cells it maps.

| cell | worst cycle error |
|---|---|
| sg13g2_dfrbp_1 | 0.51% |
| sg13g2_dfrbpq_1 | 0.57% |
| sg13g2_dlhq_1 | 0.36% |
| sg13g2_lgcp_1 | 0.37% |
| sg13g2_slgcp_1 | 0.42% |
| sg13g2_sdfbbp_1 | 0.45% |
| sg13g2_inv_1 | 0.40% |
| sg13g2_nand2_1 | 0.28% |

Summary: every edge and cycle within its bar; worst edge above 10 fJ 3.6%, worst cycle 0.57%.
