# Model section of cornerMOSlv.lib per corner, as measured by bench/corners.tcl (the section
# whose inv_1 delays match the kit's Liberty best; reports/corners.md). Written by that
# script; do not edit by hand.
ff mos_ff
ff_1p65V mos_ff
ss mos_ss
ss_1p35V mos_ss
tt mos_tt
tt_1p50V mos_tt
