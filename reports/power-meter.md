# Power meter

Written by `make meter-report` (bin/impulse meter-report) from ngspice runs; do not edit.

Meter: `templates/powermeter.sp` (zero-volt source in series with VDD, CCCS of gain
beta = VDD*Cy/T into Cy || Ry). Deck: `templates/meter_inverter.sp`. Window [0, T] from the DC
operating point (input low, output high); the input rises at TD and falls half a period later,
so the window holds one whole discharge and one whole charge of the load.

| example | beta | Ry*Cy / T | CV^2f (uW) | meter raw V(T) (uW) | corrected (uW) | integral (uW) | raw vs integral | corrected vs integral | raw vs CV^2f | leak est T/(2RyCy) | leak bound 1-exp(-T/RyCy) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| EXAMPLE 6.6, 5 V level-1 inverter | 0.025 | 500 | 1250.0000 | 1235.2700 | 1235.8527 | 1235.8475 | -0.047% | +0.000% | -1.178% | +0.100% | +0.200% |
| Example 5.6, 50 fF at 1.8 V and 250 MHz | 0.045 | 1000 | 40.5000 | 40.6258 | 40.6425 | 40.6418 | -0.039% | +0.002% | +0.311% | +0.050% | +0.100% |

## Leak correction

The meter node obeys `Cy dV/dt = beta*i(t) - V/Ry`. Integrating over [0, T] with V(0) = 0 gives
`beta*Q = Cy*V(T) + (1/Ry) * Int V dt`, and with beta = VDD*Cy/T the average power is exactly

    P = V(T) + Int_0^T V(t) dt / (Ry*Cy)

(the "corrected" column; the integral of V(y) is a `meas ... integ v(y)` of the meter node itself,
not of the supply current). The raw reading V(T) is low by the second term: about T/(2*Ry*Cy) when
the charge is spread evenly over the window, and at most `1 - exp(-T/(Ry*Cy))` (all the charge
delivered at t = 0 and decaying for the whole window). Checks: raw meter vs the independent
`meas tran integ i(v.xmeter.vsense)` within 1%; leak bound within 1%; Example 6.6 within 2% of CV^2f.

## Devices

- Example 6.6: the notes' deck: level-1 nmos w=10u l=1u vto=1 kp=20u, pmos w=20u l=1u vto=-1 kp=10u,
  5 V, 1 pF, T = 20 ns, 2 ns edges, beta 0.025, Ry 100 kOhm, Cy 100 pF.
- Example 5.6: the notes give only 50 fF, 1.8 V, 250 MHz (CV^2f = 40.5 uW; "simulation gives 46.3 uW"
  with a device they do not state). We use a level-1 inverter with 0.18 um-like parameters: nmos
  w=1u l=0.18u vto=0.45 kp=170u, pmos w=2u l=0.18u vto=-0.45 kp=60u, 0.1 ns edges, Ry 40 kOhm,
  Cy 100 pF (Ry*Cy = 1000 T). This is a reported figure, not a pass mark; the notes' 46.3 uW came
  from a device they do not name, so the short-circuit share differs from ours.
