# Power tables

Written by `tclsh bin/impulse power-report` from ngspice runs (session cache of
`bin/impulse characterise`); do not edit. Every number is from the SPICE power meter
(`templates/powermeter.sp`) in series with the supply; kit tables are read only to compare.

## Method and convention

- **Meter as an energy meter.** Node y obeys `Cy dV/dt = beta*i - V/Ry` from V(0) = 0, so over any
  window [t1, t2] of a transient the supply energy is exactly
  `E = TM * (V(t2) - V(t1) + Int_t1^t2 V dt / (Ry*Cy))` with `beta = VDD*Cy/TM` (TM = 0.1 ps,
  Cy = 1 pF, Ry = 100 MOhm: one output transition reads ~0.1 V). The leak term is read, not
  neglected (the raw difference would be low by up to `1 - exp(-(t2-t1)/(Ry*Cy))`, 0.04% for a
  40 ns arc window, but the pre-events' charge decaying inside the window makes the raw
  difference meaningless, so the corrected reading is always used).
- **Cross-check.** Every window of every arc, pin and leakage point is also measured as
  `VDD * integ i(v.xmeter.vsense)`; a difference above 1% is an error naming the deck (absolute
  floor 0.02 fJ for near-zero energies: measured 0.007 fJ on a -0.22 fJ nand2_1 point, the
  integral's own resolution). This covers every point of every table, not only two.
- **Output arcs** (`rise_power`/`fall_power`, POWER_7x7ds1): the energy drawn from VDD over the
  window of one output transition (from the related edge's start until the output has settled,
  the arc session's window), minus the related pin's input-pin energy at the same slew, minus
  `C_load*VDD^2` on a rising output (and `C_idle*VDD^2` for another output that rose into its
  1 fF idle load), nothing on a falling one. When n outputs switch in one event (Q and Q_N
  always switch together), the cell's own energy at idle loads (the first load column) is
  shared: each table carries its load-dependent part plus 1/n of the idle part.
- **Input pins** (`passive_POWER_7x1ds1`): the energy drawn from VDD when the pin rises, and
  when it falls, with every output held (the clock toggling with D = Q, D toggling with the
  master transparent, resets toggling with the flop already cleared, ...;
  `held` in lib/impulse/power.tcl; an output that swings 40% of VDD or ends 3% from where it
  started is an error). inv_1 and buf_1 have no held state: their whole energy is in the arcs.
- **Why this sums to the supply energy in OpenSTA** (power/Power.cc): per output transition it
  adds the average of rise_power/fall_power (weighted over the pin's arcs by the related pins'
  densities), `0.5*C*V^2` of switching power, and per input transition the average of the
  pin's rise/fall power (no `when`: duty 1). A rise plus a fall of an output driven by an input
  edge then cost `(E_rise - pin - CV^2) + (E_fall - pin) + 2*pin + CV^2 = E_rise + E_fall`, the
  two measured supply energies; a held toggle costs its measured pin energy. The pin groups carry
  no `when`: the output arcs hold only the excess over the held toggle, so the decomposition holds
  in every state (a `when` on the clock pin over D and Q is mis-weighted by OpenSTA, which treats
  D and Q as independent, e.g. in a divider where D = !Q).
- **Leakage by state**: one deck per history (the first arc's rise and fall stimuli) and pin
  order (clock pins first or last), with one instance per combination of input levels, each
  behind its own meter; the state is labelled by the inputs and the outputs as measured at the
  end (`when` over inputs and outputs), the mean taken where several runs reach the same label
  (they can differ in hidden nodes: "hidden spread"). Leakage is the meter's mean power over
  [200 us, 400 us]; it must agree within 2% with the mean over [100 us, 200 us] (error
  otherwise). 20 us was not enough: a nand2_1 stack node was still settling (6% between the
  two windows); at 400 us the worst difference is shown below. The "early" column is the worst
  ratio of the mean over 20-50 ns after the last edge to the settled value: what a short run
  would have reported. `cell_leakage_power` is the mean over the states found.

## Meter against the current integral in the characterisation sessions

Worst relative difference over every arc and pin window above 2 fJ at the sessions' own step: 2.870%, at sg13g2_dfrbp_1.tt.arc2.fall.s1.l8 p7e (4.45743e-14 J vs 4.33306e-14 J) (reported, not a pass mark: the trapezoidal integral of the sampled current is the coarser of the two there; see the fine-step table below).

## Two points per table (fine step)

Points: slew 0.0966 ns / load 0.0234 pF (0) and 0.6408 ns / 0.108 pF (1), supply energy of the window.
Worst over the energies above 2 fJ: meter vs integral at the fine step 0.033% (limit 1%; below 2 fJ the check is the absolute 0.02 fJ floor); worst change of the meter reading between the characterisation's step and the 5x finer one: 0.773%.

| cell | arc | point | meter (fJ) | integral (fJ) | meter vs integral | step change |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q<-CLK rise | 0 | 58.950 | 58.951 | 0.001% | 0.025% |
| sg13g2_dfrbp_1 | Q<-CLK rise | 1 | 182.195 | 182.194 | 0.001% | 0.086% |
| sg13g2_dfrbp_1 | Q<-CLK fall | 0 | 27.468 | 27.467 | 0.001% | 0.073% |
| sg13g2_dfrbp_1 | Q<-CLK fall | 1 | 29.315 | 29.314 | 0.005% | 0.184% |
| sg13g2_dfrbp_1 | Q_N<-CLK rise | 0 | 59.561 | 59.561 | 0.000% | 0.039% |
| sg13g2_dfrbp_1 | Q_N<-CLK rise | 1 | 183.300 | 183.289 | 0.006% | 0.097% |
| sg13g2_dfrbp_1 | Q_N<-CLK fall | 0 | 26.679 | 26.679 | 0.000% | 0.066% |
| sg13g2_dfrbp_1 | Q_N<-CLK fall | 1 | 28.054 | 28.054 | 0.000% | 0.194% |
| sg13g2_dfrbp_1 | Q<-RESET_B fall | 0 | 35.382 | 35.382 | 0.001% | 0.040% |
| sg13g2_dfrbp_1 | Q<-RESET_B fall | 1 | 36.099 | 36.096 | 0.008% | 0.335% |
| sg13g2_dfrbp_1 | Q_N<-RESET_B rise | 0 | 67.391 | 67.392 | 0.000% | 0.026% |
| sg13g2_dfrbp_1 | Q_N<-RESET_B rise | 1 | 189.992 | 189.992 | 0.000% | 0.101% |
| sg13g2_dfrbp_2 | Q<-CLK rise | 0 | 64.623 | 64.623 | 0.001% | 0.026% |
| sg13g2_dfrbp_2 | Q<-CLK rise | 1 | 188.175 | 188.177 | 0.001% | 0.077% |
| sg13g2_dfrbp_2 | Q<-CLK fall | 0 | 32.897 | 32.897 | 0.001% | 0.073% |
| sg13g2_dfrbp_2 | Q<-CLK fall | 1 | 35.075 | 35.076 | 0.002% | 0.074% |
| sg13g2_dfrbp_2 | Q_N<-CLK rise | 0 | 64.857 | 64.857 | 0.001% | 0.042% |
| sg13g2_dfrbp_2 | Q_N<-CLK rise | 1 | 188.793 | 188.806 | 0.007% | 0.057% |
| sg13g2_dfrbp_2 | Q_N<-CLK fall | 0 | 32.177 | 32.177 | 0.000% | 0.068% |
| sg13g2_dfrbp_2 | Q_N<-CLK fall | 1 | 33.769 | 33.766 | 0.009% | 0.112% |
| sg13g2_dfrbp_2 | Q<-RESET_B fall | 0 | 41.148 | 41.148 | 0.000% | 0.041% |
| sg13g2_dfrbp_2 | Q<-RESET_B fall | 1 | 42.238 | 42.237 | 0.003% | 0.211% |
| sg13g2_dfrbp_2 | Q_N<-RESET_B rise | 0 | 72.797 | 72.798 | 0.001% | 0.029% |
| sg13g2_dfrbp_2 | Q_N<-RESET_B rise | 1 | 195.595 | 195.604 | 0.005% | 0.136% |
| sg13g2_dfrbpq_1 | Q<-CLK rise | 0 | 54.898 | 54.898 | 0.000% | 0.026% |
| sg13g2_dfrbpq_1 | Q<-CLK rise | 1 | 178.074 | 178.073 | 0.001% | 0.068% |
| sg13g2_dfrbpq_1 | Q<-CLK fall | 0 | 21.969 | 21.968 | 0.002% | 0.073% |
| sg13g2_dfrbpq_1 | Q<-CLK fall | 1 | 23.810 | 23.805 | 0.019% | 0.773% |
| sg13g2_dfrbpq_1 | Q<-RESET_B fall | 0 | 29.616 | 29.616 | 0.000% | 0.041% |
| sg13g2_dfrbpq_1 | Q<-RESET_B fall | 1 | 30.254 | 30.252 | 0.004% | 0.261% |
| sg13g2_sdfbbp_1 | Q<-CLK rise | 0 | 62.682 | 62.683 | 0.001% | 0.022% |
| sg13g2_sdfbbp_1 | Q<-CLK rise | 1 | 186.217 | 186.215 | 0.001% | 0.064% |
| sg13g2_sdfbbp_1 | Q<-CLK fall | 0 | 28.724 | 28.725 | 0.005% | 0.059% |
| sg13g2_sdfbbp_1 | Q<-CLK fall | 1 | 30.122 | 30.126 | 0.013% | 0.635% |
| sg13g2_sdfbbp_1 | Q_N<-CLK rise | 0 | 60.864 | 60.865 | 0.002% | 0.031% |
| sg13g2_sdfbbp_1 | Q_N<-CLK rise | 1 | 184.151 | 184.159 | 0.004% | 0.082% |
| sg13g2_sdfbbp_1 | Q_N<-CLK fall | 0 | 30.404 | 30.404 | 0.002% | 0.052% |
| sg13g2_sdfbbp_1 | Q_N<-CLK fall | 1 | 32.133 | 32.134 | 0.003% | 0.491% |
| sg13g2_sdfbbp_1 | Q<-RESET_B fall | 0 | 29.688 | 29.688 | 0.003% | 0.033% |
| sg13g2_sdfbbp_1 | Q<-RESET_B fall | 1 | 30.195 | 30.193 | 0.009% | 0.209% |
| sg13g2_sdfbbp_1 | Q_N<-RESET_B rise | 0 | 61.841 | 61.840 | 0.000% | 0.021% |
| sg13g2_sdfbbp_1 | Q_N<-RESET_B rise | 1 | 184.184 | 184.180 | 0.003% | 0.078% |
| sg13g2_sdfbbp_1 | Q<-SET_B rise | 0 | 66.864 | 66.863 | 0.003% | 0.021% |
| sg13g2_sdfbbp_1 | Q<-SET_B rise | 1 | 190.137 | 190.138 | 0.000% | 0.036% |
| sg13g2_sdfbbp_1 | Q_N<-SET_B fall | 0 | 34.634 | 34.632 | 0.004% | 0.044% |
| sg13g2_sdfbbp_1 | Q_N<-SET_B fall | 1 | 35.769 | 35.768 | 0.005% | 0.341% |
| sg13g2_dlhq_1 | Q<-D rise | 0 | 49.262 | 49.263 | 0.002% | 0.008% |
| sg13g2_dlhq_1 | Q<-D rise | 1 | 172.191 | 172.194 | 0.002% | 0.039% |
| sg13g2_dlhq_1 | Q<-D fall | 0 | 19.850 | 19.849 | 0.004% | 0.019% |
| sg13g2_dlhq_1 | Q<-D fall | 1 | 20.941 | 20.941 | 0.002% | 0.560% |
| sg13g2_dlhq_1 | Q<-GATE rise | 0 | 51.254 | 51.253 | 0.001% | 0.024% |
| sg13g2_dlhq_1 | Q<-GATE rise | 1 | 174.326 | 174.329 | 0.001% | 0.061% |
| sg13g2_dlhq_1 | Q<-GATE fall | 0 | 18.409 | 18.409 | 0.001% | 0.033% |
| sg13g2_dlhq_1 | Q<-GATE fall | 1 | 19.861 | 19.867 | 0.033% | 0.081% |
| sg13g2_dllrq_1 | Q<-D rise | 0 | 49.284 | 49.285 | 0.003% | 0.008% |
| sg13g2_dllrq_1 | Q<-D rise | 1 | 172.264 | 172.265 | 0.000% | 0.016% |
| sg13g2_dllrq_1 | Q<-D fall | 0 | 19.742 | 19.741 | 0.005% | 0.021% |
| sg13g2_dllrq_1 | Q<-D fall | 1 | 20.841 | 20.839 | 0.011% | 0.451% |
| sg13g2_dllrq_1 | Q<-GATE_N rise | 0 | 56.712 | 56.712 | 0.000% | 0.012% |
| sg13g2_dllrq_1 | Q<-GATE_N rise | 1 | 179.934 | 179.930 | 0.002% | 0.027% |
| sg13g2_dllrq_1 | Q<-GATE_N fall | 0 | 22.605 | 22.605 | 0.000% | 0.053% |
| sg13g2_dllrq_1 | Q<-GATE_N fall | 1 | 23.944 | 23.941 | 0.012% | 0.434% |
| sg13g2_dllrq_1 | Q<-RESET_B fall | 0 | 17.382 | 17.382 | 0.001% | 0.026% |
| sg13g2_dllrq_1 | Q<-RESET_B fall | 1 | 17.877 | 17.876 | 0.002% | 0.097% |
| sg13g2_lgcp_1 | GCLK<-CLK rise | 0 | 44.634 | 44.637 | 0.005% | 0.018% |
| sg13g2_lgcp_1 | GCLK<-CLK rise | 1 | 168.117 | 168.119 | 0.001% | 0.032% |
| sg13g2_lgcp_1 | GCLK<-CLK fall | 0 | 17.614 | 17.612 | 0.010% | 0.048% |
| sg13g2_lgcp_1 | GCLK<-CLK fall | 1 | 20.006 | 20.003 | 0.016% | 0.250% |
| sg13g2_slgcp_1 | GCLK<-CLK rise | 0 | 44.861 | 44.863 | 0.005% | 0.017% |
| sg13g2_slgcp_1 | GCLK<-CLK rise | 1 | 168.363 | 168.365 | 0.001% | 0.034% |
| sg13g2_slgcp_1 | GCLK<-CLK fall | 0 | 17.103 | 17.101 | 0.010% | 0.051% |
| sg13g2_slgcp_1 | GCLK<-CLK fall | 1 | 19.504 | 19.503 | 0.006% | 0.267% |
| sg13g2_inv_1 | Y<-A rise | 0 | 38.194 | 38.193 | 0.003% | 0.003% |
| sg13g2_inv_1 | Y<-A rise | 1 | 160.275 | 160.272 | 0.002% | 0.002% |
| sg13g2_inv_1 | Y<-A fall | 0 | -1.004 | -1.002 | 0.116% | 0.126% |
| sg13g2_inv_1 | Y<-A fall | 1 | -0.777 | -0.776 | 0.102% | 0.385% |
| sg13g2_nand2_1 | Y<-A rise | 0 | 39.063 | 39.062 | 0.003% | 0.003% |
| sg13g2_nand2_1 | Y<-A rise | 1 | 161.087 | 161.086 | 0.001% | 0.002% |
| sg13g2_nand2_1 | Y<-A fall | 0 | -0.487 | -0.486 | 0.246% | 0.210% |
| sg13g2_nand2_1 | Y<-A fall | 1 | -0.302 | -0.301 | 0.264% | 0.802% |
| sg13g2_nand2_1 | Y<-B rise | 0 | 40.743 | 40.741 | 0.003% | 0.002% |
| sg13g2_nand2_1 | Y<-B rise | 1 | 162.827 | 162.824 | 0.001% | 0.002% |
| sg13g2_nand2_1 | Y<-B fall | 0 | -0.413 | -0.412 | 0.292% | 0.070% |
| sg13g2_nand2_1 | Y<-B fall | 1 | -0.363 | -0.362 | 0.223% | 0.457% |
| sg13g2_nor2_1 | Y<-A rise | 0 | 41.204 | 41.203 | 0.003% | 0.000% |
| sg13g2_nor2_1 | Y<-A rise | 1 | 163.038 | 163.037 | 0.001% | 0.001% |
| sg13g2_nor2_1 | Y<-A fall | 0 | -0.292 | -0.290 | 0.535% | 0.288% |
| sg13g2_nor2_1 | Y<-A fall | 1 | -0.082 | -0.081 | 1.318% | 3.024% |
| sg13g2_nor2_1 | Y<-B rise | 0 | 39.167 | 39.166 | 0.001% | 0.002% |
| sg13g2_nor2_1 | Y<-B rise | 1 | 161.167 | 161.166 | 0.001% | 0.001% |
| sg13g2_nor2_1 | Y<-B fall | 0 | -0.744 | -0.743 | 0.058% | 0.173% |
| sg13g2_nor2_1 | Y<-B fall | 1 | -0.566 | -0.566 | 0.044% | 0.468% |
| sg13g2_buf_1 | X<-A rise | 0 | 37.364 | 37.365 | 0.003% | 0.007% |
| sg13g2_buf_1 | X<-A rise | 1 | 160.253 | 160.254 | 0.001% | 0.006% |
| sg13g2_buf_1 | X<-A fall | 0 | 7.725 | 7.725 | 0.009% | 0.030% |
| sg13g2_buf_1 | X<-A fall | 1 | 8.849 | 8.848 | 0.006% | 0.103% |

## Energy balance: sg13g2_dfrbp_1 as a divide-by-two

Q_N drives D, RESET_B high, clock slew 0.0966 ns (20-80%), load on Q; ngspice meter over 8 whole
periods after 3; OpenSTA `report_power` on the one-cell netlist with liberty/tt/sg13g2_dfrbp_1.lib,
`create_clock`, `set_input_transition`, `set_load`, D activity 1 per period (scripts/sta_power.tcl).

| period (ns) | load (fF) | ngspice meter (uW) | integral (uW) | STA internal | STA switching | STA leakage | STA total (uW) | STA vs meter |
|---|---|---|---|---|---|---|---|---|
| 4.0 | 10 | 13.948 | 13.936 | 11.931 | 2.110 | 0.00050 | 14.041 | +0.67% |
| 2.0 | 30 | 35.168 | 35.144 | 23.957 | 11.419 | 0.00050 | 35.376 | +0.59% |

## Window phase

The same arc points with the pre-events 1 ns further apart (the window starts after another
settling history, at another absolute time): worst relative change of the supply energy per point.

| cell | arc | worst change |
|---|---|---|
| sg13g2_inv_1 | Y<-A rise | 0.000% |
| sg13g2_inv_1 | Y<-A fall | 0.000% |
| sg13g2_dfrbp_1 | Q<-CLK rise | 0.009% |
| sg13g2_dfrbp_1 | Q<-CLK fall | 0.019% |
| sg13g2_lgcp_1 | GCLK<-CLK rise | 0.000% |

## Output arcs against the kit (ours / kit, every table entry with |kit| >= 1e-4 pJ)

| cell | arc | table | median | min | max |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q<-CLK | rise_power | 0.121 | 0.036 | 0.323 |
| sg13g2_dfrbp_1 | Q<-CLK | fall_power | 0.126 | 0.038 | 0.325 |
| sg13g2_dfrbp_1 | Q_N<-CLK | rise_power | 0.123 | 0.037 | 0.323 |
| sg13g2_dfrbp_1 | Q_N<-CLK | fall_power | 0.121 | 0.036 | 0.323 |
| sg13g2_dfrbp_1 | Q<-RESET_B | fall_power | 0.235 | 0.066 | 0.777 |
| sg13g2_dfrbp_1 | Q_N<-RESET_B | rise_power | 0.233 | 0.065 | 0.776 |
| sg13g2_dfrbp_2 | Q<-CLK | rise_power | 0.094 | 0.025 | 0.350 |
| sg13g2_dfrbp_2 | Q<-CLK | fall_power | 0.097 | 0.026 | 0.353 |
| sg13g2_dfrbp_2 | Q_N<-CLK | rise_power | 0.094 | 0.025 | 0.346 |
| sg13g2_dfrbp_2 | Q_N<-CLK | fall_power | 0.094 | 0.025 | 0.342 |
| sg13g2_dfrbp_2 | Q<-RESET_B | fall_power | 0.157 | 0.040 | 0.706 |
| sg13g2_dfrbp_2 | Q_N<-RESET_B | rise_power | 0.154 | 0.040 | 0.693 |
| sg13g2_dfrbpq_1 | Q<-CLK | rise_power | 0.551 | 0.404 | 0.587 |
| sg13g2_dfrbpq_1 | Q<-CLK | fall_power | 0.557 | 0.420 | 0.589 |
| sg13g2_dfrbpq_1 | Q<-RESET_B | fall_power | 1.635 | 1.326 | 1.728 |
| sg13g2_sdfbbp_1 | Q<-CLK | rise_power | 0.645 | 0.509 | 0.692 |
| sg13g2_sdfbbp_1 | Q<-CLK | fall_power | 0.610 | 0.470 | 0.668 |
| sg13g2_sdfbbp_1 | Q_N<-CLK | rise_power | 0.602 | 0.467 | 0.654 |
| sg13g2_sdfbbp_1 | Q_N<-CLK | fall_power | 0.645 | 0.513 | 0.708 |
| sg13g2_sdfbbp_1 | Q<-RESET_B | fall_power | 0.212 | 0.067 | 0.509 |
| sg13g2_sdfbbp_1 | Q_N<-RESET_B | rise_power | 0.211 | 0.066 | 0.507 |
| sg13g2_sdfbbp_1 | Q<-SET_B | rise_power | 0.234 | 0.071 | 0.622 |
| sg13g2_sdfbbp_1 | Q_N<-SET_B | fall_power | 0.234 | 0.071 | 0.625 |
| sg13g2_dlhq_1 | Q<-D | rise_power | 0.983 | 0.937 | 1.028 |
| sg13g2_dlhq_1 | Q<-D | fall_power | 0.962 | 0.918 | 1.007 |
| sg13g2_dlhq_1 | Q<-GATE | rise_power | 0.981 | 0.909 | 1.033 |
| sg13g2_dlhq_1 | Q<-GATE | fall_power | 0.936 | 0.884 | 0.992 |
| sg13g2_dllrq_1 | Q<-D | rise_power | 2.185 | 2.051 | 2.378 |
| sg13g2_dllrq_1 | Q<-D | fall_power | 38.380 | -97.378 | 131.745 |
| sg13g2_dllrq_1 | Q<-GATE_N | rise_power | 2.001 | 1.851 | 2.250 |
| sg13g2_dllrq_1 | Q<-GATE_N | fall_power | 2.393 | 2.132 | 2.674 |
| sg13g2_dllrq_1 | Q<-RESET_B | fall_power | 1.882 | 1.002 | 2.135 |
| sg13g2_lgcp_1 | GCLK<-CLK | rise_power | 0.912 | 0.622 | 1.020 |
| sg13g2_lgcp_1 | GCLK<-CLK | fall_power | 1.010 | 0.538 | 1.239 |
| sg13g2_slgcp_1 | GCLK<-CLK | rise_power | 0.888 | 0.614 | 0.995 |
| sg13g2_slgcp_1 | GCLK<-CLK | fall_power | 0.976 | 0.538 | 1.190 |
| sg13g2_inv_1 | Y<-A | rise_power | 2.480 | 0.424 | 3.213 |
| sg13g2_inv_1 | Y<-A | fall_power | -0.449 | -0.912 | 0.090 |
| sg13g2_nand2_1 | Y<-A | rise_power | 1.274 | 0.252 | 1.966 |
| sg13g2_nand2_1 | Y<-A | fall_power | 0.673 | 0.175 | 0.992 |
| sg13g2_nand2_1 | Y<-B | rise_power | 2.392 | 0.499 | 3.887 |
| sg13g2_nand2_1 | Y<-B | fall_power | 0.448 | 0.182 | 0.584 |
| sg13g2_nor2_1 | Y<-A | rise_power | 1.225 | 0.490 | 1.349 |
| sg13g2_nor2_1 | Y<-A | fall_power | 0.841 | 0.207 | 1.290 |
| sg13g2_nor2_1 | Y<-B | rise_power | 2.070 | 0.491 | 2.492 |
| sg13g2_nor2_1 | Y<-B | fall_power | -0.069 | -0.359 | 0.142 |
| sg13g2_buf_1 | X<-A | rise_power | 0.611 | 0.338 | 0.746 |
| sg13g2_buf_1 | X<-A | fall_power | 1.269 | 0.664 | 1.496 |

All arc entries: median ratio 0.621, 2343 entries.

## Input-pin power against the kit (median over the 7 slews, pJ; the kit's groups by when)

| cell | pin | ours rise | ours fall | kit rise | kit fall |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 0.0074 | 0.0126 | (D * RESET_B * Q * !Q_N)=0.0111; (D * RESET_B * !Q * Q_N)=0.0000; (D * !RESET_B * !Q * Q_N)=0.0116; (!D * RESET_B * Q * !Q_N)=0.0000; (!D * RESET_B * !Q * Q_N)=0.0108; (!D * !RESET_B * !Q * Q_N)=0.0116; =0.0111 | (D * RESET_B * Q * !Q_N)=0.0207; (D * RESET_B * !Q * Q_N)=0.0207; (D * !RESET_B * !Q * Q_N)=0.0108; (!D * RESET_B * Q * !Q_N)=0.0399; (!D * RESET_B * !Q * Q_N)=0.0107; (!D * !RESET_B * !Q * Q_N)=0.0107; =0.0207 |
| sg13g2_dfrbp_1 | D | 0.0081 | 0.0103 | CLK=0.0016; (!CLK * RESET_B)=0.0118; (!CLK * !RESET_B)=-0.0000; =0.0016 | CLK=0.0013; (!CLK * RESET_B)=0.0088; (!CLK * !RESET_B)=0.0003; =0.0013 |
| sg13g2_dfrbp_1 | RESET_B | -0.0025 | 0.0026 | (CLK * D * !Q * Q_N)=0.0037; (CLK * !D * !Q * Q_N)=0.0012; (!CLK * D * !Q * Q_N)=0.0141; (!CLK * !D * !Q * Q_N)=0.0013; =0.0037 | (CLK * D * !Q * Q_N)=0.0299; (CLK * !D * !Q * Q_N)=-0.0009; (!CLK * D * !Q * Q_N)=0.0089; (!CLK * !D * !Q * Q_N)=-0.0010; =0.0089 |
| sg13g2_dfrbp_2 | CLK | 0.0074 | 0.0126 | (D * RESET_B * Q * !Q_N)=0.0111; (D * RESET_B * !Q * Q_N)=0.0000; (D * !RESET_B * !Q * Q_N)=0.0117; (!D * RESET_B * Q * !Q_N)=0.0000; (!D * RESET_B * !Q * Q_N)=0.0109; (!D * !RESET_B * !Q * Q_N)=0.0117; =0.0111 | (D * RESET_B * Q * !Q_N)=0.0208; (D * RESET_B * !Q * Q_N)=0.0207; (D * !RESET_B * !Q * Q_N)=0.0108; (!D * RESET_B * Q * !Q_N)=0.0469; (!D * RESET_B * !Q * Q_N)=0.0108; (!D * !RESET_B * !Q * Q_N)=0.0108; =0.0207 |
| sg13g2_dfrbp_2 | D | 0.0081 | 0.0103 | CLK=0.0016; (!CLK * RESET_B)=0.0118; (!CLK * !RESET_B)=-0.0000; =0.0016 | CLK=0.0013; (!CLK * RESET_B)=0.0088; (!CLK * !RESET_B)=0.0003; =0.0013 |
| sg13g2_dfrbp_2 | RESET_B | -0.0025 | 0.0026 | (CLK * D * !Q * Q_N)=0.0038; (CLK * !D * !Q * Q_N)=0.0012; (!CLK * D * !Q * Q_N)=0.0141; (!CLK * !D * !Q * Q_N)=0.0013; =0.0038 | (CLK * D * !Q * Q_N)=0.0370; (CLK * !D * !Q * Q_N)=-0.0009; (!CLK * D * !Q * Q_N)=0.0089; (!CLK * !D * !Q * Q_N)=-0.0010; =0.0089 |
| sg13g2_dfrbpq_1 | CLK | 0.0074 | 0.0126 | (D * RESET_B * Q)=0.0110; (D * RESET_B * !Q)=0.0000; (D * !RESET_B * !Q)=0.0116; (!D * RESET_B * Q)=0.0000; (!D * RESET_B * !Q)=0.0108; (!D * !RESET_B * !Q)=0.0116; =0.0110 | (D * RESET_B * Q)=0.0211; (D * RESET_B * !Q)=0.0207; (D * !RESET_B * !Q)=0.0108; (!D * RESET_B * Q)=0.0353; (!D * RESET_B * !Q)=0.0107; (!D * !RESET_B * !Q)=0.0107; =0.0207 |
| sg13g2_dfrbpq_1 | D | 0.0081 | 0.0103 | CLK=0.0016; (!CLK * RESET_B)=0.0118; (!CLK * !RESET_B)=-0.0000; =0.0016 | CLK=0.0013; (!CLK * RESET_B)=0.0088; (!CLK * !RESET_B)=0.0003; =0.0013 |
| sg13g2_dfrbpq_1 | RESET_B | -0.0025 | 0.0026 | (CLK * D * !Q)=0.0037; (CLK * !D * !Q)=0.0012; (!CLK * D * !Q)=0.0141; (!CLK * !D * !Q)=0.0013; =0.0037 | (CLK * D * !Q)=0.0256; (CLK * !D * !Q)=-0.0009; (!CLK * D * !Q)=0.0089; (!CLK * !D * !Q)=-0.0010; =0.0089 |
| sg13g2_sdfbbp_1 | CLK | 0.0077 | 0.0121 | (RESET_B * SCD * SCE * SET_B * Q * !Q_N)=0.0119; (RESET_B * SCD * SCE * SET_B * !Q * Q_N)=0.0000; (RESET_B * !SET_B * Q * !Q_N)=0.0158; (RESET_B * !SCD * SCE * SET_B * Q * !Q_N)=0.0000; (RESET_B * !SCD * SCE * SET_B * !Q * Q_N)=0.0120; (D * RESET_B * !SCE * SET_B * Q * !Q_N)=0.0110; (!RESET_B * !Q * Q_N)=0.0114; (!D * RESET_B * !SCE * SET_B * !Q * Q_N)=0.0119; =0.0120 | (RESET_B * SCD * SCE * SET_B * Q * !Q_N)=0.0113; (RESET_B * SCD * SCE * SET_B * !Q * Q_N)=0.0199; (RESET_B * !SET_B * Q * !Q_N)=0.0151; (RESET_B * !SCD * SCE * SET_B * Q * !Q_N)=0.0218; (RESET_B * !SCD * SCE * SET_B * !Q * Q_N)=0.0113; (D * RESET_B * !SCE * SET_B * Q * !Q_N)=0.0112; (!RESET_B * !Q * Q_N)=0.0104; (!D * RESET_B * !SCE * SET_B * !Q * Q_N)=0.0116; =0.0151 |
| sg13g2_sdfbbp_1 | D | 0.0096 | 0.0116 | (!CLK * RESET_B * !SCE * SET_B)=0.0112; (!CLK * RESET_B * !SCE * !SET_B)=0.0049; =0.0112 | (!CLK * RESET_B * !SCE * SET_B)=0.0114; (!CLK * RESET_B * !SCE * !SET_B)=0.0048; =0.0114 |
| sg13g2_sdfbbp_1 | RESET_B | 0.0033 | 0.0059 |  |  |
| sg13g2_sdfbbp_1 | SCD | -0.0012 | 0.0013 | (!CLK * RESET_B * SCE * SET_B)=0.0127; (!CLK * RESET_B * SCE * !SET_B)=0.0064; =0.0127 | (!CLK * RESET_B * SCE * SET_B)=0.0154; (!CLK * RESET_B * SCE * !SET_B)=0.0073; =0.0154 |
| sg13g2_sdfbbp_1 | SCE | -0.0004 | 0.0054 | (!CLK * D * RESET_B * !SCD * SET_B)=0.0146; (!CLK * D * RESET_B * !SCD * !SET_B)=0.0195; (!CLK * !D * RESET_B * SCD * SET_B)=0.0133; (!CLK * !D * RESET_B * SCD * !SET_B)=0.0068; =0.0133 | (!CLK * D * RESET_B * !SCD * SET_B)=0.0149; (!CLK * D * RESET_B * !SCD * !SET_B)=0.0242; (!CLK * !D * RESET_B * SCD * SET_B)=0.0251; (!CLK * !D * RESET_B * SCD * !SET_B)=0.0071; =0.0149 |
| sg13g2_sdfbbp_1 | SET_B | -0.0038 | 0.0038 |  |  |
| sg13g2_dlhq_1 | D | 0.0014 | 0.0053 | (!GATE * Q)=0.0038; (!GATE * !Q)=0.0038; =0.0038 | (!GATE * Q)=0.0039; (!GATE * !Q)=0.0039; =0.0039 |
| sg13g2_dlhq_1 | GATE | 0.0057 | 0.0095 | (!D * !Q)=0.0083; =0.0083 | (!D * !Q)=0.0152; =0.0152 |
| sg13g2_dllrq_1 | D | 0.0015 | 0.0051 | (GATE_N * RESET_B * Q)=0.0035; !RESET_B=0.0118; =0.0118 | (GATE_N * RESET_B * Q)=0.0041; !RESET_B=0.0180; =0.0180 |
| sg13g2_dllrq_1 | GATE_N | 0.0050 | 0.0100 | (D * !RESET_B * !Q)=0.0134; (!D * RESET_B * !Q)=0.0000; (!D * !RESET_B * !Q)=0.0079; =0.0134 | (D * !RESET_B * !Q)=0.0127; (!D * RESET_B * !Q)=0.0155; (!D * !RESET_B * !Q)=0.0156; =0.0155 |
| sg13g2_dllrq_1 | RESET_B | -0.0021 | 0.0021 | (D * GATE_N * !Q)=0.0002; (!D * GATE_N * !Q)=0.0001; =0.0001 | (D * GATE_N * !Q)=0.0001; (!D * GATE_N * !Q)=-0.0000; =-0.0000 |
| sg13g2_lgcp_1 | CLK | 0.0031 | 0.0121 | =0.0073 | =0.0088 |
| sg13g2_lgcp_1 | GATE | 0.0080 | 0.0137 | !CLK=0.0200; =0.0200 | !CLK=0.0286; =0.0286 |
| sg13g2_slgcp_1 | CLK | 0.0035 | 0.0114 | =0.0077 | =0.0076 |
| sg13g2_slgcp_1 | GATE | 0.0083 | 0.0142 | !CLK=0.0193; =0.0193 | !CLK=0.0302; =0.0302 |
| sg13g2_slgcp_1 | SCE | 0.0087 | 0.0154 | =0.0109 | =0.0295 |
| sg13g2_nand2_1 | A | -0.0022 | 0.0029 |  |  |
| sg13g2_nand2_1 | B | -0.0023 | 0.0023 |  |  |
| sg13g2_nor2_1 | A | -0.0021 | 0.0021 |  |  |
| sg13g2_nor2_1 | B | -0.0005 | 0.0005 |  |  |

## Leakage against the kit

| cell | our states | kit states | matched | cell_leakage ours (pW) | kit (pW) | median ours/kit | range | settle | hidden spread | early/settled |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 12 | 12 | 12 | 488.6 | 567.01 | 0.863 | 0.814..0.930 | 0.17% | 0.1% | 9 |
| sg13g2_dfrbp_2 | 12 | 12 | 12 | 602.0 | 686.11 | 0.879 | 0.837..0.935 | 0.14% | 0.1% | 7 |
| sg13g2_dfrbpq_1 | 12 | 12 | 12 | 435.0 | 510.517 | 0.857 | 0.801..0.930 | 0.19% | 0.1% | 11 |
| sg13g2_sdfbbp_1 | 80 | 21 | 20 | 660.8 | 815.791 | 0.852 | 0.753..0.917 | 0.49% | 0.0% | 12 |
| sg13g2_dlhq_1 | 6 | 6 | 6 | 329.9 | 368.537 | 0.898 | 0.827..0.940 | 0.10% | 0.0% | 7 |
| sg13g2_dllrq_1 | 10 | 10 | 10 | 337.8 | 397.168 | 0.859 | 0.752..0.946 | 0.11% | 0.0% | 10 |
| sg13g2_lgcp_1 | 5 | 3 | 2 | 340.7 | 389.668 | 0.832 | 0.781..0.882 | 0.09% | 0.0% | 6 |
| sg13g2_slgcp_1 | 9 | 6 | 4 | 350.7 | 415.618 | 0.821 | 0.751..0.893 | 0.09% | 0.0% | 8 |
| sg13g2_inv_1 | 2 | 2 | 2 | 47.4 | 63.0032 | 0.795 | 0.656..0.934 | 0.01% | 0.0% | 1 |
| sg13g2_nand2_1 | 4 | 4 | 4 | 58.6 | 81.2456 | 0.77 | 0.600..0.962 | 0.02% | 0.0% | 40 |
| sg13g2_nor2_1 | 4 | 4 | 4 | 54.0 | 82.9235 | 0.664 | 0.213..0.934 | 0.02% | 0.0% | 19 |
| sg13g2_buf_1 | 2 | 2 | 2 | 96.0 | 110.317 | 0.867 | 0.785..0.950 | 0.00% | 0.0% | 1 |

All matched states: median ratio 0.860, 90 states.

## Bound

Measured spreads of our own power tables: meter vs current integral at a fine step
0.033%, change of a table entry between the characterisation's step and a 5x finer
one 0.77% (the largest: the session step is set for timing), another window phase
0.019%, leakage settle 0.49% at worst.
**Bound: 1% of an entry, or 0.02 fJ for entries below 2 fJ** (the step change 0.77%
rounded up; the issue's 1% cross-check limit is kept, not widened). The energy balance, which
also carries OpenSTA's interpolation and its weighting of arcs, closes to 0.67%.

The kit is not a measure of our error. Its arc tables are on another convention: its CLK pin
carries the clock energy in held states only (0 for the states where Q switches) and each of Q
and Q_N appears to carry a whole event, so its CLK->Q entries are 3-10x ours for the Q/Q_N flops
(ours split the event between the two outputs and leave the held clock energy on the pin) and
closer (0.55-1.0) for the single-output sequential cells; for inv/nand2/nor2 the kit keeps the
input-edge energy in the arcs where ours moves it to the pin (our nand2/nor2 pins) or shows the
charge an input edge pushes back into the supply (inv_1 fall entries are negative in ours).
The kit's leakage is 14% above ours (median ratio 0.860); with our settle check at
0.5% and the early/settled column showing a short run overstating leakage 6-40x, our figures
are the settled ones; the kit's settling time is not stated in its Liberty, so the cause of the
14% is not measured here.
