  meas tran vx {{MAXMIN}} v({{OUT}}) from={{TD}} to={{TFIN}}
  let dly = 0
  let pass = 0
  if abs(vx - {{LEVEL}}) <= pushout * vdd
    let pass = 1
  end
