* ----------------------------------------------------------------------
* vco_core.sp    drawn core: pair, tails, varactors and bank
* ----------------------------------------------------------------------

.subckt vco_core tankp tankn vtune band2 band1 band0 ctrl biasn vdd vss

* ======================================================================
* Cross-coupled pair and tail legs
* ======================================================================
* Extracted devices are simulated one finger each, so the core uses few
* wide fingers. The pair's 10u fingers keep the gate resistance near
* 2 ohm a device with gates contacted at both ends.

* pair, 240u at minimum length: near weak inversion, so the fixed leg starts the core at slow_hot
* on little current, and that current alone stays under the lowest setpoint at fast_cold
XM1     tankp  tankn  tail    vss  sg13_lv_nmos  w=240u  l=0.13u  ng=24  as=48.6p ad=45.6p ps=269.7u pd=249.1u
XM2     tankn  tankp  tail    vss  sg13_lv_nmos  w=240u  l=0.13u  ng=24  as=48.6p ad=45.6p ps=269.7u pd=249.1u

* fixed leg, self-cascode copies of the biasn unit (2u/0.25u over 0.5u/1u)
* There is no second bias line, and the self-cascode holds the leg within
* a few percent from 0.3 V of headroom upward. The tank's Rp falls about
* 1.36 times from code 0 to code 7, so the bank bits switch units in and
* the fixed leg follows the tank capacitance: 26 units at code 0, 32 at
* code 4 and 36 at code 7. Alone it then starts the core at code 7 and stays
* below the loop's setpoint at code 0 at fast_cold.
XMfix   tail    biasn  fixmid   vss  sg13_lv_nmos  w=52u  l=0.25u  ng=8  as=11.83p ad=9.88p ps=69.74u pd=55.04u   $ 26 units, always on
XMfixl  fixmid  biasn  vss      vss  sg13_lv_nmos  w=13u  l=1u     ng=2  as=4.42p ad=2.47p ps=27.68u pd=13.76u
XMfix2  tail    biasn  fixmid2  vss  sg13_lv_nmos  w=12u  l=0.25u  ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u    $ 6 units with band2
XMfixl2 fixmid2 biasn  fixsrc2  vss  sg13_lv_nmos  w=3u   l=1u     ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMen2   fixsrc2 band2  vss      vss  sg13_lv_nmos  w=12u  l=0.13u  ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u    $ about 5 mV at 80 uA, ss and 1.08 V
XMfix1  tail    biasn  fixmid1  vss  sg13_lv_nmos  w=4u   l=0.25u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 units with band1
XMfixl1 fixmid1 biasn  fixsrc1  vss  sg13_lv_nmos  w=2u   l=2u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ W/L of one unit, long enough for its bands
XMen1   fixsrc1 band1  vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfix0  tail    biasn  fixmid0  vss  sg13_lv_nmos  w=4u   l=0.25u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 units with band0
XMfixl0 fixmid0 biasn  fixsrc0  vss  sg13_lv_nmos  w=2u   l=2u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMen0   fixsrc0 band0  vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regulated leg, long channel for a low threshold and a large gate
* 0.46 mA near 0.4 V of ctrl at typical, the slow_hot current after a +10% step below 0.55 V
XMreg   tail   ctrl   vss     vss  sg13_lv_nmos  w=60u   l=2u     ng=6   as=14.4p  ad=11.4p  ps=82.88u  pd=62.28u

* ======================================================================
* Varactors
* ======================================================================
* Inversion-mode NMOS, gate on the tank, drain and source on vtune.
* W 200u a side gives 0.25 to 0.10 pF differential over vtune 0.1 to 1.1 V.
* L stays at 0.2u because the channel-limited Q dips at the C-V knee
* (vtune near 0.73 V); 5u fingers cost little of it with gates contacted
* at both ends.
XVARP   vtune  tankp  vtune   vss  sg13_lv_nmos  w=200u  l=0.2u   ng=40  as=39.5p  ad=38p    ps=225.8u  pd=215.2u
XVARN   vtune  tankn  vtune   vss  sg13_lv_nmos  w=200u  l=0.2u   ng=40  as=39.5p  ad=38p    ps=225.8u  pd=215.2u

* ======================================================================
* Band bank
* ======================================================================
* Every bit repeats one 98.5 fF unit MIM (1, 2 and 4 a side) and scales
* its switch with it, so the steps stay binary with their parasitics.
* The bottom plate is on the tank, so its substrate capacitance adds to
* the fixed part and not to the off-state residue.
*
* The plates are biased from the inverted code. An on bit holds them at
* vss, an off bit at vdd, where the coupled swing (about 130 mV) can
* never forward-bias the switch junctions.
*
* Switch L 0.13u, W 28u per LSB in 7u fingers: Ron 23, 11 and 5.7 ohm
* give an on-state Q near 55 for every bit.
* Inverter NMOS 1u: sinks the plate charge coupled in by the supply ramp.
* Inverter PMOS 0.6u: only holds the plates of an off bit at vdd.
* Pass NMOS 0.3u/0.13u: about 2.5 kohm, on plates reach vss 7 ns after
* the ramp. Pass PMOS 0.15u/1.5u: about 100 kohm, which holds the loss of
* the off bits under 1% of the tank's.

* bit 0
XCAP0P1  inner0p  tankp   cap_cmim w=8.05u l=8.05u
XCAP0N1  inner0n  tankn   cap_cmim w=8.05u l=8.05u
XSW0     inner0p  band0   inner0n  vss  sg13_lv_nmos w=28u  l=0.13u ng=4   as=7.42p  ad=5.32p  ps=44.12u pd=29.52u
XINVN0   band0b   band0   vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XINVP0   band0b   band0   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XDOWN0P  inner0p  vdd     band0b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XDOWN0N  inner0n  vdd     band0b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XUP0P    inner0p  vss     band0b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XUP0N    inner0n  vss     band0b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* bit 1
XCAP1P1  inner1p  tankp   cap_cmim w=8.05u l=8.05u
XCAP1P2  inner1p  tankp   cap_cmim w=8.05u l=8.05u
XCAP1N1  inner1n  tankn   cap_cmim w=8.05u l=8.05u
XCAP1N2  inner1n  tankn   cap_cmim w=8.05u l=8.05u
XSW1     inner1p  band1   inner1n  vss  sg13_lv_nmos w=56u  l=0.13u ng=8   as=12.74p ad=10.64p ps=73.64u pd=59.04u
XINVN1   band1b   band1   vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XINVP1   band1b   band1   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XDOWN1P  inner1p  vdd     band1b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XDOWN1N  inner1n  vdd     band1b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XUP1P    inner1p  vss     band1b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XUP1N    inner1n  vss     band1b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* bit 2
XCAP2P1  inner2p  tankp   cap_cmim w=8.05u l=8.05u
XCAP2P2  inner2p  tankp   cap_cmim w=8.05u l=8.05u
XCAP2P3  inner2p  tankp   cap_cmim w=8.05u l=8.05u
XCAP2P4  inner2p  tankp   cap_cmim w=8.05u l=8.05u
XCAP2N1  inner2n  tankn   cap_cmim w=8.05u l=8.05u
XCAP2N2  inner2n  tankn   cap_cmim w=8.05u l=8.05u
XCAP2N3  inner2n  tankn   cap_cmim w=8.05u l=8.05u
XCAP2N4  inner2n  tankn   cap_cmim w=8.05u l=8.05u
XSW2     inner2p  band2   inner2n  vss  sg13_lv_nmos w=112u l=0.13u ng=16  as=23.38p ad=21.28p ps=132.7u pd=118.1u
XINVN2   band2b   band2   vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XINVP2   band2b   band2   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XDOWN2P  inner2p  vdd     band2b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XDOWN2N  inner2n  vdd     band2b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XUP2P    inner2p  vss     band2b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XUP2N    inner2n  vss     band2b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* ======================================================================
* Fixed capacitance and common-mode path
* ======================================================================
* The pair's current pulses at twice the carrier drive the tank's common
* mode through the inductor's halves, and the followers rectify each
* node's positive peak, so that ripple moved the regulated amplitude with
* the code. The fixed MIM is therefore split to vss: the same differential
* capacitance, 0.8 pF of common mode that takes the ripple's resonance well
* below twice the carrier, and rsil in the midpoint that damps it.
XCMP     cmmid   tankp   cap_cmim w=16.43u l=16.43u
XCMN     cmmid   tankn   cap_cmim w=16.43u l=16.43u
XRCM     cmmid   vss  vss  rsil w=2u l=10u                           $ 39 ohm

.ends vco_core
