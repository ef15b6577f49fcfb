* ----------------------------------------------------------------------
* vco.sp    amplitude-regulated LC VCO, top cell
* ----------------------------------------------------------------------

.subckt vco vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn en

* core
* The core has no enable: its tail legs stop with ctrl and biasn at vss,
* and its bank inverters are static.
Xcore      tankp tankn vtune band2 band1 band0 ctrl biasn vdd vss  vco_core

* amplitude loop
Xdetector  tankp tankn iset ibias det rep biasn en vdd vss     vco_detector
Xota       rep det ctrl biasn en vdd vss                       vco_ota

* clock outputs
Xbufferp   tankp outp biasn en vdd vss                         vco_buffer
Xbuffern   tankn outn biasn en vdd vss                         vco_buffer

* estimated wire loads outside the core
* The core's extraction holds the trunk inside it and its share of ctrl
* and biasn; these are the runs from its edge to the other blocks.
Xwtankp    tankp  vss  cparasitic  c=15f
Xwtankn    tankn  vss  cparasitic  c=15f
Xwctrl     ctrl   vss  cparasitic  c=5f
Xwdet      det    vss  cparasitic  c=5f
Xwrep      rep    vss  cparasitic  c=5f
Xwbiasn    biasn  vss  cparasitic  c=5f
Xwen       en     vss  cparasitic  c=5f

.ends vco
