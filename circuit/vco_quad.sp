* ----------------------------------------------------------------------
* vco_quad.sp    LO generator, VCO with quadrature divider
* ----------------------------------------------------------------------

.include vco.sp

.subckt vco_quad vdd vss tankp tankn vtune band2 band1 band0 iset ibias en ip in qp qn

Xvco      vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn en   vco
Xdivider  outp outn en ip in qp qn vdd vss                                     vco_divider

* estimated wire loads, buffer outputs to the divider's clock pins
Xwclkp    outp  vss  cparasitic  c=2f
Xwclkn    outn  vss  cparasitic  c=2f

.ends vco_quad
