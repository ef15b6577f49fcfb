euclevelvco detector: supply ramp and setpoint step
* ----------------------------------------------------------------------
* detector_steps.sp    supply ramp and setpoint step, det against rep
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* ramp = 1 starts every source at zero and ramps it with vdd over 10 ns,
* since the reference mirrors cannot push current before the supply is
* up. istep is added to iset with a 1 ns edge at 40 ns.
.param freq   = 2.44e9
.param drive  = 1.0146
.param amp    = 0
.param ramp   = 0
.param istep  = 0
.param tramp  = 10n

Vsup    vdd    0      pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

Vsp     srcp   vdd    sin(0 {amp*drive} {freq})
Vsn     srcn   vdd    sin(0 {-amp*drive} {freq})
Rsp     srcp   tankp  360
Rsn     srcn   tankn  360

Iset    vdd    iset   pwl(0 {20u*(1-ramp)} {tramp} 20u 40n 20u 41n {20u+istep})
Rseto   vdd    iset   1meg
Ibias   vdd    ibias  pwl(0 {10u*(1-ramp)} {tramp} 10u)
Rbiaso  vdd    ibias  1meg

* OTA input load
Cdet    det    0      0.1p
Crep    rep    0      0.1p

X1 tankp tankn iset ibias det rep biasn vdd vdd 0 vco_detector

.control
save det rep

* ----------------------------------------------------------------------
* Supply ramp, no tank signal
* ----------------------------------------------------------------------
* With no signal det - rep settles to minus the setpoint shift, so the
* figures are taken on its deviation from that final value.
alterparam ramp = 1
reset
tran 10p 100n 0 10p uic
let d = v(det) - v(rep)
meas tran dfin avg d from=90n to=100n > /dev/null
let dev = abs(d - dfin)
meas tran devmax max dev from=10n to=100n > /dev/null
meas tran dmax   max d   from=10n to=100n > /dev/null
let ad = abs(d)
meas tran absmax max ad from=10n to=100n > /dev/null
meas tran repmax max v(rep) from=10n to=100n > /dev/null
let late = (dev gt 5m)*(time ge 10n)
let tsettle = 1e9*(vecmax(late*time) - 10n)
let tsettle = (tsettle + abs(tsettle))/2
let cmhigh = ((v(rep) gt 0.4) + (v(det) gt 0.4) gt 0)*(time ge 10n)
let tcm = 1e9*(vecmax(cmhigh*time) - 10n)
let tcm = (tcm + abs(tcm))/2
let dfin_mv   = 1000*dfin
let devmax_mv = 1000*devmax
let dmax_mv   = 1000*dmax
let absmax_mv = 1000*absmax
let repmax_mv = 1000*repmax
echo "ramp_det_rep_final_mv = $&dfin_mv"
echo "ramp_abs_det_rep_max_mv = $&absmax_mv"
echo "ramp_deviation_max_mv = $&devmax_mv"
echo "ramp_settle_5mv_ns = $&tsettle"
echo "ramp_det_rep_max_mv = $&dmax_mv"
echo "ramp_rep_peak_mv = $&repmax_mv"
echo "ramp_above_400mv_ns = $&tcm"

* ----------------------------------------------------------------------
* Setpoint step, 20 to 22 uA at 150 mV per side
* ----------------------------------------------------------------------
* rep - det is averaged over half a carrier period (20 points of T/40),
* which removes the ripple at twice the carrier. Times count from the
* start of the 1 ns edge.
alterparam ramp = 0
alterparam amp = 0.15
alterparam istep = 2u
reset
tran 10.2459p 110n 0 5p
linearize det rep
let x = v(rep) - v(det)
let n = length(x)
let y = x[0,n-21]
let k = 1
while k < 20
  let y = y + x[k,n-21+k]
  let k = k + 1
end
let y  = y/20
let tt = time[10,n-11]
let before = mean(y*(tt ge 35n)*(tt lt 40n))/mean((tt ge 35n)*(tt lt 40n))
let after  = mean(y*(tt ge 100n))/mean(tt ge 100n)
let size   = after - before
let peak   = vecmax(y*(tt ge 40n) - 1*(tt lt 40n))
let ovs    = 100*(peak - after)/size
let out10  = (abs(y - after) gt 0.1*abs(size))*(tt ge 40n)
let out2   = (abs(y - after) gt 0.02*abs(size))*(tt ge 40n)
let set10  = 1e9*(vecmax(out10*tt) - 40n)
let set2   = 1e9*(vecmax(out2*tt) - 40n)
let b_mv   = 1000*before
let a_mv   = 1000*after
let s_mv   = 1000*size
echo "step_rep_det_before_mv = $&b_mv"
echo "step_rep_det_after_mv = $&a_mv"
echo "step_size_mv = $&s_mv"
echo "step_overshoot_pct = $&ovs"
echo "step_settle_10pct_ns = $&set10"
echo "step_settle_2pct_ns = $&set2"
.endc

.end
