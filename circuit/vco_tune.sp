* ----------------------------------------------------------------------
* vco_tune.sp    varactors, band bank and fixed tank capacitance
* ----------------------------------------------------------------------

.subckt vco_tune tankp tankn vtune band2 band1 band0 vdd vss

* ----------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------
* W 200u a side gives 0.25 to 0.10 pF differential over vtune 0.1 to 1.1 V.
* L is held at 0.2u because the channel-limited Q dips at the C-V knee
* (vtune near 0.73 V). On the kit's RF model a finger reaches only 50
* there at L 0.2u, and 32 at L 0.25u.
XVARP    vtune    tankp   vtune    vss  sg13_lv_nmos w=200u l=0.2u  ng=100 as=38.6p  ad=38p    ps=242.6u pd=238u
XVARN    vtune    tankn   vtune    vss  sg13_lv_nmos w=200u l=0.2u  ng=100 as=38.6p  ad=38p    ps=242.6u pd=238u

* ----------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------
* Every bit repeats one 98.5 fF unit MIM (1, 2 and 4 a side) and scales
* its switch with it, so the steps stay binary with their parasitics.
* The unit is sized for 42 fF per LSB after the off-state residue.
* MINUS (bottom plate) is on the tank, so its substrate capacitance adds
* to the fixed part and not to the off-state residue.
*
* The plates are biased from the inverted code. An on bit holds them at
* vss, an off bit at vdd, where the coupled swing (about 130 mV) can
* never forward-bias the switch junctions.
*
* Switch L 0.13u, W 28u per LSB: Ron 23, 11 and 5.7 ohm give an on-state
* Q near 55 for every bit. A wider switch adds off-state residue.
* Inverter NMOS 1u: sinks the plate charge coupled in by the supply ramp.
* Inverter PMOS 0.6u: only holds the plates of an off bit at vdd.
* Pass NMOS 0.3u/0.13u: about 2.5 kohm, on plates reach vss 7 ns after
* the ramp. Pass PMOS 0.15u/1.5u: about 100 kohm, which holds the loss of
* the off bits under 1% of the tank's and keeps its gate capacitance at
* 4 fF.

* bit 0
XCAP0P1  inner0p  tankp   cap_cmim w=8.05u l=8.05u
XCAP0N1  inner0n  tankn   cap_cmim w=8.05u l=8.05u
XSW0     inner0p  band0   inner0n  vss  sg13_lv_nmos w=28u  l=0.13u ng=8   as=6.37p  ad=5.32p  ps=38.64u pd=31.04u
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
XSW1     inner1p  band1   inner1n  vss  sg13_lv_nmos w=56u  l=0.13u ng=16  as=11.69p ad=10.64p ps=69.68u pd=62.08u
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
XSW2     inner2p  band2   inner2n  vss  sg13_lv_nmos w=112u l=0.13u ng=32  as=22.33p ad=21.28p ps=131.8u pd=124.2u
XINVN2   band2b   band2   vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XINVP2   band2b   band2   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XDOWN2P  inner2p  vdd     band2b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XDOWN2N  inner2n  vdd     band2b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XUP2P    inner2p  vss     band2b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XUP2N    inner2n  vss     band2b   vdd  sg13_lv_pmos w=0.15u l=1.5u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* plate wiring estimate
XWIRE0P  inner0p  vss     cparasitic c=1f
XWIRE0N  inner0n  vss     cparasitic c=1f
XWIRE1P  inner1p  vss     cparasitic c=2f
XWIRE1N  inner1n  vss     cparasitic c=2f
XWIRE2P  inner2p  vss     cparasitic c=4f
XWIRE2N  inner2n  vss     cparasitic c=4f

* ----------------------------------------------------------------------
* Fixed capacitance, trimmed at integration
* ----------------------------------------------------------------------
* Two equal MIMs in antiparallel, 0.499 pF together. With 0.195 pF from
* outside the block this centres the span of all codes at 1.062 pF
* (2.4425 GHz with 4 nH). It is below 0.53 pF because it also absorbs
* the 48 fF off-state residue of the bank.
XFIXEDA  tankp    tankn   cap_cmim w=12.84u l=12.84u
XFIXEDB  tankn    tankp   cap_cmim w=12.84u l=12.84u

.ends vco_tune
