* point {{P}}: release of {{PIN}}: the driver's current falling to a tenth of its value before the edge
let {{P}}_ia = abs(i(vsense_{{PIN}}))
meas tran {{P}}_i0 find {{P}}_ia at={{TE}}
let {{P}}_ih = {{P}}_i0 / 10
meas tran {{P}}_delay trig v({{EPIN}}) val={{MID}} {{IE}}=1 td={{TE}} targ {{P}}_ia val=$&{{P}}_ih fall=1 td={{TE}}
