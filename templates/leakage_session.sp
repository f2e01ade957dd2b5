* impulse-ledger leakage deck: {{TITLE}}
* Cell {{CELL}}, corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C).
* One instance per combination of input levels, each with its own supply node behind its own
* power meter; a history stimulus sets the state, the target levels follow one at a time, and
* a long transient lets floating stack nodes settle before the meters are read.
.lib cornerMOSlv.lib {{MODEL}}
{{DIO}}.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.include {{METER}}
.temp {{TEMP}}
.option {{OPTIONS}}
* Gear integration: trapezoidal ringing at the long steps would spoil the current integral.
.option method=gear
vvss vss 0 0
{{BODY}}
.control
set noaskquit
{{CONTROL}}
quit
.endc
.end
