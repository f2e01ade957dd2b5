* impulse-ledger: kit-buffer-shaped clock edge on {{CELL}} (waveform-shape study, bench/waveform.tcl)
* The measured edge comes out of a kit sg13g2_buf_1 loaded by CSHAPE, so its shape is a real
* cell's; CSHAPE is tuned until the 20-80% time at the DUT pin equals the target slew.
.lib cornerMOSlv.lib {{MODEL}}
.include {{CELLS_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{SOURCES}}
xshape {{PIN}} {{PIN}}_drv vdd vss sg13g2_buf_1
cshape {{PIN}} 0 {{CSHAPE}}
xdut {{PORTS}} {{CELL}}
{{LOADS}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran slew trig v({{PIN}}) val={{LO}} {{IE}}=1 td={{TE}} targ v({{PIN}}) val={{HI}} {{IE}}=1 td={{TE}}
meas tran delay trig v({{PIN}}) val={{MID}} {{IE}}=1 td={{TE}} targ v({{OUT}}) val={{MID}} {{OE}}=1 td={{TE}}
echo RESULT slew $&slew
echo RESULT delay $&delay
quit
.endc
.end
