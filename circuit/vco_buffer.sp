* ----------------------------------------------------------------------
* vco_buffer.sp    self-biased inverter buffer for one tank node
* ----------------------------------------------------------------------

.subckt vco_buffer in out vdd vss

* ----------------------------------------------------------------------
* Input coupling and bias
* ----------------------------------------------------------------------
* The top plate faces the tank, so the bottom plate's substrate
* capacitance loads the gate instead of the tank.
xcouple  in    gate  cap_cmim  w=5.75u l=5.75u                 ; 50 fF, the gate sees 0.8 of the tank swing
xbias    gate  mid   vss       rppd w=0.5u l=40u b=0           ; 20 kohm gives 1.3 ns with the gate node, longer costs gain
xwgate   gate  vss   cparasitic c=1f                           ; bottom plate and gate wiring
xwmid    mid   vss   cparasitic c=1f                           ; local wiring

* ----------------------------------------------------------------------
* Gain inverter, held at its trip point
* ----------------------------------------------------------------------
xn1  mid  gate  vss  vss  sg13_lv_nmos  w=2.5u l=0.13u ng=2  as=0.85p ad=0.475p ps=6.36u  pd=3.26u   ; drive is bought with Miller input capacitance, 12 fF here
xp1  mid  gate  vdd  vdd  sg13_lv_pmos  w=5u   l=0.13u ng=2  as=1.7p  ad=0.95p  ps=11.36u pd=5.76u   ; twice the NMOS, trip point near vdd/2

* ----------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------
xn2  out  mid   vss  vss  sg13_lv_nmos  w=3u   l=0.13u ng=2  as=1.02p ad=0.57p  ps=7.36u  pd=3.76u   ; full swing into 20 fF, wider loads the gain stage
xp2  out  mid   vdd  vdd  sg13_lv_pmos  w=6u   l=0.13u ng=2  as=2.04p ad=1.14p  ps=13.36u pd=6.76u   ; same ratio as the gain stage, trip points track for a 50% duty cycle

.ends vco_buffer
