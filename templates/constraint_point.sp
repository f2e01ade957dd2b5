* ---- point {{K}}: {{WHAT}}
* Relaxed run at s = {{SREL}}, then the bracket [seed - w, seed + w] (widened 4x per step
* inside [{{GLO}}, {{GHI}}]) and bisection to res; the result is the smallest passing s.
{{PREPARE}}
let seed = {{SEED}}
let glo = {{GLO}}
let ghi = {{GHI}}
let w = {{W0}}
let lo = seed - w
let hi = seed + w
if lo < glo
  let lo = glo
end
if hi > ghi
  let hi = ghi
end
let s = {{SREL}}
let phase = 0
let err = 0
let ref = 0
let lim = 1
let hiok = 0
let enter = 0
let n = 0
* Set inside the loop; created here so they live in the const plot.
let pass = 0
let dly = 0
let tc = 0
let tfrom = 0
let a = 0
let h = 0
let pw = 0
let amp = 0
while phase < 9
{{SET_SOURCE}}
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURE}}
  setplot const
  destroy all
  let n = n + 1
  let enter = 0
  if phase = 0
    if pass = 0
      let err = 1
      let phase = 9
    else
      let ref = dly
      let lim = (1 + pushout) * ref
      let s = lo
      let phase = 1
    end
  else
    if phase = 1
      if pass = 1
        if lo <= glo
          let err = 2
          let phase = 9
        else
          let hi = lo
          let hiok = 1
          let w = 4 * w
          let lo = lo - w
          if lo < glo
            let lo = glo
          end
          let s = lo
        end
      else
        if hiok = 1
          let enter = 1
        else
          let s = hi
          let phase = 2
        end
      end
    else
      if phase = 2
        if pass = 1
          let enter = 1
        else
          if hi >= ghi
            let err = 3
            let phase = 9
          else
            let lo = hi
            let w = 4 * w
            let hi = hi + w
            if hi > ghi
              let hi = ghi
            end
            let s = hi
          end
        end
      else
        if pass = 1
          let hi = s
        else
          let lo = s
        end
        let enter = 1
      end
    end
  end
  if enter = 1
    let phase = 3
    let s = (lo + hi) / 2
    if hi - lo <= res
      let phase = 9
    end
  end
  if n > 80
    let err = 4
    let phase = 9
  end
end
echo RESULT p{{K}}_value $&hi
echo RESULT p{{K}}_lo $&lo
echo RESULT p{{K}}_err $&err
echo RESULT p{{K}}_ref $&ref
echo RESULT p{{K}}_runs $&n
let last = hi
