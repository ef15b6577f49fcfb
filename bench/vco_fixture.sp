* ----------------------------------------------------------------------
* vco_fixture.sp    whole VCO with its tank, loads and references
* ----------------------------------------------------------------------
* The deck that includes this file drives supply, iset, ibias and ensrc,
* and sets the parameters code and vt.

.include ../circuit/vco.sp
.include tank_inductor.sp

.param code=4 vt=0.6

* device under test
Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias outp outn en   vco

* tank, centre tap at the supply
Vtap       vdd ct  0
Xtank      tankp tankn ct  tank_inductor

* supply source impedance
Rsupply    supply vdd  0.5

* tuning voltage and bank code, CMOS drivers
Vtune      tunesrc  0  {vt}
Rtune      tunesrc  vtune  1k
Vband2     band2src 0  {vdd*floor(code/4)}
Vband1     band1src 0  {vdd*(floor(code/2)-2*floor(code/4))}
Vband0     band0src 0  {vdd*(code-2*floor(code/2))}
Rband2     band2src band2  1k
Rband1     band1src band1  1k
Rband0     band0src band0  1k

* enable, CMOS driver
Renable    ensrc  en  1k

* reference output impedance
Riset      vdd  iset   1meg
Ribias     vdd  ibias  1meg

* next stages, 20 fF each
* A deck that drives a real next stage sets cnext to the rest of the 20 fF.
.param cnext=20f
Xloadp     outp  0  cparasitic  c={cnext}
Xloadn     outn  0  cparasitic  c={cnext}
