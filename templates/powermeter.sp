* Power meter (reference notes, Fig. 6.30): a zero-volt source in series with the supply,
* a CCCS of gain beta = VDD*Cy/T into Cy || Ry (Ry*Cy >> T). V(y) at t = T is the average power.
* Ports: vin = supply side, vout = circuit side, y = meter node.
* Read the sensed current as i(v.<instance>.vsense).
.subckt powermeter vin vout y beta=1 ry=1 cy=1
vsense vin vout 0
fmeter 0 y vsense {beta}
rmeter y 0 {ry}
cmeter y 0 {cy}
.ends powermeter
