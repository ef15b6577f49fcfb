euclevelvco amplitude loop: offset of the detector and the OTA by device
* ----------------------------------------------------------------------
* loop_offset.sp    detector and OTA offsets, split by device
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* As in the detector bench, the drive is raised for the 360 ohm source,
* so amp is the amplitude per side at the tank nodes.
.param freq   = 2.44e9
.param drive  = 1.0146
.param amp    = 0
.param shift  = 0

Vsup    vdd    0      {vdd}

Vsp     srcp   vdd    sin(0 {amp*drive} {freq})
Vsn     srcn   vdd    sin(0 {-amp*drive} {freq})
Rsp     srcp   tankp  360
Rsn     srcn   tankn  360

Iset    vdd    iset   20u
Rseto   vdd    iset   1meg
Ibias   vdd    ibias  10u
Rbiaso  vdd    ibias  1meg

* ----------------------------------------------------------------------
* Detector and OTA
* ----------------------------------------------------------------------
* Vshift sits between det and the OTA input, so the OTA's own offset is
* found on the same draw as the detector's. ctrl carries the regulated
* leg's gate, about 1.9 pF.
X1      tankp tankn iset ibias det rep biasn vdd vdd 0  vco_detector
Vshift  detin  det    {shift}
Xota    rep detin ctrl biasn vdd vdd 0              vco_ota
Cctrl   ctrl   0      1.9p

.control

* ----------------------------------------------------------------------
* No signal, operating point
* ----------------------------------------------------------------------
* Each figure is a part of det - rep. The follower figures are taken at
* the operating point, so the sink ratio and the threshold split are
* read on the devices themselves. The sink ratio is taken against the
* drawn one, so a replica run at another current density than the
* followers leaves its designed Vgs step in rest_mv.
op
let vtf   = (@n.x1.xmfp.nsg13_lv_nmos[vth] + @n.x1.xmfn.nsg13_lv_nmos[vth])/2
let vtr   = @n.x1.xmfr.nsg13_lv_nmos[vth]
let gmf   = (@n.x1.xmfp.nsg13_lv_nmos[gm] + @n.x1.xmfn.nsg13_lv_nmos[gm])/2
let idf   = (@n.x1.xmfp.nsg13_lv_nmos[ids] + @n.x1.xmfn.nsg13_lv_nmos[ids])/2
let idr   = @n.x1.xmfr.nsg13_lv_nmos[ids]
let units = @n.x1.xmfr.nsg13_lv_nmos[w]/@n.x1.xmfp.nsg13_lv_nmos[w]
let sinks = 2*@n.x1.xmsr.nsg13_lv_nmos[w]/@n.x1.xmsd.nsg13_lv_nmos[w]
let ratio = (idr/units)/idf/(sinks/units)

let static_mv       = 1000*(v(det) - v(rep))
let setpoint_mv     = 1000*(v(x1.tapr) - v(x1.tapf))
let vt_part_mv      = 1000*(vtr - vtf)
let sink_part_mv    = 1000*ln(ratio)*idf/gmf
let rest_mv         = static_mv + setpoint_mv - vt_part_mv - sink_part_mv
let split_mv        = 1000*(@n.x1.xmfp.nsg13_lv_nmos[vth] - @n.x1.xmfn.nsg13_lv_nmos[vth])
let sink_ratio_pct  = 100*(1/ratio - 1)
let follower_gm_id  = gmf/idf
echo "static_mv = $&static_mv"
echo "setpoint_mv = $&setpoint_mv"
echo "vt_part_mv = $&vt_part_mv"
echo "sink_part_mv = $&sink_part_mv"
echo "rest_mv = $&rest_mv"
echo "follower_split_mv = $&split_mv"
echo "sink_ratio_pct = $&sink_ratio_pct"
echo "follower_gm_id = $&follower_gm_id"

* ----------------------------------------------------------------------
* OTA offset
* ----------------------------------------------------------------------
* Balance is taken at ctrl = 0.40 V, with the inputs near their level in
* regulation. The pair and mirror parts are the threshold splits, the
* mirror's referred to the input by gm.
dc Vshift -0.02 0.12 0.0005
meas dc shift_bal when v(ctrl)=0.40 > /dev/null
let ota_offset_mv  = 1000*(shift_bal + v(det)[0] - v(rep)[0])
echo "ota_offset_mv = $&ota_offset_mv"
set ota_offset = "$&ota_offset_mv"

alterparam shift = $&shift_bal
reset
op
let gmp = (@n.xota.xminr.nsg13_lv_pmos[gm] + @n.xota.xmind.nsg13_lv_pmos[gm])/2
let gmn = (@n.xota.xmload.nsg13_lv_nmos[gm] + @n.xota.xmout.nsg13_lv_nmos[gm])/2
let ota_pair_mv   = 1000*(@n.xota.xmind.nsg13_lv_pmos[vth] - @n.xota.xminr.nsg13_lv_pmos[vth])
let ota_mirror_mv = 1000*(@n.xota.xmout.nsg13_lv_nmos[vth] - @n.xota.xmload.nsg13_lv_nmos[vth])*gmn/gmp
let ota_gm_ratio  = gmn/gmp
let ctrl_v        = v(ctrl)
echo "ota_pair_mv = $&ota_pair_mv"
echo "ota_mirror_mv = $&ota_mirror_mv"
echo "ota_gm_ratio = $&ota_gm_ratio"
echo "ota_ctrl_v = $&ctrl_v"

* ----------------------------------------------------------------------
* Detector at the regulated amplitude
* ----------------------------------------------------------------------
* Means over the last 12 carrier periods of 40 ns, as in the detector
* bench. ctrl leaves its balance here, which moves the OTA's input load
* on det by a fraction of a femtofarad.
save det rep
foreach a 140 150 160
  alterparam amp = {$a*1e-3}
  reset
  tran 10.2459p 40n 0 5p
  meas tran detm avg v(det) from=35.082n to=40n > /dev/null
  meas tran repm avg v(rep) from=35.082n to=40n > /dev/null
  set diff_$a = "$&detm - $&repm"
end
let slope           = (($diff_160) - ($diff_140))/0.020
let detector_mv     = 1000*($diff_150)
let loop_offset_mv  = detector_mv - ($ota_offset)
let amplitude_mv    = 2*(150 - loop_offset_mv/slope)
echo "slope_150 = $&slope"
echo "detector_150_mv = $&detector_mv"
echo "loop_offset_mv = $&loop_offset_mv"
echo "predicted_amplitude_mv = $&amplitude_mv"
.endc

.end
