euclevelvco phase noise, Leeson estimate from .noise
* ----------------------------------------------------------------------
* noise.sp    phase noise at 1 MHz offset, estimate from .noise
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is a Leeson estimate:
* the noise current across the tank is taken from .noise and .ac at the
* operating point, 2% above resonance, and the amplitude and frequency
* from a regulated transient.  L(df) = in^2 / (A 4 pi df C)^2.
* A fresh operating point has the amplitude loop open, with ctrl near
* 0.74 V and about 1.9 mA in the tail at typical, so ctrl is held at
* its regulated mean for .ac and .noise.  The hold removes the noise of
* the whole amplitude loop (followers, replica, setpoint string, OTA),
* which moves the frequency through the amplitude and is not estimated.

.include vco_fixture.sp

* supply and references
Vsupply    supply 0  {vdd}
Iset       vdd  iset   20u
Ibias      vdd  ibias  10u
Venable    ensrc 0   {vdd}

* kick, 0.22 pC, and the probe current for .ac and .noise
Ikick      0  tankp  pulse(0 2.2m 0.2n 20p 20p 80p 1)
Iprobe     tankn  tankp  dc 0 ac 1

* ctrl hold, open during the transient
Vhold      hold  0          0
Rhold      hold  xdut.ctrl  1e12

* start aid for the transient, as in osc_preset.sp, switched off by aid=0
* before the operating point of .ac and .noise
.param aid=1
Bctrl      xdut.ctrl 0  i = {aid} * 0.1 * max(0, min(1, (11n - time) / 1n))
+          * (v(xdut.ctrl) - 0.387 + 0.549 * ({vdd} - 1.2) - 3e-4 * (temper - 27))
Bdet       xdut.det 0   i = time > 0 ? 0 : {aid} * 0.1 * (v(xdut.det) - v(xdut.rep))

.control
save v(tankp) v(tankn) v(xdut.ctrl)
* Steps up to 6 ps: the amplitude is within 0.1 mV of 3 ps steps (osc, typical),
* the frequency 0.2% low, which only the band benches judge.
tran 3p 80n 0 6p
let vdiff = v(tankp) - v(tankn)
meas tran amplitude max vdiff from=60n to=80n
meas tran first when vdiff=0 rise=1 td=60n
meas tran last when vdiff=0 rise=31 td=60n
meas tran ctrl_mean avg v(xdut.ctrl) from=60n to=80n
let f0 = 30 / (last - first)
let fprobe = 1.02 * f0
set carrier = "$&amplitude"
set resonance = "$&f0"
set probe = "$&fprobe"
set regulated = "$&ctrl_mean"

* operating point with ctrl held, every vector saved
delete all
alterparam aid = 0
reset
alter vhold dc = $regulated
alter rhold resistance = 1m
show vhold : dc
show rhold : resistance
op
let ctrl_op_v = v(xdut.ctrl)
let tail_op_ma = i(vtap) * 1000
print ctrl_op_v tail_op_ma

* impedance and noise at the operating point
ac lin 1 $probe $probe
let zmag = abs(v(tankp) - v(tankn))
set impedance = "$&zmag"
noise v(tankp, tankn) Iprobe lin 1 $probe $probe
setplot noise1
let vnoise = onoise_spectrum
let inoise2 = (vnoise / $impedance)^2
let ctank = 1 / ((2 * pi * $resonance)^2 * 4n)
let pn_1mhz_dbc = 10 * log10(inoise2 / ($carrier * 4 * pi * 1e6 * ctank)^2)
let f0_mhz = $resonance / 1e6
let amplitude_mv = $carrier * 1000
let noise_pa_rthz = sqrt(inoise2) * 1e12
print pn_1mhz_dbc f0_mhz amplitude_mv noise_pa_rthz
.endc
.end
