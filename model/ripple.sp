euclevelvco model bench: tank nodes against the differential swing
* ----------------------------------------------------------------------
* ripple.sp    core alone, node peaks over a swept amplitude
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/bench/tank_inductor.sp

* supply and tank, centre tap at the supply
Vsupply    supply 0  {vdd}
Rsupply    supply vdd  0.5
Xtank      tankp tankn vdd  tank_inductor

* bench bias: eight 10 uA diode units into biasn
Ibias      vdd  biasn  80u
XMbias     biasn  biasn  biasmid  0  sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMbiasl    biasmid biasn 0        0  sg13_lv_nmos w=4u  l=1u    ng=8 as=0.91p ad=0.76p ps=8.64u  pd=7.04u

* ctrl held for the kick to settle, then ramped through 10 kohm
* The envelope lags the ramp by a few ns, so the ramp spans more tail
* current than the amplitudes that are read need.
.param cstart=0.2
.param cstop=1.0
Vctrl      ctrlsrc 0  pwl(0 {cstart} 2n {cstart} 20n {cstop})
Rctrl      ctrlsrc ctrl  10k

* code 4 and vtune 0.6 V, CMOS drivers
Vtune      tunesrc  0  0.6
Rtune      tunesrc  vtune  1k
Vband2     band2src 0  {vdd}
Rband2     band2src band2  1k
Rband1     0  band1  1k
Rband0     0  band0  1k

* detector (17 fF), buffer (13 fF) and the trunk outside the core (15 fF)
Cloadp     tankp  0  45f
Cloadn     tankn  0  45f

Xdut       tankp tankn vtune band2 band1 band0 ctrl biasn vdd 0  vco_core

* a 0.2 pC kick starts the tank near its lowest reading
Ikick      0  tankp  pulse(0 2m 0.2n 20p 20p 80p 1)

.control
save v(tankp) v(tankn)
tran 3p 20n 0 6p
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(tankp) v(tankn)
.endc
.end
