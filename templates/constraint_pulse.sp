* Pulse of 50%-50% width s. Below one ramp (plus the 1 ps top) it is a triangle of peak
* h < 1 with a 1 ps flat top and the ramp's slope; else a full ramp with a flat top pw.
* The top is never 0: ngspice reads pw = 0 as pw = tstop (the pulse never returns), and a
* top under 1 ps puts breakpoints femtoseconds apart, which stops the transient.
  if s < {{RC}} + 1e-12
    let a = (s + {{RC}} - 1e-12) / 2
    let h = a / {{RC}}
    let pw = 1e-12
  else
    let a = {{RC}}
    let h = 1
    let pw = s - {{RC}}
  end
  let amp = ({{CAMP}}) * h
  alter @vcon[pulse] = [ 0 $&amp {{TC}} $&a $&a $&pw 1 ]
  let tfrom = {{TFROM}}
