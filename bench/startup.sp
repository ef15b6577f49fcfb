euclevelvco start-up from all nodes at zero
* ----------------------------------------------------------------------
* startup.sp    supply ramp, kick and amplitude settling
* ----------------------------------------------------------------------

.include vco_fixture.sp

* tuning point: code 4 at 0.6 V, or an end of the tuning range, code 0 at
* 1.1 V (highest tank Rp) and code 7 at 0.1 V (lowest)
.param point=4
.param code={point} vt={point == 0 ? 1.1 : point == 7 ? 0.1 : 0.6}

* supply ramp, 10 ns, references and en ramp with it
Vsupply    supply 0  pwl(0 0 10n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u)
Ibias      vdd  ibias  pwl(0 0 10n 10u)
Venable    ensrc 0   pwl(0 0 10n {vdd})

* kick at the ramp's end, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 10n 50p 50p 0.95n 1)

* OTA output headroom, less 4 VT
Bheadroom  headroom 0  v = v(xdut.xota.common) - v(xdut.ctrl) - 4*8.617e-5*(temper+273.15)

.control
save v(tankp) v(tankn) v(outp) v(outn) v(xdut.ctrl) v(headroom)
* steps up to 6 ps, as in osc.sp
tran 3p 162n 0 6p uic
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdiff v(outp) v(outn)

* ctrl leaving 0 V after the ramp
meas tran ctrl_leave when v(xdut.ctrl)=0.1 rise=1
let ctrl_leave_ns = (ctrl_leave - 10n) * 1e9
meas tran ctrl_final avg v(xdut.ctrl) from=90n to=110n
meas tran headroom_final avg v(headroom) from=90n to=110n
let ctrl_final_v = ctrl_final
let headroom_mv = headroom_final * 1000
print ctrl_leave_ns ctrl_final_v headroom_mv
.endc
.end
