  meas tran vx {{MAXMIN}} v({{OUT}}) from={{TD}} to={{TFIN}}
  let dly = 0
  let pass = 0
  let mk = 1
  let mg = abs(vx - {{LEVEL}}) / (pushout * {{VDD}}) - 1
  if abs(vx - {{LEVEL}}) <= pushout * vdd
    let pass = 1
  end
