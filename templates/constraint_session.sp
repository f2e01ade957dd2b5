* impulse-ledger constraint session deck: {{TITLE}}
* Cell {{CELL}}, corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C, VDD {{VDD}} V).
* One table per session: models and netlists load once, then the .control block searches
* every grid point in turn (relaxed run, bracket, bisection), all inside ngspice.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
* Inputs: each pin's level and its settling events (pwl, fast edges). A pulse source in
* series with the constrained pin (vcon) adds its edge (or pulse), whose time is altered by
* the search; one in series with the related pin (vrel) adds the reference edge.
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
{{LOADS}}
.control
set noaskquit
* Search state lives in the const plot; each transient's plot is destroyed after use.
setplot const
let vdd = {{VDD}}
let pushout = {{PUSHOUT}}
let res = {{RESOLUTION}}
{{POINTS}}
quit
.endc
.end
