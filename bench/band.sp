euclevelvco band coverage over bank codes and tuning range
* ----------------------------------------------------------------------
* band.sp    frequency at vtune 0.1 V and 1.1 V for eight codes
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply and references at their final values
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* start aid
* ctrl is held near its regulated value until 5 ns and let go over 1 ns. The
* value follows vdd and temperature as in osc_preset.sp, less 19 mV per volt
* of vtune, because the tank's Rp rises with the frequency. det is held at
* rep for the operating point only, and the 0.22 pC kick puts the tank near
* its final amplitude. Points of codes 4 and 5 then read within 0.35 MHz
* of points held for 100 ns, at typical and slow_hot.
Bctrl      xdut.ctrl 0  i = 0.1 * max(0, min(1, (6n - time) / 1n))
+          * (v(xdut.ctrl) - 0.387 + 0.549 * ({vdd} - 1.2) - 3e-4 * (temper - 27) + 0.019 * ({vt} - 0.6))
Bdet       xdut.det 0   i = time > 0 ? 0 : 0.1 * (v(xdut.det) - v(xdut.rep))
Ikick      0  tankp  pulse(0 2.2m 0.2n 20p 20p 80p 1)

* best code
* The frequency falls with the code at both vtune ends, so the low end's
* margin (2400 MHz less f at 0.1 V) grows with the code and the high end's
* (f at 1.1 V less 2485 MHz) shrinks. The smaller of the two peaks at one
* code. The search starts at code 5, the best one at typical, steps toward
* the end that limits, and stops at the first code whose limiting end points
* back, so every code that it skips has a smaller margin. sweep=1 runs every
* code for the records.
.param sweep=0
.csparam sweep={sweep}

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
let code = 5 - 5 * sweep
let way = sweep
let inside = 1
while inside = 1
  foreach tune 0.1 1.1
    alterparam vt = $tune
    alterparam code = $&code
    reset
    tran 3p 30n 0 3p
    let vdiff = v(tankp) - v(tankn)
    set name = band_{$&const.code}_{$tune}.txt
    wrdata $name vdiff
    meas tran first when vdiff=0 rise=1 td=25n
    meas tran last when vdiff=0 rise=11 td=25n
    let frequency = 10 / (last - first)
    set point = $curplot
    setplot const
    if $tune = 0.1
      let below = 2400e6 - {$point}.frequency
    else
      let above = {$point}.frequency - 2485e6
    end
    destroy all
  end

  * step toward the limiting end
  let toward = 2 * (below lt above) - 1
  if way = 0
    let way = toward
  end
  let turned = (toward ne way) * (sweep eq 0)
  if turned = 1
    break
  end
  let code = code + way
  let inside = (code ge 0) * (code le 7)
end
.endc
.end
