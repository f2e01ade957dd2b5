* Ring-oscillator bench ({{TITLE}}): the mapped netlist of the generated design at transistor
* level, corner {{CORNER}} ({{MODEL}}), {{VDD}} V, {{TEMP}} C. Ring and divider each on their own supply, each through
* a power meter. rst_n is released at TRST, en rises at TEN; the ring then runs and the window
* [t1, t2] runs from div4's rising edge {{D4_R1}} to its rising edge {{D4_R2}} (whole divide-by-16
* cycles). Written by impulse::bench::ring_deck from templates/ring_tran.sp; do not edit.
.lib cornerMOSlv.lib {{MODEL}}
.include sg13g2_stdcell.spice
.include {{METER}}
.temp {{TEMP}}

* The design (impulse::bench::spice_from_netlist).
{{NETLIST}}

* Supplies: vdd_ring and vdd_div each through a meter; beta = VDD*Cy/WNOM (WNOM the expected
* window length; the reader rescales by the measured window).
vring vring 0 {{VDD}}
xmring vring vdd_ring yring powermeter beta={{BETA}} ry={{RY}} cy={{CY}}
vdiv vdiv 0 {{VDD}}
xmdiv vdiv vdd_div ydiv powermeter beta={{BETA}} ry={{RY}} cy={{CY}}
.ic v(yring)=0 v(ydiv)=0

* Controls: rst_n low, then released; en low, then raised.
vrst rst_n 0 pwl(0 0 {{TRST}} 0 {{TRST_END}} {{VDD}})
ven en 0 pwl(0 0 {{TEN}} 0 {{TEN_END}} {{VDD}})

* Output loads (the pad buffers are not modelled).
xdut en rst_n ring_out div1 div2 div3 div4 vdd_ring vdd_div 0 {{TOP}}
cring ring_out 0 {{CLOAD}}
cd1 div1 0 {{CLOAD}}
cd2 div2 0 {{CLOAD}}
cd3 div3 0 {{CLOAD}}
cd4 div4 0 {{CLOAD}}

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Window: div4 rising 50% crossings.
meas tran t1 when v(div4)={{VMID}} rise={{D4_R1}}
meas tran t2 when v(div4)={{VMID}} rise={{D4_R2}}
* Ring period: ring rises {{RING_R1}} .. {{RING_R2}} (the same window), divided by the cycle count.
meas tran ring_span trig v(ring_out) val={{VMID}} rise={{RING_R1}} targ v(ring_out) val={{VMID}} rise={{RING_R2}}
* Divider periods over the same window.
meas tran div1_span trig v(div1) val={{VMID}} rise={{D1_R1}} targ v(div1) val={{VMID}} rise={{D1_R2}}
meas tran div2_span trig v(div2) val={{VMID}} rise={{D2_R1}} targ v(div2) val={{VMID}} rise={{D2_R2}}
meas tran div3_span trig v(div3) val={{VMID}} rise={{D3_R1}} targ v(div3) val={{VMID}} rise={{D3_R2}}
meas tran div4_span trig v(div4) val={{VMID}} rise={{D4_R1}} targ v(div4) val={{VMID}} rise={{D4_R2}}
* Clock-to-Q: the ring's rise {{C2Q_RISE}} toggles every stage; div1 and div4 crossings it causes.
meas tran c2q_div1 trig v(ring_out) val={{VMID}} rise={{C2Q_RISE}} targ v(div1) val={{VMID}} cross={{C2Q_D1_CROSS}}
meas tran c2q_div4 trig v(ring_out) val={{VMID}} rise={{C2Q_RISE}} targ v(div4) val={{VMID}} cross={{C2Q_D4_CROSS}}
* Meters at the window edges and the integral of their nodes; the sensed charge over the window.
meas tran yring1 find v(yring) at=$&t1
meas tran yring2 find v(yring) at=$&t2
meas tran yring_int integ v(yring) from=$&t1 to=$&t2
meas tran ydiv1 find v(ydiv) at=$&t1
meas tran ydiv2 find v(ydiv) at=$&t2
meas tran ydiv_int integ v(ydiv) from=$&t1 to=$&t2
meas tran qring integ i(v.xmring.vsense) from=$&t1 to=$&t2
meas tran qdiv integ i(v.xmdiv.vsense) from=$&t1 to=$&t2
echo RESULT t1 $&t1
echo RESULT t2 $&t2
echo RESULT ring_span $&ring_span
echo RESULT div1_span $&div1_span
echo RESULT div2_span $&div2_span
echo RESULT div3_span $&div3_span
echo RESULT div4_span $&div4_span
echo RESULT c2q_div1 $&c2q_div1
echo RESULT c2q_div4 $&c2q_div4
echo RESULT yring1 $&yring1
echo RESULT yring2 $&yring2
echo RESULT yring_int $&yring_int
echo RESULT ydiv1 $&ydiv1
echo RESULT ydiv2 $&ydiv2
echo RESULT ydiv_int $&ydiv_int
echo RESULT qring $&qring
echo RESULT qdiv $&qdiv
quit
.endc
.end
