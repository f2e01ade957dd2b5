  if s < {{RC}}
    let a = (s + {{RC}}) / 2
    let h = a / {{RC}}
    let pw = 0
  else
    let a = {{RC}}
    let h = 1
    let pw = s - {{RC}}
  end
  let amp = ({{CAMP}}) * h
  alter @vcon[pulse] = [ 0 $&amp {{TC}} $&a $&a $&pw 1 ]
  let tfrom = {{TFROM}}
