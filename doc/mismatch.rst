.. ----------------------------------------------------------------------
.. mismatch.rst    amplitude spread from detector and OTA offset
.. ----------------------------------------------------------------------

===============================
euclevelvco: amplitude mismatch
===============================

The amplitude loop holds the detector's rectified shift at the setpoint,
S(A/2) = iset * Rset. An offset at the detector outputs or the OTA inputs
therefore moves the differential peak amplitude by 2/slope times its size,
where the slope is that of det - rep against the amplitude per side. The
first cut had a slope of 0.56, so each millivolt of offset moved the
amplitude by 3.6 mV, and its sigma of 20.6 mV over 30 samples left the
250 to 350 mV window at mean +- 3 sigma. The target is a sigma of at most
10 mV at typical.

Sections 1 to 5 give the detector work, whose figures are from ``signoff
sim`` on schematics with the first cut's pair, tuning and buffer. Section 6
gives the same figures on the finished circuit, with the core drawn and
extracted. The printed report of the 30-sample runs at slow_hot and
fast_cold is kept beside this document in mismatch_corners.txt, written by
``make mismatch``.

1. Sizes
========

The devices that set the offset were resized as listed in Table 1. The
OTA is unchanged. The replica's eight sink units raise the detector's
supply current from 122 to 191 uA, and the whole circuit's from 1.19 to
1.25 mA at typical.

.. list-table:: Table 1. Detector sizes
   :header-rows: 1
   :widths: 34 33 33

   * - Device
     - First cut
     - Now
   * - Followers XMfp, XMfn
     - 4u/0.13u, 1 finger
     - 12u/0.26u, 2 fingers
   * - Replica XMfr
     - 4u/0.13u, 1 finger
     - 48u/0.26u, 8 fingers
   * - Replica sink (2u/0.25u over 0.5u/1u units)
     - 1 unit
     - 8 units, twice the followers' density
   * - Coupling MIM Cc, each side
     - 86 fF
     - 0.19 pF
   * - Gate resistor Rg, each side
     - 23 kohm
     - 23 kohm
   * - Replica gate MIM Cr
     - 100 fF
     - 0.74 pF
   * - Replica gate resistor
     - 20.0 kohm (Rg less Rset)
     - 0.92 kohm (Rg/4 less Rset)
   * - Rset, Rbot
     - 2.95 kohm, 30.9 kohm
     - 4.83 kohm, 24 kohm
   * - Replica hold capacitor
     - 0.18 pF
     - 2.26 pF

2. Matching data
================

The hand figures use the kit's ngspice mismatch parameters for the
low-voltage MOS (the ``sg13g2_lv_nmos_*_mm`` and ``sg13g2_lv_pmos_*_mm``
parameters that the ``mos_tt_mismatch`` library section loads) and those
of rppd and cap_cmim in the kit's resistor and capacitor mismatch models.
Each sigma in Table 2 is per device.

.. list-table:: Table 2. Matching data of the kit
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - sg13_lv_nmos
     - sg13_lv_pmos
     - Note
   * - Threshold
     - 3.9 mV um / sqrt(WL)
     - 2.2 mV um / sqrt(WL)
     - delvto_mm
   * - Current factor
     - 0.5% um / sqrt(WL)
     - 0.33% um / sqrt(WL)
     - factuo_mm
   * - Width
     - 4 nm
     - 4 nm
     - dw_mm, not scaled by area
   * - Length
     - 2 nm
     - 2 nm
     - dl_mm, not scaled by area

rppd has a sheet sigma of 1.5% scaled by the square root of its area in
square microns, 0.35% for Rset. The cap_cmim area draw is a single
parameter of the whole netlist, so MIM capacitors do not mismatch against
each other in simulation.

The length draw is large at short channels. At 9 uA, a 2 nm longer
device moves its Vgs by 1.65 mV at 4u/0.13u, by 0.45 mV at 8u/0.26u and
by 0.06 mV at 16u/0.5u (operating point at typical, one device each). At
0.13u it alone left a floor of 2.0 mV under the follower and replica
offset, whatever the width.

3. Offset by device
===================

The loop_offset bench drives both tank nodes with 150 mV per side through
360 ohm, loads det and rep with the OTA, and splits det - rep at the
operating point into the parts of Table 3. The OTA's own offset is found
on the same draw by a DC sweep of a source between det and its input, at
ctrl = 0.40 V. Each bench figure is the sigma over 30 samples of
``signoff sim signoff/euclevelvco.toml loop_offset --corner typical
--samples 30``.

.. list-table:: Table 3. Offset sigma by part, typical
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Part (bench figure)
     - Hand, first cut
     - Bench, first cut
     - Hand, now
     - Bench, now
   * - Follower and replica threshold (vt_part_mv)
     - 6.9 mV
     - 6.0 mV
     - 2.0 mV
     - 2.03 mV
   * - Sink ratio (sink_part_mv)
     - 1.1 mV
     - 1.3 mV
     - 0.6 mV
     - 0.58 mV
   * - Setpoint resistor (setpoint_mv)
     - 0.27 mV
     - 0.29 mV
     - 0.34 mV
     - 0.37 mV
   * - Other follower terms (rest_mv)
     -
     - 0.39 mV
     -
     - 0.61 mV
   * - OTA, pair part (ota_pair_mv)
     - 0.70 mV
     - 0.53 mV
     - 0.70 mV
     - 0.53 mV
   * - OTA, mirror part (ota_mirror_mv)
     - 0.73 mV
     - 0.86 mV
     - 0.73 mV
     - 0.86 mV
   * - OTA, total (ota_offset_mv)
     -
     - 0.92 mV
     -
     - 0.91 mV
   * - Loop, input-referred (loop_offset_mv)
     -
     - 5.9 mV
     -
     - 2.13 mV
   * - Slope at 150 mV (slope_150)
     -
     - 0.56
     -
     - 0.61
   * - Predicted amplitude (predicted_amplitude_mv)
     -
     - 21.1 mV
     -
     - 6.96 mV

The hand figures take the threshold sigma of Table 2, with det following
the mean of the two followers, and add the length draw at the sensitivity
given in section 2. The sink ratio uses the first cut's measured unit
sigma of 1.9% over the follower's gm/Id (21 before, 26 now). The followers
and the replica carried almost all of the first cut's offset. Their split
against each other (follower_split_mv, 7.7 mV before) does not enter the
amplitude to first order.

4. Amplitude spread
===================

The regulated amplitude over 30 fixed-seed samples of the osc bench is
given in Table 4. Mean +- 3 sigma is what the project row
amplitude_mismatch_30 judges.

.. list-table:: Table 4. Regulated amplitude, 30 samples
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Nominal
     - Mean
     - Sigma
     - Range
     - Mean +- 3 sigma
   * - typical, first cut
     - 305.1 mV
     - 304.9 mV
     - 20.6 mV
     - 265.9 to 345.2 mV
     - 243.0 to 366.8 mV
   * - typical
     - 299.7 mV
     - 299.2 mV
     - 7.25 mV
     - 286.8 to 311.2 mV
     - 277.5 to 321.0 mV
   * - slow_hot
     - 318.7 mV
     - 318.2 mV
     - 7.06 mV
     - 307.0 to 330.2 mV
     - 297.0 to 339.4 mV
   * - fast_cold
     - 278.3 mV
     - 277.7 mV
     - 7.20 mV
     - 264.4 to 289.9 mV
     - 256.1 to 299.3 mV

The followers now run deeper in weak inversion (gm/Id 26 against 21.6),
which makes the detector steeper but lets its rectified shift fall with
temperature. The replica therefore runs at twice the followers' current
density, and its Vgs step of nVT ln 2 (about 23 mV at 27 C), carried by
Rset, takes up most of that fall. The nominal corners are listed in
Table 5. slow_cold is from ``signoff sim signoff/euclevelvco.toml osc
--corner slow_cold``, the others from the runs of Table 4. fast_cold keeps
the least margin, 6 mV at mean - 3 sigma.

.. list-table:: Table 5. Nominal regulated amplitude at the corners
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - First cut
     - Now
     - Frequency now
   * - typical
     - 305.1 mV
     - 299.7 mV
     - 2404.2 MHz
   * - slow_hot
     - 316.8 mV
     - 318.7 mV
     - 2398.2 MHz
   * - slow_cold
     -
     - 303.7 mV
     - 2420.5 MHz
   * - fast_cold
     - 291.2 mV
     - 278.3 mV
     - 2434.8 MHz

5. Tank load and loop dynamics
==============================

The larger follower gates add capacitance to each tank node through the
coupling MIM. Rg stays at 23 kohm, so the parallel resistance across the
tank does not fall. The detector's figures at typical
(``signoff sim signoff/euclevelvco.toml detector_tran --corner typical``
and ``... detector_steps --corner typical``) are given in Table 6.

.. list-table:: Table 6. Detector load and response, typical
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - First cut
     - Now
   * - tank_load_ff, each tank node
     - 7.2 fF
     - 16.9 fF
   * - tank_load_kohm, each tank node
     - 30.3 kohm
     - 33.2 kohm
   * - Gate time constant Rg(Cc + Cg)
     - 2.2 ns
     - 4.7 ns
   * - slope_150
     - 0.56
     - 0.62
   * - s150_mv
     - 50.8 mV
     - 60.1 mV
   * - Supply ramp, largest det - rep deviation
     - 5.2 mV
     - 46.5 mV
   * - Supply ramp, settle within 5 mV
     - 11.2 ns
     - 10.0 ns
   * - Supply ramp, time with rep above 0.4 V
     - 8.5 ns
     - 37.1 ns
   * - Setpoint step, settle to 2%
     - 11.2 ns
     - 16.8 ns

A supply ramp now moves det - rep by up to 46.5 mV, but the difference
is back within 5 mV of its final value 10 ns after the ramp, as in the
first cut. The added 9.7 fF on each tank node (4.8 fF across the tank)
follows from the gate area: 3.1 um2 per follower, with Cc at ten
times the gate for a coupling ratio near 0.92. It lowers the frequency at
typical, code 4 and vtune 0.6 V from 2409.7 to 2404.2 MHz, and the fixed
MIM can give it back. The loop's start-up and step figures with the
slower gate network are listed in Table 7.

.. list-table:: Table 7. Start-up and step, nominal
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - startup settle
     - startup overshoot
     - startup ripple
     - step settle
     - step overshoot
     - step moves
   * - typical
     - 31.8 ns
     - 0.47%
     - 0.31%
     - 38.7 ns
     - 0.20%
     - 7.8%
   * - slow_hot
     - 53.6 ns
     - 1.74%
     - 0.96%
     - 50.6 ns
     - 1.00%
     - 7.9%
   * - fast_cold
     - 18.4 ns
     - 1.12%
     - 0.26%
     - 32.2 ns
     - 0.36%
     - 7.4%

Each figure is from ``signoff sim signoff/euclevelvco.toml startup`` or
``... step`` at its corner, and the step columns give the worse of the up
and down steps, except step moves, which gives the lesser. The first cut
settled in 31.5 and 49.3 ns after start-up and in 37.8 and 51.0 ns after a
step, at typical and slow_hot. A step now moves the amplitude by about
8%. Rset carries the replica's Vgs step, so a 10% change of iset moves a
setpoint of about 98 mV. The step ceiling margin is 223 mV
at slow_hot, its lowest. buffer_start still missed at slow_hot (152 ns)
with the first cut's buffer, which was redesigned after this work.

6. On the extracted core
========================

With the core drawn and extracted, the buffer redesigned and the fixed
MIM re-trimmed, the regulated amplitude over 30 fixed-seed samples is
given in Table 8. typical is from the row amplitude_mismatch_30 in the
``signoff run`` that .ci/run made on commit 386aaaa, which prints mean
+- 3 sigma. slow_hot and fast_cold are from ``make mismatch`` on the same
circuit (mismatch_corners.txt). Every sample and every mean +- 3 sigma
lies inside 250 to 350 mV, and fast_cold keeps the least margin, 13.6 mV
at mean - 3 sigma.

.. list-table:: Table 8. Regulated amplitude, 30 samples, extracted core
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Nominal
     - Mean
     - Sigma
     - Range
     - Mean +- 3 sigma
   * - typical
     - 303.4 mV
     - 302.5 mV
     - 6.0 mV
     -
     - 284.5 to 320.5 mV
   * - slow_hot
     - 319.9 mV
     - 319.1 mV
     - 5.69 mV
     - 308.4 to 332.8 mV
     - 302.0 to 336.2 mV
   * - fast_cold
     - 283.0 mV
     - 282.1 mV
     - 6.15 mV
     - 270.2 to 296.9 mV
     - 263.6 to 300.5 mV
