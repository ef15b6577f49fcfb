* ----------------------------------------------------------------------
* vco_divider.sp    quadrature divide-by-two on the clock outputs
* ----------------------------------------------------------------------

.subckt vco_divider clkp clkn en ip in qp qn vdd vss

* enable
XMenn   enb   en    vss   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp   enb   en    vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Master latch, transparent while clkp is high, I follows Q inverted
* ----------------------------------------------------------------------
* Each latch is written only through its clock NMOS, so both of its
* outputs move on the rising edge of its own clock. clkn is clkp half a
* carrier period later, so the two latches switch exactly half a period
* apart whatever the buffers' common duty error.
XMmt    mtail clkp  vss   vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMmdp   in    qn    mtail vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMmdn   ip    qp    mtail vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMmnp   ip    in    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmpp   ip    in    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMmnn   in    ip    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmpn   in    ip    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMmrst  ip    enb   vss   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------
* Slave latch, transparent while clkn is high, Q follows I
* ----------------------------------------------------------------------
XMst    stail clkn  vss   vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMsdp   qn    ip    stail vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMsdn   qp    in    stail vss  sg13_lv_nmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMsnp   qp    qn    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMspp   qp    qn    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMsnn   qn    qp    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMspn   qn    qp    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=2  as=0.38p ad=0.38p ps=4.76u pd=2.38u
XMsrst  qp    enb   vss   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vco_divider
