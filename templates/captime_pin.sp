* case {{K}}: driver input slew {{SLEW}}, companion {{CW}}, pin {{PIN}} of {{CELL}}, state {{STATE}}
vin{{K}} in{{K}} 0 pwl(0 {{VDD}} {{TF}} {{VDD}} {{TF1}} 0 {{TR}} 0 {{TR1}} {{VDD}})
xdrv{{K}} {{DRV_PORTS}} {{DRIVER}}
cw{{K}} n{{K}} 0 {{CW}}
xdut{{K}} {{DUT_PORTS}} {{CELL}}
{{DUT_LOADS}}
