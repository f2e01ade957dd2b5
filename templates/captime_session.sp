* impulse-ledger timing capacitance: {{TITLE}}
* Cell {{CELL}}, corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C, VDD {{VDD}} V).
* Delay-matched pin capacitance (impulse::captime): every case is a kit {{DRIVER}} driving a
* net that carries a companion capacitor; the net's other end is either the measured pin of
* one instance of the cell (its other inputs held at one state) or a plain capacitor from a
* ladder of reference values. All cases run in one transient (the same time steps): the
* driver's input falls (the net rises), then rises (the net falls). Each case's driver delay
* (50%-50%) and net transition (20-80%) are measured; the reference ladder turns the pin's
* into the capacitance that gives the same delay and the same transition.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{CASES}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
quit
.endc
.end
