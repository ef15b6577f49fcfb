buffer_ac: vco_buffer input admittance and bias corner
* ----------------------------------------------------------------------
* buffer_ac.sp    buffer input capacitance and bias time constant
* ----------------------------------------------------------------------

.param freq  = 2.44g
.param rtank = 360

.csparam freq = {freq}

* ----------------------------------------------------------------------
* Supply, tank node and load
* ----------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vtank    tank   0      dc {vdd} ac 1
rtank    tank   sense  {rtank}
vsense   sense  in     0
xbuffer  in     out    vdd  0  vco_buffer
cnext    out    0      20f

.control
save v(in) v(xbuffer.gate) i(vsense)

* ----------------------------------------------------------------------
* Input capacitance at the carrier
* ----------------------------------------------------------------------
ac lin 1 $&freq $&freq
let cin_ff = 1e15*imag(i(vsense)/v(in))/(2*pi*freq)
let carrier = mag(v(xbuffer.gate)/v(in))
print cin_ff

* ----------------------------------------------------------------------
* Bias time constant
* ----------------------------------------------------------------------
* The gate follows the tank through the coupling capacitor above the
* corner of the bias loop, which closes through the feedback resistor
* and the gain of the first inverter. The corner is taken where the
* coupling is 3 dB below its value at the carrier.
ac dec 50 1meg 1g
let coupling = mag(v(xbuffer.gate)/v(in))
let relative = coupling/ac1.carrier
meas ac bias_corner_hz when relative = 0.7071 rise=1
let bias_ns = 1e9/(2*pi*bias_corner_hz)

print bias_ns
.endc

.end
