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

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.1 1.1
    alterparam vt = $tune
    alterparam code = $code
    reset
    tran 3p 30n 0 3p
    let vdiff = v(tankp) - v(tankn)
    set name = band_{$code}_{$tune}.txt
    wrdata $name vdiff
    destroy all
  end
end
.endc
.end
