* ----------------------------------------------------------------------
* vco_buffer.sp    clock buffer for one tank node
* ----------------------------------------------------------------------

.subckt vco_buffer in out biasn en vdd vss

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
* pbias is held at vdd and the replica at vss. With biasn alone at vss,
* both drift for microseconds through devices in weak inversion, and the
* gain stages still carried about 0.6 uA a buffer 300 ns after en fell,
* 0.45 uA with pbias held alone.
*
* The output inverter needs its own switches. With out pulled low, XRo
* would pull gateo low and turn XMpo on, so its source is opened by a
* header.
XMenn    enb      en       vss      vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp    enb      en       vdd      vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------
* A trip-point inverter has almost no current at ss, 1.08 V and -40 C,
* so the gain stages take their current from biasn instead. Note that
* the stage drains sit near 0.35 V at slow_cold against 0.79 V on the
* replica, so the stages carry about 80% of their replica current there.
*
* The replica sets all three stages' currents, so its mismatch moves the
* buffer's delay in one direction. Four fingers halve its offset against
* one, at 75 uA more.
XMunit   pbias    biasn    unitmid  vss  sg13_lv_nmos  w=2u   l=0.25u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; biasn unit copy, 10 uA
XMunitl  unitmid  biasn    vss      vss  sg13_lv_nmos  w=0.5u l=1u    ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd     pbias    pbias    vdd      vdd  sg13_lv_pmos  w=4u   l=0.5u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; two 2u fingers
XMpm     replica  pbias    vdd      vdd  sg13_lv_pmos  w=40u  l=0.5u  ng=20 as=8.8p  ad=8.8p  ps=56.8u pd=56.8u   ; twenty fingers, 100 uA
XMrep    replica  replica  vss      vss  sg13_lv_nmos  w=2u   l=0.13u ng=4  as=0.68p ad=0.68p ps=6.72u pd=6.72u   ; four fingers of the gain NMOS, 25 uA a finger
XMpdoff  pbias    en       vdd      vdd  sg13_lv_pmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; pbias to vdd in power-down
XMrepoff replica  enb      vss      vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; replica to vss in power-down

* ----------------------------------------------------------------------
* Gain stage 1, split-gate push-pull
* ----------------------------------------------------------------------
* Both gates are coupled from the input. The NMOS gate sits on the
* replica and the PMOS gate on its own drain through XRp1, so the PMOS
* carries the NMOS current and the stage has gm of both devices for one
* current, with no stack under vdd. A common-source stage with a
* resistor load, as the design review sketched, gave 0.48 V peak to peak
* at slow_cold, and widening it raised the Miller load on the tank faster
* than the gain.
*
* XRp1 carries the drain swing, so its loss on the tank grows with the
* stage gain. Stage 1 is kept small and its gain near 2 to hold the tank
* load at the first cut's, and stages 2 and 3 give the rest.
XCn1   in      gaten1  cap_cmim  w=4.08u l=4.08u                      ; 25 fF
XRn1   gaten1  replica vss  rppd w=0.5u l=80u b=0                     ; 40 kohm
XCp1   in      gatep1  cap_cmim  w=4.08u l=4.08u                      ; 25 fF
XRp1   gatep1  drain1  vss  rppd w=0.5u l=80u b=0                     ; 40 kohm
XMn1   drain1  gaten1  vss  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=3  as=0.36p ad=0.36p ps=3.44u pd=3.44u   ; three replica fingers, 75 uA
XMp1   drain1  gatep1  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u   ; twice the NMOS, drain1 near vdd - 0.7 V at slow_cold

* ----------------------------------------------------------------------
* Gain stage 2, as stage 1
* ----------------------------------------------------------------------
* Shorter bias resistors, because this stage does not load the tank and
* their substrate capacitance costs gain.
XCn2   drain1  gaten2  cap_cmim  w=4.08u l=4.08u                      ; 25 fF
XRn2   gaten2  replica vss  rppd w=0.5u l=40u b=0                     ; 20 kohm
XCp2   drain1  gatep2  cap_cmim  w=4.08u l=4.08u                      ; 25 fF
XRp2   gatep2  drain2  vss  rppd w=0.5u l=60u b=0                     ; 30 kohm
XMn2   drain2  gaten2  vss  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=3  as=0.36p ad=0.36p ps=3.44u pd=3.44u   ; 75 uA
XMp2   drain2  gatep2  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ----------------------------------------------------------------------
* Gain stage 3, drives the output inverter
* ----------------------------------------------------------------------
XCn3   drain2  gaten3  cap_cmim  w=4.47u l=4.47u                      ; 30 fF
XRn3   gaten3  replica vss  rppd w=0.5u l=40u b=0                     ; 20 kohm
XCp3   drain2  gatep3  cap_cmim  w=4.47u l=4.47u                      ; 30 fF
XRp3   gatep3  drain3  vss  rppd w=0.5u l=60u b=0                     ; 30 kohm
XMn3   drain3  gaten3  vss  vss  sg13_lv_nmos  w=2u l=0.13u ng=4  as=0.53p ad=0.38p ps=5.12u pd=3.52u   ; four replica fingers, 100 uA
XMp3   drain3  gatep3  vdd  vdd  sg13_lv_pmos  w=4u l=0.13u ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u

* ----------------------------------------------------------------------
* Output inverter, self-biased
* ----------------------------------------------------------------------
* The feedback resistor holds the gate at the average of the output, so
* the duty cycle stays near 50% at every corner. No DC-coupled inverter
* follows, because it would amplify the offset of this trip point.
XCo    drain3  gateo   cap_cmim  w=10u   l=10u                        ; 150 fF, gateo swings most of drain3, for edges the divider keeps up with at ss and -40 C
XRo    gateo   out     vss  rppd w=0.5u l=42u b=0                     ; 21 kohm, self-bias time constant about 3.5 ns
XMno   out     gateo   vss  vss  sg13_lv_nmos  w=3u l=0.13u ng=2  as=1.02p ad=0.57p ps=7.36u pd=3.76u   ; 20 fF in well under a half period at slow_cold
XMpo   out     gateo   vddo vdd  sg13_lv_pmos  w=6u l=0.13u ng=2  as=2.04p ad=1.14p ps=13.4u pd=6.76u   ; twice the NMOS, trip point near vdd/2
XMhead vddo    enb     vdd  vdd  sg13_lv_pmos  w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; four times XMpo: duty within 0.5% and start unchanged in buffer_run
XMoff  out     enb     vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; out rests low in power-down

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
XWgaten1  gaten1  vss  cparasitic  c=1f
XWgatep1  gatep1  vss  cparasitic  c=1f
XWdrain1  drain1  vss  cparasitic  c=1f
XWgaten2  gaten2  vss  cparasitic  c=1f
XWgatep2  gatep2  vss  cparasitic  c=1f
XWdrain2  drain2  vss  cparasitic  c=1f
XWgaten3  gaten3  vss  cparasitic  c=1f
XWgatep3  gatep3  vss  cparasitic  c=1f
XWdrain3  drain3  vss  cparasitic  c=1f
XWgateo   gateo   vss  cparasitic  c=1f

.ends vco_buffer
