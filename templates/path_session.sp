* impulse-ledger path bench: {{TITLE}}
* Corner {{CORNER}} (model section {{MODEL}}, {{TEMP}} C, VDD {{VDD}} V). Every cell is the
* kit's own netlist; every fanout pin of every path net is a real cell instance.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
* cell netlist sha256 {{CELLS_SHA}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{BODY}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
quit
.endc
.end
