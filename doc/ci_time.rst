.. ----------------------------------------------------------------------
.. ci_time.rst    CPU time of CI, by bench, before and after the cuts
.. ----------------------------------------------------------------------

================================
euclevelvco: CPU time of CI
================================

A clean-clone CI run of the release took 242 CPU minutes (user plus system
time of ``bash .ci/run``). CI must stay at or under 180 CPU minutes and aims
at 150, with the new rows of the next step (start-up at two more codes, the
wake-up and power-down benches) adding about 40 to 60 minutes. The benches
below were shortened where the same figure comes from less simulation. No
row, limit or gate was changed, and the start-up and step windows are
those of the definitions in the architecture (section 5, Benches and
rows). .ci/run now prints its own CPU time at its end, beside the stage
times.

1. CPU by bench
===============

Table 1 gives each bench's CPU per run at typical, its number of runs in
a whole CI run (Table 2) and its share of that run, before and after the
cuts. The "before" runs use the decks of commit e47c2a3 and the "after"
runs those of the commit that brings this record. The last column gives
the bench's figure from the same two runs.

.. list-table:: Table 1. CPU per run (s) and per CI run (min)
   :header-rows: 1
   :widths: 12 8 8 9 9 9 9 36

   * - Bench
     - Runs
     - Runs after
     - s per run
     - s after
     - min in CI
     - min after
     - Figure at typical, before and after
   * - osc
     - 34
     - 38
     - 81.4
     - 50.5
     - 46.1
     - 32.0
     - amplitude_mv 303.402 and 303.411
   * - startup
     - 4
     - 4
     - 91.6
     - 91.6
     - 6.1
     - 6.1
     - not changed
   * - step
     - 8
     - 4
     - 234.0
     - 234.0
     - 31.2
     - 15.6
     - not changed
   * - band
     - 4
     - 4
     - 711.9
     - 509.5
     - 47.5
     - 34.0
     - margin_mhz 23.110 and 23.255
   * - core_band
     - 4
     - 4
     - 530.6
     - 179.3
     - 35.4
     - 12.0
     - margin_mhz 24.358 and 24.333
   * - noise
     - 4
     - 4
     - 93.0
     - 46.8
     - 6.2
     - 3.1
     - pn_1mhz_dbc -114.383 and -114.384
   * - fixedleg
     - 2
     - 2
     - 85.6
     - 47.5
     - 2.9
     - 1.6
     - amplitude_mv 208.583 and 208.582 (fast_cold)
   * - fixedtail
     - 1
     - 1
     - 408.9
     - 167.4
     - 6.8
     - 2.8
     - tail_ma 0.5174 and 0.5156 (slow_hot)
   * - model
     - 4
     - 4
     - 340.5
     - 142.1
     - 22.7
     - 9.5
     - model_agreement 1.34858 and 1.34437%
   * - model_alone
     - 8
     - 8
     - 75.8
     - 64.9
     - 10.1
     - 8.7
     - model_window 307.493 and 307.481 mV
   * - all
     -
     -
     -
     -
     - 214.9
     - 125.4
     -

Each bench was run alone with ``/usr/bin/time signoff sim CONFIG BENCH
--corner typical`` (``--samples 0`` for osc), at most two runs at a time,
and its user plus system time taken as the cost of one run. fixedleg and
fixedtail were timed at the corners where their rows are judged. A whole
``signoff run`` was not made for this table. The benches add up to 214.9
minutes before and 125.4 minutes after, 89.5 minutes less. The 27.1
minutes between 214.9 and the measured 242 are the set-up, the layout and
its checks, extraction, pytest and the layout fault, and the load of other
simulations on the machine during that run. The new rows and the CPU of a
whole CI run with them are given in section 6.

At slow_hot, slow_cold and fast_cold one osc run took 79.7, 83.2 and
117.5 s before and 50.9, 52.5 and 63.5 s after. The table keeps the
typical figure, as 30 of the 34 osc runs are at typical.

2. Runs in CI
=============

.. list-table:: Table 2. Runs of each bench in a whole CI run
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Before
     - After
   * - osc
     - 4 corners and 30 samples at typical (the 10-sample row reuses 10 of
       them), 34 runs
     - the same 34, and 4 more for the swapped-OTA fault, 38 runs
   * - step
     - 4 corners and 4 for the swapped-OTA fault, 8 runs
     - 4 corners, 4 runs
   * - fixedleg
     - fast_cold and slow_hot, 2 runs
     - unchanged
   * - fixedtail
     - slow_hot, 1 run of 7 points
     - unchanged
   * - model_alone
     - 4 corners and 4 for the setpoint resistor fault, 8 runs
     - unchanged
   * - every other bench
     - 4 corners
     - unchanged

3. What changed
===============

.. list-table:: Table 3. Cuts
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Change
   * - osc
     - A new deck, bench/osc_preset.sp. ctrl is held near its regulated
       value until 10 ns and let go over 1 ns, det is held at rep for the
       operating point, and a 0.22 pC kick puts the tank near its final
       amplitude. The run is 90 ns in place of 150 ns, and the amplitude is
       still the mean of the envelope over the last 20 ns. The preset value
       follows vdd and temperature, 0.384 V - 0.46 (vdd - 1.2 V) + 0.3 mV/K
       (T - 27 C), which fits the release run's regulated ctrl at the four
       corners within 3 mV. The model bench keeps bench/osc.sp, which starts
       from the operating point, for the model and for the transistors
       beside it, because an .ic cannot reach the Verilog-A model's internal
       ctrl node.
   * - swapped-OTA fault
     - Aimed at the row oscillation on osc in place of step_moves on the
       422 ns step deck. Its four reruns now cost 4.3 minutes in place of
       15.6.
   * - band
     - Each of the 16 points holds ctrl at the osc preset less 19 mV per volt
       of vtune until 5 ns, holds det at rep for the operating point and
       starts from a 0.22 pC kick, and runs 30 ns in place of 40 ns at 3 ps
       steps. The frequency is still read over the last 5 ns.
   * - core_band
     - Each point runs 15 ns in place of 40 ns. The core bench holds ctrl
       through its own source, so there is no loop to settle.
   * - noise
     - The osc preset for its transient, switched off before the operating
       point of .ac and .noise, and 80 ns in place of 150 ns.
   * - fixedleg
     - 80 ns in place of 150 ns.
   * - fixedtail
     - Each bisection point runs 40 ns in place of 100 ns.

The band benches keep their 3 ps steps, and the step and start-up benches
are not changed, since their windows are set by the
definitions of the start-up and step figures.

4. Same figure from the shorter runs
====================================

Table 4 sets each figure of a shortened bench beside the longer run's, at
typical and at the corner where its row has least margin, both from the same
corner. The resolution is what the longer run itself can tell apart. For the
amplitude it is 0.1 mV, the effect of the 6 ps step that these benches
already accept. For the currents it is about 0.5%, since the 20 ns mean of
the tail current wanders between 0.513 and 0.518 mA over the windows of
one settled 100 ns fixedtail point at slow_hot, and between 0.576 and
0.582 mA over those of a 150 ns osc run at typical with ctrl preset for the
operating point. For the band margin it is about
0.3 MHz, as points of codes 4 and 5 held for 100 ns at typical and
slow_hot read 0.02 to 0.29 MHz away from the release deck's 40 ns points.

.. list-table:: Table 4. Figures of the longer and the shorter runs
   :header-rows: 1
   :widths: 16 14 30 20 20

   * - Bench
     - Corner
     - Figure
     - Before (e47c2a3)
     - After
   * - osc
     - typical
     - amplitude_mv
     - 303.402
     - 303.411
   * - osc
     - typical
     - supply_ma, tail_ma
     - 1.5851, 0.5802
     - 1.5830, 0.5775
   * - osc
     - slow_hot (least margin, oscillation)
     - amplitude_mv
     - 319.904
     - 319.909
   * - osc
     - slow_cold
     - amplitude_mv
     - 303.224
     - 303.226
   * - osc
     - fast_cold
     - amplitude_mv, tail_ma
     - 283.020, 0.5281
     - 283.016, 0.5283
   * - osc, 10 samples
     - typical
     - amplitude_mv, range
     - 291.12 to 317.01
     - 291.15 to 317.01
   * - band
     - typical
     - margin_mhz
     - 23.110 (23.36 with points of 100 ns)
     - 23.255
   * - band
     - slow_hot (least margin)
     - margin_mhz
     - 16.795 (16.65 with points of 100 ns)
     - 16.681
   * - core_band
     - typical
     - margin_mhz
     - 24.358
     - 24.333
   * - core_band
     - slow_hot (least margin)
     - margin_mhz
     - 19.884
     - 19.896
   * - noise
     - typical
     - pn_1mhz_dbc
     - -114.383
     - -114.384
   * - noise
     - slow_hot (least margin)
     - pn_1mhz_dbc
     - -113.982
     - -113.983
   * - fixedleg
     - fast_cold (fixed_leg_alone)
     - amplitude_mv
     - 208.583
     - 208.582
   * - fixedleg
     - slow_hot (fixed_leg_growth)
     - growth_tau_ns, amplitude_mv
     - 4.96088, 140.777
     - 4.96088, 140.776
   * - fixedtail
     - slow_hot
     - ibias_ua, amplitude_mv, tail_ma
     - 17.11, 253.8, 0.5174
     - 17.11, 253.8, 0.5156

Sample by sample, the ten osc samples at typical moved by -0.004 to +0.047
mV, the largest at sample 2 (297.124 and 297.171 mV). The band margins of
the shorter deck at the other corners are 22.075 MHz at slow_cold and
27.584 MHz at fast_cold, against 22.1 and 27.5 MHz in the release run.

The swapped-OTA fault was checked with one osc run at each corner on a
copy of the project with the patch applied. The row oscillation failed at
all four, at 1101.3 mV (typical), 425.2 mV (slow_hot), 1280.6 mV
(slow_cold) and 1827.5 mV (fast_cold). det sits a little above rep when
the bench lets go of ctrl, so the swapped loop drives ctrl up.

5. Tried and not kept
=====================

A preset of ctrl for the operating point alone settled osc no sooner than
the start from the operating point. det starts 20 to 36 mV below rep, the
OTA lifts ctrl by 14 to 21 mV in the first 10 ns, and the loop's time
constant of about 9 ns at typical and 13 ns at slow_hot then sets the
rest. Holding ctrl through the first 10 ns removes that kick. A bench
negative capacitance of 1 pF on ctrl to speed the loop over the first
30 ns made it ring and settle later, and 1.4 pF made it diverge. In the
band deck, holding ctrl for 10 ns read further from the 100 ns points than
holding it for 5 ns, and a preset term in the bank code helped slow_hot
but moved typical away.

6. Model benches
================

The model bench no longer runs the transistors' 310 ns start-up and step
deck. Its only row, model_agreement, judges the regulated amplitude from
the osc runs, and the start-up and step comparison with the transistors
stays in the envelopes record of make records. At typical the bench took
329.6 CPU seconds before and 142.1 after, and model_agreement read
1.34858% and 1.34437% on an identical fitted card. The OTA block deck of
the model no longer ends with an operating point, an AC sweep and a
150 ns slew transient, none of which the fit reads, so it takes 8.9 CPU
seconds instead of 21.2 in model, model_alone and the planted fault at
every corner, with a byte-identical fitted card. Merging model_alone into
the model bench was measured and not done: the planted fault would then
rerun the transistor osc run, about 13 CPU seconds more per corner. The
transistor side of the model bench now runs bench/osc_preset.sp, 90 ns in
place of 150 ns.

7. On the new core
==================

The core then changed (common-mode MIMs, fixed-leg units switched by the
bank bits), so the preset of ctrl was fitted again to the regulated ctrl
at code 4 of ``signoff sim`` runs of bench/osc.sp at the four corners:
0.387 V at typical, 0.471 V at slow_hot, 0.433 V at slow_cold and 0.312 V
at fast_cold. The preset now reads 0.387 V - 0.549 (vdd - 1.2 V) + 0.3 mV/K
(T - 27 C). Table 5 sets the osc amplitude of the preset deck, from the CI
run on commit 5c60a12, beside the 150 ns deck from the operating point, from
``signoff sim signoff/euclevelvco.toml osc --samples 0`` runs of the same
circuit at each corner.

.. list-table:: Table 5. osc on the new core, 150 ns from the operating point and 90 ns from the preset
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - bench/osc.sp, 150 ns
     - bench/osc_preset.sp, 90 ns
     - Difference
   * - typical
     - 305.87 mV
     - 305.87 mV
     - -0.01 mV
   * - slow_hot
     - 329.45 mV
     - 329.34 mV
     - -0.11 mV
   * - slow_cold
     - 320.76 mV
     - 320.76 mV
     - 0.00 mV
   * - fast_cold
     - 282.76 mV
     - 282.74 mV
     - -0.02 mV

With the first preset value slow_hot read 328.93 mV, 0.52 mV low. The
band, core_band, noise, fixedleg and fixedtail cuts were not checked again
against their longer decks on the new core.

8. The CI run
=============

The clean-clone CI run on commit 5c60a12 (``HOME=$(mktemp -d) /usr/bin/time
-v bash .ci/run`` in a fresh clone with the shared folder beside it, with
nothing else on the machine) took 29.4 minutes on 8 cores and 200.0 CPU
minutes (11939.6 s user and 58.6 s system), as .ci/run printed. It ended
with SIGNOFF PASS for both configurations. The new rows of this step run
twelve more start-up runs, the wake bench (about 4.5 CPU minutes a corner),
the powerdown bench and its fault (about 10 s a corner each), a fixed-leg
run at code 0 beside a regulated one at fast_cold and the model's ripple
bench. The budget of 180 CPU minutes is missed by 20 minutes, and the item
stands in signoff/pending. The largest items left are the band bench
(16 points of 30 ns at 3 ps steps at each corner), the 38 osc runs, the 12
start-up runs, the wake bench and the step bench.
