# Model section of cornerMOSlv.lib per corner, as measured by bench/corners.tcl (the section
# whose inv_1 delays match the kit's Liberty best; reports/corners.md), and the corner's
# slowness (the largest inv_1 delay ratio to tt; the time windows scale by it). Written by
# that script; do not edit by hand.
# corner section slowness
ff mos_ff 0.7954
ff_1p65V mos_ff 0.6106
ss mos_ss 1.5735
ss_1p35V mos_ss 1.1122
tt mos_tt 1.0000
tt_1p50V mos_tt 0.7804
