euclevelvco model bench: buffer gain, edge and supply current
* ----------------------------------------------------------------------
* buffer.sp    one clock buffer on its next stage
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supply and one biasn unit, en high
Vsupply  vdd   0  {vdd}
Vblock   vdd   vddx  0
Ibias    vdd   biasn  10u
Rbias    vdd   biasn  1meg
XMref    biasn biasn refmid 0  sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrefl   refmid biasn 0     0  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tank node, 150 mV about vdd through 360 ohm
Vin      source  vdd  dc 0 ac 1 sin(0 0.15 2.44g 0 0 0)
Rin      source  in   360
Xbuffer  in out biasn vdd vddx 0  vco_buffer
Xload    out  0  cparasitic  c=20f

.control
set numdgt = 7

* standing current and small-signal gain at the carrier
op
let standing = i(Vblock)
echo standing_a = $&standing
ac lin 1 2.44g 2.44g
let gain = abs(v(out)/v(in))
echo gain = $&gain

* edge and supply current, running
tran 2p 30n 0 2p
meas tran supply avg i(Vblock) from=20n to=30n
meas tran top max v(out) from=20n to=30n
meas tran bottom min v(out) from=20n to=30n
let low  = bottom + 0.2*(top - bottom)
let high = bottom + 0.8*(top - bottom)
meas tran edge_start when v(out)=low rise=1 td=25n
meas tran edge_stop when v(out)=high rise=1 td=25n
let edge = edge_stop - edge_start
echo supply_a = $&supply
echo swing_v = $&top $&bottom
echo rise_s = $&edge
.endc
.end
