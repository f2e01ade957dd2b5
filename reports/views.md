# Views beside Liberty: Verilog models and SDF

Written by `make views` (scripts/views.tcl); do not edit. Models: `verilog/<cell>.v`, written by
`make verilog` (impulse::verilog) from `cells/*.tcl`; Liberty: `liberty/tt/<cell>.lib` and the
merged `build/tt/impulse_tt.lib`.

## Models equal to their Liberty cells (Yosys)

Combinational cells: every output for all inputs (sat). Sequential cells: every output at
every step of every sequence of N input changes, one input at a time, from the all-zero
state (sat -seq N); the model's UDPs executed by their table semantics (each change applied
in turn, level rows before edge rows, an uncovered change an error), the Liberty ff/latch
groups by Yosys' read_liberty (clk2fflogic). Yosys cannot read a statetable: for those cells
the reference is the Liberty statetable evaluated level by level by our own reader.


Last columns, for comparison only: the same proof of our model against the kit's Verilog
model ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, read at run time; its UDPs run
by the same table semantics, its delayed_X nets taken as X), and the specify paths and
timing checks of ours and of the kit's model (the kit writes one path per input edge and
rise and fall data edges as separate checks).

| cell | kind | inputs | outputs | proof | reference | equal to Liberty | seconds | equal to kit model | paths ours / kit | checks ours / kit |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21o_1 | combinational | A1 A2 B1 | X | all inputs | read_liberty | yes | 0.10 | yes | 5 / 16 | 0 / 0 |
| sg13g2_a21o_2 | combinational | A1 A2 B1 | X | all inputs | read_liberty | yes | 0.09 | yes | 5 / 16 | 0 / 0 |
| sg13g2_a21oi_1 | combinational | A1 A2 B1 | Y | all inputs | read_liberty | yes | 0.08 | yes | 5 / 12 | 0 / 0 |
| sg13g2_a21oi_2 | combinational | A1 A2 B1 | Y | all inputs | read_liberty | yes | 0.09 | yes | 5 / 12 | 0 / 0 |
| sg13g2_a221oi_1 | combinational | A1 A2 B1 B2 C1 | Y | all inputs | read_liberty | yes | 0.07 | yes | 17 / 44 | 0 / 0 |
| sg13g2_a22oi_1 | combinational | A1 A2 B1 B2 | Y | all inputs | read_liberty | yes | 0.09 | yes | 12 / 20 | 0 / 0 |
| sg13g2_and2_1 | combinational | A B | X | all inputs | read_liberty | yes | 0.07 | yes | 2 / 4 | 0 / 0 |
| sg13g2_and2_2 | combinational | A B | X | all inputs | read_liberty | yes | 0.09 | yes | 2 / 4 | 0 / 0 |
| sg13g2_and3_1 | combinational | A B C | X | all inputs | read_liberty | yes | 0.08 | yes | 3 / 6 | 0 / 0 |
| sg13g2_and3_2 | combinational | A B C | X | all inputs | read_liberty | yes | 0.05 | yes | 3 / 6 | 0 / 0 |
| sg13g2_and4_1 | combinational | A B C D | X | all inputs | read_liberty | yes | 0.09 | yes | 4 / 8 | 0 / 0 |
| sg13g2_and4_2 | combinational | A B C D | X | all inputs | read_liberty | yes | 0.07 | yes | 4 / 8 | 0 / 0 |
| sg13g2_antennanp | physical | A |  | no outputs | none | - | 0.00 | yes | 0 / 0 | 0 / 0 |
| sg13g2_buf_1 | combinational | A | X | all inputs | read_liberty | yes | 0.08 | yes | 1 / 2 | 0 / 0 |
| sg13g2_buf_16 | combinational | A | X | all inputs | read_liberty | yes | 0.07 | yes | 1 / 2 | 0 / 0 |
| sg13g2_buf_2 | combinational | A | X | all inputs | read_liberty | yes | 0.08 | yes | 1 / 2 | 0 / 0 |
| sg13g2_buf_4 | combinational | A | X | all inputs | read_liberty | yes | 0.08 | yes | 1 / 2 | 0 / 0 |
| sg13g2_buf_8 | combinational | A | X | all inputs | read_liberty | yes | 0.04 | yes | 1 / 2 | 0 / 0 |
| sg13g2_decap_4 | physical |  |  | no outputs | none | - | 0.01 | yes | 0 / 0 | 0 / 0 |
| sg13g2_decap_8 | physical |  |  | no outputs | none | - | 0.00 | yes | 0 / 0 | 0 / 0 |
| sg13g2_dfrbp_1 | sequential | CLK D RESET_B | Q Q_N | 10 steps | read_liberty | yes | 0.48 | yes | 4 / 6 | 5 / 6 |
| sg13g2_dfrbp_2 | sequential | CLK D RESET_B | Q Q_N | 10 steps | read_liberty | yes | 0.25 | yes | 4 / 6 | 5 / 6 |
| sg13g2_dfrbpq_1 | sequential | CLK D RESET_B | Q | 10 steps | read_liberty | yes | 0.30 | yes | 2 / 3 | 5 / 6 |
| sg13g2_dfrbpq_2 | sequential | CLK D RESET_B | Q | 10 steps | read_liberty | yes | 0.24 | yes | 2 / 3 | 5 / 6 |
| sg13g2_dlhq_1 | sequential | D GATE | Q | 8 steps | read_liberty | yes | 0.21 | yes | 2 / 4 | 2 / 3 |
| sg13g2_dlhr_1 | sequential | D GATE RESET_B | Q Q_N | 10 steps | read_liberty | yes | 0.41 | yes | 6 / 10 | 4 / 5 |
| sg13g2_dlhrq_1 | sequential | D GATE RESET_B | Q | 10 steps | read_liberty | yes | 0.32 | yes | 3 / 5 | 4 / 5 |
| sg13g2_dllr_1 | sequential | D GATE_N RESET_B | Q Q_N | 10 steps | read_liberty | yes | 0.34 | yes | 6 / 10 | 4 / 5 |
| sg13g2_dllrq_1 | sequential | D GATE_N RESET_B | Q | 10 steps | read_liberty | yes | 0.36 | yes | 3 / 6 | 4 / 5 |
| sg13g2_dlygate4sd1_1 | combinational | A | X | all inputs | read_liberty | yes | 0.05 | yes | 1 / 2 | 0 / 0 |
| sg13g2_dlygate4sd2_1 | combinational | A | X | all inputs | read_liberty | yes | 0.04 | yes | 1 / 2 | 0 / 0 |
| sg13g2_dlygate4sd3_1 | combinational | A | X | all inputs | read_liberty | yes | 0.04 | yes | 1 / 2 | 0 / 0 |
| sg13g2_ebufn_2 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.04 | yes | 3 / 4 | 0 / 0 |
| sg13g2_ebufn_4 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.04 | yes | 3 / 4 | 0 / 0 |
| sg13g2_ebufn_8 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.09 | yes | 3 / 4 | 0 / 0 |
| sg13g2_einvn_2 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.08 | yes | 3 / 4 | 0 / 0 |
| sg13g2_einvn_4 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.08 | yes | 3 / 4 | 0 / 0 |
| sg13g2_einvn_8 | combinational | A TE_B | Z | all inputs | read_liberty | yes | 0.06 | yes | 3 / 4 | 0 / 0 |
| sg13g2_fill_1 | physical |  |  | no outputs | none | - | 0.00 | yes | 0 / 0 | 0 / 0 |
| sg13g2_fill_2 | physical |  |  | no outputs | none | - | 0.01 | yes | 0 / 0 | 0 / 0 |
| sg13g2_fill_4 | physical |  |  | no outputs | none | - | 0.01 | yes | 0 / 0 | 0 / 0 |
| sg13g2_fill_8 | physical |  |  | no outputs | none | - | 0.00 | yes | 0 / 0 | 0 / 0 |
| sg13g2_inv_1 | combinational | A | Y | all inputs | read_liberty | yes | 0.05 | yes | 1 / 2 | 0 / 0 |
| sg13g2_inv_16 | combinational | A | Y | all inputs | read_liberty | yes | 0.04 | yes | 1 / 2 | 0 / 0 |
| sg13g2_inv_2 | combinational | A | Y | all inputs | read_liberty | yes | 0.04 | yes | 1 / 2 | 0 / 0 |
| sg13g2_inv_4 | combinational | A | Y | all inputs | read_liberty | yes | 0.06 | yes | 1 / 2 | 0 / 0 |
| sg13g2_inv_8 | combinational | A | Y | all inputs | read_liberty | yes | 0.09 | yes | 1 / 2 | 0 / 0 |
| sg13g2_lgcp_1 | sequential | CLK GATE | GCLK | 8 steps | statetable | yes | 0.22 | yes | 1 / 2 | 3 / 4 |
| sg13g2_mux2_1 | combinational | A0 A1 S | X | all inputs | read_liberty | yes | 0.05 | yes | 7 / 10 | 0 / 0 |
| sg13g2_mux2_2 | combinational | A0 A1 S | X | all inputs | read_liberty | yes | 0.06 | yes | 7 / 10 | 0 / 0 |
| sg13g2_mux4_1 | combinational | A0 A1 A2 A3 S0 S1 | X | all inputs | read_liberty | yes | 0.05 | yes | 18 / 28 | 0 / 0 |
| sg13g2_nand2_1 | combinational | A B | Y | all inputs | read_liberty | yes | 0.07 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nand2_2 | combinational | A B | Y | all inputs | read_liberty | yes | 0.05 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nand2b_1 | combinational | A_N B | Y | all inputs | read_liberty | yes | 0.06 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nand2b_2 | combinational | A_N B | Y | all inputs | read_liberty | yes | 0.05 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nand3_1 | combinational | A B C | Y | all inputs | read_liberty | yes | 0.08 | yes | 3 / 6 | 0 / 0 |
| sg13g2_nand3b_1 | combinational | A_N B C | Y | all inputs | read_liberty | yes | 0.07 | yes | 3 / 6 | 0 / 0 |
| sg13g2_nand4_1 | combinational | A B C D | Y | all inputs | read_liberty | yes | 0.07 | yes | 4 / 8 | 0 / 0 |
| sg13g2_nor2_1 | combinational | A B | Y | all inputs | read_liberty | yes | 0.07 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nor2_2 | combinational | A B | Y | all inputs | read_liberty | yes | 0.06 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nor2b_1 | combinational | A B_N | Y | all inputs | read_liberty | yes | 0.07 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nor2b_2 | combinational | A B_N | Y | all inputs | read_liberty | yes | 0.06 | yes | 2 / 4 | 0 / 0 |
| sg13g2_nor3_1 | combinational | A B C | Y | all inputs | read_liberty | yes | 0.06 | yes | 3 / 6 | 0 / 0 |
| sg13g2_nor3_2 | combinational | A B C | Y | all inputs | read_liberty | yes | 0.08 | yes | 3 / 6 | 0 / 0 |
| sg13g2_nor4_1 | combinational | A B C D | Y | all inputs | read_liberty | yes | 0.05 | yes | 4 / 8 | 0 / 0 |
| sg13g2_nor4_2 | combinational | A B C D | Y | all inputs | read_liberty | yes | 0.04 | yes | 4 / 8 | 0 / 0 |
| sg13g2_o21ai_1 | combinational | A1 A2 B1 | Y | all inputs | read_liberty | yes | 0.07 | yes | 5 / 8 | 0 / 0 |
| sg13g2_or2_1 | combinational | A B | X | all inputs | read_liberty | yes | 0.05 | yes | 2 / 4 | 0 / 0 |
| sg13g2_or2_2 | combinational | A B | X | all inputs | read_liberty | yes | 0.07 | yes | 2 / 4 | 0 / 0 |
| sg13g2_or3_1 | combinational | A B C | X | all inputs | read_liberty | yes | 0.07 | yes | 3 / 6 | 0 / 0 |
| sg13g2_or3_2 | combinational | A B C | X | all inputs | read_liberty | yes | 0.06 | yes | 3 / 6 | 0 / 0 |
| sg13g2_or4_1 | combinational | A B C D | X | all inputs | read_liberty | yes | 0.08 | yes | 4 / 8 | 0 / 0 |
| sg13g2_or4_2 | combinational | A B C D | X | all inputs | read_liberty | yes | 0.05 | yes | 4 / 8 | 0 / 0 |
| sg13g2_sdfbbp_1 | sequential | CLK D RESET_B SCD SCE SET_B | Q Q_N | 16 steps | read_liberty | yes | 0.89 | yes | 6 / 12 | 9 / 13 |
| sg13g2_sdfrbp_1 | sequential | CLK D RESET_B SCD SCE | Q Q_N | 14 steps | read_liberty | yes | 0.33 | yes | 6 / 10 | 7 / 9 |
| sg13g2_sdfrbp_2 | sequential | CLK D RESET_B SCD SCE | Q Q_N | 14 steps | read_liberty | yes | 0.58 | yes | 6 / 10 | 7 / 9 |
| sg13g2_sdfrbpq_1 | sequential | CLK D RESET_B SCD SCE | Q | 14 steps | read_liberty | yes | 0.43 | yes | 4 / 7 | 7 / 10 |
| sg13g2_sdfrbpq_2 | sequential | CLK D RESET_B SCD SCE | Q | 14 steps | read_liberty | yes | 0.31 | yes | 4 / 7 | 7 / 10 |
| sg13g2_sighold | keeper |  | SH (inout) | held after every release (Icarus) | bus_hold | yes | 0.03 | kit's model does not hold; with DISPLAY_HOLD it holds | 0 / 0 | 0 / 0 |
| sg13g2_slgcp_1 | sequential | CLK GATE SCE | GCLK | 10 steps | statetable | yes | 0.39 | yes | 1 / 2 | 4 / 6 |
| sg13g2_tiehi | combinational |  | L_HI | all inputs | read_liberty | yes | 0.04 | yes | 0 / 0 | 0 / 0 |
| sg13g2_tielo | combinational |  | L_LO | all inputs | read_liberty | yes | 0.04 | yes | 0 / 0 | 0 / 0 |
| sg13g2_xnor2_1 | combinational | A B | Y | all inputs | read_liberty | yes | 0.05 | yes | 6 / 12 | 0 / 0 |
| sg13g2_xor2_1 | combinational | A B | X | all inputs | read_liberty | yes | 0.05 | yes | 6 / 12 | 0 / 0 |

## SDF round trips (OpenSTA write_sdf, read_sdf)

| design | cells | IOPATH entries | COND entries | OpenSTA read_sdf | Icarus annotation |
|---|---|---|---|---|---|
| one instance of each cell | 84 | 225 | 34 | no warning | every IOPATH matched a model path; every COND an `if` of the same text |
| ring bench (cut netlist OpenSTA timed) | 15 | 28 | 0 | no warning | every IOPATH matched |
| gcd (4 sg13g2_a21oi_1, 2 sg13g2_a221oi_1, 31 sg13g2_a22oi_1, 2 sg13g2_and2_1, 1 sg13g2_and4_1, 35 sg13g2_dfrbpq_1, 18 sg13g2_inv_1, 17 sg13g2_mux2_1, 21 sg13g2_nand2_1, 4 sg13g2_nand2b_1, 1 sg13g2_nand3_1, 26 sg13g2_nor2_1, 13 sg13g2_nor2b_1, 11 sg13g2_nor3_1, 4 sg13g2_nor4_1, 41 sg13g2_o21ai_1, 10 sg13g2_xnor2_1, 9 sg13g2_xor2_1) | 250 | 917 | 0 | no warning (worst setup slack -349.2 ps at the flow's 2.8 ns) | every IOPATH matched; reset and six clocks run |

Icarus (v13) skips TIMINGCHECK entries with a warning (it does not run timing checks); the
models' $setuphold/$recrem/$width checks are there for simulators that do. OpenSTA's
preset/clear arcs are switched on (sta_preset_clear_arcs_enabled) before write_sdf, else it
writes them as 0. gcd: Yosys synth, dfflibmap and abc onto the merged library, no tie cells
(constants stay 1'b0/1'b1), the flow's constraint.sdc.

## Ring bench: Icarus with our models and SDF vs OpenSTA vs ngspice

The ring bench of reports/ring-bench.md (11-stage ring, four-flop divider, mapped by Yosys
onto our library). OpenSTA: bench/ring/sta_ring.tcl (loops opened, input slews iterated,
loads put back), which also writes the SDF of that state. Icarus: the same cut netlist with
its loops closed by wires, our models, $sdf_annotate of that SDF (iverilog -Tmax: OpenSTA
writes min::max, its paths use the max), the mean period over ring rises 20 to 84 after
enable. ngspice: the transistor-level figures (1 ps maximum step) read from
reports/ring-bench.md, not re-simulated here.

| quantity | Icarus + SDF | OpenSTA | ngspice | Icarus vs STA | Icarus vs ngspice | bars (STA / ngspice) | within |
|---|---|---|---|---|---|---|---|
| ring period (ps) | 687.791 | 687.794 | 685.847 | -0.0004% | +0.2834% | 1.0% / 2.0% | yes |
| tap rise -> div1 (clock-to-Q) (ps) | 220.219 | 220.219 | 225.241 | +0.0000% | -2.2296% | - | - |
| tap rise -> div4 (four flops) (ps) | 855.758 | 855.758 | 870.902 | +0.0000% | -1.7389% | - | - |

div4 period in Icarus: 11004.656 ps = 16 x 687.791 ps.

Run time: 24 s.
