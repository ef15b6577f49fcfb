.. ----------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------

=======================
euclevelvco: failures
=======================

Each design failure met while the circuit was built is kept here with its
cause and its fix. Figures are from ``signoff sim`` at the typical corner
on schematics, unless a line says otherwise.

1. Failures in the whole circuit
================================

The failures of the whole circuit are listed in Table 1.

.. list-table:: Table 1. Whole-circuit failures
   :header-rows: 1
   :widths: 22 39 39

   * - Symptom
     - Cause
     - Fix
   * - Start-up missed every row: 108 mV at the end of the 100 ns window,
       settle 152 ns, overshoot 284% (startup bench)
     - biasn took about 80 ns to settle after the ramp, because the 10 uA
       of ibias alone charged about 2.5 pF of tail, sink and OTA bias gates.
       The fixed leg and the OTA bias were off for the first 40 ns.
     - The detector's reference copies ibias into a PMOS mirror that feeds
       80 uA into an eight-unit biasn diode, and the mirror unit was
       halved in size (2u/0.25u over 0.5u/1u). biasn now settles 3 ns after
       the ramp, for 90 uA more supply current. Settle 31.5 ns, overshoot
       0.1%.
   * - After the bias fix the envelope still crept toward its final value
       for 100 ns, and the step moves read 9.3% up and 5.5% down
     - The loop was slow: the detector's slope is 0.55 rather than the
       planned 0.88, and the 0.8 pF dominant-pole MIM added to the 1.9 pF
       gate of the regulated leg.
     - The MIM was cut to 0.3 pF, which raises the slew to about 14 mV/ns.
       Step settle 37 ns, overshoot 0.5%.
   * - With the core drawn in fewer, wider fingers, the fixed leg alone
       gave 264 mV at fast_cold against 225 mV (fixedleg bench)
     - The fixed leg's 11u and 5.5u fingers carry 34% more than 44 units
       of the 2u and 0.5u biasn unit at fast_cold and 16% more at
       slow_hot, because narrow fingers have the higher threshold.
     - The leg was scaled to 66u over 16.5u and the pair widened to 240u,
       so the pair's gm/Id rather than the leg's current starts the core.
       fast_cold 195 mV, slow_hot growth 4.7 ns against 5.6 ns.
   * - Scaling the fixed leg alone could not meet both fixed-leg rows
       (85% of the leg: 211 mV at fast_cold but 5.26 ns at slow_hot)
     - The leg's current is 15% higher at fast_cold than at slow_hot, and
       a 120u pair needs most of it for GmRp above 1 at slow_hot.
     - Pair widened to 240u with the fixed MIM cut from 12.84u to 10.9u a
       side, so the tank capacitance is unchanged and the pair sits near
       weak inversion.
   * - With the detector and buffer resized and the fixed MIM re-trimmed
       on the extraction, the fixed leg alone reached 218.4 mV at
       fast_cold (CI sign-off run), 3% under its limit; a leg of 62u over
       15.5u then slowed growth at slow_hot to 5.74 ns against 5.6 ns
     - The higher tank frequency after the re-trim raises Rp at fast_cold,
       and growth at slow_hot rises steeply as GmRp nears 1.2
     - Fixed leg 64u over 16u: 208.6 mV at fast_cold and 4.96 ns at
       slow_hot (``signoff sim signoff/euclevelvco.toml fixedleg``)
   * - Thirty fixed-seed samples of osc spread from 265.9 to 345.2 mV,
       sigma 20.6 mV, so the mean +- 3 sigma left the window
     - The loop's input-referred offset had a sigma of 5.9 mV and moved
       the amplitude by 3.6 times its size. The 4u/0.13u followers and
       replica carried most of it (5.4 mV of threshold sigma each, and
       1.65 mV each from the kit's 2 nm length draw at 0.13u)
     - Followers 12u/0.26u, replica four followers wide, with its gate
       network and hold capacitor scaled to match. Loop offset sigma
       2.2 mV at a slope of 0.61, amplitude sigma 7.3 mV over 30 samples
   * - With the larger followers the nominal amplitude spread from 273.4 mV
       at fast_cold to 320.9 mV at slow_hot, against 291.2 to 316.8 mV
     - The followers run deeper in weak inversion (gm/Id 26 against 21.6),
       so their rectified shift at 150 mV falls with temperature, from
       64.5 mV at fast_cold to 56.8 mV at slow_hot
     - The replica runs at twice the followers' current density, and its
       Vgs step of nVT ln 2 (23 mV at 27 C) rises with temperature. Rset
       carries the step. 276.6 to 316.6 mV over the corners; the larger
       setpoint takes more of the rppd corners, so fast_cold kept most of
       its loss
   * - The regulated amplitude rose with the bank code's capacitance
       falling: 334.7 mV at code 0 and vtune 1.1 V against 300.6 mV at
       code 7 and 0.1 V at typical (``signoff sim`` of start-up decks at
       both ends, extracted core), and 361.7 mV at code 0 at slow_hot in
       the review runs of the release
     - The pair's current pulses drive the tank's common mode at twice the
       carrier through the inductor's uncoupled halves. By estimate the
       common-mode resonance (1 nH with the nodes' capacitance to ground)
       lay near twice the carrier, closest at code 0 where no bank switch
       adds its channel capacitance. The followers rectify each
       node's positive peak, which fell up to 30 mV below half the
       differential peak at code 0 and stayed near it at code 7. The loop
       holds that peak, so the differential amplitude rose
     - The fixed MIM is split into two 16.43 um MIMs from the tank nodes
       to a midpoint that reaches vss through a 39 ohm rsil. The
       differential capacitance is unchanged, while 0.8 pF of common mode
       takes the resonance well below twice the carrier and the resistor
       damps it. The ripple falls to 13 to 18 mV peak to peak, and a
       node's peak lies 8 to 10 mV below half the differential peak at
       both codes. 305.9 and 300.8 mV at typical
   * - With the common-mode path in place, the schematic at code 0 and
       1.1 V regulated with ctrl at 0.18 V and det 17 mV above rep, and
       the extracted fixed leg alone gave 292.6 mV at code 0 at fast_cold
       against 309.9 mV regulated
     - The tank's Rp rises about 1.36 times from code 7 at 0.1 V to code 0
       at 1.1 V, while the fixed leg was sized for code 4. At the high-Rp
       end the fixed leg alone nearly reached the setpoint, and the OTA,
       with ctrl near the regulated leg's threshold, lost the gain that
       holds det on rep
     - The fixed leg keeps 26 units and the bank bits switch 6, 2 and 2
       more in through source switches, so it follows the tank's
       capacitance: 32 units at code 4 as before, 26 at code 0, 36 at
       code 7. Fixed leg alone at code 0 and fast_cold 242.4 mV against
       285.1 mV regulated; fixed_leg_alone 209.0 mV and fixed_leg_growth
       4.82 ns at code 4, as before
   * - After both fixes the amplitude at code 4 read 316.5 mV at typical
       against 303.4 mV in the release
     - A node's peak now lies 8 to 10 mV below half the differential peak
       at every code, where it lay near it at code 4 before
     - Rset cut from 4.83k to 4.65k and the replica gate resistor raised
       by the same 0.18k, which keeps the replica's time constant. 306.1 mV
       at code 4, 2437.7 MHz against 2438.4 MHz in the release after the
       common-mode MIMs were sized for it

2. Failures in the blocks
=========================

The failures met while each block was designed on its own bench are listed
in Table 2.

.. list-table:: Table 2. Block failures
   :header-rows: 1
   :widths: 14 28 29 29

   * - Block
     - Symptom
     - Cause
     - Fix
   * - vco_buffer
     - Output swung only 0.66 V at 125 mV input
     - Stage gain near 2 at 2.44 GHz with 1u/2u inverters
     - Gain inverter 2.5u/5u and driver 3u/6u, two fingers each
   * - vco_buffer
     - Input capacitance 17 fF, over the 15 fF budget
     - Miller capacitance of a 3u/6u gain inverter
     - Gain inverter kept at 2.5u/5u, 10.8 fF
   * - vco_buffer
     - Output 0.19 V peak to peak at slow_cold and 0.62 V at slow_hot,
       buffer_start 152 ns at both (startup bench)
     - The gain inverter sat at its trip point, where it draws 10.7 uA at
       slow_cold against 125 uA at typical, because Vtn + abs(Vtp) is
       close to 1.08 V at ss and -40 C. Its gain at 2.44 GHz fell under one.
     - Gain stages that take their current from biasn through a replica,
       ahead of the self-biased inverter
   * - vco_buffer
     - One biasn-fed split-gate stage ahead of the two inverters: 0.72 V
       peak to peak at 125 mV and 0.95 V at 150 mV at slow_cold, input
       capacitance 17.5 fF (buffer_run, slow_cold)
     - Stage gain near 3.7 at 2.44 GHz with about 20 fF on its drain, and
       the self-biased inverter still has a gain under one at slow_cold
     - A second split-gate stage
   * - vco_buffer
     - With two stages and both inverters the swing was full, but the input
       capacitance read 16.2 to 16.7 fF and the supply 0.38 mA at typical
     - The 40 and 60 kohm bias resistors put their substrate capacitance on
       the gates, and the 2u/4u inverter drew its trip-point current
     - Bias resistors cut to 20 and 30 kohm (bias corners still under
       1 ns), couplings to 30 fF, and the 2u/4u inverter removed, so the
       self-biased 3u/6u inverter drives the load. 13.0 fF, 0.31 mA
   * - vco_buffer
     - With two stages, fixed_leg_growth read 5.91 ns at slow_hot against
       5.58 ns with the first cut (fixedleg bench, slow_hot)
     - The input resistance at the carrier fell from 10.9 to 7.5 kohm at
       slow_hot. Most of the loss is in the PMOS bias resistor of stage 1,
       which carries the drain swing, so it grows with the stage gain.
     - A small first stage (1.5u/3u, 75 uA, gain near 2) with 25 fF
       couplings and 40 kohm bias resistors, and a third stage for the
       gain. 12.1 kohm and 5.54 ns
   * - vco_tune
     - Bank bit Q of 41 to 42
     - Switch on-resistance, about 700 ohm um
     - Switches widened by 4/3, Q near 55
   * - vco_tune
     - Bank steps not binary
     - A 4u-long pull-up put 9 fF of gate on every plate, equal for each bit
     - Pull-up shortened to 1.5u
   * - vco_tune
     - MSB plates reached vss 25 ns after the ramp
     - Weak pull-down and a 0.3u code-inverter NMOS
     - Stronger pull-down and a 1u inverter NMOS, 6.5 ns
   * - vco_tune
     - Varactor Q near 3 on the kit's RF model
     - rfmode=1 adds a fixed 40 ohm gate resistance per instance, which is
       wrong for one large multi-finger device
     - The block uses rfmode=0, and tune_ac checks one finger on rfmode=1
       (Q 50 at the C-V knee)
   * - vco_detector
     - rep - det took 30 ns to settle to 2% after an iset step
     - With the full Rg the replica gate charged through the 30 kohm
       string, unlike the follower gates
     - Replica gate resistor is Rg less Rset, so both see Rg from the
       follower tap; 10.6 ns
   * - vco_detector
     - rep - det overshot 11.6% on an iset step
     - Replica gate MIM equal to Cc only
     - MIM equal to Cc plus the follower gate capacitance
   * - vco_detector
     - After the followers were enlarged, det - rep strayed 58 mV after
       the supply ramp (5 mV before), and rep sat above 0.4 V for 50 ns
     - The coupling MIM had grown to 0.39 pF (gate time constant 9.4 ns),
       and the four-wide replica's larger gate on one follower's network
       took about 11% less of the ramp than a follower gate
     - Coupling MIM 0.19 pF (4.7 ns), and the replica network made four
       follower networks in parallel (Rg/4 less Rset, four times Cc).
       Deviation 22 mV, within 5 mV after 8.7 ns
   * - vco_detector
     - Rectified shift S(150 mV) is 50 mV, not the 90 to 100 mV first
       estimated
     - The follower's source gain is 1/n with its bulk on vss, and it runs
       in moderate inversion
     - Rset sized to the measured S (2.95 kohm); loop gain, offsets and the
       step's move scale with the lower slope
   * - vco_core
     - On the extracted core, core_ac's large-signal run stopped at its
       first step (timestep too small, ``signoff sim
       signoff/euclevelvco.toml core_ac --corner typical``)
     - With biasn and ctrl at 0 V the self-cascode node and the tail have
       no DC path, and the extraction couples them to the tank
     - biasn is held at 0.2 V through 100 kohm, which leaves nanoamperes
       in the tail devices
   * - vco_buffer
     - With biasn alone at vss in power-down, the two buffers still drew
       about 0.6 uA each 300 ns after en fell, 1.47 uA in all in the first
       cut (powerdown bench)
     - The buffers' pbias and replica nodes drift for microseconds through
       devices in weak inversion
     - pbias is held at vdd and the replica at vss with en low
   * - vco_detector
     - A reference switch above the ibias diode, on the inverted enable,
       brought biasn up about 1.5 ns later at power-up, and buffer_start
       went from 17 to 19 ns
     - en rises with the supply, and below threshold the inverter cannot
       hold its output low while the pins couple into the switch gates
     - Equal foot switches on en itself in the diode and its copy, and an
       inverter of its own for the setpoint switch
   * - vco_detector
     - With the setpoint switch below the string, the iset pin still drew
       0.45 uA 450 ns after en fell
     - The whole string and both gate networks (about 1.2 pF) charged
       through the reference's 1 Mohm
     - The switch sits above the string, its well on the pin: 0.35 nA

3. Failures in the layout
=========================

The failures met while the core cell vco_core was drawn are listed in
Table 3. Each was found by ``signoff run signoff/vco_core.toml --only
drc,lvs`` or, for the coupling, by ``signoff extract signoff/vco_core.toml
vco_core``.

.. list-table:: Table 3. Layout failures
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - V1.a, V1.b and V2.a: vias of the wrong size and vias too close,
       along the varactor gate bars
     - Both corners of each cut were snapped to the 5 nm grid on their
       own, and the trunk pad's via stack overlapped the gate bar's own
       via row
     - The array origin is snapped and each cut gets its exact size; the
       trunk pad abuts the gate bar instead of overlapping it
   * - pSD.b, 0.24 um between the inverter PMOS and the pull-up PMOS
     - Each PCell draws its own pSD 0.18 um around its Activ, and the two
       devices stand 0.6 um apart
     - One pSD shape covers both PMOS of a bit
   * - M2.b beside each bank switch
     - The code track ran to 0.125 um of the switch's outer Metal2 stripe
     - The track ends 0.275 um from it, under the gate strap's via
   * - TM1.b between the fixed MIMs' crossing tabs and the plates
     - The tabs were placed for the unit MIM's top-plate inset (0.245 um),
       but the 12.84 um MIM's top plate is inset 0.12 um
     - The script reads every top plate from the PCell; the trunk landing
       moved 0.2 um down
   * - LVS: 33 NMOS against 19, tankp and tankn lacking a gate and a
       drain; M3.c1 and V3.c1 at every pair drain via
     - The pair's drain bands were drawn only from the trunk to the row's
       end, so no Metal3 lay over the drain vias
     - Each drain band runs from its trunk across the whole row
   * - V3.a and V3.b on the regulated leg's tail strap
     - The leg's tail band overlaps a pair row's tail band in height, and
       each got its own Via3 array
     - Overlapping bands are merged before the vias are placed
   * - tail to tankp and to tankn 49 fF each in the extraction
       (wiring 549.6 fF)
     - Source and drain Metal2 stripes ran side by side over the whole
       7.5 um finger
     - Metal2 lies only under each stripe's own Metal3 band: 22.4 fF each,
       wiring 493.6 fF
   * - Off-grid Activ, Cont and Metal1 in the fixed leg
     - 52 um in six fingers is 8.667 um a finger, off the 5 nm grid
     - Eight fingers of 6.5 um, and the lower device in two
   * - LVS: band1, band0 and biasn each lacking one gate
     - A single 0.13 or 0.25 um gate is narrower than a contact row, so
       gate_bar placed no contact on its poly bar
     - A single short gate gets a 0.5 um poly bar
   * - LVS: biasn shorted to tail
     - The base fixed leg in four 13 um fingers grew into the biasn bus's
       via stack
     - Eight 6.5 um fingers keep it below the bus
   * - Cnt.b at the ring's sides, Act.a and Act.b where a side was split
     - The horizontal tie strips' contact rows met the side strips' rows
       once the core widened
     - The strips' diffusion stops 0.6 um short of the sides, and Metal1
       still joins them

4. Failures in the model
========================

The failures of the Verilog-A model against the transistors are listed in
Table 4. Their figures are from the model bench (``signoff sim ... model``)
on the extracted core; the first two rows at typical are from an older
extraction than the release run's.

.. list-table:: Table 4. Model failures
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The model oscillated at 1.2 GHz with the fitted card
     - The tank fit ran in farads, where the solver's steps were far too
       small for the capacitances beside the varactor's knee in volts, and
       it returned nonsense with a fit error of 840%
     - The capacitances are fitted in fF; the fit error is 1.0 to 1.4%
   * - The model needed 0.76 mA of tail for the amplitude that the
       transistors reach with 0.59 mA, and its start-up took 69 ns against
       29 ns
     - The pair was a tanh of a fixed tail current. The drawn tail node
       carries about 0.55 pF, which lets the pair draw its current in
       pulses at large swing and gives more fundamental current per
       milliampere than the tanh law
     - The pair is two EKV devices on a tail node with its capacitance,
       fitted to the pair and tail sweeps; the model's tail is now 3.5 to
       6.3% below the transistors' (release run)
   * - Model amplitude 5.6% above the transistors at slow_hot
     - The OTA's offset came from a tanh fitted over +-0.2 V of input,
       whose centre lay 2.3 mV from the measured balance point, and it was
       taken with rep at 0.25 V where the detector holds rep near 0.30 V
     - The offset is the measured balance point, taken at the detector's
       rep level, and the transconductance is the slope there; the error
       fell to 3.1%
   * - ctrl rose at half the transistors' rate in the model's start-up
     - The dominant pole was one capacitor fitted to the slew between
       0.35 and 0.55 V, where the OTA gives about 17 uA for the bench's
       100 mV of input, not its whole tail; below the regulated leg's
       threshold ctrl carries 0.55 pF against 1.3 pF above it
     - The OTA is fitted from its output current with the output held,
       and ctrl's capacitance from an AC sweep over 0 to 0.75 V
   * - The model's ctrl left 0 V about 6 ns before the transistors'
     - The OTA's bias (pbias) settles about 18 ns into the start-up, 6 ns
       after biasn, and its tail falls at a high input common mode
     - Lags of biasn and of the OTA's bias, fitted from a power-up bench,
       and the OTA's common-mode ceiling from a sweep of its inputs
   * - After the new core the model's amplitude fell 7 to 10% below the
       transistors' (283.5 against 305.9 mV at typical)
     - Each node's peak now lies 8.6 to 10.4 mV below half the
       differential peak, from the common-mode ripple, while the model's
       own tank nodes, with no common-mode path, peaked about 8 mV above it
     - The followers are driven by the half-swing shaped by kripple, fitted
       at each corner on the core-alone ripple bench (model/ripple.sp):
       1.29 to 1.51% in the CI run on 5c60a12
   * - The detector fit's network residual rose from about 0.01 to 0.09
       to 0.23 after the power-down switches went in
     - The PMOS setpoint switch, with its well on the pin, moves the
       replica tap 1.095 times the pin, and the pins' 1 Mohm were not
       counted in the string current or the bias unit
     - A pin-dependent switch in the model fitted from the string at 20
       and 22 uA, with both pin currents counted
   * - The model's fixed leg was 17% short at code 4
     - It was fitted at code 0, and the bank bits now switch units in
     - kbit0 to kbit2, fitted in laws_dc
   * - model_alone stopped at its first steps at three corners
     - With the gates driven from the half-swing, the tank's common mode
       had almost no capacitance at the all-zero start
     - Copies of the gate networks on the tank nodes keep their load

5. Failures in the benches
==========================

The failures found in the benches themselves are listed in Table 5. Their
figures are from ``signoff sim`` runs of the decks before and after the
fix, at the corners named.

.. list-table:: Table 5. Bench failures
   :header-rows: 1
   :widths: 22 39 39

   * - Symptom
     - Cause
     - Fix
   * - The step bench's up step moved the amplitude 9.7% at slow_hot
       against 8.1% at the other corners
     - From all nodes at zero the loop had not settled by the up step at
       120 ns: over 100 to 120 ns the envelope lay 4.7 mV below regulation
       at slow_hot, more than the 3.1 mV settling band, so the step's
       "before" level was low
     - The step bench starts from the preset of osc_preset.sp and steps at
       70 and 220 ns; the envelope is within 0.15 mV of regulation before
       the up step, and the move reads 8.1% at slow_hot
   * - quad_wake at code 7 and vtune 0.1 V at slow_cold read 125 ns, the
       whole record, while its outputs divided in quadrature from 27 ns on
     - The wake time checks each period of I against the carrier edges
       that span it, and the record ended after the last edge of I but
       before the next carrier edge, so the last period had no carrier
       period and counted as wrong
     - At the end of the record the last carrier edge before the period's
       end stands in for the one after it; the code-0 figures are
       unchanged
   * - The wake bench's stale case held det and rep 33 to 50 mV above what
       regulation leaves
     - From all nodes at zero the setpoint string was still settling when
       en fell at 80 ns, so det and rep were about 50 mV high at typical
     - The stale case starts from the same preset, which starts the string
       at its operating point, and en falls at 60 ns

6. Failures in the divider
==========================

The failures met while the quadrature divider was designed on its own
bench (bench/divider.sp, first with clocks of 52% duty from copies of the
buffer's output inverter, later with the IP's buffers) are listed in
Table 6. Figures are from ``signoff sim signoff/vco_divider.toml divide``
on the schematic unless a line says otherwise.

.. list-table:: Table 6. Divider failures
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The first latches, 2u tails and data pairs against 2u PMOS, never
       toggled in the osc bench; the master held in near 0.55 V
     - The write stack could not pull a node below the other side's
       PMOS trip point
     - Tails of 8u and data pairs of 4u, later 3u
   * - With the outputs on the latch nodes, each output's duty read 36 to
       43% at every corner, and slow_cold did not divide at 3 GHz
     - An output falls with the write but rises only by regeneration into
       20 fF and the other latch's gates, 60 to 90 ps later; at ss, 1.08 V
       and -40 C the rising side barely conducts until the written node is
       almost at 0 V
     - Output inverters take the 20 fF off the latch nodes, each driven
       from the opposite node and skewed low, so its slow rise offsets the
       regeneration's lag
   * - A small latch behind the inverters (tails of 3 to 6u, PMOS 1u)
       divided by 3 to 6 at slow_cold and 3 GHz
     - The stack held the written node near 0.2 V against the other side's
       PMOS, so the rising node stalled near 0.35 V and the next latch
       sampled half-settled data
     - Tails of 8u and a stronger regeneration (PMOS 1.75u)
   * - The reset could not flip a latch with 2.25u PMOS in power-down
       (426 uA)
     - A 1u reset NMOS does not overpower the PMOS that holds the node high
     - A wider reset; the power-down current is then leakage alone
   * - Latch PMOS of 1.0 or 1.25u cut the current to 0.37 to 0.39 mA but
       stopped the division at 3 GHz at both slow corners, with 3 to 5.7%
       of duty error
     - The regeneration is too slow for the latch node's load
     - 1.75u in two fingers with the drain between them
   * - The duty at 3 GHz at the slow corners read about 2% above its value
       at 2.44 GHz
     - The output rises slowly and reaches mid-swing about half a clock
       period after the write, when the other clock's edge kicks the low
       latch node about 0.13 V below ground and speeds the output PMOS
     - No size removes it; the output PMOS is trimmed to balance slow_hot
       at 2.44 GHz against slow_cold at 3 GHz
   * - On the first drawn cell the duty error read 2.87% at typical and
       3 GHz (0.80% on the schematic) and slow_cold did not divide at
       3 GHz (extracted, signoff sim without --schematic)
     - Each latch node carried about 10 fF of wiring along the cell's
       axis and mp and mn coupled by about 2 fF, which slowed the
       regeneration that the output inverters' skew was tuned against
     - The cell was redrawn compact (10.65 by 17.20 um): each half of a
       latch has one Metal2 column that carries every drain on its node,
       the N and P gates of a half share one Metal1 bar, and the
       substrate ties run on the axis between master and slave. About
       5 fF of wiring is left on each node, and the extracted cell divides
       at 3 GHz at every corner (doc/attempts/quad_divides_*)
   * - The compact cell's first cut, 6.8 fF a node, divided by 3.67 at
       slow_cold and 3 GHz
     - A tie strip between the NMOS and PMOS rows forced a Metal2 gate
       strap 0.24 um from the output drain, 0.8 fF to the output and
       1.8 fF to the partner node
     - Shared N and P gate bars, ties moved to the axis, strap removed
   * - With the latch nodes lighter, the duty error read 5% high with an
       output PMOS of 0.7u
     - Near these widths the duty moves about 1.7% per 0.1 um of output
       PMOS
     - The output PMOS trimmed to 0.86u on the extraction
   * - vco_quad at ss, 1.08 V and -40 C with bcs passives, code 0 and
       vtune 1.1 V (2.81 GHz), divided by 2.93 (configuration vco_quad,
       extracted)
     - The buffers' edges there (84 ps rise, 57 ps fall) are far slower
       than the bench driver's (31 and 20 ps). A written node crossed
       mid-swing 82 ps after its clock and its partner 178 ps after, so
       the next latch sampled moving data. The divider's own bench used
       the sharper driver, and the whole-circuit quadrature benches ran
       only at the four corners, whose fastest carrier is 2.74 GHz
     - Tails of 9.2u, data pairs of 3.75u and latch PMOS of 2u; in the
       buffer XCo of 150 fF and XRo of 21 kohm; the divider bench clocked
       by the IP's buffers; row quad_ratio_code0 at that corner
       (doc/attempts/quad_ratio_code0_*)
   * - A PMOS write on the other clock, tried for the same case, made the
       outputs follow the clock (ratio 1.00 from 2.81 to 3.2 GHz)
     - With slow edges both clocks sit near mid-supply at each crossing,
       where the NMOS and PMOS tails can all conduct, so both latches are
       transparent together
     - Not kept; the ratioed latch was widened instead
   * - The wider latches raised quad_mismatch from 5.72 to 6.68 deg
     - The quadrature error follows the skew between the buffers, and the
       replica that biases all three gain stages of a buffer was one
       0.5u finger, whose offset moves the buffer's delay as a whole
     - The replica four fingers wide with a 100 uA mirror: 5.25 deg
