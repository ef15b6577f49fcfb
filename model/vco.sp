* ----------------------------------------------------------------------
* vco.sp    top cell vco as the Verilog-A model
* ----------------------------------------------------------------------
* The model card vco_fit (.model vco_fit vco_model ...) is written by the
* model bench for each corner.

.subckt vco vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn en
Nmodel  vdd vss tankp tankn vtune band2 band1 band0 iset ibias outp outn en  vco_fit
.ends vco
