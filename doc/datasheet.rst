.. ----------------------------------------------------------------------
.. datasheet.rst    euclevelvco datasheet
.. ----------------------------------------------------------------------

==================================================
euclevelvco: amplitude-regulated 2.4 GHz LC VCO
==================================================

1. Description
==============

euclevelvco is an LC VCO for the 2.400 to 2.485 GHz band of a low-power
radio, in IHP SG13G2 at 1.2 V. A cross-coupled sg13_lv NMOS pair drives an
external 4 nH centre-tapped inductor. Two source followers rectify the tank
swing onto a hold capacitor, and a replica follower biased at the setpoint
gives the reference, so the follower threshold cancels. A five-transistor
OTA compares the two and drives the gate of the regulated tail leg beside a
fixed leg, which holds the differential peak amplitude near 300 mV at every
corner and every bank code. MOS varactors tune within a band, a 3-bit
cap_cmim bank selects the band, and two buffers give a full-swing
differential clock into 20 fF. The fixed capacitance is split into two MIMs
to vss through a damping resistor, which keeps the tank's common-mode
ripple from moving the detected peak, and the bank bits switch fixed-leg
units in with their capacitance. The pin en powers every block down.

The blocks and the signals between them are shown in Figure 1. The pair,
the tail legs, the varactors and the bank are drawn as one cell, vco_core.

.. code-block:: text

                        vdd (centre tap, external inductor)
                                   |
          +-------------- tank inductor, 4 nH, Q 12 ---------------+
          |                                                          |
   tankp -+-----------------------------+--------------+------------+- tankn
          |                             |              |
          |  vco_core (drawn)       vco_detector   vco_buffer x2
   vtune ----> varactors  M1, M2       followers      |       |
   band[2:0] -> MIM bank  fixed leg <-- biasn <- ibias outp    outn
                          regulated     replica <- iset
                          leg <-- ctrl     det   rep
                                   ^        |     |
                                   +----- vco_ota -+

   Figure 1. Blocks of the top cell vco

2. Pins
=======

The pins of the top cell vco are listed in Table 1.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground
   * - tankp, tankn
     - inout
     - vdd +- 0.2 V
     - tank nodes, to the external inductor whose centre tap is on vdd
   * - vtune
     - input
     - 0.1 to 1.1 V
     - fine tuning, frequency rises with vtune
   * - band2, band1, band0
     - input
     - CMOS
     - bank code, band2 is the MSB; code 0 is the highest band
   * - iset
     - input
     - 20 uA
     - amplitude setpoint current, sunk to vss through rppd
   * - ibias
     - input
     - 10 uA
     - bias reference current into a diode-connected NMOS
   * - outp, outn
     - output
     - CMOS
     - buffered clocks in phase with tankp and tankn, each for 20 fF
   * - en
     - input
     - CMOS
     - high runs the IP. Low powers every block down, holds ctrl and
       biasn at vss and outp and outn low, and opens iset and ibias inside
       the IP

3. Operating conditions
=======================

The IP is specified and simulated over the conditions of Table 2. The
corners of Table 3 are run in every sign-off. Slow corners take the kit's
wcs resistors, capacitors and bipolars, fast corners the bcs ones.

.. list-table:: Table 2. Operating conditions
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Setpoint current iset (source impedance 1 Mohm)
     -
     - 20 uA
     -
   * - Bias current ibias (source impedance 1 Mohm)
     -
     - 10 uA
     -
   * - Tuning voltage vtune (source 1 kohm)
     - 0.1 V
     - 0.6 V
     - 1.1 V
   * - Load on outp and outn
     -
     - 20 fF
     -
   * - Tank inductor, differential (bench model: two 2 nH halves with
       2.51 ohm each, Q 12 at 2.4 GHz)
     -
     - 4 nH
     -

.. list-table:: Table 3. Corners
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

4. Electrical characteristics
=============================

The characteristics in Table 4 are from the CI run on commit 5f5477f
(``bash .ci/run`` in a fresh clone, SIGNOFF OPEN for euclevelvco on
quad_mismatch alone, SIGNOFF PASS for the other configurations). In every
whole-circuit bench the
core vco_core is simulated from its Magic extraction (capacitance only),
and the detector, OTA and buffers from their schematics with estimated wire
loads; the column Source says so as "extracted core". Rows marked model
come from the Verilog-A model fitted at the corner. Min and Max are over
the four corners of Table 3, and Typ is the typical corner. The osc bench
drives the quadrature divider as the buffers' next stage (section 17).
The step rows have an up and a down figure at each corner: Min and Max
are over both, and Typ is the worse one at typical. Against the CI run on
commit acf9e0f, before the divider and the changes to the buffers, the
times moved by at most 1 ns, the amplitudes and the headroom by at most
1 mV, the band margins by 0.2 MHz and the percentages by 0.12 or less.
The supply current rose from 1.60 to 1.79 mA, because each buffer's
replica mirror now carries 100 uA against 25 uA.

.. list-table:: Table 4. Electrical characteristics
   :header-rows: 1
   :widths: 30 10 10 10 8 14 18

   * - Parameter (row)
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Regulated differential peak amplitude, kicked (oscillation)
     - 282.8
     - 305.9
     - 329.4
     - mV
     - 250 to 350
     - extracted core
   * - Regulated amplitude after power-up (amplitude)
     - 281.8
     - 304.3
     - 321.6
     - mV
     - 250 to 350
     - extracted core
   * - Amplitude, 10 fixed-seed mismatch samples (amplitude_mismatch)
     - 303.8
     -
     - 317.5
     - mV
     - 250 to 350
     - extracted core, typical
   * - Amplitude, mean -+ 3 sigma of 30 samples (amplitude_mismatch_30)
     - 288.7
     -
     - 324.4
     - mV
     - 250 to 350
     - extracted core, typical
   * - Band margin of the best code (band)
     - 18.0
     - 25.7
     - 30.5
     - MHz
     - at least 0
     - extracted core
   * - Start-up settling after the ramp (startup_settle)
     - 17.3
     - 32.8
     - 56.7
     - ns
     - at most 100
     - extracted core
   * - Start-up overshoot (startup_overshoot)
     - 0.35
     - 0.47
     - 2.31
     - %
     - at most 20
     - extracted core
   * - Start-up ripple (startup_ripple)
     - 0.28
     - 0.38
     - 1.27
     - %
     - at most 5
     - extracted core
   * - Buffers at 80% of vdd after the ramp (buffer_start)
     - 8
     - 16
     - 32
     - ns
     - at most 100
     - extracted core
   * - Setpoint step settling, up and down (step_settle)
     - 30.2
     - 38.6
     - 51.6
     - ns
     - at most 100
     - extracted core
   * - Setpoint step overshoot (step_overshoot)
     - 0.43
     - 0.81
     - 1.69
     - %
     - at most 20
     - extracted core
   * - Setpoint step ripple (step_ripple)
     - 0.08
     - 0.13
     - 0.14
     - %
     - at most 5
     - extracted core
   * - Amplitude move for a 10% setpoint step (step_moves)
     - 7.62
     - 8.01
     - 8.31
     - %
     - at least 4
     - extracted core
   * - OTA headroom after the up step (step_ceiling)
     - 254
     - 329
     - 377
     - mV
     - at least 0
     - extracted core
   * - Supply current with iset and ibias, 27 C (supply_current)
     -
     -
     - 1.79
     -
     - at most 2.4
     - extracted core
   * - Oscillation frequency, code 4, vtune 0.6 V
     - 2436.7
     - 2436.7
     - 2467.4
     - MHz
     -
     - extracted core
   * - Fixed leg alone at fast_cold (fixed_leg_alone)
     -
     -
     -
     -
     - 209.2
     - extracted core
   * - Growth time constant on the fixed leg, slow_hot (fixed_leg_growth)
     -
     -
     -
     -
     - 4.82
     - extracted core
   * - Model against transistors, amplitude (model_agreement)
     - 1.22
     - 1.51
     - 1.51
     - %
     - at most 10
     - model and extracted core
   * - Model's regulated amplitude (model_window)
     - 286.2
     - 310.5
     - 334.2
     - mV
     - 250 to 350
     - model
   * - Phase noise at 1 MHz, Leeson estimate from .noise, ctrl held,
       amplitude loop's noise not included (phase_noise, stretch)
     - -115.0
     - -114.4
     - -114.1
     - dBc/Hz
     - at most -105
     - extracted core
   * - Regulated tail at fast_cold (tail_regulated_fast, stretch)
     -
     -
     - 0.540
     - mA
     - no bound
     - extracted core
   * - Least fixed tail for 250 mV at slow_hot (tail_fixed_slow, stretch)
     -
     -
     - 0.520
     - mA
     - no bound
     - extracted core
   * - Band margin of the drawn core alone (core_band, configuration
       vco_core)
     - 22.9
     - 26.4
     - 26.4
     - MHz
     - at least 0
     - extracted core

The frequency's lowest value is at typical and its highest at slow_cold
(2447.9 MHz at slow_hot, 2446.4 MHz at fast_cold). core_band is judged in
the configuration vco_core in the same CI run. The project's rows at the
ends of the tuning range and in power-down are given in sections 14 and 15.

5. Amplitude over corners and mismatch
======================================

The loop holds the detector's rectified shift at the setpoint, so the
amplitude follows the rppd setpoint resistor and the followers'
rectification over temperature. Over the four corners the kicked amplitude
spans 282.7 mV (fast_cold) to 329.3 mV (slow_hot), at least 20 mV inside
the window at each end. The amplitudes at each corner are given in Table 5.

.. list-table:: Table 5. Regulated amplitude by corner (CI run on 5c60a12)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - osc
     - startup
     - tail current
     - ctrl in regulation
   * - typical
     - 305.9 mV
     - 304.3 mV
     - 0.598 mA
     - 0.387 V
   * - slow_hot
     - 329.3 mV
     - 321.6 mV
     - 0.649 mA
     - 0.471 V
   * - slow_cold
     - 320.8 mV
     - 319.5 mV
     - 0.591 mA
     - 0.433 V
   * - fast_cold
     - 282.7 mV
     - 281.8 mV
     - 0.540 mA
     - 0.312 V

ctrl in regulation is the mean over the noise bench's final window. Thirty
fixed-seed mismatch samples of the osc bench at typical give a mean of
306.6 mV and a sigma of 5.9 mV, so mean +- 3 sigma is 288.7 to 324.4 mV.
The 30 samples at slow_hot and fast_cold in mismatch_corners.txt and
mismatch.rst (``make mismatch``) were made on the release's core, with
sigma 5.69 and 6.15 mV, and were not made again on this core. At slow_hot
the nominal amplitude is now 9.4 mV higher than in the release, so a
mean +- 3 sigma of about 312 to 346 mV is to be expected there; no row
judges it.

6. Band coverage and tuning curves
==================================

Each bank code tunes over 6 to 7% with vtune from 0.1 to 1.1 V, and
code 0 is the highest band. The band bench runs the whole circuit at both
vtune ends and searches the codes from code 5 until the best one is
bracketed, two or three codes a corner; the best code covers 2.400 to
2.485 GHz with the margins of Table 6. The search gives the margin of a
run over all eight codes to the last digit (doc/ci_time.rst, section 9).

.. list-table:: Table 6. Band coverage (CI runs on 5c60a12 and acf9e0f, extracted core)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Best code
     - Margin
     - Model's margin, release core (make records)
   * - typical
     - 5
     - 25.8 MHz
     - 21.9 MHz
   * - slow_hot
     - 4
     - 18.0 MHz
     - 12.5 MHz
   * - slow_cold
     - 4
     - 22.1 MHz
     - 20.7 MHz
   * - fast_cold
     - 6
     - 30.7 MHz
     - 30.0 MHz

The model's margins and the tuning curves below are from ``make records``
on the release's core (commit 9867568) and were not made again on this
core. The tuning curves of all eight codes at 21 vtune points are shown in
Figure 2, from the model fitted at each corner (``make records``). The
points are the transistors' frequencies at vtune 0.1 and 1.1 V from the
band bench at the same corner, run by the same target. The model's
frequency lies within -0.47% and +0.18% of those 64 points, the largest
errors being at the top of the fast_cold and slow_cold curves. A margin
moves by the error at one end of one code, so the model's margins of
Table 6 differ from the transistors' by up to 4.3 MHz.

.. figure:: tuning.png

   Figure 2. Tuning curves, model (lines) and transistors (points), make records

7. Start-up and setpoint steps
==============================

From all nodes at zero, the supply and both reference currents ramp in
10 ns and a 10 uA, 1 ns pulse into tankp starts the core. The fixed leg
grows the oscillation while the OTA brings ctrl up, and the amplitude then
settles on the loop. The start-up rows of Table 4 are met with the margins
given there; a 10% setpoint step settles the same way within 51.0 ns.

The start-up figures hold with iset and ibias ramping with the supply.
With en high and a reference that arrives later, the amplitude overshoots
past the 20% limit when the reference arrives.

The envelopes of the model and the transistors through start-up, a +10%
step of iset at 120 ns and a -10% step at 270 ns are shown in Figure 3, and
their figures are given in Table 7 (``make records``, record envelopes, on
the release's core of commit 9867568; the record was not made again on this
core, and the envelopes record now also holds a wake-up case).
Because the first step falls inside the usual 150 ns start-up window,
start-up is judged here up to 120 ns, with the final amplitude over 100 to
120 ns.

.. list-table:: Table 7. Start-up and steps, model / transistors (make records)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Amplitude before the steps
     - Start-up settle
     - Up-step settle
     - Down-step settle
   * - typical
     - 305.9 / 302.3 mV
     - 24.1 / 29.2 ns
     - 33.3 / 32.2 ns
     - 33.5 / 33.0 ns
   * - slow_hot
     - 326.6 / 318.0 mV
     - 51.2 / 51.0 ns
     - 43.4 / 42.3 ns
     - 43.1 / 44.3 ns
   * - slow_cold
     - 313.3 / 302.4 mV
     - 29.2 / 38.8 ns
     - 30.0 / 27.6 ns
     - 30.1 / 28.3 ns
   * - fast_cold
     - 281.3 / 282.3 mV
     - 12.7 / 16.8 ns
     - 28.4 / 26.7 ns
     - 27.9 / 27.1 ns

The start-up overshoot up to 120 ns is at most 0.4% for both, except
4.2% for the model and 2.0% for the transistors at fast_cold.

.. figure:: envelopes.png

   Figure 3. Start-up and setpoint steps, model and transistors, make records

8. Bank-code and tuning changes
===============================

Bank and tuning changes are not in the specification but happen in use.
The model and the transistors were run through four changes with 1 ns
edges, from the operating point at code 0 and vtune 0.1 V: code 0 to 7 at
150 ns, vtune 0.1 to 1.1 V at 300 ns, back to 0.1 V at 450 ns and code 7 to
0 at 600 ns (``make records``, record modes, on the release's core of
commit 9867568, not made again on this core). The envelopes are shown in
Figure 4 and their extremes in Table 8. Recovery is the last time within
150 ns of the change that the envelope lies outside 10% of its new final
value.

.. list-table:: Table 8. Envelope extremes after each change, model / transistors
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 to 7, lowest
     - vtune up, highest
     - vtune down, lowest
     - Code 7 to 0, highest
   * - typical
     - 220 / 167 mV
     - 342 / 343 mV
     - 267 / 268 mV
     - 410 / 393 mV
   * - slow_hot
     - 215 / 142 mV
     - 361 / 361 mV
     - 287 / 290 mV
     - 471 / 435 mV
   * - slow_cold
     - 225 / 158 mV
     - 342 / 346 mV
     - 277 / 279 mV
     - 423 / 410 mV
   * - fast_cold
     - 220 / 189 mV
     - 314 / 323 mV
     - 249 / 247 mV
     - 359 / 354 mV

The transistors recover within 30 ns of every change at every corner (the
longest is code 7 to 0 at slow_hot), and the model within 32 ns. The
model follows the vtune steps to within 9 mV, but it does not dip as deep
as the transistors after the change from code 0 to 7: the switched
capacitance enters the model as a charge-conserving step of ctank, while
in the circuit the switches' channel charge and the plate bias devices
take part in the transient, which the model does not hold.

.. figure:: modes.png

   Figure 4. Code and vtune changes, model and transistors, make records

9. Supply current by branch
===========================

The supply current at typical is split by branch in Table 9, from the
release run on commit 9867568. In the CI run on 5c60a12 the whole circuit
draws 1.602 mA with 0.598 mA of tail. The tail is the osc bench's measured
mean, and the other branches are from the model bench's block benches in
the same release run, each block with its own
bias. Their sum is 6 uA below the whole circuit's measured 1.585 mA.

.. list-table:: Table 9. Supply current at typical, 1.2 V and 27 C
   :header-rows: 1
   :widths: 50 25 25

   * - Branch
     - Current
     - Bench
   * - Tail, fixed and regulated legs
     - 0.580 mA
     - osc
   * - Two buffers, running
     - 0.739 mA
     - model/buffer.sp
   * - Detector with the bias reference and its x8 mirror
     - 0.189 mA
     - model/detector.sp
   * - OTA, tail and its bias diode
     - 0.041 mA
     - model/ota.sp
   * - iset and ibias
     - 0.030 mA
     -
   * - Sum
     - 1.579 mA
     -
   * - Whole circuit, measured (supply_current)
     - 1.585 mA
     - osc

Since commit 7ce250e each buffer's replica mirror carries 100 uA against
25 uA, so the two buffers draw about 0.15 mA more, and the whole circuit
draws 1.786 mA in the CI run on 5f5477f.

10. Phase noise
===============

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate from .noise and is labelled as such. The noise bench runs the
regulated transient, holds ctrl at its mean over the final 20 ns, and takes
the noise current across the tank from .noise and the tank impedance from
.ac at that operating point, 2% above resonance, with the amplitude and
frequency of the transient: L(df) = in^2 / (A 4 pi df C)^2. The hold
removes the noise of the amplitude loop (the followers, the replica, the
setpoint string and the OTA). Inside the loop's bandwidth that noise moves
the tail current and the amplitude, and the frequency follows the
amplitude, so it reaches the phase at 1 MHz. This contribution is not
estimated, and the figures below leave it out.
The operating point's tail current is printed beside the figure, and it is
within 2% of the regulated tail at every corner, as listed in Table 10.

.. list-table:: Table 10. Phase noise at 1 MHz offset, Leeson estimate from .noise (CI run on 5c60a12)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Estimate
     - ctrl held
     - Tail at the .noise point
     - Tail in regulation (osc)
   * - typical
     - -114.4 dBc/Hz
     - 0.387 V
     - 0.594 mA
     - 0.598 mA
   * - slow_hot
     - -114.1 dBc/Hz
     - 0.471 V
     - 0.644 mA
     - 0.649 mA
   * - slow_cold
     - -115.0 dBc/Hz
     - 0.433 V
     - 0.585 mA
     - 0.591 mA
   * - fast_cold
     - -114.6 dBc/Hz
     - 0.312 V
     - 0.536 mA
     - 0.540 mA

Before the hold (design review, R13) the .noise point had ctrl near 0.74 V
and 1.9 mA of tail, and the estimate read -111.0 dBc/Hz at typical.

11. Crossed corners
===================

The shortest bench of each block and the whole circuit's osc bench were
run once at the crossed corners that the ranges allow, on the release's
design with the core extracted (``make crossings``, crossings.txt). They
were not run again on this core and with the power-down switches. The regulated
amplitude stays in the window at all three, as listed in Table 11.

.. list-table:: Table 11. Crossed corners (make crossings)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Amplitude
     - Frequency, code 4, 0.6 V
     - Buffer swing, peak to peak
   * - ff, 1.08 V, 85 C, typical passives
     - 305.7 mV
     - 2441.5 MHz
     - 1.080 V
   * - ss, 1.08 V, -40 C, bcs passives
     - 273.9 mV
     - 2565.6 MHz
     - 1.074 V
   * - ff, 1.32 V, -40 C, wcs passives
     - 319.3 mV
     - 2362.2 MHz
     - 1.320 V

The OTA keeps at least 30 dB of gain and the detector's tank load stays
between 16.3 and 17.8 fF. Two items did not pass. At ff, 1.08 V and 85 C
the bank bits' Q reads 35 against the plan's 40, which no row judges, and
the large-signal point of the core_ac bench stops at its first step
(timestep too small); that item stays open (Section 14). Band coverage was
not run at the crossings.

12. Drawn core
==============

vco_core is drawn by layout/vco_core.py on the kit's PCells and is 186.4 um
by 101.0 um (18,840 um2, signoff's figure vco_core.area_um2). The pair is
common-centroid, ABBA in each row and cross-coupled in two rows, with
dummies at both ends. The bank-switched units of the fixed leg stand in
three columns left of it, each a source switch under a self-cascode unit,
and their band signals come down on Metal5 from the bank's rows. The two
common-mode MIMs sit on the axis of the MIM row, their top plates joined
on TopMetal1 and taken to the rsil above the row. The core is DRC- and
LVS-clean in the sign-off of configuration vco_core, and layout/rules.py
finds no LU.b or wide-metal spacing violation. These figures are from the
CI run on commit 5c60a12. The layout is shown in Figure 5.

.. figure:: vco_core.png

   Figure 5. vco_core, drawn by layout/vco_core.py (layout/plot.py)

13. Verilog-A model
=====================

model/vco.va is a behavioural model of the top cell vco, compiled by
OpenVAF, with the same pins, so it drops into the same testbenches with the
same bench inductor. It is written in continuous time with no event
functions, as the circuit's equations:

* the tank: a differential capacitance of the fixed part and the bank bits,
  one varactor a side from the tank node to vtune whose charge follows
  C = cvar (1 + tanh((v - vvar)/wvar)), and a differential loss of the fixed
  part, the bits and the varactors at their knee;
* the pair: two EKV devices in saturation with their gates cross-coupled
  and their sources on a tail node with its capacitance, which gives the
  tail-limited tanh law at DC and the pair's pulsed current at large swing;
* the tail legs: the fixed leg, kfix times the bias current with the units
  that each bank bit switches in (kbit0 to kbit2), and the regulated leg's
  EKV law on ctrl;
* the detector: the setpoint string with its power-down switch, the
  coupling and gate networks, the followers and the replica as
  exponential devices charging their hold capacitors against their sinks;
  the followers' gates see half the differential swing scaled by
  (1 + kripple \|vdiff\|), which stands for the node's peak offset that the
  tank's common-mode ripple gives the circuit;
* power-down: en stops the tail legs, the sinks, the OTA and the
  references, holds ctrl and the bias at vss and the outputs low, and the
  hold capacitors keep their charge;
* the OTA: a tanh transconductor with its output resistance, its output
  rails and its input common-mode headroom, into the ctrl capacitance,
  which grows as the regulated leg's channel forms;
* the bias: biasn and the OTA's own bias follow ibias with the settling
  times of the power-up bench;
* the buffers: limiters with an output resistance into their load.

Every parameter is fitted at the corner from a block bench that the model
bench runs through the corner's models and netlists, with the core
extracted, except the design values at the end of the parameter list (the
supply at which the bias starts and four transition widths), which shape
only the edges of the model's ranges. The benches and what they give are
listed in Table 12.

.. list-table:: Table 12. Block benches of the model
   :header-rows: 1
   :widths: 22 40 38

   * - Bench (model/)
     - Circuit and stimulus
     - Parameters
   * - tank_ac.sp
     - top cell with both tail legs off, bench inductor, differential AC
       current, 26 frequencies from 2.0 to 3.0 GHz at each of 8 codes and
       5 to 11 vtune points; one point with the pair on the fixed leg
     - cfix, cvar, vvar, wvar, cbit0 to cbit2 from the capacitance at
       resonance; gfix, gvar, gbit0 to gbit2 from the conductance
   * - laws_dc.sp
     - top cell with the tank held about vdd and ctrl held; ctrl swept
       from 0 to 0.9 V, the tank voltage swept at four ctrl values; AC
       current into the tail node at 4.88 GHz
     - kfix, ireg, vreg, nreg; ipair, vpair, npair; ctail; istat, vbias
   * - detector.sp
     - detector with the OTA's input load; sines of 0 to 220 mV a side
       through 360 ohm at iset 20 and 22 uA; AC of the gate networks;
       current pushed into det and rep
     - rset, rbot, rgate, ccouple, cgate, rgrep, crep; kfol, krep,
       mslope, vfol, vrep; isdet, isrep, chdet, chrep
   * - ota.sp
     - OTA on the core's regulated gate, inputs through 10 kohm at the
       detector's rep level; a second OTA with its output held
     - iota, gmota, rota, vos, vctrl, vceil, vfloor, vcmota, wcmota;
       cdom, cdomon, vdom, wdom from the ctrl capacitance
   * - buffer.sp
     - one buffer with a biasn unit, 150 mV a side through 360 ohm, 20 fF
     - abuf, rbuf, ibuf
   * - powerup.sp
     - top cell with the tank at vdd, supply and references ramped as in
       start-up
     - tbias, tota
   * - ripple.sp
     - the drawn core alone with the bench inductor at code 4 and vtune
       0.6 V, a kick and ctrl ramped so that the amplitude sweeps 250 to
       350 mV
     - kripple, from the node's positive peak against half the
       differential peak

The tank bench measures the detector's and buffers' loads with the core,
and the model's own gate network adds the detector's again, so the
network's load at the carrier is taken off cfix and gfix. The fitting code
is euclevelvco/fit.py with its tests in tests/test_fit.py.

The model bench (bench model, a command) fits the model at each corner,
runs it in the osc bench and the transistors in the osc bench's preset
deck, and prints the model's error on the regulated amplitude, which the
row model_agreement holds to 10%. The results of the CI run on 5c60a12 are
given in Table 13 with the amplitude, and the start-up and step settling
of the release's records (``make records`` on commit 9867568, the
release's core), which were not made again on this core.

.. list-table:: Table 13. Model against transistors, extracted core (CI run on 5c60a12; settling from the release's records)
   :header-rows: 1
   :widths: 16 21 14 14 18 17

   * - Corner
     - Amplitude, model / transistors
     - Amplitude error
     - Frequency error
     - Start-up settle, model / transistors
     - Step settle, model / transistors
   * - typical
     - 310.5 / 305.9 mV
     - 1.51%
     - 0.09%
     - 24.1 / 29.0 ns
     - 32.9 / 32.6 ns
   * - slow_hot
     - 334.2 / 329.3 mV
     - 1.49%
     - 0.17%
     - 50.2 / 50.6 ns
     - 42.8 / 42.6 ns
   * - slow_cold
     - 325.1 / 320.8 mV
     - 1.36%
     - 0.28%
     - 29.0 / 38.8 ns
     - 29.3 / 27.3 ns
   * - fast_cold
     - 286.4 / 282.7 mV
     - 1.29%
     - 0.56%
     - 12.7 / 16.6 ns
     - 27.6 / 26.5 ns

The amplitude error is under 2% at every corner. In the release's records
the step settling agreed within 8%. The start-up settling is within 20% at typical and slow_hot
but 25% short at slow_cold and 23% short at fast_cold, where the model
reaches its final amplitude earlier than the transistors. At slow_cold the
transistors' ctrl starts to rise about 5 ns after the model's and needs
more ctrl for the same amplitude, so the last part of the transistors'
start-up is slower. A one-off run of the dynamics deck on this core at typical gave a model
start-up settling of 24.6 ns against 32.6 ns for the transistors, and step
settling of 40.9 ns against 38.1 ns. The model's supply current is within
3.7% of the transistors' at every corner in the CI run.

The row model_window holds the model's own regulated amplitude to the
window at every corner (bench model_alone, the same fit without the
transistor runs). The planted fault tests/faults/setpoint_resistor_width.patch
draws the setpoint resistor at half its width; the detector bench reads
the doubled resistor, the model's amplitude leaves the window, and the row
fails, as it did in the CI run on 5c60a12: under the patch the model's
amplitude reads 515.4 to 614.6 mV over the corners.

14. Amplitude over the bank codes
=================================

The pair's current pulses drive the tank's common mode at twice the carrier
through the inductor's two halves, and the followers rectify each node's
positive peak. In the release the common-mode resonance lay near twice the
carrier, closest at code 0, and the regulated amplitude rose from 301.7 mV
at code 7 and vtune 0.1 V to 334.4 mV at code 0 and 1.1 V at typical. The
fixed MIM is now split into two MIMs of 16.43 um from the tank nodes to a
midpoint that reaches vss through a 39 ohm rsil. The differential
capacitance is unchanged, while 0.8 pF of common mode takes the resonance
well below twice the carrier and the resistor damps it. A node's peak then
lies 8 to 10 mV below half the differential peak at every code, and the
setpoint resistor was trimmed for that offset. The tank's Rp also rises
about 1.36 times from code 7 at 0.1 V to code 0 at 1.1 V, so the bank bits
switch 6, 2 and 2 units into a 26-unit fixed leg: 26 units at code 0, 32
at code 4 and 36 at code 7.

The start-up bench runs at both ends of the tuning range at every corner
(rows amplitude_codes, settle_codes and overshoot_codes), and the fixed leg
alone is held at least 10% below the regulated amplitude at code 0 and
1.1 V at fast_cold (fixed_leg_codes). The results of the CI run on 5c60a12
are given in Table 14, with the osc bench's amplitude at code 4 beside
them.

.. list-table:: Table 14. Regulated amplitude at the ends of the tuning range (CI run on 5c60a12)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0, vtune 1.1 V
     - Code 4, vtune 0.6 V (osc)
     - Code 7, vtune 0.1 V
     - Settle, overshoot at the two ends
   * - typical
     - 306.1 mV
     - 305.9 mV
     - 301.0 mV
     - 24.2 and 36.2 ns, 0.45 and 0.57%
   * - slow_hot
     - 326.9 mV
     - 329.3 mV
     - 312.5 mV
     - 50.6 and 60.3 ns, 1.23 and 3.29%
   * - slow_cold
     - 317.8 mV
     - 320.8 mV
     - 315.0 mV
     - 40.1 and 45.6 ns, 0.35 and 0.31%
   * - fast_cold
     - 283.7 mV
     - 282.7 mV
     - 281.2 mV
     - 13.6 and 18.1 ns, 6.60 and 0.36%

At code 0 and 1.1 V at fast_cold the fixed leg alone gives 242.4 mV against
285.1 mV regulated, 15.0% below it (fixedleg bench).

15. Power-down and wake-up
==========================

With en low the IP draws leakage alone. The setpoint string is opened
at its top by a PMOS switch whose well is on the iset pin, the ibias diode
and its copy are opened at their feet by equal switches on en, pgate is
held at vdd, and biasn and ctrl at vss. The buffers hold their bias off,
pull their outputs low and open their output inverters' PMOS by a header,
so the feedback resistor carries no current. The reference sources give no
current in power-down, but their 1 Mohm to vdd stays in the benches. The
powerdown bench reads each pin's current from a transient, averaged over
450 to 500 ns after en falls. The wake bench wakes the circuit with en, both
references and the 10 uA, 1 ns kick, after 100 ns of power-down from
regulation (the hold capacitors as regulation left them) and from the
operating point in power-down (all nodes settled). Regulation before the
short power-down is reached from a preset of ctrl and the tank, as in the
osc bench, and en falls 60 ns into the run. The results of the CI run on
5f5477f are given in Table 15, the two wake cases in that order. The four
replica fingers of each buffer raise the leakage a little against the CI
run on acf9e0f (0.076 uA at typical and 0.156 uA at slow_hot).

.. list-table:: Table 15. Power-down current and wake-up (CI run on 5f5477f)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Row (limit)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - pd_current, vdd and both reference pins (at most 1 uA)
     - 0.093 uA
     - 0.178 uA
     - 0.047 uA
     - 0.057 uA
   * - wake_settle (at most 100 ns)
     - 54.1, 55.4 ns
     - 65.8, 66.9 ns
     - 70.4, 73.9 ns
     - 43.5, 44.6 ns
   * - wake_overshoot (at most 20%)
     - 0.78, 0.91%
     - 4.35, 4.79%
     - 3.22, 5.21%
     - 0.15, 0.15%
   * - wake_ripple (at most 5%)
     - 0.30, 0.35%
     - 2.27, 2.56%
     - 1.10, 1.81%
     - 0.20, 0.18%
   * - wake_buffer (at most 100 ns)
     - 31, 32 ns
     - 47, 48 ns
     - 22, 24 ns
     - 19, 20 ns

At ff and 85 C, which no corner of Table 3 holds, the power-down current
exceeds 1 uA.

Almost all of the power-down current flows from vdd; the reference pins
carry under 1 nA. Wake-up is slower than start-up because the kick at the
en edge has decayed before biasn is up, and growth then starts from a few
microvolts. With en high the switches drop about 20 mV (the setpoint
switch) and 2 mV (the reference feet).

The wake and powerdown benches take the tuning point of the start-up bench,
and CI runs them at code 4 and vtune 0.6 V. The wake bench was run outside
CI at the ends of the tuning range with ``signoff sim
signoff/euclevelvco.toml wake --corner C --at point=P --samples 0`` on
commit acf9e0f, whose stale case starts from the preset. At slow_cold,
code 0 with 1.1 V woke within 65.8 and 69.9 ns with 1.6 and 2.8% of
overshoot, and code 7 with 0.1 V within 73.3 and 76.4 ns with 4.5 and
7.1% of overshoot and 2.7% of ripple at most. At slow_hot, code 7 woke
within 68.2 and 69.1 ns with 6.2% of overshoot, 3.6% of ripple and the
buffers at 80% after 55 ns. The same runs of the earlier deck, whose stale
case started from all nodes at zero, read within 0.6 ns and 0.2 points of
these. The powerdown bench, which did not change, read 0.160 uA at code 7
at slow_hot on commit 65b44df.

The model takes en as well. The envelopes record of ``make records`` holds
a wake-up case beside the start-up and steps: regulation, en and the
references low from 150 to 250 ns, then the wake-up with the kick, for the
model and the transistors in the same deck. It was run at typical alone
(``signoff sim records/records.toml envelopes --corner typical`` on commit
f4d5696, whose circuit, benches and model are those of 5c60a12), with the
figures of Table 16. The plot wake.png that doc/figures.py
draws needs all four corners and was not made.

.. list-table:: Table 16. Wake-up of the model and the transistors at typical (envelopes record)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Model
     - Transistors
   * - Amplitude before power-down
     - 311.0 mV
     - 305.5 mV
   * - Amplitude after wake-up
     - 303.0 mV
     - 303.9 mV
   * - Wake-up settling from the en edge
     - 62.2 ns
     - 54.1 ns
   * - Overshoot, ripple
     - 2.35%, 1.13%
     - 0.77%, 0.29%

16. Frequency pushing
=====================

The varactors hang between the tank, which sits at vdd, and vtune, so the
supply moves their bias. ``make pushing`` runs osc at code 4 and vtune
0.6 V at each corner's supply and 50 mV below it (pushing.txt, run on
commit e36a6d9, whose circuit is that of 5c60a12). The results are given in
Table 17.

.. list-table:: Table 17. Frequency pushing at code 4, vtune 0.6 V (make pushing)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Supply
     - Frequency
     - Pushing
   * - typical
     - 1.20 V
     - 2436.7 MHz
     - -260 MHz/V
   * - slow_hot
     - 1.08 V
     - 2447.9 MHz
     - -340 MHz/V
   * - slow_cold
     - 1.08 V
     - 2467.3 MHz
     - -346 MHz/V
   * - fast_cold
     - 1.32 V
     - 2445.8 MHz
     - -72 MHz/V

The pushing is two to two and a half times the mean tuning gain at code 4
(133 MHz/V at slow_hot), because the varactors see vdd less vtune and the
pair's junctions and the bank switches see vdd too. A sinusoidal supply
ripple of amplitude A at a frequency fm frequency-modulates the carrier
with an index of K A / fm, where K is the pushing, and each first sideband
lies 20 log10(K A / (2 fm)) below the carrier. The ripple that a sideband
level L allows is therefore A = 2 fm 10^(L/20) / K, given for a ripple at
1 MHz in Table 18. It scales with fm, so a ripple at 100 kHz is allowed a
tenth of it. 1 mV at 1 MHz gives sidebands near -18 dBc at typical, so
the VCO must be fed from a quiet regulator.

.. list-table:: Table 18. Supply ripple at 1 MHz for a given sideband level (from Table 17)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Pushing
     - -40 dBc
     - -60 dBc
     - -80 dBc
   * - typical
     - 260 MHz/V
     - 76.9 uV
     - 7.69 uV
     - 0.769 uV
   * - slow_hot
     - 340 MHz/V
     - 58.8 uV
     - 5.88 uV
     - 0.588 uV
   * - slow_cold
     - 346 MHz/V
     - 57.8 uV
     - 5.78 uV
     - 0.578 uV
   * - fast_cold
     - 72 MHz/V
     - 278 uV
     - 27.8 uV
     - 2.78 uV

17. Quadrature divider and LO generator
=======================================

The LO generator vco_quad (circuit/vco_quad.sp) holds vco and the
quadrature divider vco_divider, which runs from outp and outn and gives I
(ip, in) and Q (qp, qn) at half the carrier, each output for 20 fF. Two
static CMOS latches form a master-slave loop: the master, clocked by outp,
writes I from Q inverted, and the slave, clocked by outn, writes Q from I,
so Q lags I by a quarter of the output period. Each latch is written only
through an NMOS on its own clock, on that clock's rising edge. outn is outp
half a carrier period later, because the two buffers are alike, so the
latches switch exactly half a period apart whatever the buffers' common
duty error (50.7% at typical and 53.0% at slow_cold in the CI run on
commit 5f5477f). The master and the
slave are mirror images in the schematic and the layout, and every
connection between them is a swap of the differential pair, so the
quadrature holds by symmetry. A latch writes one node low against the
other side's PMOS, and its partner rises later by regeneration; each output
is driven by an inverter from the opposite latch node, skewed low so that
its slow rise offsets the regeneration's lag, which holds each output's
duty near 50%. With en low the resets pull ip and qp low, the clocks rest
low and the divider draws leakage alone.

The pins of vco_quad are those of vco with outp and outn replaced by the
four phases, as listed in Table 19.

.. list-table:: Table 19. Pins of vco_quad and vco_divider
   :header-rows: 1
   :widths: 22 12 16 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss, tankp, tankn, vtune, band2 to band0, iset, ibias, en
     - as vco
     - as vco
     - as Table 1
   * - ip, in
     - output
     - CMOS
     - I at half the carrier, each for 20 fF
   * - qp, qn
     - output
     - CMOS
     - Q, a quarter period behind I, each for 20 fF
   * - clkp, clkn (vco_divider)
     - input
     - CMOS
     - clocks from outp and outn, 12.3 to 16.4 fF each (Table 20)

The divider is drawn by layout/vco_divider.py as one cell of 10.65 by
18.30 um (194.0 um2, signoff's figure vco_divider.area_um2), shown in
Figure 6. Its clock tails are 9.2u, its data pairs 3.75u and its latch
PMOS 2u, wide enough to write and regenerate a latch within half a period
of the fastest carrier on the buffers' slowest edges. The master lies above the cell's axis and the slave is its
mirror image below it, with the substrate ties on the axis. Each half of a
latch has one Metal2 column that carries every drain on its node, and the
N and P gates of a half share one Metal1 bar, which leaves about 5 fF of
wiring on each latch node. The rows carry no dummy fingers, because
every matched pair is mirrored about its own latch's axis and each extra
finger costs simulation time in every whole-circuit bench. Clocks and en
enter on the left and the four
outputs leave on the right. The cell is DRC- and LVS-clean, and
layout/rules.py finds no LU.b or wide-metal spacing violation. Its
extraction holds 38 device fingers, and every bench that holds the
divider, in both configurations, simulates that extraction.

.. figure:: vco_divider.png

   Figure 6. vco_divider, drawn by layout/vco_divider.py (layout/plot.py)

The configuration vco_divider judges the cell alone, with 20 fF on each
output, clocked by two of the IP's buffers whose tank nodes are sines of
140 mV on the supply, the regulated amplitude at ss, 1.08 V and -40 C with
bcs passives (bench/divider.sp). The divider therefore sees at every
corner the buffers' own edges, which at that crossing rise in 71 ps and
fall in 48 ps from 20 to 80% of vdd. Its rows are the project's own,
since the specification gives the divider no numbers. The results of the
CI run on commit 5f5477f are given in Table 20, the 2.0 GHz figure first.

.. list-table:: Table 20. Divider alone on its extraction (configuration vco_divider)
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Row
     - Limit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - quad_divides, output over clock period at 2.0 and 3.0 GHz
     - 1.99 to 2.01
     - 2.000, 2.001
     - 2.001, 1.999
     - 2.001, 1.999
     - 2.000, 2.000
   * - clock_load, each clock pin
     - at most 20 fF
     - 14.8, 13.8 fF
     - 13.0, 12.3 fF
     - 12.9, 12.3 fF
     - 16.4, 15.6 fF
   * - divider_off_current, en and clocks low
     - at most 0.1 uA
     - 0.0013 uA
     - 0.0012 uA
     - 0.00009 uA
     - 0.0018 uA

The output period reads a little off 2.000 because the buffers' self-bias
is still settling in the measured periods. On the same bench at 2.44 GHz
the divider draws 0.451 mA at typical, above the 0.4 mA that was expected
of it (signoff/pending). Clocked by the buffers, the divider at slow_cold
divides at 3.1 GHz (1.997) and not at 3.2 GHz (3.01), so its limit there
lies between the two (``signoff sim signoff/vco_divider.toml divide
--corner slow_cold --at fclk=F`` on the circuit of commit 7ce250e). Until
that commit the bench drove the clock pins from pulse-driven inverters
with 30 ps edges, and the 3.0 GHz limit it gave held only under those
sharper clocks. vco_quad on its own buffers divides at the crossing ss,
1.08 V, -40 C with bcs passives at code 0 and vtune 1.1 V, 2.81 GHz
(project row quad_ratio_code0, configuration vco_quad). With the bench
inductor scaled down to carry the carrier higher there, it divides up to
3.06 GHz and slips cycles at 3.10 GHz (``signoff sim signoff/vco_quad.toml
quad_wake --corner slow_bcs --at lscale=S``, S from 0.94 to 0.78, on the
same circuit).

The planted fault tests/faults/divider_clock_phase.patch ties the slave's
tail to clkp in both the schematic and the layout, so LVS stays clean
while the two latches are transparent together. It is caught by
quad_divides, which reads 1 to 4 with seven of the eight points outside.

In the whole circuit the osc bench drives the divider as the buffers' next
stage, on a supply of its own so that supply_current still counts the VCO
alone, with a capacitor on each clock pin that makes the next stage 20 fF
(bench/osc_preset.sp). The bench quad_wake wakes vco_quad from a long
power-down at code 0 and vtune 1.1 V, the fastest clock, and holds the
divider to the VCO's own wake-up, including the buffers' pulses before the
carrier is established. Quadrature error is the mean of \|t(Q) - t(I) -
T/4\| / T x 360 deg over the rising and falling zero crossings of the
differential outputs in the last ten output periods. Duty is each
output's time above the middle of its own swing in those periods. The
results of the CI run on commit 5f5477f are given in Table 21.

.. list-table:: Table 21. LO generator rows, divider extracted
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - Limit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - quad_phase, code 4, vtune 0.6 V (osc)
     - at most 2 deg
     - 0.14 deg
     - 0.44 deg
     - 0.49 deg
     - 0.07 deg
   * - quad_duty, worst output from 50%
     - at most 2%
     - 1.01%
     - 1.50%
     - 0.80%
     - 0.11%
   * - quad_swing, smallest output, share of vdd
     - at least 90%
     - 103.5%
     - 101.4%
     - 103.1%
     - 103.3%
   * - lo_supply, VCO and divider
     - at most 2.4 mA at typical
     - 2.24 mA
     - 2.02 mA
     - 1.95 mA
     - 2.42 mA
   * - quad_phase_code0, code 0, vtune 1.1 V (quad_wake)
     - at most 2 deg
     - 0.19 deg
     - 0.45 deg
     - 0.49 deg
     - 0.09 deg
   * - quad_duty_code0
     - at most 2%
     - 1.18%
     - 0.48%
     - 0.49%
     - 0.14%
   * - quad_swing_code0
     - at least 90%
     - 103.2%
     - 99.8%
     - 102.0%
     - 103.4%
   * - quad_wake, from the en edge
     - at most 110 ns
     - 24.9 ns
     - 39.3 ns
     - 23.1 ns
     - 18.1 ns
   * - quad_mismatch, ten samples at typical
     - at most 3 deg
     - 0.04 to 5.22 deg
     -
     -
     -

The rows at code 0 run in CI. The other end of the tuning range, code 7 at
vtune 0.1 V, the slowest clock, was run once outside CI on the same bench
(``signoff sim signoff/euclevelvco.toml quad_wake --corner C --at code=7
--at vt=0.1`` at each corner on commit 5f5477f), with the results of
Table 21a. lo_supply is judged at typical alone; at fast_cold the LO
generator draws up to 2.42 mA.

.. list-table:: Table 21a. LO generator at code 7, vtune 0.1 V (quad_wake, outside CI)
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Limit of the code-0 row
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Quadrature error
     - at most 2 deg
     - 0.11 deg
     - 0.37 deg
     - 0.41 deg
     - 0.07 deg
   * - Worst output's duty from 50%
     - at most 2%
     - 0.94%
     - 1.96%
     - 1.49%
     - 0.09%
   * - Smallest output swing
     - at least 90%
     - 103.4%
     - 102.0%
     - 103.6%
     - 103.3%
   * - Wake-up, from the en edge
     - at most 110 ns
     - 29.8 ns
     - 54.0 ns
     - 26.5 ns
     - 18.5 ns
   * - LO generator supply
     -
     - 2.26 mA
     - 2.09 mA
     - 2.02 mA
     - 2.42 mA

At code 0 and typical the LO generator draws 2.15 mA in the same bench.
The divider takes 0.450 mA at typical in the osc bench (0.384 to 0.509 mA
over the corners), so the LO generator draws 2.24 mA against the VCO's
1.79 mA. quad_mismatch is missed: in three of the ten samples the
quadrature error exceeds 3 deg. The two buffers' rising edges lie -8.2 to
+6.1 ps from half a period apart in those samples, and each latch is
clocked by its own buffer, at about 0.6 deg a ps. Read from the same runs,
each buffer delays its tank node's zero crossing by 177 ps at typical,
nearly half a carrier period through its four stages, and mismatch moves
that delay by -8 to +8 ps. The replica that biases a buffer's three gain
stages is four fingers wide, because a one-finger replica's offset moves
all three stages' currents together; with one finger the same row read
0.62 to 6.68 deg (doc/attempts/quad_ratio_code0_3_latch_sizes.rst). The
row stays in signoff/pending until a clock stage that switches on the
crossing of the two clocks, or buffers with less skew, is in place
(doc/attempts/quad_mismatch_*).

The clocks and the four outputs over the last 3 ns of osc at typical are
shown in Figure 7. Each output rises more slowly than it falls, because
its inverter is skewed to offset the latch's regeneration.

.. figure:: quadrature.png

   Figure 7. Buffer clocks and the divider's I and Q at typical (make plot-quad)

The Verilog-A model holds the divider as a second module, vco_divider_model,
in continuous time: each latch is one state that its clock's weight drives
toward its data and that regenerates through a tanh, and each output is
pulled to vdd or vss through an output resistance from that state. With
``make quadrature`` the model's LO generator and the transistors' run at
code 4, vtune 0.6 V and typical, as recorded in doc/quadrature_model.txt
(divider of commit 7ce250e, extracted). Both divide by two, I at 1219.8
and 1221.0 MHz. The model's quadrature error is 0.009 deg against the
transistors' 0.139 deg, and its outputs' duty is 49.98 to 50.01% against
48.97 to 49.00%. Its clock pins take 14.3 fF, as the transistors' do at
typical and 2.44 GHz. The model's divider parameters are design values at
typical and are not yet fitted at each corner.


18. Open items
==============

Every row of the specification is met at every corner in the CI runs on
5c60a12, acf9e0f and 5f5477f, and so is every project row but
quad_mismatch. The items that stay open are listed in
signoff/pending, which CI prints, and in Table 22.

.. list-table:: Table 22. Open items
   :header-rows: 1
   :widths: 22 40 38

   * - Item
     - Best figure
     - Reason
   * - tail_ratio (stretch goal, aim 0.6)
     - 1.04: 0.540 mA regulated at fast_cold over 0.520 mA of least fixed
       tail at slow_hot (CI run on 5c60a12)
     - The tank's Rp rises with f squared at fast_cold, so the regulated
       tail there cannot fall far below the fixed tail that slow_hot
       needs; the design review (R5) puts the ratio at 0.68 or more with
       this inductor model. The locked goal has no bound, so signoff
       records the ratio without judging it.
   * - crossing_core_ac
     - Small-signal figures of core_ac at the crossing ff, 1.08 V, 85 C
       and every other bench at the three crossings ran
     - The large-signal point of the core_ac bench stops at its first
       step (timestep too small) on the extracted core at that crossing.
       Three attempts are recorded in doc/attempts/core_ac_*.
   * - quad_mismatch (project row)
     - 0.04 to 5.22 deg in ten samples at typical, three over 3 deg (CI
       run on 5f5477f)
     - Under mismatch the buffers' rising edges lie up to 8.2 ps from
       half a period apart, and each latch is clocked by its own buffer.
       A clock stage that switches on the crossing of clkp and clkn, or
       buffers with less skew, is needed (doc/attempts/quad_mismatch_*).
   * - divider_cpu (expected figure)
     - About 18 CPU minutes by bench: the divider inside the 34 osc runs,
       quad_wake at four corners, vco_quad at slow_bcs and the divider's
       configuration
     - The extracted divider lengthens each of the 34 osc runs by about
       10 CPU seconds, quad_wake takes about 6 minutes, vco_quad 2 and the
       divider's configuration 5; under 10 minutes was expected. The whole
       CI runs on 5f5477f and a580495 took 141.1 and 164.8 CPU minutes
       (doc/ci_time.rst, section 12).
   * - divider_current (expected figure)
     - 0.451 mA at typical and 2.44 GHz, divider alone on its extraction,
       clocked by the buffers
     - The latches' write fight and the output inverters' crowbar current
       at the sizes that divide on the buffers' edges at ss, 1.08 V and
       -40 C; 0.4 mA was expected.

The model's start-up settling differs from the transistors' by more than
20% at slow_cold and fast_cold in the release's records, and by 25% at
typical on this core. No row judges it, and it is
listed here as a known limit of the model.

19. Sign-off runs
=================

The CI run on commit 5f5477f, ``bash .ci/run`` in a fresh clone with the
shared folder beside it and an empty HOME, ended with SIGNOFF OPEN for
euclevelvco (37 of 38 specification and project items met, quad_mismatch
open on the pending list, 3 of 3 planted faults, the lock check), SIGNOFF
PASS for vco_core, SIGNOFF PASS for vco_divider (DRC, LVS, extraction,
quad_divides, clock_load, divider_off_current and its fault) and SIGNOFF
PASS for vco_quad (quad_ratio_code0 at slow_bcs). pytest ran 206 cases,
all passed. It took 30.4 minutes and 141.1 CPU minutes (8413.2 s user and
51.9 s system), within the budget of 180 CPU minutes (doc/ci_time.rst,
section 12). The same run on commit a580495, after changes to documents
and a refactor of measure.duty_pct that reads every figure as before, gave
the same spec/values.csv in all four configurations in 36.9 minutes and
164.8 CPU minutes. Sections 4, 15 and 17 quote its figures. The paragraphs below
describe the earlier runs.

The CI run on commit 8f022ab, ``bash .ci/run`` in a fresh clone with the
shared folder beside it and an empty HOME, ended with SIGNOFF OPEN for
euclevelvco (37 of 38 specification and project items met, quad_mismatch
open on the pending list, 3 of 3 planted faults, the lock check), SIGNOFF
PASS for vco_core and SIGNOFF PASS for vco_divider (DRC, LVS, extraction,
quad_divides, clock_load, divider_off_current and its fault). pytest ran
201 cases, all passed. It took 29.5 minutes and 161.6 CPU minutes, within
the budget of 180 CPU minutes (doc/ci_time.rst, section 11). Its figures
were those of ``make signoff`` on commit 86680aa to the last digit of
spec/values.csv.

The CI run on commit acf9e0f, ``bash .ci/run`` in a fresh clone with the
shared folder beside it and an empty HOME, ended with SIGNOFF PASS for
euclevelvco (29 of 29 specification items, 3 of 3 planted faults, the
lock check) and for vco_core (DRC, LVS, extraction, core_band and its
layout fault). It took 22.9 minutes and 139.4 CPU minutes, within CI's
budget of 180 CPU minutes for a two-core machine and its aim of 150
(doc/ci_time.rst, sections 9 and 10). The CI run on commit 5c60a12, with
the longer benches, gave the same figures but for the step and wake rows
and the model's fourth and fifth digits, and took 29.4 minutes and 200.0 CPU minutes. The release run below was
made before the changes of sections 14 and 15.


``signoff run signoff/euclevelvco.toml --release`` was run once, on commit
9867568, in the working tree, beside other simulations. It ended with
SIGNOFF PASS: 20 of 20 specification items and 2 of 2 planted faults
passed, the lock check passed, and it printed tail_ratio = 1.0206. Its
printout is kept in release.txt. The configuration vco_core was not part of
that run. CI on commit b5d5e53, in a fresh clone with an empty HOME, gave
SIGNOFF PASS for both configurations with the same figures, and took 2145 s
on 8 cores against the 30 minutes that CI aims at.
