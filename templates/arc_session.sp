* impulse-ledger session deck: {{TITLE}}
* Cell {{CELL}}, corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C, VDD {{VDD}} V).
* Models and cell netlists are loaded once; the .control block below runs every point
* (alter the measured edge and the load, tran, meas, echo RESULT lines).
.lib cornerMOSlv.lib {{MODEL}}
{{DIO}}.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.include {{METER}}
.temp {{TEMP}}
.option {{OPTIONS}}
* Supply through the power meter (templates/powermeter.sp): node vdd is the cell side.
{{SUPPLY}}vvss vss 0 0
* Inputs: each pin's level and its settling events (pwl, fixed edges); on the measured pin a
* pulse source in series adds the measured edge, whose ramp is altered per point.
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
* Output loads (altered per point on the measured output).
{{LOADS}}
.control
set noaskquit
{{POINTS}}
quit
.endc
.end
