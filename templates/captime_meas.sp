* case {{K}}: the net rises (result p{{R}}), then falls (p{{F}})
meas tran p{{R}}_delay trig v(in{{K}}) val={{MID}} fall=1 targ v(n{{K}}) val={{MID}} rise=1
meas tran p{{R}}_tran trig v(n{{K}}) val={{LO}} rise=1 targ v(n{{K}}) val={{HI}} rise=1
meas tran p{{F}}_delay trig v(in{{K}}) val={{MID}} rise=1 targ v(n{{K}}) val={{MID}} fall=1
meas tran p{{F}}_tran trig v(n{{K}}) val={{HI}} fall=1 targ v(n{{K}}) val={{LO}} fall=1
echo RESULT p{{R}}_delay $&p{{R}}_delay
echo RESULT p{{R}}_tran $&p{{R}}_tran
echo RESULT p{{F}}_delay $&p{{F}}_delay
echo RESULT p{{F}}_tran $&p{{F}}_tran
