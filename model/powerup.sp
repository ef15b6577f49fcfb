euclevelvco model bench: bias settling after power-up
* ----------------------------------------------------------------------
* powerup.sp    biasn and the OTA bias after the supply ramp
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/circuit/vco.sp

* top cell, tank held at vdd, supply, en and references ramped as in start-up
Vsupply    vdd 0  pwl(0 0 10n {vdd})
Iset       vdd  iset   pwl(0 0 10n 20u)
Riset      vdd  iset   1meg
Ibias      vdd  ibias  pwl(0 0 10n 10u)
Ribias     vdd  ibias  1meg
Vtune      vtune 0  0.6
Xdut       vdd 0 vdd vdd vtune 0 0 0 iset ibias outp outn vdd  vco
Xloadp     outp  0  cparasitic  c=20f
Xloadn     outn  0  cparasitic  c=20f

.control
save xdut.biasn xdut.xota.pbias
tran 10p 60n 0 20p uic
meas tran biasn_final avg v(xdut.biasn) from=50n to=60n
meas tran pbias_final avg v(xdut.xota.pbias) from=50n to=60n
let biasn_mark = 0.9*biasn_final
let pbias_mark = pbias_final + 0.02
meas tran biasn_settle when v(xdut.biasn)=biasn_mark rise=last
meas tran pbias_settle when v(xdut.xota.pbias)=pbias_mark fall=last
echo biasn_settle_s = $&biasn_settle
echo pbias_settle_s = $&pbias_settle
.endc
.end
