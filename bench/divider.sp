divide: vco_divider clocked by the IP's buffers, division, pin load and current
* ----------------------------------------------------------------------
* divider.sp    quadrature divider clocked by the clock buffers
* ----------------------------------------------------------------------

.include ../circuit/vco_buffer.sp

.param fclk=2.44g
.param tank=0.14

* power-down window, then en rises with the tank; the buffers take
* about 8 ns to settle at slow_cold, and the clock periods are counted
* from tstart
.param twake=2n tstart=12n
.param cycles=40 measured=24

.csparam fclk     = {fclk}
.csparam tstart   = {tstart}
.csparam cycles   = {cycles}
.csparam measured = {measured}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The buffers have their own supply, so vsupply carries the divider alone.
vsupply  vdd     0  {vdd}
vdrive   vdrive  0  {vdd}

* ----------------------------------------------------------------------
* Clock buffers on the tank nodes
* ----------------------------------------------------------------------
* The divider's clocks come from the IP's own buffers, so that their
* edges are the ones the divider sees in vco_quad. Each tank node is a
* sine of tank through 10 ohm on the supply, starting with en: 140 mV is
* the regulated 280 mV differential peak at ss, 1.08 V and -40 C with bcs
* passives, where the buffers' edges are slowest.
vtankp  tanksrcp  vdrive  sin(0 {tank} {fclk} {twake} 0 0)
vtankn  tanksrcn  vdrive  sin(0 {tank} {fclk} {twake} 0 180)
rtankp  tanksrcp  tankp  10
rtankn  tanksrcn  tankn  10

* biasn from one unit, as the detector's diode gives it
ireference  vdrive  biasn  10u
xmunit      biasn   biasn  unitmid  0  sg13_lv_nmos  w=2u   l=0.25u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmunitl     unitmid biasn  0        0  sg13_lv_nmos  w=0.5u l=1u    ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwbiasn     biasn   0  cparasitic  c=10f

xbufferp  tankp  drivep  biasn  en  vdrive  0  vco_buffer
xbuffern  tankn  driven  biasn  en  vdrive  0  vco_buffer

* wire from the buffer, as in vco_quad, ahead of the pin's sense source
xwirep  drivep  0  cparasitic  c=2f
xwiren  driven  0  cparasitic  c=2f
vsensep drivep  clkp  0
vsensen driven  clkn  0

* ----------------------------------------------------------------------
* Enable, divider and loads
* ----------------------------------------------------------------------
ven     ensrc  0  pwl(0 0 {twake} 0 {twake + 100p} {vdd})
renable ensrc  en  1k

xdut    clkp clkn en ip in qp qn vdd 0  vco_divider

xloadip ip  0  cparasitic  c=20f
xloadin in  0  cparasitic  c=20f
xloadqp qp  0  cparasitic  c=20f
xloadqn qn  0  cparasitic  c=20f

.control
save v(clkp) v(clkn) v(ip) v(in) v(qp) v(qn) i(vsupply) i(vsensep) i(vsensen)
set wr_singlescale
set wr_vecnames

* a grid of 250 points a clock period, steps up to 2 ps
let period = 1/fclk
let tstep  = period/250
let tstop  = tstart + cycles*period
tran $&tstep $&tstop 0 2p

* ----------------------------------------------------------------------
* Power-down current
* ----------------------------------------------------------------------
* en is low from the operating point until twake, and the buffers hold
* both clocks low.
meas tran pd_mean avg i(vsupply) from=1n to=1.9n
let pd_current_ua = -pd_mean*1e6
print pd_current_ua

* ----------------------------------------------------------------------
* Steady state over the last measured clock periods
* ----------------------------------------------------------------------
linearize
wrdata divide.txt v(clkp) v(clkn) v(ip) v(in) v(qp) v(qn)

let last   = length(time) - 1
let window = last - 250*measured
let supply_ma = -1e3*mean(i(vsupply)[window,last-1])

* pin load from the fundamental of each pin's current
let omega = 2*pi*fclk
let phase_cos = cos(omega*time)
let phase_sin = sin(omega*time)
let vcos = mean((v(clkp)*phase_cos)[window,last-1])
let vsin = mean((v(clkp)*phase_sin)[window,last-1])
let icos = mean((i(vsensep)*phase_cos)[window,last-1])
let isin = mean((i(vsensep)*phase_sin)[window,last-1])
let cin_p_ff = 1e15*(icos*vsin - isin*vcos)/(vcos^2 + vsin^2)/omega
let vcos = mean((v(clkn)*phase_cos)[window,last-1])
let vsin = mean((v(clkn)*phase_sin)[window,last-1])
let icos = mean((i(vsensen)*phase_cos)[window,last-1])
let isin = mean((i(vsensen)*phase_sin)[window,last-1])
let cin_n_ff = 1e15*(icos*vsin - isin*vcos)/(vcos^2 + vsin^2)/omega
let cin_ff = cin_p_ff
if cin_n_ff gt cin_p_ff
  let cin_ff = cin_n_ff
end
print cin_p_ff cin_n_ff cin_ff supply_ma
.endc

.end
