# Model section per corner (measured)

    tclsh bench/corners.tcl -j 4

sg13g2_inv_1 A->Y cell_rise and cell_fall at slews 96.6 ps and 0.641 ns x loads 23.4 and 108 fF,
simulated at each corner's voltage and temperature (its Liberty header) with each model
section. For a corner other than tt the figure is the mean |r_ours / r_kit - 1| of the
8 delay ratios to tt (ours: that section at that corner over mos_tt at tt; kit: its table
at that corner over its typ_1p20V_25C table); for tt, the mean |ours / kit - 1| of the
delays themselves. The smallest figure (bold) chooses the section (corners/sections.tcl).
Slowness: the largest of the 8 delay ratios of the chosen section at that corner to mos_tt
at tt (1 at tt); the sessions' time windows sized at tt are stretched by it where it is
above 1 (impulse::char::window_scale).

| corner | kit Liberty | V | T (C) | mos_tt | mos_ss | mos_ff | mos_sf | mos_fs | chosen | slowness |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | fast_1p32V_m40C | 1.32 | -40 | 19.6% | 39.2% | **2.6%** | 19.0% | 20.1% | mos_ff | 0.7954 |
| ff_1p65V | fast_1p65V_m40C | 1.65 | -40 | 19.9% | 37.2% | **4.6%** | 19.7% | 19.7% | mos_ff | 0.6106 |
| ss | slow_1p08V_125C | 1.08 | 125 | 17.6% | **1.8%** | 31.7% | 17.9% | 16.6% | mos_ss | 1.5735 |
| ss_1p35V | slow_1p35V_125C | 1.35 | 125 | 14.1% | **1.2%** | 26.9% | 14.3% | 13.5% | mos_ss | 1.1122 |
| tt | typ_1p20V_25C | 1.2 | 25 | **6.6%** | 11.1% | 21.6% | 10.1% | 9.8% | mos_tt | 1.0000 |
| tt_1p50V | typ_1p50V_25C | 1.5 | 25 | **2.9%** | 19.2% | 12.2% | 10.2% | 8.6% | mos_tt | 0.7804 |
