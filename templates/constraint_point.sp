* ---- point {{K}}: {{WHAT}}
* Relaxed run at s = {{SREL}}, then the bracket [seed - w, seed + w] (widened 4x per step
* inside [{{GLO}}, {{GHI}}]), then the bracket closed to res: each probe's margin mg (switch:
* delay / limit - 1; stay: excursion / limit - 1; pass <=> mg <= 0, mk = 1 when it is known)
* gives the next skew by linear interpolation between the two ends, placed 0.4 res past the
* estimate towards the end that did not move last (so both ends close in), once the bracket
* is within 16 res (wider, the margin is far from linear: bisection); bisection also where an
* end's margin is unknown, and for one step after two steps that did not halve the bracket. The result is the
* smallest passing s (hi) with hi - lo <= res, lo failing.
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
let mlo = 0
let mlok = 0
let mhi = 0
let side = 0
let stall = 0
let wold = 0
let x = 0
* Set inside the loop; created here so they live in the const plot.
let pass = 0
let dly = 0
let mg = 0
let mk = 0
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
          let mhi = mg
          let hiok = 1
          let w = 4 * w
          let lo = lo - w
          if lo < glo
            let lo = glo
          end
          let s = lo
        end
      else
        let mlo = mg
        let mlok = mk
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
          let mhi = mg
          let enter = 1
        else
          if hi >= ghi
            let err = 3
            let phase = 9
          else
            let lo = hi
            let mlo = mg
            let mlok = mk
            let w = 4 * w
            let hi = hi + w
            if hi > ghi
              let hi = ghi
            end
            let s = hi
          end
        end
      else
        let wold = hi - lo
        if pass = 1
          let hi = s
          let mhi = mg
          let side = 1
        else
          let lo = s
          let mlo = mg
          let mlok = mk
          let side = -1
        end
        if hi - lo > 0.5 * wold
          let stall = stall + 1
        else
          let stall = 0
        end
        let enter = 1
      end
    end
  end
  if enter = 1
    let phase = 3
    if hi - lo <= res
      let phase = 9
    else
      let s = (lo + hi) / 2
      if (mlok = 1) & (mlo > mhi) & (stall < 2) & (hi - lo <= 16 * res)
        let x = hi - mhi * (hi - lo) / (mhi - mlo)
        if side < 0
          let s = x + 0.4 * res
        else
          let s = x - 0.4 * res
        end
        if s < lo + 0.25 * res
          let s = lo + 0.25 * res
        end
        if s > hi - 0.25 * res
          let s = hi - 0.25 * res
        end
      end
      if stall >= 2
        let stall = 0
      end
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
let v{{K}} = hi
let last = hi
