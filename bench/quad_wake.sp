euclevelvco LO generator waking from a long power-down
* ----------------------------------------------------------------------
* quad_wake.sp    vco_quad wake-up at the fastest clock
* ----------------------------------------------------------------------

.include ../circuit/vco_quad.sp
.include tank_inductor.sp

* fastest clock, code 0 at vtune 1.1 V; the other end is code 7 at 0.1 V
.param code=0 vt=1.1
.param twake=5n

* bench inductor's scale, below 1 for carriers above the band
.param lscale=1

Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias en ip in qp qn   vco_quad

* ----------------------------------------------------------------------
* Tank, supply and controls
* ----------------------------------------------------------------------
* as in vco_fixture.sp: centre tap at the supply through Vtap, 0.5 ohm
* source impedance, CMOS drivers of 1 kohm on the controls
Vtap       vdd ct  0
Xtank      tankp tankn ct  tank_inductor  scale={lscale}
Vsupply    supply 0  {vdd}
Rsupply    supply vdd  0.5

Vtune      tunesrc  0  {vt}
Rtune      tunesrc  vtune  1k
Vband2     band2src 0  {vdd*floor(code/4)}
Vband1     band1src 0  {vdd*(floor(code/2)-2*floor(code/4))}
Vband0     band0src 0  {vdd*(code-2*floor(code/2))}
Rband2     band2src band2  1k
Rband1     band1src band1  1k
Rband0     band0src band0  1k

* ----------------------------------------------------------------------
* Long power-down, then en and the references rise together
* ----------------------------------------------------------------------
* en and the references are low at the operating point and rise with
* 1 ns edges at twake; the 10 uA, 1 ns kick starts at the same edge.
Venable    ensrc 0   pwl(0 0 {twake} 0 {twake+1n} {vdd})
Renable    ensrc  en  1k
Iset       vdd  iset   pwl(0 0 {twake} 0 {twake+1n} 20u)
Ibias      vdd  ibias  pwl(0 0 {twake} 0 {twake+1n} 10u)
Riset      vdd  iset   1meg
Ribias     vdd  ibias  1meg
Iwake      0  tankp  pulse(0 10u {twake} 50p 50p 0.95n 1)

* outputs, 20 fF each
Xloadip    ip  0  cparasitic  c=20f
Xloadin    in  0  cparasitic  c=20f
Xloadqp    qp  0  cparasitic  c=20f
Xloadqn    qn  0  cparasitic  c=20f

.control
save v(tankp) v(tankn) v(ip) v(in) v(qp) v(qn) i(Vsupply)
* 110 ns for the wake-up, then ten periods of I; steps up to 6 ps, as in osc.sp
tran 3p 130n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata quad_wake.txt vdiff v(ip) v(in) v(qp) v(qn)

* LO generator's supply over the last 10 ns
meas tran supply_mean avg i(Vsupply) from=120n to=130n
let lo_supply_ma = -supply_mean * 1000
print lo_supply_ma
.endc
.end
