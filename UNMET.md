# Unmet figures

Every figure the project does not meet yet, one row each: the figure, its bar, the value last
measured, the measured cause, and the command that measures it. Nothing is skipped instead:
no knownBug, no skipped test. CI prints this file at the end of every run (`.ci/run`), and
`make release` refuses while a row is left. A row goes when its command meets the bar.

| figure | bar | measured | cause | command |
|---|---|---|---|---|
| ring bench: ring period, OpenSTA vs ngspice (issue 22: unchanged within 2%) | within 2% | -9.80% (618.65 vs 685.85 ps); the prediction moved -10.05% from 687.79 ps (+0.28% before). Clock-to-Q moved -0.77% (220.17 -> 218.47 ps; -3.00% vs ngspice, -2.25% before): within 2% | our delay tables are measured with linear-ramp inputs and are fast for an edge a gate drives: in a scratch deck of the chain (inv_1 stages, 5 fF on every node; not in the repo) a stage runs 49.5 / 49.2 ps (fall / rise) on its real input edge, 43.6 / 45.9 ps on a ramp of the same 20-80% time, and our table at that transition and the timing-capacitance load gives 43.9-44.3 / 46.1-46.6 ps (the capacitance matches the ramp run within 1%); the charge capacitance, 28% above what an inv_1 input costs its driver, had made up for it (the same split on gcd: bench/paths.tcl's waveform check). OpenSTA on the bench's netlist with the kit's own library: 675.6 ps (-1.5%); our tables with the kit's capacitances: 636.4 ps (-7.2%) (impulse::bench::sta_predict with each library). Needs arcs measured with gate-shaped input edges | `make bench` (reports/ring-bench.md) |
| ring bench: ring and divider supply power, OpenSTA vs ngspice | within 2% (issue 22); the bench's own bounds 10.2% / 10.3% (STA period error 9.80% + ngspice spread 0.016% + the tables' per-cycle spread, reports/events.md) | ring +11.57% (181.12 vs 162.34 uW), divider +10.42% (165.42 vs 149.81 uW), both outside; per cycle: ring +0.64% (112.05 vs 111.34 fJ per ring period), divider -0.40% (before: +0.77% / -0.69%) | STA's activities come from its predicted period, 9.80% short (the row above); the energy per cycle, which the charge booked as pin power keeps whole, is within 0.7% | `make bench` (reports/ring-bench.md) |
| gcd worst setup paths: every stage's delay within 10% of ngspice (issue 22) | 10% per stage | worst 21.2% (nor2_1 B->Y into 16 mux2_1 S pins +21.2%, mux2_1 S->X -16.6%, nor3_1 C->Y falling -15.5%); end to end -0.53% (met) | the same ramp-input tables: each stage alone on a ramp of its path input's 20-80% time with its real loads differs from the path run by up to 14.7% (the edge's shape), while our table at that transition and STA's load is within 1.9% of the ramp run on falling stages and +10.6% on rising nor3_1 stages (the transition-matched capacitance is ~12% above the delay-matched one); on the 0.9 ns net of 16 mux2_1 S pins the capacitance measured on 30-170 ps edges is 18% above what that net's ramp run sees. The stage errors alternate and cancel end to end | `tclsh bench/paths.tcl -j 2` (reports/paths.md) |
| sdfbbp_1: timing capacitance in liberty/tt (issue 22) | every pin the method measures | measured (reports/captime.md), not written: the file keeps the charge capacitance | with the ranges and the charge attribute the file is 50,810 bytes even indented one space a level, over the 50 KB rule (50,000); fitting it would take back leakage states (46 -> 40) and the refined SET_B<-CLK recovery table (up to 25.75 ps off), which a capacitance update must not move | `tclsh bin/impulse capacitance sg13g2_sdfbbp_1` |
| three-state disable transition vs kit (ebufn_2/4/8 Z<-TE_B rise_transition) | median abs error <= 25% | 1621% / 2772% / 4416% | different quantity: the kit's disable transition tables repeat its delay tables; ours is the released output's 20-80% under the 10 kOhm pull (R x load), which is what the net does once the driver lets go | `tclsh scripts/check.tcl -j 4 -report /tmp/acc/accuracy.md sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8` |
| three-state arcs vs direct off-grid runs (ebufn_4/8, einvn_2/4/8) | worst abs error <= 5% | 10 points over: ebufn_8 enable cell_rise +121.7% at 2264 ps / 25.9 fF, ebufn_8 disable cell_fall +345% at 72 ps / 176 fF, 5.2-30% elsewhere | enable: the delay crosses zero between the 1.263 and 2.507 ns slews (the output rises before TE_B's 50% point), so bilinear interpolation over that interval misses; disable: the driver-current criterion bends sharply with load where the load holds the output at its rail; both need finer axes for these arcs (not built) | same command, all six cells |
| combinational vs direct off-grid runs (inv_4, inv_8, nand2b_2) | worst abs error <= 5% | 6 points: inv_8 cell_rise 7.05% at 86 ps / 9.65 fF, cell_fall 6.76% at 499 ps / 17.3 fF, inv_4 5.22%, nand2b_2 6.38% | light loads on the kit's load axis scaled for drive strength: the two extra light loads scale with it (4 and 10 fF x 2.2-4.4), leaving the concave first interval too wide for these strong drivers | `tclsh bin/impulse check -j 6 -report reports/derived/accuracy.md CELL ...` (the 66 cells with `derived 1`) |
| corners ss, ff and the 1.5 V family: liberty/<corner> for every cell | every cell liberty/tt holds | none written; corners and their model sections are measured (reports/corners.md) | a run of the 66 derived cells at ss (32 min, 4,797 sessions) failed where the arc window (ramp + 1 ns + 25 kOhm x load, sized at tt) is too short for weak stacks at 1.08 V / 125 C: nor4_1 and a221oi_1 rising into 108-300 fF did not reach 80-90% of VDD; ebufn_2/einvn_2's released output under the pull did not cross 80% after the edge. The window has to scale with the corner's slowness (not built) | `make characterise CORNER=ss` |
| speed: transition and power tables within 0.3% of the previous method's | 0.3% | 0.456% (transition) / 1.08% (power) on the 12 first cells | the previous values carry their own step error, as large as the change (dfrbp_2 Q<-CLK fall_transition: 80.635 ps before, 80.267 ps now, 80.240 ps before at half the step); power at medium loads is ~10 fJ left after subtracting ~120 fJ | `tclsh bench/libdiff.tcl liberty/tt DIR` after `tclsh bin/impulse characterise -o DIR` |
| speed: 12 cells with constraints from an empty cache on 8 cores | 10 min | about 50 min (estimated from the measured 1.84x) | arcs gained 2.19x; the constraint search 1.45x in transients per point | `make characterise J=8` on an empty work/ |
| speed: cached re-run of the whole library | 60 s | 148 s for the 66 derived cells (4,701 sessions, all cached) | the cache key hashes every deck in pure-Tcl SHA-256 (tcllib without its C accelerator), ~30 ms a deck | `time tclsh bin/impulse characterise` with a warm work/ |
| committed liberty/tt from the current arc method | every file | 77 of the 84 files were written by the previous arc method (all sessions before the comb; dfrbp_1, dfrbpq_1 and sdfbbp_1 were re-run for their pin power by `impulse power-refresh`, constraints kept; antennanp, sighold, sdfrbp_2 and sdfrbpq_2 were written by the current one); a fresh run moves delay by <= 0.25%, transition <= 0.46%, power <= 1.08% | session time: the re-run did not fit | `tclsh bench/libdiff.tcl liberty/tt DIR` |
| sdfbbp_1: the kit's CLK->Q/Q_N `when SCE` pair and SET_B/RESET_B non_seq_setup/hold | the kit's arc list | not written | when SCE: on sdfrbpq_1 (same mux and master) our when SCE / !SCE tables differ by at most 0.20%, and the pair would take sdfbbp_1 (49,932 bytes with its pin power by state, already indented one space a level and its leakage states merged within 1% for the 50 KB rule) over 50 KB; non_seq: the search pushed SET_B's edge before the window start and the deck's `meas dq` ran out of interval (sdfbbp_1.tt.con12.rise point 6), which run::check refuses | `tclsh bin/impulse constraints sg13g2_sdfbbp_1` with the arcs described |
