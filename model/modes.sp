euclevelvco model record: bank code and vtune changes in regulation
* ----------------------------------------------------------------------
* modes.sp    code 0 to 7 and back, vtune steps of 1 V
* ----------------------------------------------------------------------
* The record replaces the fixture's vtune and band sources with PWL
* sources that step at 150 ns (code 0 to 7), 300 ns (vtune 0.1 to 1.1 V),
* 450 ns (back to 0.1 V) and 600 ns (code 7 to 0), 1 ns edges.

.include vco_fixture.sp

* supply and references at their final values
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0  {vdd}

* kick, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 0.5n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn)
tran 3p 750n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata modes.txt vdiff
.endc
.end
