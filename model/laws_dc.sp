euclevelvco model bench: pair and tail laws
* ----------------------------------------------------------------------
* laws_dc.sp    tail current on ctrl, pair current on the tank voltage
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/circuit/vco.sp

* The direct Newton start of every operating point here fails (NaN at the
* iset pin) before gmin stepping converges, so it is skipped.
.option noopiter

* top cell, references as in the fixture, ctrl held, code 0, en high
Vsupply    vdd 0  {vdd}
Iset       vdd  iset   20u
Riset      vdd  iset   1meg
Ibias      vdd  ibias  10u
Ribias     vdd  ibias  1meg
Vhold      xdut.ctrl 0  0
Itailac    0 xdut.xcore.tail  dc 0 ac 0
Vtune      vtune 0  0.6
Vband2     band2  0  0
Vband1     band1  0  0
Vband0     band0  0  0
Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias outp outn vdd  vco
Xloadp     outp  0  cparasitic  c=20f
Xloadn     outn  0  cparasitic  c=20f

* tank nodes held about vdd, tankn mirrored on tankp
Vtankp     tankp  vdd  0
Vsensen    tankn  mirror  0
Etankn     mirror vdd  vdd tankp  1

.control
set wr_singlescale
set wr_vecnames

* fixed leg with each bank bit alone, ctrl at 0 V
op
let ibias_v = v(ibias)
let supply = v(vdd)
echo ibias_v = $&ibias_v
set level = $&supply
set tails = ( )
foreach bit Vband0 Vband1 Vband2
  alter $bit dc = $level
  op
  let tail = -i(vtankp) - i(vsensen)
  set tails = ( $tails $&tail )
  alter $bit dc = 0
end
echo fixed_bits_a = $tails
destroy all

* tail current and supply on ctrl
dc Vhold 0 0.9 0.01
let tail = -i(vtankp) - i(vsensen)
let supply = -i(vsupply)
let source = v(xdut.xcore.tail)
wrdata laws_ctrl.txt tail supply source
destroy all

* tail node capacitance at twice the carrier, ctrl near regulation
alter Vhold dc = 0.4
alter Itailac ac = 1
ac lin 1 4.88g 4.88g
let ytail = 1/v(xdut.xcore.tail)
let tail_c = imag(ytail)/(2*pi*4.88e9)
let tail_g = real(ytail)
echo tail_c = $&tail_c
echo tail_g = $&tail_g
alter Itailac ac = 0
destroy all

* pair current against the differential tank voltage
foreach hold 0 0.35 0.45 0.55
  alter Vhold dc = $hold
  dc Vtankp -0.3 0.3 0.01
  let tail = -i(vtankp) - i(vsensen)
  let difference = i(vtankp) - i(vsensen)
  let source = v(xdut.xcore.tail)
  set name = laws_pair_{$hold}.txt
  wrdata $name tail difference source
  destroy all
end
.endc
.end
