* ----------------------------------------------------------------------
* vco_divider.sp    quadrature divide-by-two on the clock outputs
* ----------------------------------------------------------------------

.subckt vco_divider clkp clkn en ip in qp qn vdd vss

* enable
XMenn   enb   en    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMenp   enb   en    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------
* Master latch, transparent while clkp is high, mp follows sn
* ----------------------------------------------------------------------
* Each latch is written only through its clock NMOS, so both of its
* nodes move on the rising edge of its own clock. clkn is clkp half a
* carrier period later, so the two latches switch exactly half a period
* apart whatever the buffers' common duty error.
*
* The write pulls one node down against the other side's PMOS, and that
* node's partner rises later by regeneration. The latch nodes therefore
* carry no load but the output inverters and the other latch's data
* gates, which keeps the regeneration fast enough at slow_cold and 3 GHz.
XMmt    mtail  clkp  vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; 12 fF pin load; 6u divided at slow_cold and 3 GHz with no margin
XMmdp   mn     sn    mtail  vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMmdn   mp     sp    mtail  vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMmnp   mp     mn    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; holds the low node, small so it barely fights the rise
XMmpp   mp     mn    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u   ; regeneration, the least that divides at slow_cold and 3 GHz
XMmnn   mn     mp    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMmpn   mn     mp    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u
XMmrst  mp     enb   vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   ; overpowers XMmpp from either state

* ----------------------------------------------------------------------
* Slave latch, transparent while clkn is high, sp follows mp
* ----------------------------------------------------------------------
XMst    stail  clkn  vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMsdp   sn     mp    stail  vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMsdn   sp     mn    stail  vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMsnp   sp     sn    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMspp   sp     sn    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u
XMsnn   sn     sp    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMspn   sn     sp    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u
XMsrst  sp     enb   vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* ----------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------
* Each output is driven from the opposite latch node, so it rises on the
* written edge and falls on the regenerated one, which comes later. The
* inverters are skewed low (PMOS 0.4 of the NMOS) to delay the rise by about
* as much, which holds each output's duty within 2% at every corner.
XMoipp  ip     mn    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; weak rise against the regeneration lag
XMoipn  ip     mn    vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMoinp  in     mp    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMoinn  in     mp    vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMoqpp  qp     sn    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMoqpn  qp     sn    vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMoqnp  qn     sp    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMoqnn  qn     sp    vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

.ends vco_divider
