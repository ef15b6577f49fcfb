euclevelvco model bench: OTA transfer, output, ceiling and ctrl capacitance
* ----------------------------------------------------------------------
* ota.sp    OTA on the core's regulated gate
* ----------------------------------------------------------------------

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* The direct Newton start of every operating point here fails (NaN at
* biasn) before gmin stepping converges, so it is skipped.
.option noopiter

* supply and one biasn unit, en high
Vsupply  vdd   0  {vdd}
Ibias    vdd   biasn  10u
Rbias    vdd   biasn  1meg
XMref    biasn biasn refmid 0  sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrefl   refmid biasn 0     0  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inputs through the detector's source impedance
* The model bench sets vrep to the detector's rep level in regulation.
.param vrep=0.25
Vrep     repsrc  0  {vrep}
Vdet     detsrc  0  dc {vrep} ac 1
Rrep     repsrc  rep  10k
Rdet     detsrc  det  10k
Crep     rep  0  0.1p
Cdet     det  0  0.1p

* amplifier on the core's regulated leg
Vtune    vtune 0  0.6
XOTA     rep det ctrl biasn vdd vdd 0 vco_ota
XCORE    vdd vdd vtune 0 0 0 ctrl biasn vdd 0 vco_core

* a second amplifier with its output held, for its output current
.param vheld=0.4
Vrepheld repheld  0  {vrep}
Vdetheld detheld  repheld  0
Vheld    held     0  {vheld}
XHELD    repheld detheld held biasn vdd vdd 0 vco_ota
XCOREHELD vdd vdd vtune 0 0 0 held biasn vdd 0 vco_core

.control
set numdgt = 7
set wr_singlescale
set wr_vecnames
op
let rep_now = v(repsrc)
set rep_level = "$&rep_now"

* transfer, coarsely for the ends, then on a 0.5 mV grid about the balance
* ctrl falls monotonically with det, so the ceiling and floor are the ends
* of the sweep and only the crossing needs the fine steps.
dc Vdet 0.05 0.6 0.005
meas dc ceiling max v(ctrl)
meas dc floor min v(ctrl)
meas dc near find v(det) when v(ctrl)=0.40
echo ceiling_v = $&ceiling
echo floor_v = $&floor
let from = 0.0005 * floor(near / 0.0005) - 0.005
let to = from + 0.01
dc Vdet $&from $&to 0.0005
meas dc balance find v(det) when v(ctrl)=0.40
set balance_v = "$&balance"
echo balance_v = $&balance

* output current into ctrl against det less rep, and against ctrl at balance
* The fit reads det less rep within 0.2 V and ctrl within 0.1 V of 0.4 V.
* Each sweep starts one step outside, because its first point is
* solved from scratch and lands up to 1e-4 away from the swept solution.
dc Vdetheld -0.21 0.2 0.002
let current = i(vheld)
wrdata ota_transfer.txt current
destroy all
let offset = $balance_v - $rep_level
alter Vdetheld dc = $&offset
dc Vheld 0.29 0.5 0.01
let current = i(vheld)
wrdata ota_output.txt current
destroy all

* output current against the input common mode, det 0.1 V below rep
alter Vdetheld dc = -0.1
dc Vrepheld 0.05 1.3 0.01
let current = i(vheld)
wrdata ota_common.txt current
destroy all
alter Vrepheld dc = $rep_level

* capacitance on ctrl, the regulated leg's gate with the amplifier's output
* Vdet keeps its AC drive of 1 V in this sweep, because the fitted ctrl
* capacitance law was made with it. The drive reaches the held copy, which
* then reads 45 to 90 fF less up to 0.65 V than alone (typical).
alter Vheld ac = 1
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65
  alter Vheld dc = $level
  ac lin 1 1meg 1meg
  let held_c = -imag(i(vheld))/(2*pi*1e6)
  echo held_c_{$level} = $&held_c
  destroy all
end
.endc
.end
