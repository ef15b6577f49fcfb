* ----------------------------------------------------------------------
* vco.sp    amplitude-regulated LC VCO, top cell
* ----------------------------------------------------------------------

.subckt vco vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn

* core
Xpair      tankp tankn ctrl biasn vss                          vco_pair
Xtune      tankp tankn vtune band2 band1 band0 vdd vss         vco_tune

* amplitude loop
Xdetector  tankp tankn iset ibias det rep biasn vdd vss        vco_detector
Xota       rep det ctrl biasn vdd vss                          vco_ota

* clock outputs
Xbufferp   tankp outp biasn vdd vss                            vco_buffer
Xbuffern   tankn outn biasn vdd vss                            vco_buffer

* estimated wire loads
* tank trunk between pair, tuning, detector and buffers: 20 fF differential
Xwtankp    tankp  vss  cparasitic  c=40f
Xwtankn    tankn  vss  cparasitic  c=40f
Xwctrl     ctrl   vss  cparasitic  c=10f
Xwdet      det    vss  cparasitic  c=5f
Xwrep      rep    vss  cparasitic  c=5f
Xwbiasn    biasn  vss  cparasitic  c=10f

.ends vco
