divide: vco_divider on CMOS clocks, division, pin load and current
* ----------------------------------------------------------------------
* divider.sp    quadrature divider clocked by buffer-like inverters
* ----------------------------------------------------------------------

.param fclk=2.44g
.param duty=0.52
.param edge=30p

* power-down window, then en rises and the clocks start
.param twake=2n tstart=3n
.param cycles=40 measured=24

.csparam fclk     = {fclk}
.csparam tstart   = {tstart}
.csparam cycles   = {cycles}
.csparam measured = {measured}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The drivers have their own supply, so vsupply carries the divider alone.
vsupply  vdd     0  {vdd}
vdrive   vdrive  0  {vdd}

* ----------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------
* Each pulse drives a copy of the buffer's output inverter with its
* header. The pulse is low for duty of the period less one edge, so the
* inverter output is high for about duty of the period. clkn is clkp half
* a period later, so the crossing of the two stays at 50% whatever duty.
vgatep  gatep  0  pulse({vdd} 0 {tstart} {edge} {edge} {duty/fclk - edge} {1/fclk})
vgaten  gaten  0  pulse({vdd} 0 {tstart + 0.5/fclk} {edge} {edge} {duty/fclk - edge} {1/fclk})

xheadp  vddop  0      vdrive  vdrive  sg13_lv_pmos  w=24u l=0.13u ng=8  as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmpp    drivep gatep  vddop   vdrive  sg13_lv_pmos  w=6u  l=0.13u ng=2  as=2.04p ad=1.14p ps=13.4u  pd=6.76u
xmnp    drivep gatep  0       0       sg13_lv_nmos  w=3u  l=0.13u ng=2  as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xheadn  vddon  0      vdrive  vdrive  sg13_lv_pmos  w=24u l=0.13u ng=8  as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmpn    driven gaten  vddon   vdrive  sg13_lv_pmos  w=6u  l=0.13u ng=2  as=2.04p ad=1.14p ps=13.4u  pd=6.76u
xmnn    driven gaten  0       0       sg13_lv_nmos  w=3u  l=0.13u ng=2  as=1.02p ad=0.57p ps=7.36u  pd=3.76u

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
* en and both clocks are low from the operating point until twake.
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
