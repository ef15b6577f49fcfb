euclevelvco regulated oscillation from a preset, driving the divider
* ----------------------------------------------------------------------
* osc_preset.sp    regulated amplitude, supply and tail current
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply and references
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* start aid
* ctrl is held near its regulated value until 10 ns and let go over 1 ns,
* so that the tank and det settle before the loop takes over. The value
* follows vdd and temperature, which fit the regulated ctrl at code 4 at
* the four corners within 11 mV. det is held at rep for the operating
* point only, and the 0.22 pC kick puts the tank near its final amplitude.
Bctrl      xdut.ctrl 0  i = 0.1 * max(0, min(1, (11n - time) / 1n))
+          * (v(xdut.ctrl) - 0.387 + 0.549 * ({vdd} - 1.2) - 3e-4 * (temper - 27))
Bdet       xdut.det 0   i = time > 0 ? 0 : 0.1 * (v(xdut.det) - v(xdut.rep))
Ikick      0  tankp  pulse(0 2.2m 0.2n 20p 20p 80p 1)

* divider as the buffers' next stage
* Its own supply keeps it out of supply_ma. Each clock pin takes clockpin
* of the 20 fF (clock_load on the divider's extraction at typical and
* 2.44 GHz), and the fixture's loads make up the rest.
.param clockpin=14.3f
.param cnext={20f - clockpin}
Vdivider   vddlo 0  {vdd}
Xdivider   outp outn en ip in qp qn vddlo 0   vco_divider
Xloadip    ip  0  cparasitic  c=20f
Xloadin    in  0  cparasitic  c=20f
Xloadqp    qp  0  cparasitic  c=20f
Xloadqn    qn  0  cparasitic  c=20f

.control
save v(tankp) v(tankn) i(Vsupply) i(Vtap) i(Vdivider) v(outp) v(outn) v(ip) v(in) v(qp) v(qn)
* Steps up to 6 ps: the amplitude is within 0.1 mV of 3 ps steps (osc, typical),
* the frequency 0.2% low, which only the band benches judge.
tran 3p 90n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata osc.txt vdiff
wrdata quad.txt v(outp) v(outn) v(ip) v(in) v(qp) v(qn)

* final window, last 20 ns
meas tran supply_mean avg i(Vsupply) from=70n to=90n
meas tran tail_mean avg i(Vtap) from=70n to=90n
meas tran divider_mean avg i(Vdivider) from=70n to=90n
let supply_ma = -supply_mean * 1000
let tail_ma = tail_mean * 1000
let divider_ma = -divider_mean * 1000
let lo_supply_ma = supply_ma + divider_ma
print supply_ma tail_ma divider_ma lo_supply_ma
.endc
.end
