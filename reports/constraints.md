# Constraint tables (setup, hold, recovery, removal, min_pulse_width)

Written by `tclsh bench/constraints.tcl -j 3 -lib work/helper5/lib` from the per-cell files in
`work/helper5/lib/` (this run: 13 s; ngspice results are cached per deck in IMPULSE_WORK). Every number comes from our own ngspice runs; the kit's shipped tables are read
only to compare against.

The files checked here are the committed liberty/tt files (commit fee33d9) with only their min_pulse_width tables refreshed after the pulse fix (commit e1a81e3: ngspice read the triangle pulses' zero top as 'never return'), by `tclsh bin/impulse constraints -j 3 -o work/helper5/lib -only min_pulse_width <the eight cells>` on a copy; every other constraint table is the committed one. The committed min_pulse_width tables predate the fix; the next characterisation writes them as here.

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
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 250.0/90.0 | 180.7 | 184.4 | 3.8 | 2.1% | near zero, 16.0 | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 1800.0/800.0 | 348.7 | 347.7 | -0.9 | 0.3% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 250.0/90.0 | 182.3 | 184.7 | 2.3 | 1.3% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 1800.0/800.0 | 375.3 | 372.4 | -2.9 | 0.8% | 5% | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 250.0/90.0 | -102.5 | -88.8 | 13.7 | 13.4% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 1800.0/800.0 | -259.5 | -252.6 | 6.9 | 2.6% | near zero, 25.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 250.0/90.0 | -83.0 | -71.0 | 12.0 | 14.5% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 1800.0/800.0 | -244.0 | -238.0 | 6.0 | 2.5% | near zero, 13.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 250.0/90.0 | 184.0 | 190.3 | 6.3 | 3.4% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 387.0 | 386.1 | -0.8 | 0.2% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 250.0/90.0 | -160.8 | -161.2 | -0.3 | 0.2% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -361.8 | -359.7 | 2.2 | 0.6% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 250.0 | 208.5 | 196.9 | -11.7 | 5.6% | 5% | **MISS** |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 531.5 | 523.2 | -8.4 | 1.6% | 5% | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 250.0 | 199.0 | 192.6 | -6.4 | 3.2% | near zero, 17.0 | ok |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 400.0 | 393.5 | -6.5 | 1.6% | 5% | ok |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | 218.1 | 194.6 | -23.5 | 10.8% | 5% | **MISS** |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 548.1 | 540.2 | -7.8 | 1.4% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 250.0/90.0 | 177.4 | 180.7 | 3.4 | 1.9% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 1800.0/800.0 | 348.4 | 346.8 | -1.6 | 0.4% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 250.0/90.0 | 182.3 | 184.7 | 2.4 | 1.3% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 1800.0/800.0 | 376.3 | 373.0 | -3.3 | 0.9% | 5% | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 250.0/90.0 | -101.0 | -87.9 | 13.1 | 12.9% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 1800.0/800.0 | -257.0 | -250.2 | 6.8 | 2.7% | near zero, 25.5 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 250.0/90.0 | -85.0 | -75.0 | 10.0 | 11.8% | near zero, 12.0 | ok |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 1800.0/800.0 | -244.0 | -238.8 | 5.2 | 2.1% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 250.0/90.0 | 181.5 | 186.6 | 5.1 | 2.8% | near zero, 17.0 | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 386.5 | 385.5 | -1.0 | 0.3% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 250.0/90.0 | -161.7 | -162.5 | -0.9 | 0.5% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -363.7 | -362.0 | 1.7 | 0.5% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 250.0 | 217.6 | 218.8 | 1.2 | 0.6% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 1800.0 | 552.6 | 542.8 | -9.8 | 1.8% | 5% | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 250.0 | 199.0 | 191.0 | -8.0 | 4.0% | near zero, 16.0 | ok |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 1800.0 | 400.0 | 394.0 | -6.0 | 1.5% | 5% | ok |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 250.0 | 220.1 | 200.9 | -19.2 | 8.7% | 5% | **MISS** |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 552.1 | 544.4 | -7.6 | 1.4% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 250.0/90.0 | 182.3 | 187.1 | 4.8 | 2.6% | near zero, 16.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 1800.0/800.0 | 351.3 | 349.6 | -1.7 | 0.5% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 250.0/90.0 | 180.7 | 182.7 | 2.1 | 1.1% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 1800.0/800.0 | 373.7 | 369.7 | -4.0 | 1.1% | 5% | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 250.0/90.0 | -109.0 | -95.7 | 13.3 | 12.2% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 1800.0/800.0 | -265.0 | -259.3 | 5.7 | 2.1% | near zero, 21.0 | ok |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 250.0/90.0 | -82.0 | -69.4 | 12.6 | 15.4% | near zero, 12.5 | **MISS** |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 1800.0/800.0 | -242.0 | -236.2 | 5.8 | 2.4% | near zero, 12.5 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 250.0/90.0 | 185.6 | 192.8 | 7.1 | 3.8% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 387.6 | 386.0 | -1.6 | 0.4% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 250.0/90.0 | -159.0 | -159.0 | 0.0 | 0.0% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -358.0 | -355.8 | 2.2 | 0.6% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 250.0 | 201.5 | 177.8 | -23.8 | 11.8% | 5% | **MISS** |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 1800.0 | 503.5 | 495.4 | -8.1 | 1.6% | 5% | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 250.0 | 199.0 | 193.7 | -5.3 | 2.7% | near zero, 17.0 | ok |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 1800.0 | 399.0 | 392.5 | -6.5 | 1.6% | 5% | ok |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | 216.1 | 186.6 | -29.4 | 13.6% | 5% | **MISS** |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 537.1 | 529.7 | -7.4 | 1.4% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 250.0/90.0 | 186.5 | 191.6 | 5.1 | 2.7% | near zero, 13.5 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 1800.0/800.0 | 378.5 | 375.3 | -3.2 | 0.8% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 250.0/90.0 | 217.9 | 221.6 | 3.8 | 1.7% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 1800.0/800.0 | 343.9 | 342.2 | -1.7 | 0.5% | near zero, 19.4 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 250.0/90.0 | -157.0 | -153.1 | 3.9 | 2.5% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 1800.0/800.0 | -353.0 | -348.7 | 4.3 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 250.0/90.0 | -153.0 | -153.0 | -0.0 | 0.0% | near zero, 9.0 | ok |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 1800.0/800.0 | -285.0 | -282.6 | 2.4 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 250.0/90.0 | 212.9 | 221.6 | 8.7 | 4.1% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 1800.0/800.0 | 449.9 | 446.0 | -3.9 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 250.0/90.0 | 248.5 | 253.6 | 5.1 | 2.1% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 1800.0/800.0 | 376.5 | 375.7 | -0.7 | 0.2% | near zero, 19.7 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 250.0/90.0 | -183.2 | -183.3 | -0.1 | 0.1% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 1800.0/800.0 | -428.2 | -422.8 | 5.3 | 1.2% | 5% | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 250.0/90.0 | -179.8 | -182.9 | -3.1 | 1.7% | near zero, 11.0 | ok |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 1800.0/800.0 | -321.8 | -319.7 | 2.2 | 0.7% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 250.0/90.0 | 198.9 | 205.5 | 6.7 | 3.3% | near zero, 13.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 1800.0/800.0 | 419.9 | 415.9 | -4.0 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 250.0/90.0 | 199.7 | 198.7 | -1.0 | 0.5% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 1800.0/800.0 | 265.7 | 264.8 | -0.9 | 0.3% | near zero, 13.7 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 250.0/90.0 | -175.7 | -169.6 | 6.1 | 3.5% | near zero, 9.5 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 1800.0/800.0 | -207.7 | -209.9 | -2.2 | 1.0% | 5% | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 250.0/90.0 | -147.0 | -146.9 | 0.1 | 0.1% | near zero, 10.0 | ok |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 1800.0/800.0 | -248.0 | -245.8 | 2.2 | 0.9% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 250.0/90.0 | 130.0 | 125.5 | -4.5 | 3.5% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 1800.0/800.0 | 228.0 | 228.0 | 0.0 | 0.0% | near zero, 15.0 | ok |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 250.0/90.0 | -100.0 | -93.8 | 6.2 | 6.2% | 5% | **MISS** |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 1800.0/800.0 | -196.0 | -195.6 | 0.4 | 0.2% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 250.0/90.0 | 71.5 | 77.4 | 5.9 | 8.3% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 1800.0/800.0 | 389.5 | 408.4 | 18.9 | 4.9% | near zero, 19.5 | ok |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 250.0/90.0 | 2.0 | 4.2 | 2.2 | 110.5% | near zero, 1.0 | **MISS** |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 1800.0/800.0 | 8.0 | 4.3 | -3.7 | 46.4% | near zero, 1.0 | **MISS** |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 250.0 | 171.9 | 166.4 | -5.6 | 3.2% | near zero, 18.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 409.9 | 403.6 | -6.3 | 1.5% | 5% | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 250.0 | 194.0 | 187.0 | -7.0 | 3.6% | near zero, 14.0 | ok |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 398.0 | 391.0 | -7.0 | 1.8% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | 241.6 | 236.8 | -4.8 | 2.0% | 5% | ok |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 568.6 | 558.6 | -10.1 | 1.8% | 5% | ok |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 250.0 | 256.7 | 215.3 | -41.4 | 16.1% | 5% | **MISS** |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 1800.0 | 580.7 | 571.4 | -9.2 | 1.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 250.0/90.0 | 153.0 | 149.0 | -4.0 | 2.6% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 1800.0/800.0 | 296.0 | 294.7 | -1.3 | 0.4% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 250.0/90.0 | 84.0 | 77.8 | -6.2 | 7.4% | near zero, 4.5 | **MISS** |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 1800.0/800.0 | 83.0 | 85.1 | 2.1 | 2.5% | near zero, 4.5 | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 250.0/90.0 | -147.0 | -139.1 | 7.9 | 5.4% | 5% | **MISS** |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 1800.0/800.0 | -275.0 | -272.2 | 2.8 | 1.0% | 5% | ok |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 250.0/90.0 | -77.0 | -70.4 | 6.6 | 8.6% | 5% | **MISS** |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 1800.0/800.0 | -78.0 | -80.5 | -2.5 | 3.2% | 5% | ok |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 250.0 | 180.5 | 158.7 | -21.7 | 12.0% | 5% | **MISS** |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 1800.0 | 416.5 | 408.4 | -8.1 | 1.9% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 250.0/90.0 | 120.0 | 118.0 | -2.0 | 1.7% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 1800.0/800.0 | 168.0 | 169.5 | 1.5 | 0.9% | near zero, 9.0 | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 250.0/90.0 | 147.0 | 141.1 | -5.9 | 4.0% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 1800.0/800.0 | 272.0 | 271.2 | -0.8 | 0.3% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 250.0/90.0 | -112.0 | -109.3 | 2.7 | 2.4% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 1800.0/800.0 | -163.0 | -165.3 | -2.3 | 1.4% | 5% | ok |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 250.0/90.0 | -141.0 | -131.3 | 9.7 | 6.9% | 5% | **MISS** |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 1800.0/800.0 | -251.0 | -248.8 | 2.2 | 0.9% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 250.0/90.0 | -6.0 | -4.9 | 1.1 | 18.0% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 1800.0/800.0 | -23.5 | -19.9 | 3.6 | 15.4% | near zero, 40.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 250.0/90.0 | 23.0 | 22.1 | -0.9 | 3.8% | near zero, 2.0 | ok |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 1800.0/800.0 | 37.0 | 34.0 | -3.0 | 8.1% | near zero, 2.0 | **MISS** |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 250.0 | 170.9 | 165.4 | -5.5 | 3.2% | near zero, 10.0 | ok |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 1800.0 | 410.4 | 404.9 | -5.5 | 1.3% | 5% | ok |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | 198.0 | 166.3 | -31.7 | 16.0% | 5% | **MISS** |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 1800.0 | 429.0 | 424.0 | -5.0 | 1.2% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 250.0/90.0 | 144.0 | 151.5 | 7.5 | 5.2% | near zero, 13.5 | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 1800.0/800.0 | 326.0 | 322.5 | -3.5 | 1.1% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 250.0/90.0 | 95.0 | 90.8 | -4.2 | 4.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 1800.0/800.0 | 155.0 | 153.4 | -1.6 | 1.0% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 250.0/90.0 | -111.0 | -107.2 | 3.8 | 3.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 1800.0/800.0 | -261.0 | -259.9 | 1.1 | 0.4% | 5% | ok |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 250.0/90.0 | -79.0 | -72.3 | 6.7 | 8.5% | near zero, 4.5 | **MISS** |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 1800.0/800.0 | -122.0 | -122.4 | -0.4 | 0.3% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 250.0 | 177.0 | 143.2 | -33.8 | 19.1% | 5% | **MISS** |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 405.0 | 399.0 | -6.0 | 1.5% | 5% | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 250.0 | 197.5 | 187.7 | -9.9 | 5.0% | near zero, 11.5 | ok |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 461.0 | 455.1 | -5.9 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 250.0/90.0 | 156.0 | 158.8 | 2.8 | 1.8% | near zero, 14.0 | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 1800.0/800.0 | 357.0 | 351.7 | -5.3 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 250.0/90.0 | 151.0 | 149.6 | -1.4 | 0.9% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 1800.0/800.0 | 304.0 | 300.1 | -3.9 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 250.0/90.0 | -122.0 | -112.8 | 9.2 | 7.5% | 5% | **MISS** |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 1800.0/800.0 | -296.0 | -292.3 | 3.7 | 1.2% | 5% | ok |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 250.0/90.0 | -136.0 | -124.1 | 11.9 | 8.8% | near zero, 8.0 | **MISS** |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 1800.0/800.0 | -285.0 | -280.8 | 4.2 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 250.0/90.0 | 165.0 | 168.4 | 3.4 | 2.1% | near zero, 13.0 | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 1800.0/800.0 | 392.0 | 386.1 | -5.9 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 250.0/90.0 | 151.0 | 150.0 | -1.0 | 0.6% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 1800.0/800.0 | 281.0 | 277.3 | -3.7 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 250.0/90.0 | -132.0 | -123.1 | 8.9 | 6.7% | 5% | **MISS** |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 1800.0/800.0 | -331.0 | -327.7 | 3.3 | 1.0% | 5% | ok |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 250.0/90.0 | -136.0 | -125.8 | 10.2 | 7.5% | near zero, 8.0 | **MISS** |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 1800.0/800.0 | -262.0 | -258.6 | 3.4 | 1.3% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 250.0 | 177.0 | 143.2 | -33.8 | 19.1% | 5% | **MISS** |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 1800.0 | 405.0 | 399.0 | -6.0 | 1.5% | 5% | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 250.0 | 193.0 | 183.3 | -9.7 | 5.0% | near zero, 12.0 | ok |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 1800.0 | 452.0 | 445.7 | -6.3 | 1.4% | 5% | ok |

152 points (58 near zero): 24 misses; worst |error| 41.4 ps; worst relative error away from zero 19.1%.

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
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 250.0 | -11.7 | 143.0: -3.1, 267.5: -11.9, 391.9: -9.7 | 0.0 | grid spacing |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | -23.5 | 143.0: -17.4, 267.5: -23.4, 391.9: -15.4 | 0.0 | grid spacing |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 250.0 | -19.2 | 143.0: -12.2, 267.5: -19.4, 391.9: -12.7 | 0.0 | grid spacing |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 250.0/90.0 | 12.6 | 143.0: +17.7, 267.5: +20.5, 391.9: +13.2 | 0.0 | grid spacing |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 250.0 | -23.8 | 143.0: -17.9, 267.5: -23.4, 391.9: -15.9 | 0.5 | grid spacing |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | -29.4 | 143.0: -24.9, 267.5: -28.9, 391.9: -18.9 | 0.5 | grid spacing |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 250.0/90.0 | 6.2 | 143.0: +16.0, 267.5: +18.5, 391.9: +12.0 | 0.0 | grid spacing |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 250.0/90.0 | 2.2 | 143.0: +14.2, 267.5: +14.5, 391.9: +8.7 | 0.0 | grid spacing |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 1800.0/800.0 | -3.7 | 1574.1: +1.7, 1885.2: +2.0, 2196.3: +1.2 | 0.0 | grid spacing |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 250.0 | -41.4 | 143.0: -35.6, 267.5: -39.9, 391.9: -25.2 | 0.0 | grid spacing |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 250.0/90.0 | -6.2 | 143.0: -16.7, 267.5: -17.0, 391.9: -10.2 | -1.0 | grid spacing |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 250.0/90.0 | 7.9 | 143.0: +17.1, 267.5: +17.3, 391.9: +10.4 | 0.0 | grid spacing |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 250.0/90.0 | 6.6 | 143.0: +17.5, 267.5: +18.0, 391.9: +10.5 | 0.0 | grid spacing |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 250.0 | -21.7 | 143.0: -16.9, 267.5: -21.4, 391.9: -14.9 | 0.5 | grid spacing |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 250.0/90.0 | 9.7 | 143.0: +17.4, 267.5: +17.7, 391.9: +10.1 | 1.0 | grid spacing |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 1800.0/800.0 | -3.0 | 1574.1: +1.2, 1885.2: +2.0, 2196.3: +1.3 | 0.0 | grid spacing |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 250.0 | -31.7 | 143.0: -28.9, 267.5: -31.4, 391.9: -18.9 | 0.0 | grid spacing |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 250.0/90.0 | 6.7 | 143.0: +13.2, 267.5: +16.0, 391.9: +10.3 | 0.0 | grid spacing |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 250.0 | -33.8 | 143.0: -32.6, 267.5: -32.8, 391.9: -20.1 | 0.0 | grid spacing |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 250.0/90.0 | 9.2 | 143.0: +15.4, 267.5: +17.7, 391.9: +11.1 | 1.0 | grid spacing |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 250.0/90.0 | 11.9 | 143.0: +10.5, 267.5: +16.0, 391.9: +10.5 | 0.0 | grid spacing |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 250.0/90.0 | 8.9 | 143.0: +14.0, 267.5: +16.5, 391.9: +11.0 | 1.0 | grid spacing |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 250.0/90.0 | 10.2 | 143.0: +11.7, 267.5: +14.5, 391.9: +9.2 | 0.0 | grid spacing |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 250.0 | -33.8 | 143.0: -32.6, 267.5: -32.8, 391.9: -20.1 | 0.0 | grid spacing |

grid spacing: 24.

## Constraints vs the kit's shipped tables (compare only)

Per arc, over the grid points both tables share: median and worst |ours - kit|, the signed
median of ours - kit, and each table's median value. The kit's criterion is not published.

| arc | n | median \|diff\| (ps) | worst \|diff\| (ps) | signed median (ps) | our median (ps) | kit median (ps) | note |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 D<-CLK setup_rising rise | 16 | 8.9 | 50.9 | 8.9 | 232.0 | 223.8 |  |
| sg13g2_dfrbp_1 D<-CLK setup_rising fall | 16 | 3.8 | 18.7 | 3.8 | 211.0 | 208.1 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising rise | 16 | 5.2 | 76.2 | 4.1 | -157.5 | -174.6 |  |
| sg13g2_dfrbp_1 D<-CLK hold_rising fall | 16 | 13.1 | 104.2 | 13.1 | -114.5 | -128.1 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK recovery_rising rise | 16 | 11.2 | 42.2 | 11.2 | 259.0 | 248.7 |  |
| sg13g2_dfrbp_1 RESET_B<-CLK removal_rising rise | 16 | 5.1 | 18.5 | -5.1 | -239.0 | -235.4 |  |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width rise | 4 | 1092.0 | 3525.2 | -1092.0 | 376.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 CLK<-CLK min_pulse_width fall | 4 | 1160.5 | 3695.2 | -1160.5 | 308.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1081.5 | 3500.2 | -1081.5 | 387.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 D<-CLK setup_rising rise | 16 | 7.7 | 45.6 | 7.7 | 233.0 | 223.8 |  |
| sg13g2_dfrbp_2 D<-CLK setup_rising fall | 16 | 4.2 | 16.5 | 4.2 | 211.8 | 208.1 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising rise | 16 | 5.7 | 74.5 | 4.0 | -156.0 | -171.9 |  |
| sg13g2_dfrbp_2 D<-CLK hold_rising fall | 16 | 10.7 | 90.6 | 10.7 | -114.0 | -126.7 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK recovery_rising rise | 16 | 8.6 | 38.2 | 8.6 | 257.8 | 249.7 |  |
| sg13g2_dfrbp_2 RESET_B<-CLK removal_rising rise | 16 | 4.7 | 18.0 | -4.7 | -240.5 | -235.4 |  |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width rise | 4 | 1081.0 | 3498.2 | -1081.0 | 387.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 CLK<-CLK min_pulse_width fall | 4 | 1160.5 | 3694.2 | -1160.5 | 308.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbp_2 RESET_B<-RESET_B min_pulse_width fall | 4 | 1079.5 | 3493.7 | -1079.5 | 389.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 D<-CLK setup_rising rise | 16 | 11.2 | 52.2 | 11.2 | 233.5 | 223.8 |  |
| sg13g2_dfrbpq_1 D<-CLK setup_rising fall | 16 | 3.6 | 16.9 | 3.6 | 208.8 | 205.5 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising rise | 16 | 5.7 | 70.9 | 2.9 | -165.0 | -177.1 |  |
| sg13g2_dfrbpq_1 D<-CLK hold_rising fall | 16 | 14.7 | 116.4 | 14.7 | -111.5 | -128.1 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK recovery_rising rise | 16 | 12.7 | 41.2 | 12.7 | 260.0 | 248.7 |  |
| sg13g2_dfrbpq_1 RESET_B<-CLK removal_rising rise | 16 | 4.0 | 15.5 | -4.0 | -236.5 | -232.8 |  |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width rise | 4 | 1108.5 | 3559.2 | -1108.5 | 360.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 CLK<-CLK min_pulse_width fall | 4 | 1161.5 | 3696.2 | -1161.5 | 307.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dfrbpq_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1086.0 | 3514.7 | -1086.0 | 382.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 D<-CLK setup_rising rise | 16 | 5.6 | 13.3 | 5.6 | 268.5 | 262.4 |  |
| sg13g2_sdfbbp_1 D<-CLK setup_rising fall | 16 | 3.2 | 23.0 | 1.0 | 210.4 | 207.7 |  |
| sg13g2_sdfbbp_1 D<-CLK hold_rising rise | 16 | 6.8 | 18.2 | -3.7 | -238.0 | -236.7 |  |
| sg13g2_sdfbbp_1 D<-CLK hold_rising fall | 16 | 6.7 | 22.3 | 0.4 | -158.8 | -159.1 |  |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising rise | 16 | 8.3 | 19.0 | 8.3 | 316.0 | 308.7 |  |
| sg13g2_sdfbbp_1 SCD<-CLK setup_rising fall | 16 | 7.5 | 17.2 | 6.0 | 239.2 | 231.3 |  |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising rise | 16 | 7.5 | 21.7 | -5.9 | -285.8 | -282.6 |  |
| sg13g2_sdfbbp_1 SCD<-CLK hold_rising fall | 16 | 9.8 | 16.8 | -7.3 | -190.2 | -184.1 |  |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising rise | 16 | 7.0 | 17.4 | 7.0 | 295.2 | 288.3 |  |
| sg13g2_sdfbbp_1 SCE<-CLK setup_rising fall | 16 | 51.4 | 139.6 | 8.1 | 202.7 | 180.3 |  |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising rise | 16 | 107.2 | 239.8 | 107.2 | -131.0 | -247.5 |  |
| sg13g2_sdfbbp_1 SCE<-CLK hold_rising fall | 16 | 7.7 | 16.2 | -3.3 | -135.2 | -130.1 |  |
| sg13g2_sdfbbp_1 RESET_B<-CLK recovery_rising rise | 16 | 2.8 | 8.2 | -1.9 | 116.5 | 118.4 |  |
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 16 | 3.8 | 14.5 | 2.9 | -91.5 | -94.7 |  |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 16 | 15.9 | 152.6 | 15.1 | 72.8 | 54.3 |  |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 16 | 18.0 | 28.5 | -18.0 | 76.2 | 92.1 |  |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width rise | 4 | 1174.5 | 3665.2 | -1174.5 | 294.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 CLK<-CLK min_pulse_width fall | 4 | 1164.0 | 3697.2 | -1164.0 | 304.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1051.0 | 3497.2 | -1051.0 | 417.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_sdfbbp_1 SET_B<-SET_B min_pulse_width fall | 4 | 1036.5 | 3483.2 | -1036.5 | 432.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dlhq_1 D<-GATE setup_falling rise | 16 | 12.2 | 132.6 | 12.2 | 271.8 | 235.4 |  |
| sg13g2_dlhq_1 D<-GATE setup_falling fall | 16 | 2.1 | 9.0 | -1.8 | 22.5 | 24.6 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling rise | 16 | 2.5 | 8.1 | -0.3 | -206.5 | -205.8 |  |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 16 | 0.9 | 2.5 | -0.4 | -17.5 | -16.8 |  |
| sg13g2_dlhq_1 GATE<-GATE min_pulse_width rise | 4 | 1158.3 | 3674.7 | -1158.3 | 310.3 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dllrq_1 D<-GATE_N setup_rising rise | 16 | 2.4 | 7.0 | 2.4 | 90.5 | 88.0 |  |
| sg13g2_dllrq_1 D<-GATE_N setup_rising fall | 16 | 12.8 | 135.3 | 12.8 | 264.0 | 239.0 |  |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 16 | 9.4 | 17.2 | -9.4 | -85.0 | -77.5 |  |
| sg13g2_dllrq_1 D<-GATE_N hold_rising fall | 16 | 4.0 | 18.0 | -3.5 | -208.3 | -205.3 |  |
| sg13g2_dllrq_1 RESET_B<-GATE_N recovery_rising rise | 16 | 18.0 | 29.2 | 18.0 | -71.3 | -90.7 |  |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 16 | 17.3 | 23.1 | -17.3 | 86.5 | 102.5 |  |
| sg13g2_dllrq_1 GATE_N<-GATE_N min_pulse_width fall | 4 | 1175.5 | 3662.2 | -1175.5 | 293.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_dllrq_1 RESET_B<-RESET_B min_pulse_width fall | 4 | 1146.0 | 3652.2 | -1146.0 | 322.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 GATE<-CLK setup_rising rise | 16 | 39.6 | 75.4 | 39.6 | 250.8 | 219.0 |  |
| sg13g2_lgcp_1 GATE<-CLK setup_rising fall | 16 | 20.5 | 31.0 | 20.5 | 78.5 | 55.5 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising rise | 16 | 45.8 | 73.6 | -45.8 | -193.5 | -152.5 |  |
| sg13g2_lgcp_1 GATE<-CLK hold_rising fall | 16 | 27.8 | 58.3 | -27.8 | -46.5 | -11.4 |  |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1173.9 | 3672.1 | -1173.9 | 294.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_lgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1136.0 | 3605.2 | -1136.0 | 332.5 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 GATE<-CLK setup_rising rise | 16 | 40.8 | 127.0 | 32.8 | 274.7 | 237.3 |  |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 16 | 10.9 | 27.4 | -9.1 | 190.0 | 193.0 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 16 | 42.8 | 77.2 | -42.8 | -214.2 | -174.8 |  |
| sg13g2_slgcp_1 GATE<-CLK hold_rising fall | 16 | 16.0 | 35.4 | -15.4 | -167.0 | -146.0 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising rise | 16 | 42.1 | 124.6 | 32.2 | 295.7 | 258.8 |  |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 16 | 9.8 | 25.9 | -4.6 | 175.5 | 172.2 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 16 | 42.5 | 80.5 | -42.5 | -236.8 | -196.2 |  |
| sg13g2_slgcp_1 SCE<-CLK hold_rising fall | 16 | 17.2 | 35.3 | -15.7 | -153.5 | -129.5 |  |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width rise | 4 | 1173.9 | 3672.1 | -1173.9 | 294.6 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
| sg13g2_slgcp_1 CLK<-CLK min_pulse_width fall | 4 | 1143.5 | 3615.2 | -1143.5 | 325.0 | 1468.5 | kit = 0.990..0.990 x one full ramp (slew/0.6) at the slower slews |
