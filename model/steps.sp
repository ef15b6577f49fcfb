euclevelvco model record: start-up and setpoint steps of 10 percent
* ----------------------------------------------------------------------
* steps.sp    start-up, then iset up and down by 10%
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply ramp, then iset 20 uA, 22 uA at 120 ns, 19.8 uA at 270 ns, 1 ns edges
Vsupply    supply 0  pwl(0 0 10n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u 120n 20u 121n 22u 270n 22u 271n 19.8u)
Ibias      vdd  ibias  pwl(0 0 10n 10u)
Venable    ensrc 0  pwl(0 0 10n {vdd})

* kick at the ramp's end, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 10n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn)
tran 3p 422n 0 6p uic
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata steps.txt vdiff
.endc
.end
