euclevelvco power-down current through the supply and both reference pins
* ----------------------------------------------------------------------
* powerdown.sp    leakage after en and the references fall
* ----------------------------------------------------------------------

.include vco_fixture.sp

* tuning point, as in startup.sp
.param point=4
.param code={point} vt={point == 0 ? 1.1 : point == 7 ? 0.1 : 0.6}

* standing supply, en and references fall at 5 ns with 1 ns edges
Vsupply    supply 0  {vdd}
Iset       vdd  iset   pwl(0 20u 5n 20u 6n 0)
Ibias      vdd  ibias  pwl(0 10u 5n 10u 6n 0)
Venable    ensrc 0   pwl(0 {vdd} 5n {vdd} 6n 0)

.control
save i(Vsupply) @riset[i] @ribias[i] v(xdut.ctrl) v(xdut.biasn) v(outp) v(outn)
* Nothing oscillates, so steps up to 1 ns. The record runs 500 ns past
* the en edge, and the current is averaged over its last 50 ns. The
* buffers' gain stages still drift up in weak inversion then, and their
* displacement current falls as 1/t: about 110 nA in all 250 ns after en
* fell and 75 nA after 450 ns at typical, against a floor near 55 nA, most
* of it the core's tail legs.
tran 100p 506n 0 1n

* currents from the transient, not from an operating point
let supply = -i(Vsupply)
let iset_pin = @riset[i]
let ibias_pin = @ribias[i]
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt supply iset_pin ibias_pin

* held levels at the end
meas tran ctrl_end find v(xdut.ctrl) at=506n
meas tran biasn_end find v(xdut.biasn) at=506n
meas tran outp_end find v(outp) at=506n
meas tran outn_end find v(outn) at=506n
let pd_ctrl_mv = ctrl_end * 1000
let pd_biasn_mv = biasn_end * 1000
let pd_outp_mv = outp_end * 1000
let pd_outn_mv = outn_end * 1000
print pd_ctrl_mv pd_biasn_mv pd_outp_mv pd_outn_mv
.endc
.end
