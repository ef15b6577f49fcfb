euclevelvco wake-up after a short and after a long power-down
* ----------------------------------------------------------------------
* wake.sp    wake-up from the en edge, stale and settled
* ----------------------------------------------------------------------

.include vco_fixture.sp

* tuning point, as in startup.sp
.param point=4
.param code={point} vt={point == 0 ? 1.1 : point == 7 ? 0.1 : 0.6}

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* With stale = 1 the circuit starts regulated from the preset of
* osc_preset.sp, and en and the references fall at tdown and rise at twake,
* 100 ns later, so the hold capacitors keep what regulation left on them.
* The preset brings the envelope within 0.5 mV of regulation by 60 ns at
* every corner, and it starts the setpoint string at its operating point.
* From all nodes at zero, the string still held det and rep about 50 mV
* high when en fell at 80 ns. With stale = 0 en and the references are low
* at the operating point until twake. Every edge takes 1 ns, and the kick
* starts at the en edge.
.param stale=1 tdown=60n twake=160n

Vsupply    supply 0  {vdd}
Iset       vdd  iset   pwl(0 {20u*stale} {tdown} {20u*stale} {tdown+1n} 0 {twake} 0 {twake+1n} 20u)
Ibias      vdd  ibias  pwl(0 {10u*stale} {tdown} {10u*stale} {tdown+1n} 0 {twake} 0 {twake+1n} 10u)
Venable    ensrc 0   pwl(0 {vdd*stale} {tdown} {vdd*stale} {tdown+1n} 0 {twake} 0 {twake+1n} {vdd})

* start aid of the stale case
* ctrl is held near its regulated value until 10 ns, det is held at rep for
* the operating point, and 0.22 pC puts the tank near its final amplitude.
* All three are scaled by stale, so the settled case has none.
Bctrl      xdut.ctrl 0  i = {stale} * 0.1 * max(0, min(1, (11n - time) / 1n))
+          * (v(xdut.ctrl) - 0.387 + 0.549 * ({vdd} - 1.2) - 3e-4 * (temper - 27))
Bdet       xdut.det 0   i = time > 0 ? 0 : {stale} * 0.1 * (v(xdut.det) - v(xdut.rep))
Ikick      0  tankp  pulse(0 {2.2m*stale} 0.2n 20p 20p 80p 1)

* kick at the en edge, 10 uA for 1 ns
Iwake      0  tankp  pulse(0 10u {twake} 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn) v(outp) v(outn) v(xdut.ctrl) v(xdut.biasn) v(xdut.det) v(xdut.rep)
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------
* Stale: regulated, 100 ns of power-down, wake-up
* ----------------------------------------------------------------------
* steps up to 6 ps, as in osc.sp
tran 3p 312n 0 6p
let vdiff = v(tankp) - v(tankn)
wrdata wake_stale.txt vdiff v(outp) v(outn)

* levels that power-down leaves, just before the en edge
meas tran ctrl_held find v(xdut.ctrl) at=159n
meas tran biasn_held find v(xdut.biasn) at=159n
meas tran det_held find v(xdut.det) at=159n
meas tran rep_held find v(xdut.rep) at=159n
meas tran ctrl_leave when v(xdut.ctrl)=0.1 rise=1 td=160n
let ctrl_held_mv = ctrl_held * 1000
let biasn_held_mv = biasn_held * 1000
let det_held_mv = det_held * 1000
let rep_held_mv = rep_held * 1000
let ctrl_leave_ns = (ctrl_leave - 160n) * 1e9
print ctrl_held_mv biasn_held_mv det_held_mv rep_held_mv ctrl_leave_ns

* ----------------------------------------------------------------------
* Settled: wake-up from the operating point in power-down
* ----------------------------------------------------------------------
destroy all
alterparam stale = 0
alterparam tdown = 2n
alterparam twake = 5n
reset
tran 3p 157n 0 6p
let vdiff = v(tankp) - v(tankn)
wrdata wake_settled.txt vdiff v(outp) v(outn)
meas tran ctrl_held find v(xdut.ctrl) at=4n
meas tran biasn_held find v(xdut.biasn) at=4n
meas tran det_held find v(xdut.det) at=4n
meas tran rep_held find v(xdut.rep) at=4n
meas tran ctrl_leave when v(xdut.ctrl)=0.1 rise=1 td=5n
let ctrl_held_mv = ctrl_held * 1000
let biasn_held_mv = biasn_held * 1000
let det_held_mv = det_held * 1000
let rep_held_mv = rep_held * 1000
let ctrl_leave_ns = (ctrl_leave - 5n) * 1e9
print ctrl_held_mv biasn_held_mv det_held_mv rep_held_mv ctrl_leave_ns
.endc
.end
