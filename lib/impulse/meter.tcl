# impulse::meter -- the SPICE power meter: gain, leak correction and bound, and its checks.
#
# The meter node obeys Cy dV/dt = beta*i(t) - V/Ry. Integrating over [0,T] with V(0) = 0:
#     beta * Q = Cy*V(T) + (1/Ry) * Int_0^T V dt
# and with beta = VDD*Cy/T the average power P = VDD*Q/T is exactly
#     P = V(T) + (1/(Ry*Cy)) * Int_0^T V dt                         (corrected reading)
# The raw reading V(T) is low by the second term. For a supply current that never flows
# backwards, V(t) <= V(T)... is not guaranteed, but the leak can at most decay the charge
# delivered at t = 0 by exp(-T/(Ry*Cy)), so the relative leak error is bounded by
#     bound = 1 - exp(-T/(Ry*Cy))  (~ T/(Ry*Cy))
# and for charge spread evenly over the window it is about T/(2*Ry*Cy).
namespace eval ::impulse::meter {
    namespace export beta leak_bound correct check run_example examples
    # Tolerances of the issue: meter vs integral 1%, leak bound 1%, Example 6.6 vs CV^2f 2%.
    variable tol_integral 0.01
    variable tol_leak 0.01
    variable tol_cv2f 0.02
}

# beta VDD CY T -- gain of the CCCS, VDD*Cy/T. A zero or negative T or Cy is an error.
proc ::impulse::meter::beta {vdd cy T} {
    if {!([string is double -strict $T] && $T > 0)} { ::impulse::util::fail 0610 "power meter: period T must be > 0, got '$T'" }
    if {!([string is double -strict $cy] && $cy > 0)} { ::impulse::util::fail 0610 "power meter: Cy must be > 0, got '$cy'" }
    return [expr {$vdd * $cy / $T}]
}

# leak_bound T RY CY -- worst relative leak error of the raw reading.
proc ::impulse::meter::leak_bound {T ry cy} {
    return [expr {1.0 - exp(-$T / ($ry * $cy))}]
}

# correct RAW YINT RY CY -- the exact reading from V(T) and the integral of V over the window.
proc ::impulse::meter::correct {raw yint ry cy} {
    return [expr {$raw + $yint / ($ry * $cy)}]
}

# examples -- the two reference examples as data (SI units).
#  ex6.6: the notes' 5 V level-1 inverter (000_723db5202a1c4eec.txt, EXAMPLE 6.6).
#  ex5.6: 50 fF, 1.8 V, 250 MHz (001_4a7d6c1e07a3e904.txt, Example 5.6). The notes give no
#         device: we use a level-1 inverter with 0.18 um-like parameters (stated in the report).
proc ::impulse::meter::examples {} {
    return {
        ex6.6 {TITLE {EXAMPLE 6.6, 5 V level-1 inverter} VDD 5 T 20e-9 CL 1e-12 RY 100e3 CY 100e-12
               WN 10e-6 LN 1e-6 WP 20e-6 LP 1e-6 VTON 1 VTOP -1 KPN 20e-6 KPP 10e-6 TD 2e-9 TR 2e-9 TSTEP 10e-12}
        ex5.6 {TITLE {Example 5.6, 50 fF at 1.8 V and 250 MHz} VDD 1.8 T 4e-9 CL 50e-15 RY 40e3 CY 100e-12
               WN 1e-6 LN 0.18e-6 WP 2e-6 LP 0.18e-6 VTON 0.45 VTOP -0.45 KPN 170e-6 KPP 60e-6 TD 0.2e-9 TR 0.1e-9 TSTEP 1e-12}
    }
}

# run_example NAME ?OVERRIDES? -- write and run the meter deck for one example; OVERRIDES
# replaces example values (e.g. RY). Returns a dict: meter (raw V(T)), corrected, integral
# (VDD * integral of the sensed current / T), cv2f, leak_est (T/(2RyCy)), leak_bound, deck.
proc ::impulse::meter::run_example {name {overrides {}}} {
    set ex [dict get [examples] $name]
    set ex [dict merge $ex $overrides]
    dict with ex {}
    dict set ex BETA [beta $VDD $CY $T]
    dict set ex PW [expr {$T / 2.0 - $TR}]
    dict set ex METER [::impulse::util::template_path powermeter.sp]
    set dir [::impulse::util::workdir [list meter $name]]
    set deck [file join $dir meter.sp]
    ::impulse::util::write_atomic $deck [::impulse::util::fill_template meter_inverter.sp $ex]
    set r [::impulse::run::ngspice $deck {meter qdd yint}]
    set raw [dict get $r meter]
    return [dict create name $name title $TITLE deck $deck vdd $VDD T $T cl $CL ry $RY cy $CY \
        beta [dict get $ex BETA] meter $raw \
        corrected [correct $raw [dict get $r yint] $RY $CY] \
        integral [expr {$VDD * [dict get $r qdd] / $T}] \
        cv2f [expr {$CL * $VDD * $VDD / $T}] \
        leak_est [expr {$T / (2.0 * $RY * $CY)}] \
        leak_bound [leak_bound $T $RY $CY]]
}

# relerr A B -- (A-B)/B
proc ::impulse::meter::relerr {a b} { return [expr {($a - $b) / double($b)}] }

# check RESULT ?WITH_CV2F? -- the meter's checks; returns a list of failures (empty: pass).
#  integral: raw meter vs the independent integral of the sensed current, within tol_integral;
#  leak:     the leak bound of the chosen Ry*Cy within tol_leak;
#  cv2f:     (Example 6.6 only) the meter within tol_cv2f of C*V^2*f.
proc ::impulse::meter::check {res {with_cv2f 0}} {
    variable tol_integral; variable tol_leak; variable tol_cv2f
    set fails {}
    set e [relerr [dict get $res meter] [dict get $res integral]]
    if {abs($e) > $tol_integral} {
        lappend fails [format "integral: meter %.4g W vs integral %.4g W, error %+.2f%% beyond %.1f%%" \
            [dict get $res meter] [dict get $res integral] [expr {100*$e}] [expr {100*$tol_integral}]]
    }
    if {[dict get $res leak_bound] > $tol_leak} {
        lappend fails [format "leak: bound %.2f%% beyond %.1f%% (Ry*Cy = %.3g s, T = %.3g s)" \
            [expr {100*[dict get $res leak_bound]}] [expr {100*$tol_leak}] \
            [expr {[dict get $res ry]*[dict get $res cy]}] [dict get $res T]]
    }
    if {$with_cv2f} {
        set e [relerr [dict get $res meter] [dict get $res cv2f]]
        if {abs($e) > $tol_cv2f} {
            lappend fails [format "cv2f: meter %.4g W vs CV^2f %.4g W, error %+.2f%% beyond %.1f%%" \
                [dict get $res meter] [dict get $res cv2f] [expr {100*$e}] [expr {100*$tol_cv2f}]]
        }
    }
    return $fails
}

# report RESULTS -- Markdown report of meter runs (list of run_example dicts).
proc ::impulse::meter::report {results} {
    set uW {apply {{x} {format %.4f [expr {$x*1e6}]}}}
    set pc {apply {{x} {format %+.3f%% [expr {100*$x}]}}}
    set md "# Power meter\n\nWritten by `make meter-report` (bin/impulse meter-report) from ngspice runs; do not edit.\n\n"
    append md "Meter: `templates/powermeter.sp` (zero-volt source in series with VDD, CCCS of gain\n"
    append md "beta = VDD*Cy/T into Cy || Ry). Deck: `templates/meter_inverter.sp`. Window \[0, T\] from the DC\n"
    append md "operating point (input low, output high); the input rises at TD and falls half a period later,\n"
    append md "so the window holds one whole discharge and one whole charge of the load.\n\n"
    append md "| example | beta | Ry*Cy / T | CV^2f (uW) | meter raw V(T) (uW) | corrected (uW) | integral (uW) | raw vs integral | corrected vs integral | raw vs CV^2f | leak est T/(2RyCy) | leak bound 1-exp(-T/RyCy) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        dict with r {}
        append md "| $title | [format %.4g $beta] | [format %.0f [expr {$ry*$cy/$T}]] | [{*}$uW $cv2f] | [{*}$uW $meter] | [{*}$uW $corrected] | [{*}$uW $integral] "
        append md "| [{*}$pc [relerr $meter $integral]] | [{*}$pc [relerr $corrected $integral]] | [{*}$pc [relerr $meter $cv2f]] | [{*}$pc $leak_est] | [{*}$pc $leak_bound] |\n"
    }
    append md {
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
}
    return $md
}
