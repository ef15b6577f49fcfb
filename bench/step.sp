euclevelvco setpoint steps of 10 percent up and down
* ----------------------------------------------------------------------
* step.sp    iset steps after start-up, loop settling
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply ramp, then iset 20 uA, 22 uA at 120 ns, 19.8 uA at 270 ns, 1 ns edges
Vsupply    supply 0  pwl(0 0 10n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u 120n 20u 121n 22u 270n 22u 271n 19.8u)
Ibias      vdd  ibias  pwl(0 0 10n 10u)
Venable    ensrc 0   pwl(0 0 10n {vdd})

* kick at the ramp's end, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 10n 50p 50p 0.95n 1)

* OTA output headroom, less 4 VT
Bheadroom  headroom 0  v = v(xdut.xota.common) - v(xdut.ctrl) - 4*8.617e-5*(temper+273.15)

.control
save v(tankp) v(tankn) v(xdut.ctrl) v(headroom)
* steps up to 6 ps, as in osc.sp
tran 3p 422n 0 6p uic
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata step.txt vdiff

* regulated leg after the up step, and the OTA's margin to its ceiling
meas tran ctrl_up avg v(xdut.ctrl) from=250n to=270n
meas tran headroom_up avg v(headroom) from=250n to=270n
meas tran ctrl_down avg v(xdut.ctrl) from=400n to=420n
let ctrl_up_v = ctrl_up
let ceiling_margin_mv = headroom_up * 1000
let ctrl_down_v = ctrl_down
print ctrl_up_v ceiling_margin_mv ctrl_down_v
.endc
.end
