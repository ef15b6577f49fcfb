* ----------------------------------------------------------------------
* vco_pair.sp    cross-coupled core pair and its two tail legs
* ----------------------------------------------------------------------

.subckt vco_pair tankp tankn ctrl biasn vss

* cross-coupled pair
* 120u at minimum length: gm/Id above 17, GmRp of 1.2 on the fixed leg at slow_hot
XM1     tankp  tankn  tail    vss  sg13_lv_nmos  w=120u  l=0.13u  ng=40  as=23.7p  ad=22.8p  ps=141.8u  pd=135.2u
XM2     tankn  tankp  tail    vss  sg13_lv_nmos  w=120u  l=0.13u  ng=40  as=23.7p  ad=22.8p  ps=141.8u  pd=135.2u

* fixed leg, 44 biasn units
* Self-cascode of the biasn unit (2u/0.25u over 0.5u/1u): there is no second bias line, and it holds
* the leg within a few percent from 0.3 V of headroom upward.
XMfix   tail   biasn  fixmid  vss  sg13_lv_nmos  w=88u   l=0.25u  ng=44  as=17.32p ad=16.72p ps=109.3u  pd=104.7u
XMfixl  fixmid biasn  vss     vss  sg13_lv_nmos  w=22u   l=1u     ng=44  as=4.33p  ad=4.18p  ps=40.32u  pd=38.72u

* regulated leg
* long channel: 0.46 mA near 0.4 V of ctrl at typical and the slow_hot current after a +10% step
* below 0.55 V, under the OTA's output ceiling; its gate is most of the dominant-pole capacitance
XMreg   tail   ctrl   vss     vss  sg13_lv_nmos  w=60u   l=2u     ng=12  as=12.9p  ad=11.4p  ps=75.16u  pd=64.56u

.ends vco_pair
