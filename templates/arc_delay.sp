meas tran p{{K}}_delay trig v({{EPIN}}) val={{MID}} {{IE}}=1 td={{TE}} targ v({{OUT}}) val={{MID}} {{OE}}=1 td={{TE}}
