rbla_{{PIN}} {{PIN}}_a vss {{BLEED}}
rblb_{{PIN}} {{PIN}}_b vdd {{BLEED}}
