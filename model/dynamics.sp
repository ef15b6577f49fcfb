euclevelvco model bench: start-up and a 10% setpoint step
* ----------------------------------------------------------------------
* dynamics.sp    start-up from zero, then iset up by 10%
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply ramp, then iset 20 uA and 22 uA from 160 ns, 1 ns edges
* The step waits for the end of the start-up's ripple window.
Vsupply    supply 0  pwl(0 0 10n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u 160n 20u 161n 22u)
Ibias      vdd  ibias  pwl(0 0 10n 10u)
Venable    ensrc 0  pwl(0 0 10n {vdd})

* kick at the ramp's end, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 10n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn)
tran 3p 310n 0 6p uic
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata dynamics.txt vdiff
.endc
.end
