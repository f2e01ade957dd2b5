meas tran {{NAME}} trig v({{IN}}) val={{MID}} {{EIN}}=1 targ v({{OUT}}) val={{MID}} {{EOUT}}=1
echo RESULT {{NAME}} $&{{NAME}}
