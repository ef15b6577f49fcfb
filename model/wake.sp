euclevelvco model record: wake-up after 100 ns of power-down
* ----------------------------------------------------------------------
* wake.sp    start-up, en low from 150 ns to 250 ns, wake-up
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply ramp; en and the references rise with it, fall at 150 ns and
* rise again at 250 ns, 1 ns edges
Vsupply    supply 0  pwl(0 0 10n {vdd})
Venable    ensrc 0   pwl(0 0 10n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u 150n 20u 151n 0 250n 0 251n 20u)
Ibias      vdd  ibias  pwl(0 0 10n 10u 150n 10u 151n 0 250n 0 251n 10u)

* kicks at the ramp's end and at the wake-up, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 10n 50p 50p 0.95n 240n)

.control
save v(tankp) v(tankn)
tran 3p 400n 0 6p uic
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff
.endc
.end
