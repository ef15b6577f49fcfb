euclevelvco OTA: transfer, gain, slew and output ceiling
* ----------------------------------------------------------------------
* ota_ac.sp    error amplifier on its tail-gate load
* ----------------------------------------------------------------------

* supply and bias reference
Vsupply  vdd   0  {vdd}
Ibias    vdd   biasn  10u
Rbias    vdd   biasn  1meg
XMref    biasn biasn refmid 0  sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrefl   refmid biasn 0     0  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inputs through the detector's source impedance
.param vrep=0.25 vdiff=0
Vrep     repsrc  0  {vrep}
Vdet     detsrc  0  dc {vrep+vdiff} ac 1 pulse({vrep-0.1} {vrep+0.1} 20n 1n 1n 60n 200n)
Rrep     repsrc  rep  10k
Rdet     detsrc  det  10k
Crep     rep  0  0.1p
Cdet     det  0  0.1p

* amplifier on the core's regulated leg
Vtune    vtune 0  0.6
XOTA     rep det ctrl biasn vdd vdd 0 vco_ota
XCORE    vdd vdd vtune 0 0 0 ctrl biasn vdd 0 vco_core

.control
* transfer around the balance point
dc Vdet 0.20 0.30 0.0005
meas dc ceiling_v max v(ctrl)
meas dc floor_v min v(ctrl)
meas dc balance_v find v(det) when v(ctrl)=0.40
let offset_mv = (balance_v - 0.25) * 1000
print offset_mv

* small signal at ctrl = 0.40 V
alter Vdet dc = balance_v
ac dec 20 1k 1g
let mag = abs(v(ctrl))
meas ac dc_gain_db find vdb(ctrl) at=1k
meas ac unity_mhz when mag=1 fall=1
let unity_mhz = unity_mhz / 1e6
print unity_mhz

* slew of ctrl for a 200 mV input step
tran 50p 150n
meas tran fall_start when v(ctrl)=0.55 fall=1
meas tran fall_stop when v(ctrl)=0.35 fall=1
meas tran rise_start when v(ctrl)=0.35 rise=1
meas tran rise_stop when v(ctrl)=0.55 rise=1
let slew_down_mv_ns = 0.2 / (fall_stop - fall_start) * 1e-6
let slew_up_mv_ns = 0.2 / (rise_stop - rise_start) * 1e-6
print slew_down_mv_ns slew_up_mv_ns
.endc
.end
