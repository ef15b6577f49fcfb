.. ----------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------

============================
euclevelvco: design review
============================

The plan was reviewed before any circuit was designed, by reviewers who
had only the requirements and the plan and worked concrete cases through
it. A second review of the plan and the specification added two cases
(R7 and R8), and a review of the first cut of the whole circuit added four
more (R9 to R12). A later review of the noise bench added R13. Each finding
that holds is kept below with its fix and the bench or row that covers it.

1. Findings
===========

The findings, their fixes and the runs that cover them are listed in
Table 1.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 5 28 10 28 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The regulated leg cannot carry its current below the OTA's output
       ceiling (det + Vsg - 4VT, about 0.6 V), so the loop opens after a
       +10% step.
     - blocks the design
     - Long-channel regulated leg (60u/2u), 0.46 mA near 0.40 V of ctrl.
     - step bench prints ctrl after the up step (ctrl_up_v) and the OTA's
       output headroom above 4VT (ceiling_margin_mv), row step_ceiling
   * - R2
     - The fixed leg cannot start the core at slow_hot with a small pair.
     - misses startup_overshoot
     - Fixed leg a 44-unit self-cascode mirror of biasn, pair 120u at
       minimum length.
     - fixedleg bench (ctrl held at 0 V): rows fixed_leg_growth (growth
       time constant, slow_hot) and fixed_leg_alone (amplitude,
       fast_cold)
   * - R3
     - The specified kick leaves only about 0.6 mV on the tank.
     - degrades start-up margin
     - Start-up budget taken with the real kick.
     - startup bench, with 10 uA for 1 ns into tankp at the ramp's end
   * - R4
     - The replica gate lacks the follower gates' RC, so an iset step or
       the supply ramp moves rep before det.
     - misses step_overshoot
     - Replica gate through Rg less Rset, with a MIM of Cc plus the
       follower gate to vdd.
     - step bench (step_overshoot); startup bench prints the time ctrl
       takes to leave 0 V (ctrl_leave_ns)
   * - R5
     - The tail-ratio stretch goal is out of reach with this inductor
       model (0.68 or more against 0.6).
     - misses a stretch row
     - osc.tail_ma is the mean centre-tap current, both legs; the ratio is
       recorded.
     - osc at fast_cold, fixedtail command at slow_hot, goal tail_ratio
   * - R6
     - The band deck is the longest run when every point settles from
       rest.
     - degrades CI margin
     - Each point starts with ctrl held at 0.4 V for the operating point
       and a 0.2 pC kick, and runs 40 ns.
     - band bench; .ci/run prints the time of each stage
   * - R7
     - vco_pair and vco_tune are checked and extracted as two cells, so
       the tank trunk that joins them is never drawn, checked or
       extracted.
     - would hide a band miss after layout
     - One drawn cell, vco_core, holds the pair, the tails, the
       varactors, the bank, the fixed MIM and the TopMetal2 trunk.
     - configuration vco_core (drc, lvs, row core_band); every
       whole-circuit row simulates the core's extraction
   * - R8
     - The step rows pass when the loop has run out of range, because
       they are judged against the step actually reached.
     - hides an open loop
     - iset steps up and then down by 10%, and each direction must move
       the amplitude its own way. The detector's law gives 6.1% for a
       10% step at typical and the finite loop gain a little less, while
       a loop out of range moves 2% or less, so the row asks for 4%.
     - step bench, row step_moves (printed for each direction)
   * - R9
     - The self-biased buffer has no gain at the slow corners: 0.19 V peak
       to peak at slow_cold, 0.62 V at slow_hot, because Vtn + \|Vtp\| is
       close to 1.08 V at ss and -40 C.
     - misses buffer_start
     - A bias-current gain stage fed from biasn ahead of the AC-coupled
       self-biased inverter. Its topology was reviewed before design
       (Table 3).
     - startup bench, row buffer_start at every corner; buffer_run at the
       corners and at the crossings (make crossings)
   * - R10
     - Thirty samples of osc at typical gave a sigma of 20.6 mV, so mean
       +- 3 sigma leaves 250 to 350 mV.
     - misses amplitude_mismatch in production
     - Larger followers and replica with the gate network kept fast, and
       a steeper detector.
     - project row amplitude_mismatch_30 (30 samples, mean +- 3 sigma);
       loop_offset bench; make mismatch records slow_hot and fast_cold
   * - R11
     - fixed_leg_growth was 5.58 ns at slow_hot against 5.6 ns, and the
       wider fingers of the drawn core raised the fixed leg alone to
       264 mV at fast_cold.
     - misses a project row after extraction
     - Pair widened to 240u (10u fingers) with the fixed MIM cut to keep
       the tank capacitance, and the fixed leg scaled to 64u over 16u.
     - fixedleg bench on the extracted core, rows fixed_leg_growth and
       fixed_leg_alone
   * - R12
     - Extracted transistors are simulated finger by finger: the first
       cut's fingers would give about 454 devices and a CI near 90
       minutes, and single fingers tune about 4% lower.
     - misses the CI time aim, shifts the band
     - The core is drawn in wide fingers (pair 10u, varactors 5u,
       switches 7u): 212 extracted devices, 187 of them NMOS fingers. The fixed MIM was
       re-trimmed on the extraction. Magic's extraction is signed off,
       not a folded netlist of the project's own.
     - core_ac prints the Q of one RF-model finger of the varactor and
       of the pair; .ci/run prints the time of each stage
   * - R13
     - The noise bench took .ac and .noise at a fresh operating point, where
       the amplitude loop is open. At typical ctrl sat at 0.74 V and the
       tail drew 1.90 mA there, against 0.38 V and 0.58 mA in regulation.
     - misstates phase_noise
     - The mean of ctrl over the last 20 ns of the regulated transient is
       measured, and ctrl is held at exactly that value for .op, .ac and
       .noise by a source behind 1e12 ohm during the transient, altered to
       1 mohm afterwards. The hold shorts the OTA's noise on ctrl, so that
       noise is not in the estimate.
     - noise bench prints ctrl and the tail at the operating point
       (ctrl_op_v, tail_op_ma), to be compared with tail_ma of osc; row
       phase_noise

2. Results at typical
=====================

The covering figures at the typical corner on schematics are given in
Table 2. They are from ``signoff sim signoff/euclevelvco.toml BENCH
--corner typical`` runs of the commit that added this table, and the
step figures also from its ``signoff run``. The corner work follows.

.. list-table:: Table 2. Covering figures at typical
   :header-rows: 1
   :widths: 10 45 45

   * - #
     - Figure
     - Value
   * - R1
     - ctrl after the up step, headroom above 4VT
     - 0.435 V, 310 mV
   * - R2
     - fixed leg alone: tail, amplitude, growth time constant
     - 0.465 mA, 179 mV, 3.5 ns
   * - R3
     - start-up settle, overshoot
     - 31.5 ns, 0.1%
   * - R4
     - step overshoot up and down, ctrl leaving 0 V after the ramp
     - 0.25% and 0.54%, 7.6 ns
   * - R5
     - tail current both legs (osc), least fixed tail for 250 mV
       (fixedtail, typical)
     - 0.70 mA, 0.59 mA
   * - R6
     - band deck wall time, 16 points
     - 172 s
   * - R8
     - amplitude move, up and down step (5.2 to 6.3% over the four
       corners in the signoff run)
     - 5.5%, 5.7%

3. Review of the buffer topology
================================

Before the buffer was redesigned (R9), its proposed topology was reviewed
at the slow corners by a reviewer who had no part in it, with small
ngspice runs of single devices and of a sketch of the buffer on the kit's
models. The sketch was an AC-coupled NMOS common-source stage, biased from
a replica at a biasn-mirrored current with an rppd load, ahead of the
AC-coupled self-biased inverter and an output inverter. The findings and
what the design did with them are listed in Table 3.

.. list-table:: Table 3. Findings on the buffer topology
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Run that covers it
   * - B1
     - The sketch swings 0.48 V peak to peak at slow_cold from 125 mV
       and 0.72 V from 150 mV against 0.864 V. Tank to output is 0.76 at
       2.44 GHz, and the output inverters need about 0.6 V at their
       input, so stage 1 is short of gain by about 1.4 times. Wider
       devices or a larger load did not close it.
     - blocks the design
     - Three split-gate push-pull stages, each with both gates coupled
       from the previous node, the NMOS gate biased from a replica at a
       biasn-mirrored current and the PMOS gate from its own drain, so
       each stage has gm of both devices for one current.
     - buffer_run at the four corners; startup, row buffer_start
   * - B2
     - DC-coupled inverters after the self-biased one break the duty
       cycle (64% and 88.5%, or stuck at a rail, at slow_cold).
     - misses a row if adopted
     - No DC-coupled inverter follows the self-biased output inverter.
     - buffer_run prints the duty cycle
   * - B3
     - Duty cycle 38% and 33.5% at slow_cold with too small a swing.
     - misses the duty aim
     - Full swing at the output inverter's input, duty 50 to 52.5%.
     - buffer_run prints the duty cycle
   * - B4
     - Tank load 15.0 to 17.3 fF, mostly the Miller capacitance of the
       common-source device.
     - misses the 15 fF aim
     - Stage 1 is small (1.5u and 3u) with 25 fF couplings, 12.2 to
       13.5 fF at every corner and crossing.
     - buffer_run and buffer_ac print the input capacitance
   * - B5
     - The mirror was off by 25 to 50% because the replica did not match
       the gain device's fingers or drain voltage.
     - degrades margin
     - The replica is one finger of the gain devices. At slow_cold the
       stages still carry about 80% of the replica current, noted in the
       circuit.
     - buffer_run prints the supply current
   * - B6
     - fast_cold margin thin (82% of vdd), and ss with bcs passives the
       lowest small-signal gain.
     - degrades margin
     - Covered by the gain of B1; ss with bcs swings 1.055 V of 1.08 V
       at 125 mV.
     - make crossings (buffer_run at the crossed corners)

4. Results on the extracted core
================================

The figures that cover R9 to R13 are given in Table 4. Unless a line says
otherwise they are from the ``signoff run`` of both configurations that
.ci/run made on commit 386aaaa, with the core simulated from its
extraction at every corner.

.. list-table:: Table 4. Covering figures on the extracted core
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Figure
     - Value
   * - R9
     - buffer_start over the four corners; buffer_run at slow_cold and
       at ss with bcs passives (swing at 125 mV per side, input
       capacitance)
     - 8 to 33 ns (slow_hot); 1.08 V of 1.08 V and 1.055 V, 12.2 to
       13.5 fF (``signoff sim ... buffer_run`` and make crossings)
   * - R10
     - amplitude_mismatch_30 at typical, mean +- 3 sigma; 30 samples at
       slow_hot and fast_cold (make mismatch)
     - 284.5 to 320.5 mV; see doc/mismatch.rst, section 6
   * - R11
     - fixed_leg_growth at slow_hot, fixed_leg_alone at fast_cold
     - 4.96 ns against 5.6 ns, 208.6 mV against 225 mV
   * - R12
     - extracted devices; one extracted osc run at typical with 3 ps
       steps against the schematic; band margin on the whole circuit
       and on the core alone
     - 212 devices; 158 s against about 40 s before the osc bench took
       6 ps steps (92 s); band 16.8 to 27.5 MHz, core_band 19.9 to
       24.4 MHz, worst at slow_hot
   * - R13
     - ctrl and tail at the noise operating point, tail_ma of osc, and
       pn_1mhz_dbc, at typical and at slow_hot (``signoff sim
       signoff/euclevelvco.toml noise --corner typical``, the same with
       ``--corner slow_hot``, and osc likewise, on the commit that added
       this line)
     - typical 0.381 V, 0.575 mA against 0.580 mA, -114.4 dBc/Hz;
       slow_hot 0.458 V, 0.615 mA against 0.619 mA, -114.0 dBc/Hz.
       Before the hold, the same typical run on commit 584702a gave
       0.740 V, 1.90 mA and -111.0 dBc/Hz

5. Review of the release
========================

The release was reviewed by running the extracted whole circuit at the
ends of the tuning range, on a 1 us supply ramp and with the tank's common
mode saved, and by a fresh reviewer who read the plan with its power-down
mode, quadrature divider and CPU budget. The findings are listed in
Table 5, and the figures that cover them in Table 6.

.. list-table:: Table 5. Findings on the release
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R14
     - The regulated amplitude depends on the bank code: 334.4 mV at
       code 0 and vtune 1.1 V against 301.7 mV at code 7 and 0.1 V at
       typical, 361.7 mV at code 0 at slow_hot. The followers rectify
       each node's positive peak, and the tank's common-mode ripple at
       twice the carrier moves that peak against half the differential
       peak.
     - misses the amplitude row at code 0 at both slow corners
     - The fixed MIM is split into two MIMs from the tank nodes to a
       midpoint that reaches vss through a 39 ohm rsil, which takes the
       common-mode resonance well below twice the carrier and damps it.
       The bench inductor keeps its uncoupled halves. Rset was re-trimmed
       for the peak's new, code-independent offset.
     - rows amplitude_codes, settle_codes and overshoot_codes: the
       startup bench at code 0 with vtune 1.1 V and at code 7 with
       vtune 0.1 V at every corner
   * - R15
     - Through the references' 1 Mohm output impedance the setpoint
       string and the ibias diode would draw about 1.8 uA in power-down,
       multiplied into the clamped biasn by the x8 mirror, and a
       self-biased output inverter pulled low turns its PMOS on.
     - misses pd_current
     - en opens the setpoint string at its top, the ibias diode and its
       copy at their feet, holds pgate at vdd, biasn and ctrl at vss,
       and opens the output inverter's PMOS by a header while out is
       pulled low.
     - powerdown bench prints each pin's current, row pd_current; the
       fault tests/faults/ctrl_hold_missing.patch
   * - R16
     - The fixed leg was sized at code 4, while the tank's Rp spans about
       1.36 times over the codes: slow growth at code 7 and 0.1 V, and at
       code 0 and 1.1 V at fast_cold the fixed leg alone near the
       regulated amplitude.
     - risks loop control at the high-Rp end
     - The bank bits switch 6, 2 and 2 units into a 26-unit fixed leg,
       so it follows the tank capacitance (32 units at code 4 as before).
     - rows settle_codes and fixed_leg_codes
   * - R17
     - The buffers' duty cycle (50.6% at typical, 52.1% at slow_cold)
       reaches a divider that switches on each clock's own threshold.
     - misses quad_phase at slow_cold
     - Each of the divider's latches is written only through an NMOS on
       its own clock's rising edge. outn is outp half a carrier period
       later, so the two latches switch exactly half a period apart and
       the buffers' common duty error cancels.
     - rows quad_phase and quad_duty at code 4 (osc) and
       quad_phase_code0 and quad_duty_code0 at code 0 (quad_wake)
   * - R18
     - A clean-clone CI run of the release took 242 CPU minutes, over
       120 minutes on two cores, with no room for the new rows.
     - CI would not land on a two-core machine
     - Shorter windows from preset operating points, fewer transistor
       runs inside the model's benches, faults on short benches
       (doc/ci_time.rst).
     - .ci/run prints its CPU time
   * - R19
     - A PMOS trough follower does not fit the five-transistor OTA's
       input window at slow_cold.
     - blocks that fix as sketched
     - Not used: the common-mode path of R14 removes the cause instead.
     - row amplitude_codes

The figures that cover R14 to R19 are given in Table 6, from the CI run on
commit 5c60a12 with the core simulated from its extraction at every corner.

.. list-table:: Table 6. Covering figures of the review of the release
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Figure
     - Value
   * - R14
     - amplitude_codes at code 0 with vtune 1.1 V and code 7 with vtune
       0.1 V, four corners
     - 281.2 mV (fast_cold, code 7) to 326.9 mV (slow_hot, code 0);
       306.1 and 301.0 mV at typical, against 334.4 and 301.7 mV in the
       review runs of the release
   * - R15
     - pd_current, four corners; the fault ctrl_hold_missing
     - 0.033 to 0.156 uA; 622 to 1128 uA with the fault, caught at every
       corner
   * - R16
     - settle_codes and overshoot_codes at both ends, four corners;
       fixed_leg_codes at fast_cold
     - at most 60.3 ns and 6.60%; 15.0% (fixed leg alone 242.4 mV against
       285.1 mV regulated)
   * - R17
     - quad_phase and quad_phase_code0, four corners
     - see Table 8
   * - R18
     - CPU time that .ci/run prints
     - 139.4 CPU minutes against 180, clean-clone CI run on acf9e0f (200.0
       on 5c60a12 before the band search and the model deck cuts)
   * - R19
     - amplitude_codes
     - as R14, without a trough detector

6. Review of the code ends and power-down
=========================================

The step that held the amplitude over the codes and added power-down was
reviewed by a clean-clone CI run, by runs of the extracted whole circuit at
all eight codes at both vtune ends at slow_hot and fast_cold, by thirty
mismatch samples at slow_hot, and by reading the wake-up waveforms. A fresh
reviewer then read the plan for the divider and the drawn blocks and worked
their CPU budgets by hand (R23). The findings are listed in Table 7, and
the figures that cover them in Table 8.

.. list-table:: Table 7. Findings on the code ends and power-down
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R20
     - Supply pushing is two to two and a half times the tuning gain:
       -260 MHz/V at typical and -346 MHz/V at slow_cold against a mean
       tuning gain of 133 MHz/V at code 4, so 1 mV of supply ripple at
       1 MHz gives sidebands near -18 dBc.
     - no row fails; an integrator must know it
     - The datasheet states the pushing at every corner and the supply
       ripple that a given sideband level allows. A vss-referenced
       varactor bias is left for a later step.
     - make pushing at the four corners; the datasheet's ripple table
   * - R21
     - The buffers pass a few full-swing pulses in the 20 ns after en,
       before the carrier's edges begin.
     - no row fails; the divider sees edges that do not come from the
       carrier
     - The divider is judged coming out of power-down behind the VCO's
       own wake-up, pulses included: I and Q must be at half the carrier,
       I leading Q, within 110 ns of the en edge.
     - bench quad_wake (vco_quad from a long power-down at code 0, vtune
       1.1 V), row quad_wake
   * - R22
     - Thirty samples of osc at slow_hot read 317.3 to 343.6 mV, mean +-
       3 sigma 312.5 to 347.6 mV, 2.4 mV inside the window.
     - no row fails; a 3 sigma part at slow_hot sits at the limit
     - Not fixed in this step. The amplitude is to be centred over the
       corners when the detector, OTA and buffers are drawn, with the
       project row amplitude_centred.
     - none yet
   * - R23
     - The divider's rows as separate decks (two tuning points at four
       corners and ten mismatch samples) would cost about 21 CPU minutes
       on top of the 194 of that CI run.
     - the divider step could not land within the budget
     - The osc bench drives the divider as the buffers' real next stage,
       on its own supply and with a capacitor that makes each clock's
       load 20 fF, so the rows at code 4 and quad_mismatch come from runs
       that CI makes anyway; only code 0 has a deck of its own, the
       wake-up of R21.
     - the CPU line of .ci/run; rows quad_phase, quad_duty, quad_swing,
       quad_mismatch and lo_supply from osc

The figures that cover R20 to R23 are given in Table 8, from ``make
signoff`` on commit 86680aa with the core and the divider simulated from
their extractions, unless a line says otherwise.

.. list-table:: Table 8. Covering figures of the review of the code ends and power-down
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Figure
     - Value
   * - R17
     - quad_phase at code 4 and quad_phase_code0 at code 0, four corners
     - 0.08 to 0.52 deg and 0.10 to 0.44 deg; quad_duty and
       quad_duty_code0 at most 1.00% and 0.99%
   * - R20
     - make pushing at code 4 and vtune 0.6 V, four corners (commit
       e36a6d9); the datasheet's ripple table
     - -72 to -346 MHz/V; 5.8 uV of ripple at 1 MHz for -60 dBc sidebands
       at slow_cold, 7.7 uV at typical
   * - R21
     - quad_wake, four corners
     - I and Q right from 16.7 to 41.9 ns after the en edge, against
       110 ns; the buffers' pulses before the carrier pass without a
       lasting phase error
   * - R22
     - none in this step
     - the thirty-sample records at slow_hot and fast_cold were not rerun
   * - R23
     - the CPU line of .ci/run; make signoff's own CPU time
     - 161.6 CPU minutes against 180 in the clean-clone CI run on 8f022ab,
       22 more than on acf9e0f (139.4), of which about 9 are the divider
       inside the osc runs and 8 the quad_wake bench

7. Findings after the divider
=============================

Findings raised after the divider step, outside a planned review, are
listed in Table 9.

.. list-table:: Table 9. Findings after the divider
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R25
     - The datasheet omitted that the phase-noise estimate lacks the
       amplitude loop's noise, that power-down exceeds 1 uA at ff and
       85 C, and that start-up assumes references ramping with the supply.
     - misleading
     - Stated in sections 7, 10, 15.
     - none
   * - R26
     - vco_quad at ss, 1.08 V, -40 C, bcs passives, code 0, vtune
       1.1 V divides by 2.93 on its buffers' slow edges.
     - LO fails above the band
     - Wider latches and buffer coupling, divider bench on the buffers.
     - row quad_ratio_code0
