vco_core bank plates through the supply ramp
* ----------------------------------------------------------------------
* core_powerup.sp    bank plate bias after a 10 ns supply ramp
* ----------------------------------------------------------------------

.include tank_inductor.sp
.param level = 1

* ----------------------------------------------------------------------
* Supplies, controls and tank
* ----------------------------------------------------------------------
Vsupply  vdd       0  pwl(0 0 10n {vdd})
Vtunesrc tunesrc   0  dc 0.6
Rtune    tunesrc   vtune  10k
Vbandsrc bandsrc   0  pwl(0 0 10n {vdd*level})
Rband2   bandsrc   band2  1k
Rband1   bandsrc   band1  1k
Rband0   bandsrc   band0  1k

XINDUCTOR tankp tankn vdd tank_inductor
XCORE     tankp tankn vtune band2 band1 band0 0 0 vdd 0 vco_core

.control
save vdd xcore.inner0p xcore.inner1p xcore.inner2p xcore.inner2n

* ----------------------------------------------------------------------
* Code 7, plates discharge to vss
* ----------------------------------------------------------------------
tran 10p 60n
meas tran fall0 when v(xcore.inner0p)=0.1 fall=last
meas tran fall1 when v(xcore.inner1p)=0.1 fall=last
meas tran fall2 when v(xcore.inner2p)=0.1 fall=last
meas tran peak2 max v(xcore.inner2p)
let settle0 = (fall0 - 10n)*1e9
let settle1 = (fall1 - 10n)*1e9
let settle2 = (fall2 - 10n)*1e9
let peakmv  = peak2*1e3
echo settle_bit0_ns = $&settle0
echo settle_bit1_ns = $&settle1
echo settle_bit2_ns = $&settle2
echo plate_peak_code7_mv = $&peakmv

* ----------------------------------------------------------------------
* Code 0, plates stay near vdd
* ----------------------------------------------------------------------
alterparam level = 0
reset
tran 10p 100n
meas tran low2 min v(xcore.inner2p) from=10n to=100n
meas tran end2 find v(xcore.inner2p) at=100n
let lowmv = low2*1e3
let endmv = end2*1e3
echo plate_low_code0_mv = $&lowmv
echo plate_end_code0_mv = $&endmv
.endc

.end
