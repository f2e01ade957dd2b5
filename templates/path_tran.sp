meas tran {{NAME}} trig v({{NODE}}) val={{V1}} {{EDGE}}=1 td={{TD}} targ v({{NODE}}) val={{V2}} {{EDGE}}=1 td={{TD}}
echo RESULT {{NAME}} $&{{NAME}}
