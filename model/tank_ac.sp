euclevelvco model bench: tank admittance by code and vtune
* ----------------------------------------------------------------------
* tank_ac.sp    tank admittance with the bench inductor
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/circuit/vco.sp
.include ROOT/bench/tank_inductor.sp

* The direct Newton start of most operating points here fails (NaN at the
* iset pin) before gmin stepping converges, so it is skipped.
.option noopiter

* top cell with both tail legs off, en high
* No ibias and ctrl held at 0 V, so the pair adds its capacitance and no
* negative conductance. The loads are those of the fixture.
.csparam level={vdd}
Vsupply    vdd 0  {vdd}
Iset       vdd  iset  20u
Riset      vdd  iset  1meg
Ibias      vdd  ibias  0
Vhold      xdut.ctrl 0  0
Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias outp outn vdd  vco
Xloadp     outp  0  cparasitic  c=20f
Xloadn     outn  0  cparasitic  c=20f

* vtune and the bank code are set by alter in the control block
Vtune      tunesrc  0  0.6
Rtune      tunesrc  vtune  1k
Vband2     band2src 0  0
Vband1     band1src 0  0
Vband0     band0src 0  0
Rband2     band2src band2  1k
Rband1     band1src band1  1k
Rband0     band0src band0  1k

* inductor, differential drive of 1 A and the current into the cell
Vtap       vdd ct  0
Xtank      tanki tankin ct  tank_inductor
Idrivep    0  tanki   dc 0 ac 0.5
Idriven    0  tankin  dc 0 ac 0.5 180
Vsensep    tanki   tankp  0
Vsensen    tankin  tankn  0

.control
set wr_singlescale
set wr_vecnames

* code 0 finely in vtune for the varactor, the other codes coarsely
* Sources are changed by alter, not by alterparam, because each reset
* parses the netlist and the kit's models again (0.4 s of 0.6 s a point).
set tunes = ( 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 )
foreach code 0 1 2 3 4 5 6 7
  if $code = 1
    set tunes = ( 0.1 0.35 0.6 0.85 1.1 )
  end
  let band2 = level * floor($code / 4)
  let band1 = level * (floor($code / 2) - 2 * floor($code / 4))
  let band0 = level * ($code - 2 * floor($code / 2))
  alter Vband2 dc = $&band2
  alter Vband1 dc = $&band1
  alter Vband0 dc = $&band0
  foreach tune $tunes
    alter Vtune dc = $tune
    ac lin 26 2.0g 3.0g
    let vd = v(tankp) - v(tankn)
    let ycell = 0.5*(i(vsensep) - i(vsensen))/vd
    let ytotal = 0.5/vd
    let cell_g = real(ycell)
    let cell_b = imag(ycell)
    let total_b = imag(ytotal)
    set name = tank_{$code}_{$tune}.txt
    wrdata $name cell_g cell_b total_b
    destroy all
  end
end

* the pair on the fixed leg, code 4 and vtune 0.6 V
alter Vband2 dc = $&level
alter Vband1 dc = 0
alter Vband0 dc = 0
alter Vtune dc = 0.6
alter Ibias dc = 10u
ac lin 26 2.0g 3.0g
let vd = v(tankp) - v(tankn)
let ycell = 0.5*(i(vsensep) - i(vsensen))/vd
let ytotal = 0.5/vd
let cell_g = real(ycell)
let cell_b = imag(ycell)
let total_b = imag(ytotal)
wrdata tank_on.txt cell_g cell_b total_b
.endc
.end
