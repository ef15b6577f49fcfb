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
* The PMOS and the reset device put their drains between two fingers
* for the same reason.
XMmt    mtail  clkp  vss    vss  sg13_lv_nmos  w=9.2u  l=0.13u ng=2  as=3.13p  ad=1.75p  ps=19.76u pd=9.96u   ; 16.4 fF pin load at fast_cold; 8u slipped cycles on the buffers' slowest edges
XMmdp   mn     sn    mtail  vss  sg13_lv_nmos  w=3.75u l=0.13u ng=2  as=1.28p  ad=0.71p  ps=8.86u  pd=4.51u   ; its gate is still rising at the write; 3u slipped cycles, 5u loads the other latch
XMmdn   mp     sp    mtail  vss  sg13_lv_nmos  w=3.75u l=0.13u ng=2  as=1.28p  ad=0.71p  ps=8.86u  pd=4.51u
XMmnp   mp     mn    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u   ; holds the low node; wider fights the regenerated rise and lifts the duty
XMmpp   mp     mn    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u   ; regeneration; 1.75u lags the wider write and lifts the duty, 2.3u costs 20 uA more
XMmnn   mn     mp    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMmpn   mn     mp    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XMmrst  mp     enb   vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=2  as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u   ; overpowers XMmpp from either state

* ----------------------------------------------------------------------
* Slave latch, transparent while clkn is high, sp follows mp
* ----------------------------------------------------------------------
XMst    stail  clkn  vss    vss  sg13_lv_nmos  w=9.2u  l=0.13u ng=2  as=3.13p  ad=1.75p  ps=19.76u pd=9.96u
XMsdp   sn     mp    stail  vss  sg13_lv_nmos  w=3.75u l=0.13u ng=2  as=1.28p  ad=0.71p  ps=8.86u  pd=4.51u
XMsdn   sp     mn    stail  vss  sg13_lv_nmos  w=3.75u l=0.13u ng=2  as=1.28p  ad=0.71p  ps=8.86u  pd=4.51u
XMsnp   sp     sn    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMspp   sp     sn    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XMsnn   sn     sp    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMspn   sn     sp    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XMsrst  sp     enb   vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=2  as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u

* ----------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------
* Each output is driven from the opposite latch node, so it rises on the
* written edge and falls on the regenerated one, which comes later. The
* inverters are skewed low to delay the rise by about as much.
*
* In the slow corners the rise reaches mid-swing about half a clock
* period after the write. At 3 GHz the other clock's edge comes first and
* kicks the low latch node below ground, which hastens the rise, so the
* duty there is about 2% higher than at 2.44 GHz. The PMOS width,
* trimmed on the extracted cell, centres slow_hot at 2 GHz against
* vco_quad at ss, 1.08 V and -40 C with bcs passives, the fastest clock.
XMoipp  ip     mn    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u   ; weak rise against the regeneration lag, trimmed for duty on the extraction
XMoipn  ip     mn    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   ; narrow to keep the latch node light
XMoinp  in     mp    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoinn  in     mp    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMoqpp  qp     sn    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoqpn  qp     sn    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMoqnp  qn     sp    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoqnn  qn     sp    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

.ends vco_divider
