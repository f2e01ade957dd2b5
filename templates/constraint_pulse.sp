* Pulse of 50%-50% width s: a triangle (peak h < 1) below one ramp, else a flat top pw; a
* flat top under 1 ps is not made (breakpoints femtoseconds apart stop the transient).
  if s < {{RC}} + 1e-12
    let a = (s + {{RC}}) / 2
    let h = a / {{RC}}
    if h > 1
      let h = 1
    end
    let pw = 0
  else
    let a = {{RC}}
    let h = 1
    let pw = s - {{RC}}
  end
  let amp = ({{CAMP}}) * h
  alter @vcon[pulse] = [ 0 $&amp {{TC}} $&a $&a $&pw 1 ]
  let tfrom = {{TFROM}}
