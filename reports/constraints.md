# Constraint tables (setup, hold, recovery, removal, min_pulse_width)

Written by `tclsh bench/constraints.tcl -j 6` from the per-cell files in
`liberty/tt/` (this run: 58 s; ngspice results are cached per deck in IMPULSE_WORK). Every number comes from our own ngspice runs; the kit's shipped tables are read
only to compare against.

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

## Constraints: grid and refinement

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
| sg13g2_sdfbbp_1 RESET_B<-CLK removal_rising rise | 10x10 | 59.3, 175.0, 383.2, 889.7 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_sdfbbp_1 SET_B<-CLK recovery_rising rise | 8x10 | 889.7, 1885.2 | 59.3, 175.0, 383.2, 1885.2 |
| sg13g2_sdfbbp_1 SET_B<-CLK removal_rising rise | 10x11 | 175.0, 383.2, 889.7, 1885.2 | 59.3, 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_dlhq_1 D<-GATE hold_falling fall | 11x10 | 59.3, 175.0, 383.2, 889.7, 1885.2 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_dllrq_1 D<-GATE_N hold_rising rise | 10x10 | 59.3, 175.0, 383.2, 889.7 | 175.0, 383.2, 889.7, 1885.2 |
| sg13g2_dllrq_1 RESET_B<-GATE_N removal_rising rise | 8x9 | 889.7, 1885.2 | 175.0, 383.2, 889.7 |
| sg13g2_slgcp_1 GATE<-CLK setup_rising fall | 9x8 | 59.3, 383.2, 889.7 | 889.7, 1885.2 |
| sg13g2_slgcp_1 GATE<-CLK hold_rising rise | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK setup_rising fall | 7x8 | 59.3 | 889.7, 1885.2 |
| sg13g2_slgcp_1 SCE<-CLK hold_rising rise | 7x7 | 59.3 | 1885.2 |

## Constraints vs direct searches at off-grid slew pairs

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

## Constraints vs direct searches at every grid-cell centre

The refinement's centre searches (one per grid cell and table, 1500 points) against our tables
with the same bar: the hardest points for bilinear interpolation. A refined table holds its
centres as grid points; a table the 50 KB rule took back to the grid keeps its misses here.
0 misses in 0 tables:

| arc | table | misses | worst at (ps) | error (ps) | rel |
|---|---|---|---|---|---|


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
