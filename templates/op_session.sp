* impulse-ledger operating-point deck: {{TITLE}}
* Cell {{CELL}}, corner {{CORNER}} ({{TEMP}} C, VDD {{VDD}} V). No transient: every pin sits at a
* DC level from its own source; the .control block alters the levels per state and runs `op`
* (leakage: every source's current) or `ac` at a swept bias (pin capacitance, small-signal).
{{MODELS}}.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
.control
set noaskquit
{{CONTROL}}
quit
.endc
.end
