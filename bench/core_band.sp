euclevelvco core band coverage, core alone with the bench inductor
* ----------------------------------------------------------------------
* core_band.sp    core frequency at vtune 0.1 V and 1.1 V, eight codes
* ----------------------------------------------------------------------

.include tank_inductor.sp

.param code=4 vt=0.6 cload=45f

* supply and tank, centre tap at the supply
Vsupply    supply 0  {vdd}
Rsupply    supply vdd  0.5
Xtank      tankp tankn vdd  tank_inductor

* bench bias: eight 10 uA diode units into biasn, ctrl through 10 kohm
Ibias      vdd  biasn  80u
XMbias     biasn  biasn  biasmid  0  sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMbiasl    biasmid biasn 0        0  sg13_lv_nmos w=4u  l=1u    ng=8 as=0.91p ad=0.76p ps=8.64u  pd=7.04u
Vctrl      ctrlsrc 0  0.4
Rctrl      ctrlsrc ctrl  10k

* tuning voltage and bank code, CMOS drivers
Vtune      tunesrc  0  {vt}
Rtune      tunesrc  vtune  1k
Vband2     band2src 0  {vdd*floor(code/4)}
Vband1     band1src 0  {vdd*(floor(code/2)-2*floor(code/4))}
Vband0     band0src 0  {vdd*(code-2*floor(code/2))}
Rband2     band2src band2  1k
Rband1     band1src band1  1k
Rband0     band0src band0  1k

* detector (17 fF), buffer (13 fF) and the trunk outside the core (15 fF)
Cloadp     tankp  0  {cload}
Cloadn     tankn  0  {cload}

Xdut       tankp tankn vtune band2 band1 band0 ctrl biasn vdd 0  vco_core

* A 0.2 pC kick puts the tank near its final amplitude. With ctrl held by the
* bench there is no loop to settle, and each point reads within 0.05 MHz of a
* 40 ns point by 15 ns.
Ikick      0  tankp  pulse(0 2m 0.2n 20p 20p 80p 1)

* best code
* The frequency falls with the code at both vtune ends, so the low end's
* margin (2400 MHz less f at 0.1 V) grows with the code and the high end's
* (f at 1.1 V less 2485 MHz) shrinks. The smaller of the two peaks at one
* code. The search starts at code 5, the best one at typical, steps toward
* the end that limits, and stops at the first code whose limiting end points
* back, so every code that it skips has a smaller margin. sweep=1 runs every
* code.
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
    tran 3p 15n 0 3p
    let vdiff = v(tankp) - v(tankn)
    set name = band_{$&const.code}_{$tune}.txt
    wrdata $name vdiff
    meas tran first when vdiff=0 rise=1 td=10n
    meas tran last when vdiff=0 rise=11 td=10n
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
