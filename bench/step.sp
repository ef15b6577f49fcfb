euclevelvco setpoint steps of 10 percent up and down
* ----------------------------------------------------------------------
* step.sp    iset steps from regulation, loop settling
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply and references, iset 22 uA at 70 ns and 19.8 uA at 220 ns, 1 ns edges
Vsupply    supply 0  {vdd}
Iset       vdd  iset   pwl(0 20u 70n 20u 71n 22u 220n 22u 221n 19.8u)
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* start aid, as in osc_preset.sp
* The preset brings the envelope within 0.2 mV of regulation by 50 to 70 ns
* at every corner, so the up step can come at 70 ns. Its 20 ns before the
* edge are then settled to under 1% of the step. A start from all nodes at
* zero left them up to 4.7 mV below regulation at 120 ns (slow_hot).
Bctrl      xdut.ctrl 0  i = 0.1 * max(0, min(1, (11n - time) / 1n))
+          * (v(xdut.ctrl) - 0.387 + 0.549 * ({vdd} - 1.2) - 3e-4 * (temper - 27))
Bdet       xdut.det 0   i = time > 0 ? 0 : 0.1 * (v(xdut.det) - v(xdut.rep))
Ikick      0  tankp  pulse(0 2.2m 0.2n 20p 20p 80p 1)

* OTA output headroom, less 4 VT
Bheadroom  headroom 0  v = v(xdut.xota.common) - v(xdut.ctrl) - 4*8.617e-5*(temper+273.15)

.control
save v(tankp) v(tankn) v(xdut.ctrl) v(headroom)
* steps up to 6 ps, as in osc.sp
tran 3p 372n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata step.txt vdiff

* regulated leg after the up step, and the OTA's margin to its ceiling
meas tran ctrl_up avg v(xdut.ctrl) from=200n to=220n
meas tran headroom_up avg v(headroom) from=200n to=220n
meas tran ctrl_down avg v(xdut.ctrl) from=350n to=370n
let ctrl_up_v = ctrl_up
let ceiling_margin_mv = headroom_up * 1000
let ctrl_down_v = ctrl_down
print ctrl_up_v ceiling_margin_mv ctrl_down_v
.endc
.end
