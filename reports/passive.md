# Passive cells: antenna diode and bus keeper methods

Written by `tclsh bench/passive.tcl` (lib/impulse/passive.tcl). Corner tt.

## Transient vs quasi-static capacitance of sg13g2_antennanp pin A

Transient: impulse::char::cap_job (charge over a 96.6 ps ramp and 1 ns after, / VDD), stopped after 60 s.
Quasi-static: impulse::passive::cap_job (C(V) by `ac` at 25 biases, integrated over 0..VDD, / VDD).
Netlists: the kit's antennanp, one diode of it, or the n-diode with one parameter of its area model (darea) changed.

| netlist | transient rise (fF) | transient fall (fF) | quasi-static (fF) | transient - quasi-static |
|---|---|---|---|---|
| kit | stopped: time limit of 60 s (2 points) (60 s) | | 1.6825 | - |
| n_only | stopped: time limit of 60 s (2 points) (60 s) | | 0.5641 | - |
| p_only | 1.1172 | 1.1195 | 1.1185 | -0.12% / +0.09% |
| n_tt=0 | 0.5355 | 0.5331 | 0.5349 | +0.13% / -0.32% |
| n_rs=0 | 0.5791 | 0.5829 | 0.5641 | +2.65% / +3.33% |
| n_nbv=1 | 0.5362 | 0.5339 | 0.5349 | +0.24% / -0.19% |
| n_bv=100 | 0.5362 | 0.5339 | 0.5349 | +0.24% / -0.19% |

Stopped: kit, n_only. Ran: p_only, n_tt=0, n_rs=0, n_nbv=1, n_bv=100.
The n-diode (dantenna) alone stops the transient; with its area model's transit time (tt = 700 ns), series resistance, or soft breakdown (nbv = 48.9, or bv moved to 100 V) taken out, each alone, it runs. ngspice books tt x (diode current) as stored charge, and the soft breakdown makes that current (and its charge) grow exponentially with reverse voltage behind a series resistance of rs/area; the quasi-static C(V) shows the same term (the n_only row holds it, the n_tt=0 row does not). Where a transient runs, it agrees with the quasi-static method as the last column shows; sg13g2_antennanp is measured by the quasi-static method, on the kit's models unchanged.

## Leakage by operating point against ngspice's gmin

Power every source puts into the cell, -sum(V x I), per state (impulse::passive::leak_job); gmin is the conductance ngspice puts across every junction.

| cell | state | gmin 1e-12 (pW) | 1e-15 | 1e-18 | 1e-21 (used) |
|---|---|---|---|---|---|
| sg13g2_antennanp | !A | 4.32 | 0.00432 | 4.5e-06 | 1.839e-07 |
| sg13g2_antennanp | A | 106.3 | 102 | 102 | 102 |
| sg13g2_sighold | !SH | 178.5 | 178.5 | 178.5 | 178.5 |
| sg13g2_sighold | SH | 133.1 | 133.1 | 133.1 | 133.1 |

## sg13g2_sighold: SH's capacitance against the ramp's slew

The transient charge method (impulse::char::cap_job) at each slew of the delay grid; the Liberty file holds the grid's second (96.6 ps). The charge includes the fight with the weak pair until the loop flips, which lasts as long as the ramp.

| slew (ps) | rise (fF) | fall (fF) |
|---|---|---|
| 18.6 | 5.979 | 4.515 |
| 96.6 | 8.532 | 5.166 |
| 174 | 10.589 | 5.513 |
| 329.4 | 14.134 | 5.411 |
| 640.8 | 20.305 | 3.677 |
| 1263 | - | - (input charge has the wrong sign (rise -3.75603E-14 C, fall -2.34259E-15 C)) |
| 2507 | - | - (input charge has the wrong sign (rise -6.18055E-14 C, fall -1.91775E-14 C)) |

Where the fall reads the wrong sign, SH's source takes in more charge during the ramp than it gives: the weak p-device pushes current into the falling driver for as long as the ramp lasts, more than the node's own charge; the method refuses it rather than write a negative capacitance.
