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

<!-- notes:begin -->
## Time windows at a slower corner (hand-written; kept by bench/corners.tcl)

The sessions' windows were sized at tt: 1 ns + 25 kOhm x load after a measured edge, pre events
TSET + 25 kOhm x the session's largest load apart, the pin-power, capacitance and leakage event
spacing, the constraint search's relaxed skew (0.3 ns + ramps) and settling (0.5 ns). A run of
the 66 derived cells at ss with them failed (UNMET.md, before this change): nor4_1 and a221oi_1
rising into 108-300 fF did not reach 90% of VDD inside the window, and ebufn_2/einvn_2's
released outputs did not cross 80% after the edge. Each window is now multiplied by
max(1, slowness), the slowness column above (`impulse::char::window_scale`).

The release failure was not a window: ebufn_2 Z driven high against the 10 kOhm disable pull
sits at 1.0012 V = 83.4% of VDD at tt but at 0.8115 V = 75.1% of 1.08 V at ss (its driver
1.99 vs 3.31 kOhm, 1.66x), under the 80% its 20-80% release transition starts from
(`work/jobs/sg13g2_ebufn_2.ss.arc2.fall.l1`: `measure p0_tran trig : out of interval`). The pull
is scaled by the same factor (15.7 kOhm at ss), which keeps the tt divider. With both, the four
failing cells ran clean at ss (`tclsh bin/impulse characterise -corner ss -j 6 -o DIR
sg13g2_nor4_1 sg13g2_a221oi_1 sg13g2_ebufn_2 sg13g2_einvn_2`), and so did every cell in
liberty/ss.

At tt the factor is 1 and nothing moved: `tclsh bench/decks.tcl -corner tt -o FILE` renders the
8,445 first-pass decks of the 80 cells (arcs, capacitance, pin power, leakage, constraint
grids); its SHA-256 was 13c9db1e...a4a74d before and after the change.
<!-- notes:end -->
