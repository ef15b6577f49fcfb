buffer_run: vco_buffer start-up and steady state on a tank node
* ----------------------------------------------------------------------
* buffer_run.sp    buffer start-up, swing, duty and supply current
* ----------------------------------------------------------------------

.param freq    = 2.44g
.param nominal = 0.15
.param low     = 0.125
.param rtank   = 360

.csparam freq = {freq}
.csparam vsup = {vdd}

* ----------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------
vsupply_nominal  vdd_nominal  0  pwl(0 0 10n {vdd})
vsupply_low      vdd_low      0  pwl(0 0 10n {vdd})
vsupply_bias     vdd_bias     0  pwl(0 0 10n {vdd})

* ----------------------------------------------------------------------
* Bias line
* ----------------------------------------------------------------------
* One biasn diode unit fed from a current source. The current reaches
* 10 uA 3 ns after the ramp, as biasn settles in the top cell.
ireference  vdd_bias  biasn  pwl(0 0 10n 8u 13n 10u)
xmunit      biasn  biasn  unitmid  0  sg13_lv_nmos  w=2u   l=0.25u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmunitl     unitmid  biasn  0  0      sg13_lv_nmos  w=0.5u l=1u    ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwbiasn     biasn  0  cparasitic  c=10f

* ----------------------------------------------------------------------
* Tank nodes
* ----------------------------------------------------------------------
* The sine rides on the ramping supply, as the tank does through the
* centre tap, and is seen through half the tank's parallel resistance.
vtank_nominal  tank_nominal   vdd_nominal  sin(0 {nominal} {freq})
rtank_nominal  tank_nominal   sense        {rtank}
vsense         sense          in_nominal   0
vtank_low      tank_low       vdd_low      sin(0 {low} {freq})
rtank_low      tank_low       in_low       {rtank}

* ----------------------------------------------------------------------
* Buffers and next-stage loads
* ----------------------------------------------------------------------
* The second buffer runs at the lowest regulated swing (125 mV). Each
* buffer has its own supply so that its current can be read alone.
xnominal  in_nominal  out_nominal  biasn  vdd_nominal  vdd_nominal  0  vco_buffer
xlow      in_low      out_low      biasn  vdd_low      vdd_low      0  vco_buffer
cnext_nominal  out_nominal  0  20f
cnext_low      out_low      0  20f

.control
save v(out_nominal) v(out_low) v(in_nominal) i(vsense) i(vsupply_nominal) i(vsupply_low)

* time grid of exactly 200 points a period
let period = 1/freq
let tstep  = period/200
tran $&tstep 115n
linearize

* ----------------------------------------------------------------------
* Swing in every period from the start of the ramp
* ----------------------------------------------------------------------
* A period counts when it swings 80% of vdd peak to peak. powerup_ns is
* the end of the last period that does not, taken from the start of the
* ramp, and start_ns the same from the end of the ramp (zero when the
* output already swings then). An output that never starts reads the
* whole 115 ns window.
let ramp     = 10n
let periods  = floor(115n/period)
let steady   = 36
let limit    = 0.8*vsup
let late_nominal = 0
let late_low     = 0
let swing_v      = vsup
let swing_low_v  = vsup
let index = 0
while index < periods
  let begin = 200*index
  let swing_nominal_now = vecmax(v(out_nominal)[begin,begin+200]) - vecmin(v(out_nominal)[begin,begin+200])
  let swing_low_now     = vecmax(v(out_low)[begin,begin+200])     - vecmin(v(out_low)[begin,begin+200])
  if swing_nominal_now lt limit
    let late_nominal = index + 1
  end
  if swing_low_now lt limit
    let late_low = index + 1
  end
  if index ge periods - steady
    if swing_nominal_now lt swing_v
      let swing_v = swing_nominal_now
    end
    if swing_low_now lt swing_low_v
      let swing_low_v = swing_low_now
    end
  end
  let index = index + 1
end
let powerup_ns     = late_nominal*period*1e9
let powerup_low_ns = late_low*period*1e9
let start_ns       = powerup_ns - ramp*1e9
let start_low_ns   = powerup_low_ns - ramp*1e9
if start_ns lt 0
  let start_ns = 0
end
if start_low_ns lt 0
  let start_low_ns = 0
end

* ----------------------------------------------------------------------
* Steady state over the last 36 periods
* ----------------------------------------------------------------------
* The grid resolves the duty cycle to 0.5%.
let last   = 200*periods - 1
let window = last - 200*steady + 1
let high_nominal = v(out_nominal) gt vsup/2
let high_low     = v(out_low) gt vsup/2
let duty_pct      = 100*mean(high_nominal[window,last])
let duty_low_pct  = 100*mean(high_low[window,last])
let supply_ma     = -1e3*mean(i(vsupply_nominal)[window,last])
let supply_low_ma = -1e3*mean(i(vsupply_low)[window,last])

* ----------------------------------------------------------------------
* Input admittance from the fundamental of the current into in
* ----------------------------------------------------------------------
let omega = 2*pi*freq
let vcos = mean((v(in_nominal)*cos(omega*time))[window,last])
let vsin = mean((v(in_nominal)*sin(omega*time))[window,last])
let icos = mean((i(vsense)*cos(omega*time))[window,last])
let isin = mean((i(vsense)*sin(omega*time))[window,last])
let cin_ff = 1e15*(icos*vsin - isin*vcos)/(vcos^2 + vsin^2)/omega
let rin_kohm = 1e-3*(vcos^2 + vsin^2)/(icos*vcos + isin*vsin)

print swing_v duty_pct supply_ma start_ns powerup_ns cin_ff rin_kohm
print swing_low_v duty_low_pct supply_low_ma start_low_ns powerup_low_ns
.endc

.end
