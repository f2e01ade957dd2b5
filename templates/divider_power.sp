* impulse-ledger energy balance: {{CELL}} as a divide-by-two (Q_N to D), clock period {{PERIOD}} s,
* clock slew (20-80%) {{SLEW}} s, load {{LOAD}} F on Q, corner {{CORNER}} ({{MODEL}}, {{TEMP}} C).
* RESET_B holds the flop cleared for the first {{TRST}} s, then stays high. The supply runs
* through the power meter; the window is whole clock periods after the first few.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.include {{METER}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvss vss 0 0
{{SUPPLY}}
vclk CLK 0 pulse(0 {{VDD}} {{TCLK}} {{RAMP}} {{RAMP}} {{PW}} {{PERIOD}})
vrst RESET_B 0 pwl(0 0 {{TRST}} 0 {{TRST2}} {{VDD}})
xdut {{PORTS}} {{CELL}}
cq Q 0 {{LOAD}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEAS}}
quit
.endc
.end
