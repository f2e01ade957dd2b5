# Unmet figures

Every figure the project does not meet yet, one row each: the figure, its bar, the value last
measured, the measured cause, and the command that measures it. Nothing is skipped instead:
no knownBug, no skipped test. CI prints this file at the end of every run (`.ci/run`), and
`make release` refuses while a row is left. A row goes when its command meets the bar.

| figure | bar | measured | cause | command |
|---|---|---|---|---|
| ring bench: ring supply power, OpenSTA vs ngspice | within 0.70% (STA period error 0.28% + ngspice spread 0.016% + the inv_1/nand2_1 tables' measured per-cycle spread 0.40%, reports/events.md) | +0.77% (163.59 vs 162.34 uW; +0.72% while OpenSTA read the case-held en as toggling at its default input activity, reports/sta-when.md) | not the arc and pin tables: at the ring's own slews and loads (20 and 56 ps, 3.75 fF, event bench points 3 and 4) inv_1's cycle reads +0.07% and nand2_1's -0.18%, and STA's period is 0.28% long, so its energy per ring cycle is ~1.05% high; the load there is an inv_1 input booked as its 3.75 fF pin capacitance (0.5 C V^2 per transition), where the event bench has a capacitor: how much of the input's charge that books right is not measured here (issue 22 measures pin capacitance and its charge) | `make bench` (reports/ring-bench.md) |
| gcd worst setup paths: OpenSTA end to end within 2% of ngspice, every stage within 10% (issue 22) | 2% end to end, 10% per stage | with the charge capacitance liberty/tt ships: end to end +5.03% (3021.9 vs 2877.1 ps), worst stage 20.3%, and the hold paths' min-path arrivals +6.20% / +5.69% / +8.07% above the fastest simulated case (optimistic for hold, bar: not above it); with the timing capacitance (`impulse capacitance`, reports/captime.md): -0.53% end to end (met), worst stage 21.2% (nor2_1 B->Y into 16 mux2_1 S pins +21.2%, mux2_1 S->X -16.6%, nor3_1 C->Y falling -15.5%), but the ring bench's period then reads -9.80% (618.65 vs 685.85 ps, +0.28% with the charge capacitance) and its ring/divider power +11.6% / +10.4% (energy per cycle +0.64% / -0.40%) | our delay tables are measured with linear-ramp inputs and run fast for an edge a gate drives: each gcd stage alone on a ramp of its path input's 20-80% time differs from the path run by up to 14.7%; on the ring's inv_1 stage 49.5 / 49.2 ps (fall / rise) on its real input edge against 43.6 / 45.9 ps on a ramp of the same transition, our table 43.9-46.6 ps. The charge capacitance (28% above what an inv_1 input costs its driver) offsets that on the ring and overshoots on gcd; the timing capacitance is right alone (a stage on a ramp within 1%) but leaves the tables' error bare. OpenSTA with the kit's library on the ring: -1.5%; our tables with the kit's capacitances: -7.2%. So liberty/tt keeps the charge capacitance (`impulse::char::TIMING_CAPS 0`) until the arcs are measured with gate-shaped input edges (not built); a step short of that, not built: rise/fall_capacitance_range from the timing capacitance's smallest state (OpenSTA's min paths: hold -2.1% with it, safe) to the charge (max paths: the ring as today); sdfbbp_1's timing capacitance would also take its file to 50,810 bytes | `tclsh bench/paths.tcl -j 2` (reports/paths.md); with the timing capacitance: `tclsh bin/impulse capacitance -o DIR` then the same on DIR's merge |
| ring bench at ss: ring supply power, OpenSTA vs ngspice | within 0.51% (STA period error 0.10% + ngspice spread 0.006% + the inv_1/nand2_1 tables' per-cycle spread 0.40%, measured at tt) | +1.02% (81.58 vs 80.76 uW) | not measured: the tables' own spread is known at tt only (bench/events.tcl runs at tt), so the bound carries tt's 0.40%; at tt the same row misses by 0.02 points | `make bench CORNER=ss` (reports/ring-bench-ss.md) |
| three-state disable transition vs kit (ebufn_2/4/8 Z<-TE_B rise_transition) | median abs error <= 25% | 1621% / 2772% / 4416% | different quantity: the kit's disable transition tables repeat its delay tables; ours is the released output's 20-80% under the 10 kOhm pull (R x load), which is what the net does once the driver lets go | `tclsh bin/impulse check -j 4 -report /tmp/acc/accuracy.md sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8` |
| three-state arcs vs direct off-grid runs (ebufn_4/8, einvn_2/4/8) | worst abs error <= 5% | 10 points over: ebufn_8 enable cell_rise +121.7% at 2264 ps / 25.9 fF, ebufn_8 disable cell_fall +345% at 72 ps / 176 fF, 5.2-30% elsewhere | enable: the delay crosses zero between the 1.263 and 2.507 ns slews (the output rises before TE_B's 50% point), so bilinear interpolation over that interval misses; disable: the driver-current criterion bends sharply with load where the load holds the output at its rail; both need finer axes for these arcs (not built) | same command, all six cells |
| at ss: three-state arcs vs the kit and vs direct off-grid runs (ebufn_2/4/8, einvn_2/4/8) | vs kit median <= 25%, vs direct worst <= 5% | vs kit: ebufn_2/4/8 disable rise_transition 1794% / 3080% / 5138%; vs direct: 12 points, 5.5-16.3% and ebufn_8 disable cell_fall +341% at 71.8 ps / 174 fF | the two tt rows above, unchanged at ss (different quantity for the disable transition; the enable delay's zero crossing and the disable criterion's bend with load between grid points) | `make check CORNER=ss` (reports/accuracy-ss.md) |
| combinational vs direct off-grid runs (inv_4, inv_8, nand2b_2) | worst abs error <= 5% | 6 points: inv_8 cell_rise 7.05% at 86 ps / 9.65 fF, cell_fall 6.76% at 499 ps / 17.3 fF, inv_4 5.22%, nand2b_2 6.38% | light loads on the kit's load axis scaled for drive strength: the two extra light loads scale with it (4 and 10 fF x 2.2-4.4), leaving the concave first interval too wide for these strong drivers | `tclsh bin/impulse check -j 6 -report reports/derived/accuracy.md CELL ...` (the 66 cells with `derived 1`) |
| at ss: combinational vs direct off-grid runs (inv_4, inv_8, nand2b_2, nor2_2, nor2b_2) | worst abs error <= 5% | 7 points: nor2b_2 Y<-A fall_transition 7.83% at 46.3 ps / 3.54 fF, inv_8 cell_fall 6.97% at 499 ps / 17.3 fF, inv_8 cell_rise 6.68%, nor2_2 fall_transition 6.22% at 41.7 ps / 1.47 fF, inv_8 fall_transition 6.00%, inv_4 5.10%, nand2b_2 5.08% | the tt row's cause (the light loads scaled with drive strength leave the concave first load interval too wide), which at ss reaches the x2 nor gates too | `make check CORNER=ss` (reports/accuracy-ss.md) |
| corners ss, ff and the 1.5 V family: liberty/<corner> for every cell | every cell liberty/tt holds (84) | ss: 73 of 84 (every derived cell; dfrbp_1, dfrbp_2, dfrbpq_1, dlhq_1, dlhr_1, lgcp_1, slgcp_1 with constraints); missing dllr_1, dllrq_1, dlhrq_1 (failed), dfrbpq_2 (arcs ran, cut by the session end), sdfbbp_1, sdfrbp_1, sdfrbpq_1 (not started); antennanp, sighold, sdfrbp_2, sdfrbpq_2 (added at tt after the ss run). ff: 45 of 84 (no sequential cell yet; missing a221oi_1, dlygate4sd1-3, ebufn/einvn, mux2/mux4, nor4_1/2, or3/or4, xor2/xnor2 and the 14 sequential cells: not started). tt_1p50V, ss_1p35V, ff_1p65V: none | the arc windows now scale with the corner's measured slowness (reports/corners.md), and every other ss session ran clean. dllr_1, dllrq_1, dlhrq_1: their Q<-GATE(_N) arc sessions at the lightest load stop on the meter's resolution check: the meter node sits at 14.8-19.9 kV before the window (the latch draws 14-18 uA in the operating point at 125 C), so its 6-digit reading resolves only ~1.5-2e-14 J of a ~2e-14 J window (`work/jobs/sg13g2_dllrq_1.ss.arc1.rise.l0`); the pin-power sessions start the meter at 0 V for this reason (`supply_text` IC), the arc sessions do not, and giving them the IC changes every arc deck (tt's cache keys) unless done per corner (not built). The rest is time, measured at load 11-16 on the shared machine: the 66 derived cells at ss 4,815 sessions, 7.2 session-hours (about 2 h 45 min at 3 workers); six flops/latches/gates with constraints 16-33 min each at 3 workers (7.8 session-hours for 937 sessions); the three scan flops (17-20 constraint tables each, 600 s per 6x6 table at ss) were not reached; at ff 45 derived cells took about 45 min at 3 workers (the first 20 in 2 min 6 s; a221oi_1's chunk, 1,812 jobs, was cut and the cell put off) | `make characterise CORNER=ss J=6` (then `CORNER=ff`, `CORNER=all`) |
| speed: transition and power tables within 0.3% of the previous method's | 0.3% | 0.456% (transition) / 1.08% (power) on the 12 first cells | the previous values carry their own step error, as large as the change (dfrbp_2 Q<-CLK fall_transition: 80.635 ps before, 80.267 ps now, 80.240 ps before at half the step); power at medium loads is ~10 fJ left after subtracting ~120 fJ | `tclsh bench/libdiff.tcl liberty/tt DIR` after `tclsh bin/impulse characterise -o DIR` |
| speed: 12 cells with constraints from an empty cache on 8 cores | 10 min | about 50 min (estimated from the measured 1.84x) | arcs gained 2.19x; the constraint search 1.45x in transients per point | `make characterise J=8` on an empty work/ |
| speed: cached re-run of the whole library | 60 s | 148 s for the 66 derived cells (4,701 sessions, all cached), before tcllib-critcl | the cache key and each entry's checksum hashed every deck in pure-Tcl SHA-256, ~30 ms a deck; `scripts/setup.sh` now installs tcllib-critcl (0.2 ms for a 16 KB deck), not yet re-measured on a warm whole-library cache (none on this machine this session) | `time tclsh bin/impulse characterise` with a warm work/ |
| committed liberty/tt from the current arc method | every file | 77 of the 84 files were written by the previous arc method (all sessions before the comb; dfrbp_1, dfrbpq_1 and sdfbbp_1 were re-run for their pin power by `impulse power-refresh`, constraints kept; antennanp, sighold, sdfrbp_2 and sdfrbpq_2 were written by the current one); a fresh run moves delay by <= 0.25%, transition <= 0.46%, power <= 1.08% | session time: the re-run did not fit | `tclsh bench/libdiff.tcl liberty/tt DIR` |
| sdfbbp_1: the kit's CLK->Q/Q_N `when SCE` pair and SET_B/RESET_B non_seq_setup/hold | the kit's arc list | not written | when SCE: on sdfrbpq_1 (same mux and master) our when SCE / !SCE tables differ by at most 0.20%, and the pair would take sdfbbp_1 (49,932 bytes with its pin power by state, already indented one space a level and its leakage states merged within 1% for the 50 KB rule) over 50 KB; non_seq: the search pushed SET_B's edge before the window start and the deck's `meas dq` ran out of interval (sdfbbp_1.tt.con12.rise point 6), which run::check refuses | `tclsh bin/impulse constraints sg13g2_sdfbbp_1` with the arcs described |
