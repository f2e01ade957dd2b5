  let tc = {{TBASE}} + ({{SGN}}) * s
  alter @vcon[pulse] = [ 0 {{CAMP}} $&tc {{RC}} {{RC}} 1 2 ]
  let tfrom = {{TFROM}}
