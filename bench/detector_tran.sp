euclevelvco detector: levels, gain, ripple and attack
* ----------------------------------------------------------------------
* detector_tran.sp    detector levels, gain, ripple and attack
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The drive is raised by 1.46% because the 360 ohm source and the
* detector's own load (7 fF, 30k) lower the tank node amplitude. amp
* is then the amplitude per side at tankp and tankn.
.param freq   = 2.44e9
.param drive  = 1.0146
.param amp    = 0
.param extra  = 0
.param tjump  = {73/freq}

Vsup    vdd    0      {vdd}
Vblock  vdd    vddx   0

Vsp     srcp1  vdd    sin(0 {amp*drive} {freq}) ac 1
Vspx    srcp   srcp1  sin(0 {extra*drive} {freq} {tjump})
Vsn     srcn1  vdd    sin(0 {-amp*drive} {freq})
Vsnx    srcn   srcn1  sin(0 {-extra*drive} {freq} {tjump})
Rsp     srcp   tankp  360
Rsn     srcn   tankn  360

Iset    vdd    iset   20u
Rseto   vdd    iset   1meg
Ibias   vdd    ibias  10u
Rbiaso  vdd    ibias  1meg

* OTA input load
Cdet    det    0      0.1p
Crep    rep    0      0.1p

X1 tankp tankn iset ibias det rep biasn vdd vddx 0 vco_detector

.control

* ----------------------------------------------------------------------
* Operating point, no signal
* ----------------------------------------------------------------------
op
let biasn_mv    = 1000*v(biasn)
let iset_pin_mv = 1000*v(iset)
let tap_mv      = 1000*v(x1.tapf)
let sink_det_ua = 1e6*@n.x1.xmsd.nsg13_lv_nmos[ids]
let sink_rep_ua = 1e6*@n.x1.xmsr.nsg13_lv_nmos[ids]
let block_ua    = 1e6*i(Vblock)
echo "biasn_mv = $&biasn_mv"
echo "iset_pin_mv = $&iset_pin_mv"
echo "follower_tap_mv = $&tap_mv"
echo "sink_det_ua = $&sink_det_ua"
echo "sink_rep_ua = $&sink_rep_ua"
echo "block_supply_ua = $&block_ua"

* ----------------------------------------------------------------------
* Load on a tank node, small signal
* ----------------------------------------------------------------------
ac lin 1 2.44e9 2.44e9
let yin  = (v(srcp) - v(tankp))/360/v(tankp)
let cin  = 1e15*imag(yin)/(2*pi*2.44e9)
let rin  = 1e-3/real(yin)
let cin_ff = real(cin)
let rin_k  = real(rin)
echo "tank_load_ff = $&cin_ff"
echo "tank_load_kohm = $&rin_k"

* ----------------------------------------------------------------------
* Amplitude runs
* ----------------------------------------------------------------------
save det rep tankp vdd i(Vblock)

* Means are taken over the last 12 carrier periods of a 40 ns run. The
* string and gate network settle in about 15 ns, and a 120 ns run moved
* det and rep at 150 mV by under 0.05 mV.
foreach a 0 100 140 150 160 200
  alterparam amp = {$a*1e-3}
  reset
  tran 10.2459p 40n 0 5p
  meas tran detm  avg v(det) from=35.082n to=40n > /dev/null
  meas tran repm  avg v(rep) from=35.082n to=40n > /dev/null
  let tankac = v(tankp) - v(vdd)
  meas tran tankr rms tankac from=35.082n to=40n > /dev/null
  meas tran ripm  pp  v(det) from=39.18n to=40n > /dev/null
  meas tran supm  avg i(Vblock) from=35.082n to=40n > /dev/null
  set det_$a  = "$&detm"
  set rep_$a  = "$&repm"
  set tank_$a = "$&tankr"
  set rip_$a  = "$&ripm"
  set sup_$a  = "$&supm"
  let detv  = 1000*detm
  let repv  = 1000*repm
  let diffv = detv - repv
  let tankv = 1000*sqrt(2)*tankr
  echo "det_{$a}_mv = $&detv"
  echo "rep_{$a}_mv = $&repv"
  echo "diff_{$a}_mv = $&diffv"
  echo "tank_{$a}_mv = $&tankv"
end

* slope and null from the runs either side of 150 mV
let a140  = 1000*sqrt(2)*$tank_140
let a160  = 1000*sqrt(2)*$tank_160
let d140  = 1000*($det_140 - $rep_140)
let d160  = 1000*($det_160 - $rep_160)
let slope = (d160 - d140)/(a160 - a140)
let null  = a140 - d140/slope
let s150  = 1000*($det_150 - $det_0)
let ripv  = 1000*$rip_150
let supv  = 1e6*$sup_150
echo "slope_150 = $&slope"
echo "null_amp_mv = $&null"
echo "s150_mv = $&s150"
echo "ripple_150_mv = $&ripv"
echo "block_supply_150_ua = $&supv"

* ----------------------------------------------------------------------
* Attack, 100 to 150 mV per side
* ----------------------------------------------------------------------
* det is averaged over half a carrier period (20 points of T/40), which
* removes the ripple at twice the carrier before the crossings are taken.
alterparam amp = 0.1
alterparam extra = 0.05
reset
tran 10.2459p 50n 0 5p
linearize det
let x = v(det)
let n = length(x)
let y = x[0,n-21]
let k = 1
while k < 20
  let y = y + x[k,n-21+k]
  let k = k + 1
end
let y  = y/20
let tt = time[10,n-11]
let tj = 73/2.44e9
let lo = mean(y*(tt ge 25n)*(tt lt tj))/mean((tt ge 25n)*(tt lt tj))
let hi = mean(y*(tt ge 45n))/mean(tt ge 45n)
let l10 = lo + 0.1*(hi - lo)
let l90 = lo + 0.9*(hi - lo)
let m10 = (y ge l10)*(tt ge tj)
let m90 = (y ge l90)*(tt ge tj)
let t10 = vecmin(tt*m10 + 1*(1 - m10))
let t90 = vecmin(tt*m90 + 1*(1 - m90))
let attack = 1e9*(t90 - t10)
let t90step = 1e9*(t90 - tj)
echo "attack_10_90_ns = $&attack"
echo "attack_90_from_step_ns = $&t90step"
.endc

.end
