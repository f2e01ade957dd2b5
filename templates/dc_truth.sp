* impulse-ledger DC truth table: {{CELL}}, every input vector solved in one session.
* Corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C, VDD {{VDD}} V).
* Two instances share the input sources: every output of xa has a weak bleeder to VSS, every
* output of xb one to VDD. A driven output ignores them; a high-impedance output follows each.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
* Inputs (levels altered per vector).
{{SOURCES}}
xa {{PORTS_A}} {{CELL}}
xb {{PORTS_B}} {{CELL}}
* Bleeders ({{BLEED}} ohm).
{{BLEEDERS}}
.control
set noaskquit
{{VECTORS}}
quit
.endc
.end
