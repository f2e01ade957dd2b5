  let win = time gt {{TD}}
  let vx = {{EXTREME}}
  let pass = 0
  let dly = -1
  let mk = 0
  let mg = 0
  if vx {{CMP}} vdd / 2
    meas tran dq trig at=$&tfrom targ v({{OUT}}) val={{MID}} {{DIR}}=1 td={{TD}}
    meas tran vf find v({{OUT}}) at={{TFIN}}
    let dly = dq
    if (dly > 0) & ((vf - {{FTHR}}) * ({{FSGN}}) > 0)
      let mk = 1
      let mg = dly / lim - 1
    end
    if (dly > 0) & (dly <= lim) & ((vf - {{FTHR}}) * ({{FSGN}}) > 0)
      let pass = 1
    end
  end
