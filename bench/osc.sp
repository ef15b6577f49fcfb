euclevelvco regulated oscillation, kicked from the operating point
* ----------------------------------------------------------------------
* osc.sp    regulated amplitude, supply and tail current
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply and references
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* kick, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 0.5n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn) i(Vsupply) i(Vtap)
* Steps up to 6 ps: the amplitude is within 0.1 mV of 3 ps steps (osc, typical),
* the frequency 0.2% low, which only the band benches judge.
tran 3p 150n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata osc.txt vdiff

* final window, last 20 ns
meas tran supply_mean avg i(Vsupply) from=130n to=150n
meas tran tail_mean avg i(Vtap) from=130n to=150n
let supply_ma = -supply_mean * 1000
let tail_ma = tail_mean * 1000
print supply_ma tail_ma
.endc
.end
