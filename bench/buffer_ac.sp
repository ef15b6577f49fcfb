buffer_ac: vco_buffer input admittance and bias corners
* ----------------------------------------------------------------------
* buffer_ac.sp    buffer input admittance and bias time constants
* ----------------------------------------------------------------------

.param freq  = 2.44g
.param rtank = 360

.csparam freq = {freq}

* ----------------------------------------------------------------------
* Supply, bias line, tank node and load
* ----------------------------------------------------------------------
vsupply     vdd      0        {vdd}
ireference  vdd      biasn    10u
xmunit      biasn    biasn    unitmid  0  sg13_lv_nmos  w=2u   l=0.25u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmunitl     unitmid  biasn    0        0  sg13_lv_nmos  w=0.5u l=1u    ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
vtank       tank     0        dc {vdd} ac 1
rtank       tank     sense    {rtank}
vsense      sense    in       0
xbuffer     in       out      biasn    vdd  vdd  0  vco_buffer
cnext       out      0        20f

.control
save v(in) v(xbuffer.gaten1) v(xbuffer.gatep1) v(xbuffer.drain3) v(xbuffer.gateo) i(vsense)

* ----------------------------------------------------------------------
* Input admittance at the carrier
* ----------------------------------------------------------------------
ac lin 1 $&freq $&freq
let admittance = i(vsense)/v(in)
let cin_ff   = 1e15*imag(admittance)/(2*pi*freq)
let rin_kohm = 1e-3/real(admittance)
let carrier_n = mag(v(xbuffer.gaten1)/v(in))
let carrier_p = mag(v(xbuffer.gatep1)/v(in))
let carrier_o = mag(v(xbuffer.gateo)/v(xbuffer.drain3))
print cin_ff rin_kohm

* ----------------------------------------------------------------------
* Bias time constants
* ----------------------------------------------------------------------
* Each gate follows its coupling capacitor above the corner of its bias
* path, taken where the coupling is 3 dB below its value at the carrier.
* The PMOS gate and the output gate are biased through loops that close
* through their own stage, so their corners sit above the bare RC.
ac dec 50 1meg 1g
let relative_n = mag(v(xbuffer.gaten1)/v(in))/ac1.carrier_n
let relative_p = mag(v(xbuffer.gatep1)/v(in))/ac1.carrier_p
let relative_o = mag(v(xbuffer.gateo)/v(xbuffer.drain3))/ac1.carrier_o
meas ac corner_n when relative_n = 0.7071 rise=1
meas ac corner_p when relative_p = 0.7071 rise=1
meas ac corner_o when relative_o = 0.7071 rise=1
let bias_n_ns = 1e9/(2*pi*corner_n)
let bias_p_ns = 1e9/(2*pi*corner_p)
let bias_out_ns = 1e9/(2*pi*corner_o)

print bias_n_ns bias_p_ns bias_out_ns
.endc

.end
