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
XMmt    mtail  clkp  vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; 14.6 fF pin load at fast_cold; narrower writes later, lifting slow_cold duty at 3 GHz
XMmdp   mn     sn    mtail  vss  sg13_lv_nmos  w=3u    l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u   ; 4u fought the PMOS and loaded the other latch; 2.5u pulls slow_hot duty low
XMmdn   mp     sp    mtail  vss  sg13_lv_nmos  w=3u    l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
XMmnp   mp     mn    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u   ; holds the low node; wider fights the regenerated rise and lifts the duty
XMmpp   mp     mn    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=2  as=0.595p ad=0.333p ps=4.86u  pd=2.51u   ; regeneration; 1.5u divides, but slow_cold duty at 3 GHz passes 2%
XMmnn   mn     mp    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMmpn   mn     mp    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=2  as=0.595p ad=0.333p ps=4.86u  pd=2.51u
XMmrst  mp     enb   vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=2  as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u   ; overpowers XMmpp from either state

* ----------------------------------------------------------------------
* Slave latch, transparent while clkn is high, sp follows mp
* ----------------------------------------------------------------------
XMst    stail  clkn  vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMsdp   sn     mp    stail  vss  sg13_lv_nmos  w=3u    l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
XMsdn   sp     mn    stail  vss  sg13_lv_nmos  w=3u    l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
XMsnp   sp     sn    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMspp   sp     sn    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=2  as=0.595p ad=0.333p ps=4.86u  pd=2.51u
XMsnn   sn     sp    vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XMspn   sn     sp    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u ng=2  as=0.595p ad=0.333p ps=4.86u  pd=2.51u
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
* duty there is about 2% higher than at 2.44 GHz. The PMOS width is
* trimmed on the extracted cell to centre slow_hot at 2 GHz against
* slow_cold at 3 GHz.
XMoipp  ip     mn    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u   ; weak rise against the regeneration lag, trimmed for duty on the extraction
XMoipn  ip     mn    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   ; narrow to keep the latch node light
XMoinp  in     mp    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoinn  in     mp    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMoqpp  qp     sn    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoqpn  qp     sn    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMoqnp  qn     sp    vdd    vdd  sg13_lv_pmos  w=0.86u l=0.13u ng=1  as=0.292p ad=0.292p ps=2.40u  pd=2.40u
XMoqnn  qn     sp    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

.ends vco_divider
