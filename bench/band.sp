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

* start aid: ctrl held near its regulated value for the operating point, and
* a 0.2 pC kick that puts the tank near its final amplitude, so each point
* settles in tens of nanoseconds
.ic v(xdut.ctrl)=0.4
Ikick      0  tankp  pulse(0 2m 0.2n 20p 20p 80p 1)

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.1 1.1
    alterparam vt = $tune
    alterparam code = $code
    reset
    tran 3p 40n 0 3p
    let vdiff = v(tankp) - v(tankn)
    set name = band_{$code}_{$tune}.txt
    wrdata $name vdiff
    destroy all
  end
end
.endc
.end
