euclevelvco fixed tail leg alone, ctrl held at 0 V
* ----------------------------------------------------------------------
* fixedleg.sp    growth and amplitude on the fixed leg alone
* ----------------------------------------------------------------------

.include vco_fixture.sp

* tuning point, as in startup.sp
.param point=4
.param code={point} vt={point == 0 ? 1.1 : point == 7 ? 0.1 : 0.6}
.csparam point={point}

* supply and references
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* regulated leg off, ctrl held by 1 S to vss until holding falls to 0
Bhold      xdut.ctrl 0  i = v(xdut.ctrl) * v(holding)
Vholding   holding 0  1

* kick, 10 uA for 1 ns
Ikick      0  tankp  pulse(0 10u 0.5n 50p 50p 0.95n 1)

.control
save v(tankp) v(tankn) i(Vtap)
* Steps up to 6 ps: the amplitude is within 0.1 mV of 3 ps steps (osc, typical),
* the frequency 0.2% low, which only the band benches judge. The envelope grows
* from the kick and holds within 0.01 mV of its final value from 60 ns on at
* slow_hot, where it grows slowest.
tran 3p 80n 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata fixedleg.txt vdiff
meas tran tail_mean avg i(Vtap) from=60n to=80n
let tail_ma = tail_mean * 1000
print tail_ma

* at code 0 and 1.1 V, the regulated amplitude beside it
if point = 0
  alter @vholding[dc] = 0
  tran 3p 150n 0 6p
  let vdiff = v(tankp) - v(tankn)
  wrdata regulated.txt vdiff
end
.endc
.end
