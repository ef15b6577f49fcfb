* ----------------------------------------------------------------------
* vco_quad.sp    LO generator vco_quad as the Verilog-A model
* ----------------------------------------------------------------------
* The VCO takes the card vco_fit that the model bench fits at the corner.
* The divider takes its module's design values, which no bench fits yet.

.include vco.sp

.model vco_divider_fit vco_divider_model

.subckt vco_quad vdd vss tankp tankn vtune band2 band1 band0 iset ibias en ip in qp qn

Xvco      vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn en   vco
Ndivider  outp outn en ip in qp qn vdd vss                                     vco_divider_fit

* estimated wire loads, buffer outputs to the divider's clock pins
Xwclkp    outp  vss  cparasitic  c=2f
Xwclkn    outn  vss  cparasitic  c=2f

.ends vco_quad
