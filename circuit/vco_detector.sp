* ----------------------------------------------------------------------
* vco_detector.sp    follower peak detector, replica and bias reference
* ----------------------------------------------------------------------

.subckt vco_detector tankp tankn iset ibias det rep biasn en vdd vss

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
* The setpoint switch has an inverter of its own. At power-up the iset
* pin rises ahead of the supply and couples into the switch gate. With one
* inverter for both, that held the biasn clamp on until about 5 ns into
* the 10 ns ramp.
XMenn   enb    en    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp   enb    en    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMensn  ensetb en    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMensp  ensetb en    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Setpoint string
* ----------------------------------------------------------------------
* tapr is the replica tap, tapf the follower tap, Rset between them.
* The switch sits above the string and not below it. Below it, the whole
* string and both gate networks (about 1.2 pF) charge through the
* reference's 1 Mohm after power-down, and the pin still drew 0.45 uA
* 450 ns after en fell; above it, only the switch's own junction does.
* Its well is on the pin, since the pin sits near 0.6 V and a well on vdd
* would raise the threshold to about that.
XMsetsw tapr   ensetb iset  iset sg13_lv_pmos w=10u  l=0.13u ng=2
+       as=3.4p ad=1.9p ps=21.36u pd=10.76u            $ about 20 mV at 20 uA, 20 nA less through the pin's 1 Mohm
XRset   tapr   tapf  vss  rppd w=1u   l=17.75u b=0     $ 4.65k, S(150 mV) at the tank plus nVT ln 2
XRbot   tapf   vss   vss  rppd w=1u   l=93u    b=0     $ 24k, puts det and rep near 0.25 V in regulation

* ----------------------------------------------------------------------
* Follower gate network
* ----------------------------------------------------------------------
XCcp    gatep  tankp      cap_cmim w=11u  l=11u        $ 0.19 pF, ten times the gate, 17 fF on the tank
XCcn    gaten  tankn      cap_cmim w=11u  l=11u        $ as XCcp
XRgp    gatep  tapf  vss  rppd w=0.5u l=45u    b=0     $ 23k keeps 33k across the tank, Rg(Cc+Cg) about 4.7 ns
XRgn    gaten  tapf  vss  rppd w=0.5u l=45u    b=0     $ as XRgp

* ----------------------------------------------------------------------
* Replica gate network
* ----------------------------------------------------------------------
* The replica is four followers wide, so its gate network is four follower
* networks in parallel. It sees Rg/4 from tapf through Rset and four times
* Cc to vdd, which matches the followers' time constant and their share of
* a supply ramp. Sized like one follower network, the replica gate took
* about 11% less of the ramp, and det - rep strayed 58 mV after power-up.
XRgr    gater  tapr  vss  rppd w=1u   l=4.15u  b=0     $ 1.1k, Rg/4 less Rset
XCr     gater  vdd        cap_cmim w=22u  l=22u        $ 0.74 pF, four times Cc

* ----------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------
* The replica runs at twice the followers' current density, so its Vgs
* exceeds theirs by nVT ln 2, about 23 mV at 27 C, and Rset carries that
* too. The difference rises with temperature and takes up most of the fall
* of the rectified shift, which is steep in weak inversion.
XMfp    vdd  gatep  det  vss  sg13_lv_nmos w=12u l=0.26u ng=2
+       as=4.08p ad=2.28p ps=25.36u pd=12.76u          $ 3.1 um2 for offset, gm/Id near 26 at 9 uA
XMfn    vdd  gaten  det  vss  sg13_lv_nmos w=12u l=0.26u ng=2
+       as=4.08p ad=2.28p ps=25.36u pd=12.76u          $ as XMfp
XMfr    vdd  gater  rep  vss  sg13_lv_nmos w=48u l=0.26u ng=8
+       as=10.92p ad=9.12p ps=63.64u pd=51.04u         $ four followers on eight sink units

* ----------------------------------------------------------------------
* Hold capacitors
* ----------------------------------------------------------------------
* Both nodes carry the OTA input (0.1 pF), and rep is sunk by four times
* the current of det, so rep is sized to 4 Cdet + 0.3 pF for equal slew.
XChd    det    vss        cap_cmim w=18u  l=18u        $ 0.49 pF, attack 2.6 ns, ripple 2 mV at 150 mV
XChr    rep    vss        cap_cmim w=38.7u l=38.7u     $ 2.26 pF, same slew as det

* ----------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------
* ibias charges only the small reference and copy gates. A PMOS mirror
* multiplies it by eight into the biasn diode, because 10 uA alone takes
* about 80 ns to charge the tail, sink and OTA bias gates after power-up.
*
* In power-down pgate is held at vdd and biasn at vss, and the diode and
* its copy are opened at their feet by equal switches, so the mirror ratio
* holds. These switches take en itself, which rises with the supply at
* power-up, when no inverter can yet hold its output low. A switch above
* the diode on the inverted enable held biasn back by about 1.5 ns there.
XMpgoff pgate  en    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbiasoff biasn enb  vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ 56 units of gate to vss in a few ns
XMref   ibias  ibias refmid vss sg13_lv_nmos w=4u l=0.5u ng=1
+       as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ reference diode, upper
XMrefl  refmid ibias refsw  vss sg13_lv_nmos w=1u l=2u   ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ reference diode, lower
XMrefsw refsw  en    vss    vss sg13_lv_nmos w=4u l=0.13u ng=1
+       as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ about 2 mV at 10 uA
XMcopy  pgate  ibias copymid vss sg13_lv_nmos w=4u l=0.5u ng=1
+       as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ 10 uA copy, upper
XMcopyl copymid ibias copysw vss sg13_lv_nmos w=1u l=2u   ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ 10 uA copy, lower
XMcopysw copysw en   vss    vss sg13_lv_nmos w=4u l=0.13u ng=1
+       as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ as XMrefsw
XMpdio  pgate  pgate vdd    vdd sg13_lv_pmos w=2u l=0.5u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ small gate area, about 5 ns to settle
XMpout  biasn  pgate vdd    vdd sg13_lv_pmos w=16u l=0.5u ng=8
+       as=3.64p ad=3.04p ps=23.64u pd=19.04u          $ eight times, 80 uA into biasn

* biasn diode, eight half-size units
* The unit (2u/0.25u over 0.5u/1u, 10 uA) has the reference's W/L at a
* quarter of its gate area, so biasn and its 56 units settle in ns.
XMbias  biasn  biasn biasmid vss sg13_lv_nmos w=16u l=0.25u ng=8
+       as=3.64p ad=3.04p ps=23.64u pd=19.04u          $ eight units, upper
XMbiasl biasmid biasn vss   vss sg13_lv_nmos w=4u  l=1u    ng=8
+       as=0.91p ad=0.76p ps=8.64u pd=7.04u            $ eight units, lower

* ----------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------
XMsd    det    biasn sinkd  vss sg13_lv_nmos w=4u l=0.25u ng=2
+       as=1.36p ad=0.76p ps=9.36u pd=4.76u            $ two units, one per follower
XMsdl   sinkd  biasn vss    vss sg13_lv_nmos w=1u l=1u    ng=2
+       as=0.34p ad=0.19p ps=3.36u pd=1.76u            $ two units
XMsr    rep    biasn sinkr  vss sg13_lv_nmos w=16u l=0.25u ng=8
+       as=3.64p ad=3.04p ps=23.64u pd=19.04u          $ eight units
XMsrl   sinkr  biasn vss    vss sg13_lv_nmos w=4u  l=1u    ng=8
+       as=0.91p ad=0.76p ps=8.64u pd=7.04u            $ eight units

.ends vco_detector
