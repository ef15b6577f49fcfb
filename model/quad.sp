euclevelvco model record: quadrature LO at code 4, vtune 0.6 V
* ----------------------------------------------------------------------
* quad.sp    vco_quad kicked from the operating point, 150 ns
* ----------------------------------------------------------------------
* The record puts vco_quad in place of the fixture's vco and its 20 fF
* loads on ip, in, qp and qn in place of those on outp and outn.

.include vco_fixture.sp

* supply and references
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* kick, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 0.5n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn) v(ip) v(in) v(qp) v(qn) v(xdut.outp) v(xdut.outn)
* Steps up to 3 ps, half those of osc, because the record times edges:
* one degree at the output is 2.3 ps.
tran 1p 150n 0 3p
let vdiff = v(tankp) - v(tankn)
let iplus = v(ip)
let iminus = v(in)
let qplus = v(qp)
let qminus = v(qn)
let clockp = v(xdut.outp)
let clockn = v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata quad.txt vdiff iplus iminus qplus qminus clockp clockn
.endc
.end
