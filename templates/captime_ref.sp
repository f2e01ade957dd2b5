* case {{K}}: driver input slew {{SLEW}}, companion {{CW}}, reference {{CREF}}
vin{{K}} in{{K}} 0 pwl(0 {{VDD}} {{TF}} {{VDD}} {{TF1}} 0 {{TR}} 0 {{TR1}} {{VDD}})
xdrv{{K}} {{DRV_PORTS}} {{DRIVER}}
cw{{K}} n{{K}} 0 {{CWREF}}
