# OpenSTA: a held pin in a `when`

Written by `tclsh bench/sta_when.tcl` (issue 20), OpenSTA 3.1.0. A cell's pin A has two
internal_power groups, `when B` (1 pJ per transition) and `when !B` (10 pJ); A toggles at 0.1
per ns; B is held at 1 by the port (`u_port`, port b), by a tie cell (`u_tie`) or by a Verilog
1'b1 (`u_const`). The table gives the duty of B that report_power used, from
P = (1 pJ x d + 10 pJ x (1 - d)) x 0.1/ns (d = 1: 0.1 mW, d = 0: 1 mW).

| B held by | u_port | u_tie | u_const |
|---|---|---|---|
| nothing (B a free input port) | 0.500 | 0.500 | 0.500 |
| set_case_analysis 1 on port b | 0.500 | 0.500 | 0.500 |
| set_case_analysis 0 on port b | 0.500 | 0.500 | 0.500 |
| set_logic_one on port b | 0.500 | 0.500 | 0.500 |
| set_case_analysis 1, default input duty set to 0.2 | 0.200 | 0.200 | 0.200 |
| set_power_activity -input_ports b -density 0 -duty 1 | 1.000 | 0.500 | 0.500 |
| set_case_analysis 1 and set_power_activity -duty 1 on port b | 1.000 | 0.500 | 0.500 |
| set_power_activity -pins on every B pin, -duty 1 | 1.000 | 1.000 | 1.000 |

So OpenSTA reads a pin held by set_case_analysis (0 or 1), set_logic_one, a tie cell or a
constant net with the default input duty (0.5, or what `set_power_activity -input` sets),
whatever its level; only set_power_activity on the port or pin gives the held level. A flop's
pin power whose `when` names RESET_B (issue 20: a D edge under reset flips nothing) is booked
right in OpenSTA only where the design states RESET_B's duty; the ring bench does
(bench/ring/sta_ring.tcl: set_power_activity -density 0 -duty 1 on en and rst_n beside
their set_case_analysis), as does the divider balance (scripts/sta_power.tcl).
