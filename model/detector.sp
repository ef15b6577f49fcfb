euclevelvco model bench: detector levels, gate networks and slew
* ----------------------------------------------------------------------
* detector.sp    detector levels, gate networks and hold slew
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* amp is the drive per side, through 360 ohm as the tank's Rp/2. The
* levels are read at the tank pins, so the source drop does not matter.
.param freq  = 2.44e9
.param amp   = 0
.param iref  = 20u
.param push  = 0

Vsup    vdd    0      {vdd}
Vsp     srcp   vdd    dc 0 ac 1 sin(0 {amp} {freq} 0 0 0)
Vsn     srcn   vdd    dc 0 sin(0 {-amp} {freq} 0 0 0)
Rsp     srcp   tankp  360
Rsn     srcn   tankn  360

Iset    vdd    iset   dc {iref} ac 1
Rseto   vdd    iset   1meg
Ibias   vdd    ibias  10u
Rbiaso  vdd    ibias  1meg

* OTA input load
Cdet    det    0      0.1p
Crep    rep    0      0.1p

* hold slew: current pushed into det and rep turns the followers off
Ipushd  vdd    det    pulse(0 {push} 30n 0.1n 0.1n 1 2)
Ipushr  vdd    rep    pulse(0 {2*push} 30n 0.1n 0.1n 1 2)

X1 tankp tankn iset ibias det rep biasn vdd vdd 0 vco_detector

.control
set numdgt = 7

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
* The setpoint switch conducts more as the pin rises, so the string is
* also read at the step's 22 uA.
alterparam iref = 22u
reset
op
let pin  = v(iset)
let tapr = v(x1.tapr)
let tapf = v(x1.tapf)
echo string_22u = $&pin $&tapr $&tapf
alterparam iref = 20u
reset
op
let pin  = v(iset)
let tapr = v(x1.tapr)
let tapf = v(x1.tapf)
let sink_det  = @n.x1.xmsd.nsg13_lv_nmos[ids]
let sink_rep  = @n.x1.xmsr.nsg13_lv_nmos[ids]
let supply_a  = -i(Vsup)
echo string_20u = $&pin $&tapr $&tapf
echo sink_det_a = $&sink_det
echo sink_rep_a = $&sink_rep
echo supply_a = $&supply_a

* ----------------------------------------------------------------------
* Gate networks, small signal
* ----------------------------------------------------------------------
* tankp driven alone: coupling and load at the carrier, gate time constant
* at 10 MHz. The Iset source drives the pin and the replica gate.
alter Vsp ac = 1
alter Iset ac = 0
ac lin 1 2.44g 2.44g
let vin    = v(tankp)
let ratio  = real(v(x1.gatep)/vin)
let yload  = (v(srcp) - vin)/360/vin
let load_c = imag(yload)/(2*pi*2.44e9)
echo coupling = $&ratio
echo load_f = $&load_c
ac lin 1 10meg 10meg
let gate   = v(x1.gatep)/v(tankp)
let gate_re = real(gate)
let gate_im = imag(gate)
echo gate_re = $&gate_re
echo gate_im = $&gate_im
alter Vsp ac = 0
alter Iset ac = 1
ac lin 1 10meg 10meg
let pin    = v(iset)
let pin_g  = real(1/pin)
let pin_b  = imag(1/pin)
let replica = v(x1.gater)/pin
let replica_re = real(replica)
let replica_im = imag(replica)
echo pin_g = $&pin_g
echo pin_b = $&pin_b
echo replica_re = $&replica_re
echo replica_im = $&replica_im

* ----------------------------------------------------------------------
* Levels against amplitude
* ----------------------------------------------------------------------
* Means over the last 12 carrier periods of 40 ns; the string and gate
* networks settle in about 15 ns.
save det rep tankp tankn vdd
foreach current 20u 22u
  alterparam iref = $current
  foreach a 0 0.08 0.12 0.14 0.15 0.16 0.18 0.22
    alterparam amp = $a
    reset
    tran 10.2459p 40n 0 10p
    meas tran detm avg v(det) from=35.082n to=40n > /dev/null
    meas tran repm avg v(rep) from=35.082n to=40n > /dev/null
    let side = v(tankp) - v(tankn)
    meas tran sider rms side from=35.082n to=40n > /dev/null
    let sidev = sqrt(2)*sider/2
    echo level_{$current}_{$a} = $&sidev $&detm $&repm
    destroy all
  end
end

* ----------------------------------------------------------------------
* Hold slew
* ----------------------------------------------------------------------
* From 30 ns, 200 uA is pushed into det and 400 uA into rep, so each hold
* capacitor charges on the push less its sink once its followers are off.
alterparam iref = 20u
alterparam amp = 0
alterparam push = 200u
reset
tran 10p 32n 0 10p
meas tran detstart avg v(det) from=28n to=30n
meas tran repstart avg v(rep) from=28n to=30n
let detlow  = detstart + 0.02
let dethigh = detstart + 0.08
let replow  = repstart + 0.02
let rephigh = repstart + 0.08
meas tran det_t1 when v(det)=detlow rise=1 td=30n
meas tran det_t2 when v(det)=dethigh rise=1 td=30n
meas tran rep_t1 when v(rep)=replow rise=1 td=30n
meas tran rep_t2 when v(rep)=rephigh rise=1 td=30n
let det_rise = det_t2 - det_t1
let rep_rise = rep_t2 - rep_t1
echo push_det_a = 200e-6
echo push_rep_a = 400e-6
echo det_rise_s = $&det_rise
echo rep_rise_s = $&rep_rise
.endc
.end
