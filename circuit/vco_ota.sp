* ----------------------------------------------------------------------
* vco_ota.sp    five-transistor error amplifier on the tail gate
* ----------------------------------------------------------------------

.subckt vco_ota rep det ctrl biasn en vdd vss

* enable
XMenn   enb     en      vss   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMenp   enb     en      vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* PMOS input pair
* gm/Id near 20 at 10 uA each; 1u length for offset, small gate load on det
XMinr   mirror  rep   common  vdd  sg13_lv_pmos  w=20u  l=1u  ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
XMind   ctrl    det   common  vdd  sg13_lv_pmos  w=20u  l=1u  ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u

* NMOS mirror load
XMload  mirror  mirror  vss   vss  sg13_lv_nmos  w=4u   l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMout   ctrl    mirror  vss   vss  sg13_lv_nmos  w=4u   l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* tail, 30 uA
XMtail  common  pbias   vdd   vdd  sg13_lv_pmos  w=12u  l=1u  ng=3  as=2.88p  ad=2.88p  ps=17.44u  pd=17.44u

* bias, one biasn unit into a PMOS diode
XMpdio  pbias   pbias   vdd   vdd  sg13_lv_pmos  w=4u   l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMsink  pbias   biasn   sinkmid vss sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMsinkl sinkmid biasn   vss   vss  sg13_lv_nmos  w=0.5u l=1u  ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* power-down, tail off and ctrl to vss
* ctrl and the regulated leg's gate (about 2.3 pF) reach vss within 10 ns.
XMtailoff pbias en      vdd   vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMctrloff ctrl  enb     vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* dominant pole
* Most of it is the regulated leg's gate (about 1.9 pF): 30 uA slews ctrl at about 14 mV/ns.
XCdom   ctrl    vss   cap_cmim  w=14u  l=14u

.ends vco_ota
