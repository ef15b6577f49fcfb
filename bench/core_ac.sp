vco_core differential capacitance and Q at 2.44 GHz
* ----------------------------------------------------------------------
* core_ac.sp    tank capacitance and Q of vco_core by code
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------
Vsupply  vdd       0  dc {vdd}
Vtunesrc tunesrc   0  dc 0.6
Rtune    tunesrc   vtune  10k
Vband2   band2src  0  dc 0
Vband1   band1src  0  dc 0
Vband0   band0src  0  dc 0
Rband2   band2src  band2  1k
Rband1   band1src  band1  1k
Rband0   band0src  band0  1k

* ----------------------------------------------------------------------
* Tank bias and differential drive
* ----------------------------------------------------------------------
* The drive sources carry both the AC stimulus and a 155 mV sine, which
* gives close to 150 mV per side at the block through the 10 ohm source.
Lbiasp   vdd       tankp  100u
Lbiasn   vdd       tankn  100u
Vdrivep  drivep    0  dc 0 ac 0.5     sin(0 0.155 2.44g 0 0 0)
Vdriven  driven    0  dc 0 ac 0.5 180 sin(0 0.155 2.44g 0 0 180)
Rdrivep  drivep    couplep  10
Rdriven  driven    couplen  10
Ccouplep couplep   tankp  100p
Ccouplen couplen   tankn  100p
Vsensep  tankp     blockp  dc 0
Vsensen  tankn     blockn  dc 0

* Tails all but off, so the pair adds its capacitance and no negative
* resistance. biasn at 0.2 V keeps nanoamperes in the tail devices, which
* gives the tail and the self-cascode node a DC path in the extraction.
Vbiasoff biasoff 0  dc 0.2
Rbiasoff biasoff biasn  100k
XCORE blockp blockn vtune band2 band1 band0 0 biasn vdd 0 vco_core

* ----------------------------------------------------------------------
* Single fingers on the kit's RF model
* ----------------------------------------------------------------------
* One 5u varactor finger and one 10u pair finger with rfmode=1
* (non-quasi-static channel and gate resistance), because the
* quasi-static model used in the block has neither and overstates the Q.
* The RF model adds a fixed 40 ohm of gate resistance to every instance,
* so a single finger reads lower than it will be drawn.
Vfingertune fingertune  0  dc 0.6
Vfingergate fingergate  0  dc {vdd} ac 1
XFINGER fingertune fingergate fingertune 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u rfmode=1

* pair finger at its share of a 0.7 mA tail, source held by the current
Vpairgate   pairgate    0  dc {vdd} ac 1
Vpairdrain  pairdrain   0  dc {vdd}
Ipairsource pairsource  0  15u
Cpairsource pairsource  0  1n
XPAIRFINGER pairdrain pairgate pairsource 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u rfmode=1

.control
set numdgt = 7
save vdd blockp blockn vsensep#branch vsensen#branch vfingergate#branch vpairgate#branch
+ xcore.inner0p xcore.inner0n xcore.inner1p xcore.inner1n xcore.inner2p xcore.inner2n

* Loop vectors are made before the first analysis, so they live in the
* const plot and survive the plots that every run adds.
let omega  = 2*pi*2.44e9
let j      = 0
let k      = 0
let vt     = 0
let ip     = 0
let fp     = 0
let code   = 0
let bit    = 0
let bit2   = 0
let bit1   = 0
let bit0   = 0
let level2 = 0
let level1 = 0
let level0 = 0
let level  = 0
let qmin   = 1e9
let vqmin  = 0
let tstop  = 2n + 10/2.44e9
let css    = 0
let cprev  = 0
let slope  = 0
let smax   = 0
let rises  = 0
let innermin = 0
let nodemin  = 0
op
let supplyv = v(vdd)
set supply = "$&supplyv"

* ----------------------------------------------------------------------
* Small-signal sweep over codes and vtune
* ----------------------------------------------------------------------
* Frequencies assume the 4 nH inductor and 0.045 pF from the detector,
* buffers and wiring outside the core.
let j = 0
while j < 3
  let vt = 0.1 + 0.5*j
  let ip = floor(vt + 1e-6)
  let fp = floor(10*(vt - ip) + 0.5)
  alter vtunesrc dc = $&vt
  let code = 0
  while code < 8
    let bit2 = floor(code/4)
    let bit1 = floor(code/2) - 2*bit2
    let bit0 = code - 2*floor(code/2)
    let level2 = bit2*$supply
    let level1 = bit1*$supply
    let level0 = bit0*$supply
    alter vband2 dc = $&level2
    alter vband1 dc = $&level1
    alter vband0 dc = $&level0
    ac lin 1 2.44g 2.44g
    let y = 0.5*(i(vsensep) - i(vsensen))/(v(blockp) - v(blockn))
    let g = real(y)
    let b = imag(y)
    let cff = b/omega*1e15
    let q = b/g
    let fmhz = 1e-6/(2*pi*sqrt(4n*(cff*1e-15 + 0.045p)))
    echo c_code{$&code}_v{$&ip}p{$&fp}_ff = $&cff
    echo q_code{$&code}_v{$&ip}p{$&fp} = $&q
    echo f_code{$&code}_v{$&ip}p{$&fp}_mhz = $&fmhz
    if code = 0
      set g0 = "$&g"
      set b0 = "$&b"
    end
    if code = 1 | code = 2 | code = 4
      let bit = floor(log(code)/log(2) + 0.5)
      let step = (b - $b0)/omega*1e15
      let qbit = (b - $b0)/(g - $g0)
      echo step_bit{$&bit}_v{$&ip}p{$&fp}_ff = $&step
      echo q_bit{$&bit}_v{$&ip}p{$&fp} = $&qbit
    end
    let code = code + 1
  end
  let j = j + 1
end

* ----------------------------------------------------------------------
* Monotonic tuning at code 0
* ----------------------------------------------------------------------
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
let k = 0
while k < 21
  let vt = 0.1 + 0.05*k
  alter vtunesrc dc = $&vt
  ac lin 1 2.44g 2.44g
  let y = 0.5*(i(vsensep) - i(vsensen))/(v(blockp) - v(blockn))
  let cff = imag(y)/omega*1e15
  if k > 0
    let slope = (cprev - cff)/0.05
    if slope < 0
      let rises = rises + 1
    end
    if slope > smax
      let smax = slope
    end
  end
  let cprev = cff
  let k = k + 1
end
echo var_rising_steps = $&rises
echo var_slope_max_ff_per_v = $&smax

* ----------------------------------------------------------------------
* Varactor finger Q on the RF model
* ----------------------------------------------------------------------
let k = 0
while k < 41
  let vt = 0.1 + 0.025*k
  alter vfingertune dc = $&vt
  ac lin 1 2.44g 2.44g
  let yf = -i(vfingergate)
  let qf = imag(yf)/real(yf)
  if qf < qmin
    let qmin = qf
    let vqmin = vt
  end
  let k = k + 1
end
echo q_finger_rf_min = $&qmin
echo v_finger_rf_qmin = $&vqmin

* ----------------------------------------------------------------------
* Pair finger input Q on the RF model
* ----------------------------------------------------------------------
ac lin 1 2.44g 2.44g
let ypair = -i(vpairgate)
let q_pair_finger = imag(ypair)/real(ypair)
echo q_pair_finger_rf = $&q_pair_finger

* ----------------------------------------------------------------------
* Large-signal capacitance at vtune 0.6 V
* ----------------------------------------------------------------------
* Ten carrier periods after 2 ns of settling, projected on the carrier.
alter vtunesrc dc = 0.6
foreach code 0 7
  let level = $code/7*$supply
  alter vband2 dc = $&level
  alter vband1 dc = $&level
  alter vband0 dc = $&level
  ac lin 1 2.44g 2.44g
  let yss = 0.5*(i(vsensep) - i(vsensen))/(v(blockp) - v(blockn))
  let css = imag(yss)/omega*1e15
  tran 0.5p $&tstop 2n 0.5p
  linearize
  let vd = v(blockp) - v(blockn)
  let id = 0.5*(i(vsensep) - i(vsensen))
  let cw = cos(omega*time)
  let sw = sin(omega*time)
  let vcos = 2*mean(vd*cw)
  let vsin = 2*mean(vd*sw)
  let icos = 2*mean(id*cw)
  let isin = 2*mean(id*sw)
  let bls = (icos*vsin - isin*vcos)/(vcos^2 + vsin^2)
  let cls = bls/omega*1e15
  let swing = 0.5e3*sqrt(vcos^2 + vsin^2)
  let lsshift = 100*(cls/css - 1)
  let innermin = 1e3*vecmin(v(xcore.inner0p))
  foreach node inner0n inner1p inner1n inner2p inner2n
    let nodemin = 1e3*vecmin(v(xcore.$node))
    if nodemin < innermin
      let innermin = nodemin
    end
  end
  echo c_ls_code{$code}_v0p6_ff = $&cls
  echo c_ss_code{$code}_v0p6_ff = $&css
  echo ls_shift_code{$code}_pct = $&lsshift
  echo swing_code{$code}_mv = $&swing
  echo inner_min_code{$code}_mv = $&innermin
end
.endc

.end
