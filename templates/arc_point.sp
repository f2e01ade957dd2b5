* point {{K}}: slew {{SLEW}} load {{LOAD}}
alter @vedge[pulse] = [ 0 {{AMP}} {{TE}} {{RAMP}} {{RAMP}} 1 2 ]
alter cload_{{OUT}} c = {{LOAD}}
alter @vcomb[pulse] = [ 0 1 {{COMB_T}} {{COMB_H}} {{COMB_H}} {{COMB_H}} {{COMB_PER}} {{COMB_N}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{DELAY}}
meas tran p{{K}}_tran trig v({{OUT}}) val={{T1}} {{OE}}=1 td={{TE}} targ v({{OUT}}) val={{T2}} {{OE}}=1 td={{TE}}
meas tran p{{K}}_v0 find v({{OUT}}) at={{TE}}
meas tran p{{K}}_v1 find v({{OUT}}) at={{TEND}}
echo RESULT p{{K}}_delay $&p{{K}}_delay
echo RESULT p{{K}}_tran $&p{{K}}_tran
echo RESULT p{{K}}_v0 $&p{{K}}_v0
echo RESULT p{{K}}_v1 $&p{{K}}_v1
{{POWER}}
