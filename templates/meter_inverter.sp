* Power-meter check on a level-1 CMOS inverter ({{TITLE}}).
* Window [0, T]: the circuit starts from its DC operating point (input low, output high),
* the input pulse rises at TD and falls half a period later, so the window holds one whole
* discharge and one whole charge of the load.
.include {{METER}}
vdd vdd 0 {{VDD}}
xmeter vdd vddi y powermeter beta={{BETA}} ry={{RY}} cy={{CY}}
mn out in 0 0 nmod w={{WN}} l={{LN}}
mp out in vddi vddi pmod w={{WP}} l={{LP}}
.model nmod nmos(level=1 vto={{VTON}} kp={{KPN}})
.model pmod pmos(level=1 vto={{VTOP}} kp={{KPP}})
vin in 0 pulse(0 {{VDD}} {{TD}} {{TR}} {{TR}} {{PW}} {{T}})
cl out 0 {{CL}}
.ic v(y)=0
.control
set noaskquit
tran {{TSTEP}} {{T}}
meas tran meter find v(y) at={{T}}
meas tran qdd integ i(v.xmeter.vsense) from=0 to={{T}}
meas tran yint integ v(y) from=0 to={{T}}
echo RESULT meter $&meter
echo RESULT qdd $&qdd
echo RESULT yint $&yint
quit
.endc
.end
