euclevelvco model record: tuning curves over all codes
* ----------------------------------------------------------------------
* tuning.sp    frequency against vtune for eight codes
* ----------------------------------------------------------------------

.include vco_fixture.sp

* supply and references at their final values
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0  {vdd}

* 0.16 pC puts the tank near its final amplitude
Ikick      0  tankp  pulse(0 2m 0.2n 20p 20p 80p 1)

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1
    alterparam vt = $tune
    alterparam code = $code
    reset
    tran 3p 60n 40n 3p
    let vdiff = v(tankp) - v(tankn)
    set name = tuning_{$code}_{$tune}.txt
    wrdata $name vdiff
    destroy all
  end
end
.endc
.end
