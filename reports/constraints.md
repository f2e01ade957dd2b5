# Constraint tables (setup, hold, recovery, removal, min_pulse_width)

Written by `tclsh bench/constraints.tcl -j 4` from the per-cell files in
`liberty/tt/` (this run: 29 s; ngspice results are cached per deck in IMPULSE_WORK). Every number comes from our own ngspice runs; the kit's shipped tables are read
only to compare against.

The files checked are the committed liberty/tt files: 6x6 constraint and 6-point pulse-width tables (the kit's 4x4 axes plus 100 and 250 ps), the pulse fix included.

- setup / recovery: the constrained edge comes s before the related edge (50% to 50%); hold /
  removal: the data (or reset) was at its captured value, and its opposite edge comes s after
  the related edge. min_pulse_width: a pulse of 50%-to-50% width s with the index slew on both
  edges (narrower than its ramp, a triangle with a 1 ps top that no longer reaches the rail).
- `switch` probes measure the output's delay from the related edge (flops, clock gates) or
  from the constrained edge (latch setup/recovery: D->Q or RESET_B->Q while transparent); the
  relaxed delay is measured in the same session at s = 0.3 ns + half of both ramps. `stay`
  probes (hold of latches, removal, the clock gates' blocked cases) allow a disturbance of
  at most the pushout fraction of VDD.
- Search: one ngspice session per table; the relaxed probe, then a bracket around the previous
  grid point's value (+-32 ps, widened 4x until the low end fails and the high end passes,
  inside +-(0.3 ns + ramps)), then bisection to 1 ps; the table holds the smallest passing s.
  A bracket that cannot be closed is an error naming the deck and the point.

## Constraints: criterion and bounds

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

## Constraints vs direct searches at off-grid slew pairs

Two pairs per arc (constrained/related slew; min_pulse_width: the pulse's slew), searched
directly with the table's own probe and criterion, against OpenSTA-style bilinear
interpolation of our table. Bar: error within 5% of the direct value, or within the arc's
bound where the value is near zero.

| arc | slews (ps) | direct (ps) | table (ps) | error (ps) | rel | bar | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 170.0/60.0 | 160.6 | 162.7 | 2.1 | 1.3% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 380.0/170.0 | 202.6 | 201.7 | -0.9 | 0.5% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 1800.0/800.0 | 349.6 | 347.8 | -1.9 | 0.5% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 170.0/60.0 | 163.9 | 163.7 | -0.1 | 0.1% | near zero, 9.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 380.0/170.0 | 200.9 | 200.1 | -0.8 | 0.4% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 1800.0/800.0 | 375.9 | 372.3 | -3.6 | 1.0% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 170.0/60.0 | -86.0 | -84.2 | 1.8 | 2.0% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 380.0/170.0 | -124.0 | -120.2 | 3.8 | 3.1% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 1800.0/800.0 | -260.0 | -252.8 | 7.2 | 2.8% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 170.0/60.0 | -67.0 | -65.1 | 1.9 | 2.8% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 380.0/170.0 | -98.0 | -95.5 | 2.5 | 2.5% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 1800.0/800.0 | -244.0 | -237.9 | 6.1 | 2.5% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 170.0/60.0 | 166.5 | 168.3 | 1.8 | 1.1% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 380.0/170.0 | 205.5 | 204.9 | -0.6 | 0.3% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 386.5 | 386.2 | -0.3 | 0.1% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 170.0/60.0 | -142.0 | -143.2 | -1.2 | 0.9% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 380.0/170.0 | -183.0 | -181.6 | 1.4 | 0.7% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -362.0 | -359.7 | 2.3 | 0.6% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 170.0 | 173.3 | 170.6 | -2.7 | 1.6% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 380.0 | 256.3 | 252.4 | -3.9 | 1.5% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 531.3 | 523.2 | -8.2 | 1.5% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 170.0 | 173.3 | 170.7 | -2.6 | 1.5% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 380.0 | 232.3 | 228.8 | -3.6 | 1.5% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 399.3 | 393.5 | -5.8 | 1.4% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 170.0 | 181.3 | 176.9 | -4.4 | 2.4% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 380.0 | 266.3 | 261.9 | -4.4 | 1.7% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 548.3 | 540.2 | -8.1 | 1.5% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 170.0/60.0 | 158.0 | 159.8 | 1.8 | 1.2% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 380.0/170.0 | 200.0 | 199.2 | -0.8 | 0.4% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 1800.0/800.0 | 349.0 | 346.9 | -2.1 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 170.0/60.0 | 163.9 | 164.0 | 0.1 | 0.1% | near zero, 9.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 380.0/170.0 | 200.9 | 200.3 | -0.6 | 0.3% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 1800.0/800.0 | 375.9 | 373.0 | -2.9 | 0.8% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 170.0/60.0 | -85.0 | -83.4 | 1.6 | 1.9% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 380.0/170.0 | -122.0 | -118.2 | 3.8 | 3.1% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 1800.0/800.0 | -257.0 | -250.2 | 6.8 | 2.6% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 170.0/60.0 | -69.0 | -67.2 | 1.8 | 2.6% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 380.0/170.0 | -100.0 | -97.8 | 2.2 | 2.2% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 1800.0/800.0 | -244.0 | -238.9 | 5.1 | 2.1% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 170.0/60.0 | 163.2 | 165.7 | 2.4 | 1.5% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 380.0/170.0 | 203.2 | 203.1 | -0.2 | 0.1% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 386.2 | 385.4 | -0.8 | 0.2% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 170.0/60.0 | -143.0 | -144.4 | -1.4 | 1.0% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 380.0/170.0 | -184.0 | -183.3 | 0.7 | 0.4% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -364.0 | -362.0 | 2.0 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 170.0 | 185.3 | 186.5 | 1.2 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 380.0 | 264.3 | 260.9 | -3.4 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 1800.0 | 552.3 | 542.8 | -9.5 | 1.7% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 170.0 | 172.3 | 170.2 | -2.1 | 1.2% | near zero, 16.0 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 380.0 | 232.3 | 228.8 | -3.6 | 1.5% | near zero, 16.0 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 1800.0 | 400.3 | 394.0 | -6.4 | 1.6% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 170.0 | 184.3 | 180.0 | -4.4 | 2.4% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 380.0 | 268.3 | 263.9 | -4.4 | 1.6% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 552.3 | 544.4 | -7.9 | 1.4% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 170.0/60.0 | 163.2 | 165.0 | 1.7 | 1.1% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 380.0/170.0 | 203.2 | 202.6 | -0.6 | 0.3% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 1800.0/800.0 | 351.2 | 349.6 | -1.6 | 0.5% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 170.0/60.0 | 161.9 | 162.1 | 0.2 | 0.1% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 380.0/170.0 | 198.9 | 198.3 | -0.7 | 0.3% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 1800.0/800.0 | 372.9 | 369.8 | -3.2 | 0.9% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 170.0/60.0 | -91.0 | -89.8 | 1.2 | 1.4% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 380.0/170.0 | -130.5 | -127.1 | 3.4 | 2.6% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 1800.0/800.0 | -265.5 | -259.3 | 6.2 | 2.3% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 170.0/60.0 | -66.0 | -64.5 | 1.5 | 2.3% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 380.0/170.0 | -98.0 | -95.6 | 2.4 | 2.4% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 1800.0/800.0 | -242.0 | -236.3 | 5.7 | 2.3% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 170.0/60.0 | 168.4 | 171.0 | 2.5 | 1.5% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 380.0/170.0 | 206.4 | 206.0 | -0.4 | 0.2% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 387.4 | 386.0 | -1.4 | 0.4% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 170.0/60.0 | -140.0 | -141.3 | -1.3 | 0.9% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 380.0/170.0 | -181.0 | -179.8 | 1.2 | 0.6% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -358.0 | -356.0 | 2.0 | 0.6% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 170.0 | 165.3 | 161.5 | -3.9 | 2.3% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 380.0 | 248.3 | 244.0 | -4.4 | 1.8% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 1800.0 | 503.3 | 495.4 | -7.9 | 1.6% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 170.0 | 173.3 | 171.3 | -2.1 | 1.2% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 380.0 | 231.8 | 228.3 | -3.5 | 1.5% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 1800.0 | 398.8 | 392.5 | -6.3 | 1.6% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 170.0 | 178.3 | 173.8 | -4.5 | 2.5% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 380.0 | 265.3 | 260.4 | -4.9 | 1.8% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 537.3 | 529.7 | -7.6 | 1.4% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 170.0/60.0 | 167.8 | 169.2 | 1.4 | 0.9% | near zero, 13.5 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 380.0/170.0 | 207.8 | 207.1 | -0.7 | 0.3% | near zero, 13.5 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 1800.0/800.0 | 378.8 | 375.4 | -3.4 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 170.0/60.0 | 204.1 | 203.9 | -0.2 | 0.1% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 380.0/170.0 | 229.1 | 228.2 | -0.8 | 0.4% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 1800.0/800.0 | 344.1 | 342.1 | -1.9 | 0.6% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 170.0/60.0 | -135.0 | -135.8 | -0.8 | 0.6% | near zero, 7.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 380.0/170.0 | -181.0 | -179.6 | 1.4 | 0.8% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 1800.0/800.0 | -353.0 | -348.7 | 4.3 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 170.0/60.0 | -136.0 | -136.3 | -0.3 | 0.2% | near zero, 9.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 380.0/170.0 | -167.0 | -165.5 | 1.5 | 0.9% | near zero, 9.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 1800.0/800.0 | -285.0 | -282.6 | 2.4 | 0.8% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 170.0/60.0 | 195.0 | 196.5 | 1.5 | 0.8% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 380.0/170.0 | 237.0 | 237.0 | 0.0 | 0.0% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 1800.0/800.0 | 450.0 | 445.9 | -4.1 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 170.0/60.0 | 237.1 | 237.5 | 0.5 | 0.2% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 380.0/170.0 | 256.1 | 257.0 | 0.9 | 0.3% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 1800.0/800.0 | 377.1 | 375.6 | -1.5 | 0.4% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 170.0/60.0 | -161.3 | -162.4 | -1.1 | 0.7% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 380.0/170.0 | -212.8 | -210.6 | 2.2 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 1800.0/800.0 | -427.8 | -423.0 | 4.8 | 1.1% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 170.0/60.0 | -167.1 | -167.1 | 0.0 | 0.0% | near zero, 11.0 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 380.0/170.0 | -193.1 | -192.0 | 1.2 | 0.6% | near zero, 11.0 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 1800.0/800.0 | -322.1 | -319.5 | 2.7 | 0.8% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 170.0/60.0 | 178.8 | 180.4 | 1.6 | 0.9% | near zero, 13.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 380.0/170.0 | 223.3 | 222.5 | -0.8 | 0.3% | near zero, 13.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 1800.0/800.0 | 420.3 | 416.3 | -4.0 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 170.0/60.0 | 193.0 | 193.2 | 0.2 | 0.1% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 380.0/170.0 | 204.0 | 204.1 | 0.0 | 0.0% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 1800.0/800.0 | 266.0 | 264.5 | -1.5 | 0.6% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 170.0/60.0 | -170.4 | -169.0 | 1.4 | 0.8% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 380.0/170.0 | -172.4 | -172.7 | -0.4 | 0.2% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 1800.0/800.0 | -208.4 | -209.9 | -1.5 | 0.7% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 170.0/60.0 | -135.0 | -134.9 | 0.1 | 0.1% | near zero, 10.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 380.0/170.0 | -155.0 | -154.5 | 0.5 | 0.3% | near zero, 10.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 1800.0/800.0 | -248.0 | -245.8 | 2.2 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 170.0/60.0 | 116.5 | 115.3 | -1.2 | 1.0% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 380.0/170.0 | 137.5 | 137.0 | -0.5 | 0.4% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 227.5 | 227.9 | 0.4 | 0.2% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 170.0/60.0 | -87.0 | -85.2 | 1.8 | 2.1% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 380.0/170.0 | -109.0 | -108.8 | 0.2 | 0.2% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -196.0 | -195.5 | 0.5 | 0.3% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 170.0/60.0 | 63.5 | 63.0 | -0.5 | 0.8% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 380.0/170.0 | 73.5 | 77.1 | 3.6 | 4.9% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 1800.0/800.0 | 389.5 | 408.2 | 18.7 | 4.8% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 170.0/60.0 | 4.0 | 5.6 | 1.6 | 39.3% | near zero, 1.0 | **MISS** |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 380.0/170.0 | 11.0 | 10.2 | -0.8 | 7.1% | near zero, 1.0 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 1800.0/800.0 | 8.0 | 4.3 | -3.7 | 46.4% | near zero, 1.0 | **MISS** |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 170.0 | 146.3 | 143.7 | -2.6 | 1.8% | near zero, 18.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 380.0 | 206.3 | 203.7 | -2.6 | 1.3% | near zero, 18.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 410.3 | 403.6 | -6.7 | 1.6% | 5% | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 170.0 | 167.3 | 164.7 | -2.7 | 1.6% | near zero, 14.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 380.0 | 228.3 | 224.3 | -4.1 | 1.8% | near zero, 14.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 397.3 | 391.0 | -6.4 | 1.6% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 170.0 | 201.3 | 202.5 | 1.2 | 0.6% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 380.0 | 294.3 | 289.3 | -5.0 | 1.7% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 568.3 | 558.6 | -9.8 | 1.7% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 170.0 | 211.8 | 204.7 | -7.1 | 3.4% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 380.0 | 310.8 | 305.3 | -5.5 | 1.8% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 1800.0 | 579.8 | 571.4 | -8.4 | 1.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 170.0/60.0 | 138.0 | 138.9 | 0.9 | 0.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 380.0/170.0 | 172.0 | 171.4 | -0.6 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 1800.0/800.0 | 296.0 | 294.7 | -1.3 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 170.0/60.0 | 79.0 | 76.5 | -2.5 | 3.1% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 380.0/170.0 | 79.0 | 79.3 | 0.3 | 0.4% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 1800.0/800.0 | 83.0 | 85.1 | 2.1 | 2.5% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 170.0/60.0 | -133.0 | -133.3 | -0.3 | 0.3% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 380.0/170.0 | -164.0 | -163.4 | 0.6 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 1800.0/800.0 | -275.0 | -272.2 | 2.8 | 1.0% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 170.0/60.0 | -72.5 | -69.9 | 2.6 | 3.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 380.0/170.0 | -72.5 | -73.3 | -0.8 | 1.1% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 1800.0/800.0 | -78.5 | -80.3 | -1.8 | 2.3% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 170.0 | 149.3 | 145.8 | -3.5 | 2.4% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 380.0 | 220.8 | 216.6 | -4.2 | 1.9% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 1800.0 | 416.8 | 408.4 | -8.5 | 2.0% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 170.0/60.0 | 114.0 | 113.5 | -0.5 | 0.4% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 380.0/170.0 | 118.0 | 119.2 | 1.2 | 1.0% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 1800.0/800.0 | 168.0 | 169.3 | 1.3 | 0.8% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 170.0/60.0 | 132.0 | 133.5 | 1.5 | 1.1% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 380.0/170.0 | 165.0 | 163.6 | -1.4 | 0.8% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 1800.0/800.0 | 272.0 | 271.0 | -1.0 | 0.4% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 170.0/60.0 | -106.0 | -105.0 | 1.0 | 1.0% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 380.0/170.0 | -112.0 | -112.2 | -0.2 | 0.2% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 1800.0/800.0 | -163.0 | -165.4 | -2.4 | 1.5% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 170.0/60.0 | -127.0 | -127.0 | 0.0 | 0.0% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 380.0/170.0 | -157.0 | -155.7 | 1.3 | 0.8% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 1800.0/800.0 | -251.0 | -248.5 | 2.5 | 1.0% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 170.0/60.0 | -5.0 | -5.1 | -0.1 | 2.6% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 380.0/170.0 | -16.0 | -15.1 | 0.9 | 5.4% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 1800.0/800.0 | -23.0 | -20.3 | 2.7 | 11.8% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 170.0/60.0 | 22.0 | 22.2 | 0.2 | 1.1% | near zero, 2.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 380.0/170.0 | 32.0 | 31.1 | -0.9 | 2.8% | near zero, 2.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 1800.0/800.0 | 37.0 | 34.1 | -2.9 | 7.7% | near zero, 2.0 | **MISS** |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 170.0 | 146.3 | 143.8 | -2.5 | 1.7% | near zero, 10.0 | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 380.0 | 205.3 | 202.2 | -3.1 | 1.5% | 5% | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 1800.0 | 410.3 | 404.9 | -5.4 | 1.3% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 170.0 | 167.3 | 162.3 | -5.1 | 3.0% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 380.0 | 236.3 | 232.2 | -4.2 | 1.8% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 429.3 | 424.0 | -5.3 | 1.2% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 170.0/60.0 | 130.0 | 132.0 | 2.0 | 1.5% | near zero, 13.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 380.0/170.0 | 162.0 | 162.6 | 0.6 | 0.4% | near zero, 13.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 1800.0/800.0 | 326.0 | 322.5 | -3.5 | 1.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 170.0/60.0 | 85.0 | 84.1 | -0.9 | 1.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 380.0/170.0 | 101.0 | 100.1 | -0.9 | 0.9% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 1800.0/800.0 | 155.0 | 153.4 | -1.6 | 1.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 170.0/60.0 | -95.0 | -95.1 | -0.1 | 0.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 380.0/170.0 | -129.0 | -128.3 | 0.7 | 0.5% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 1800.0/800.0 | -261.0 | -259.9 | 1.1 | 0.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 170.0/60.0 | -70.0 | -68.4 | 1.6 | 2.3% | near zero, 4.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 380.0/170.0 | -81.5 | -80.9 | 0.6 | 0.7% | near zero, 4.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 1800.0/800.0 | -122.0 | -122.4 | -0.4 | 0.3% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 170.0 | 148.3 | 144.0 | -4.3 | 2.9% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 380.0 | 212.3 | 208.3 | -4.0 | 1.9% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 404.3 | 399.0 | -5.3 | 1.3% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 170.0 | 168.3 | 165.5 | -2.9 | 1.7% | near zero, 11.5 | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 380.0 | 236.3 | 232.7 | -3.7 | 1.6% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 460.8 | 455.1 | -5.7 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 170.0/60.0 | 138.0 | 139.4 | 1.4 | 1.0% | near zero, 14.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 380.0/170.0 | 177.5 | 177.5 | 0.0 | 0.0% | near zero, 14.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 1800.0/800.0 | 356.5 | 351.7 | -4.8 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 170.0/60.0 | 133.0 | 133.0 | 0.0 | 0.0% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 380.0/170.0 | 170.0 | 168.3 | -1.7 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 1800.0/800.0 | 304.0 | 300.4 | -3.6 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 170.0/60.0 | -103.0 | -101.7 | 1.3 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 380.0/170.0 | -145.0 | -143.1 | 1.9 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 1800.0/800.0 | -296.0 | -292.3 | 3.7 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 170.0/60.0 | -117.0 | -115.7 | 1.3 | 1.1% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 380.0/170.0 | -156.0 | -152.3 | 3.7 | 2.4% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 1800.0/800.0 | -285.0 | -280.8 | 4.2 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 170.0/60.0 | 144.5 | 146.9 | 2.4 | 1.7% | near zero, 13.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 380.0/170.0 | 190.5 | 190.2 | -0.3 | 0.2% | near zero, 13.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 1800.0/800.0 | 391.5 | 386.1 | -5.4 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 170.0/60.0 | 137.0 | 137.2 | 0.2 | 0.2% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 380.0/170.0 | 166.0 | 164.7 | -1.3 | 0.8% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 1800.0/800.0 | 281.0 | 277.5 | -3.5 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 170.0/60.0 | -110.0 | -109.4 | 0.6 | 0.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 380.0/170.0 | -158.0 | -156.7 | 1.3 | 0.8% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 1800.0/800.0 | -331.0 | -327.6 | 3.4 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 170.0/60.0 | -121.0 | -120.3 | 0.7 | 0.6% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 380.0/170.0 | -152.0 | -149.0 | 3.0 | 2.0% | near zero, 8.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 1800.0/800.0 | -262.0 | -258.5 | 3.5 | 1.4% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 170.0 | 148.3 | 144.0 | -4.3 | 2.9% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 380.0 | 212.3 | 208.3 | -4.0 | 1.9% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 404.3 | 399.0 | -5.3 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 170.0 | 165.3 | 161.5 | -3.8 | 2.3% | near zero, 12.0 | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 380.0 | 230.3 | 227.2 | -3.2 | 1.4% | near zero, 12.0 | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 452.3 | 445.7 | -6.6 | 1.5% | 5% | ok |

228 points (102 near zero): 3 misses; worst |error| 18.7 ps; worst relative error away from zero 3.6%.

Measured causes of the misses. Grid line: the same arc searched directly at 1/4, 1/2 and 3/4
of the grid interval of the constrained slew that holds the miss, with the related slew on the
grid's first index (only the constrained axis interpolated), table - direct in ps at each
constrained slew: errors of the miss's size there put the cause on the grid's spacing (the
value is curved between two index values), not on the tables' entries. Step: how far the
missed point's direct value moves when searched again with a 1 ps maximum time step.

Cause: "grid spacing" when the grid line shows at least half the miss's error and the
step moves it less than half; "time step" when the step moves it at least half.

| arc | slews (ps) | error (ps) | grid line: slew (ps): table - direct (ps) | step move (ps) | cause |
|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 170.0/60.0 | 1.6 | 137.5: +1.0, 175.0: +1.5, 212.5: +2.0 | 0.0 | grid spacing |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 1800.0/800.0 | -3.7 | 1574.1: +1.7, 1885.2: +2.0, 2196.3: +1.2 | 0.0 | grid spacing |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 1800.0/800.0 | -2.9 | 1574.1: +1.3, 1885.2: +2.2, 2196.3: +1.6 | 0.0 | grid spacing |

grid spacing: 3.

## Constraints vs the kit's shipped tables (compare only)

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
