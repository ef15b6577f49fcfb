.. ----------------------------------------------------------------------
.. ci_time.rst    CPU time of CI, by bench, before and after the cuts
.. ----------------------------------------------------------------------

================================
euclevelvco: CPU time of CI
================================

A clean-clone CI run of the release took 242 CPU minutes (user plus system
time of ``bash .ci/run``). CI must stay at or under 180 CPU minutes and aims
at 150. Two rounds of cuts took it to 139.4 CPU minutes with every row of
the step that added the code ends, power-down and wake-up (section 10).
The benches were shortened where the same figure comes from less
simulation. No row, limit, gate or fault was changed, and the start-up and
step windows are those of the definitions in the architecture (section 5,
Benches and rows). .ci/run prints its own CPU time at its end, beside the
stage times. Sections 1 to 8 record the first round and sections 9 and 10
the second.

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

9. Second round of cuts
=======================

The second round takes the rest of the budget from the band benches, the
model's block decks, and the step and wake benches. No row, limit, gate or
fault changed. Table 6 gives each cut's CPU per run, from ``/usr/bin/time
signoff sim CONFIG BENCH --corner C`` before and after on the same machine,
with at most eight simulations running on its eight cores.

.. list-table:: Table 6. CPU per run (s), before and after the second round
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - band
     - 509.5 and 155.7
     - 156.0
     - 158.8
     - 224.3
   * - core_band
     - 179.3 and 53.8
     - 53.6
     - 54.3
     - 80.0
   * - model
     - 166.0 and 120.0
     - 151.1 and 119.6
     - 154.9 and 126.3
     - 168.9 and 142.2
   * - model_alone
     - 106.0 and 66.3
     - 92.7 and 63.4
     - 105.2 and 67.6
     - 96.4 and 67.2
   * - step
     - 270.9 and 241.2
     - 262.2 and 227.7
     - 269.6 and 237.8
     - 320.5 and 289.2
   * - wake
     - 294.8 and 279.7
     - 286.9 and 265.2
     - 291.9 and 279.1
     - 325.4 and 353.7

The band "before" figures are from section 1 (typical, all sixteen
points); the band and core_band runs at the other corners now run four or
six points in place of sixteen. Single runs on a shared machine vary by
about 3 s.

9.1 Band search
---------------

band and core_band ran all eight codes at both vtune ends, sixteen points
a corner, and the figure is the best code's margin. The frequency falls
with the code at both ends, so the low end's margin (2400 MHz less the
frequency at 0.1 V) grows with the code and the high end's (the frequency
at 1.1 V less 2485 MHz) shrinks, and the smaller of the two peaks at one
code. Each deck now starts at code 5, the best code at typical, steps
toward the end that limits, and stops at the first code whose limiting
end points the other way. Every code that it skips has a smaller margin
than one that it ran. The deck decides from ngspice's own measure of the
last ten periods; the post-processing measures every point as before and
fails unless the frequency falls with the code over the codes that ran
and the best code's neighbour toward its limiting end ran too (or both
ends lie within 1 MHz, where no neighbour can be better, since a code
moves the frequency by 29 to 61 MHz in the sweeps of Table 7). Each point
is the same simulation as before, so the margin is the same to the last
digit, as Table 7 shows.
``make records`` still runs every code (``--at sweep=1``) for the
transistor points on the model's tuning curves.

.. list-table:: Table 7. Band margins of all sixteen points and of the search
   :header-rows: 1
   :widths: 16 14 20 14 20 16

   * - Bench
     - Corner
     - All codes
     - Codes run
     - Search
     - Points
   * - band
     - typical
     - 25.7724 MHz, code 5
     - 5, 6
     - 25.7724 MHz, code 5
     - 4
   * - band
     - slow_hot
     - 17.9852 MHz, code 4
     - 5, 4
     - 17.9852 MHz, code 4
     - 4
   * - band
     - slow_cold
     - 22.0751 MHz, code 4
     - 5, 4
     - 22.0751 MHz, code 4
     - 4
   * - band
     - fast_cold
     - 30.6677 MHz, code 6
     - 5, 6, 7
     - 30.6677 MHz, code 6
     - 6
   * - core_band
     - typical
     - 26.378 MHz, code 5
     - 5, 6
     - 26.378 MHz, code 5
     - 4
   * - core_band
     - slow_hot
     - 22.929 MHz, code 4
     - 5, 4
     - 22.929 MHz, code 4
     - 4
   * - core_band
     - slow_cold
     - 25.367 MHz, code 4
     - 5, 4
     - 25.3671 MHz, code 4
     - 4
   * - core_band
     - fast_cold
     - 26.132 MHz, code 6
     - 5, 6, 7
     - 26.1317 MHz, code 6
     - 6

The band figures of all codes are those of a ``signoff run`` on commit
e3c7921 with the sixteen-point deck, the core_band figures those of
``signoff sim signoff/vco_core.toml core_band --at sweep=1`` runs of the
new deck. A first version kept the search in one file that both decks
included, but ngspice substitutes the control language's variables of an
included file while it reads the netlist, so the loop found none; each
deck now holds its own copy of the loop.

9.2 Model block decks
---------------------

The model's time went into its block decks, mostly into operating points,
and not into the model's own transients (under 2 s). The tank deck now
sets vtune and the bank code of its 47 points with ``alter`` in place of
``alterparam`` and ``reset``, which read the netlist and the kit's models
again at each point (about 0.45 s of 0.65 s). The tank, laws and OTA decks
skip ngspice's first direct Newton attempt at each operating point
(``.option noopiter``), which failed there and spent 100 iterations
before gmin stepping converged. The OTA's transfer sweep is a 5 mV sweep
with a 0.5 mV sweep about its balance point, and its sweeps stop one point
past what the fit reads. The fitted card is identical but for the OTA's
floor (vfloor, 13 to 100 nV) and a few parameters in their sixth or
seventh digit, as listed in Table 8.

.. list-table:: Table 8. The model's figures before and after
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - model_window (mV)
     - model_agreement (%)
     - Card parameters that moved
   * - typical
     - 310.481 and 310.481
     - 1.50937 and 1.50938
     - gbit0 1.0e-7, vfloor 1.2e-4 (relative)
   * - slow_hot
     - 334.230 and 334.230
     - 1.48546 and 1.48546
     - vfloor 8.2e-5
   * - slow_cold
     - 325.114 and 325.114
     - 1.35687 and 1.35688
     - gvar 5.3e-6, vvar 1.8e-7, wvar 9.5e-7, vfloor 2.3e-2
   * - fast_cold
     - 286.392 and 286.395
     - 1.29212 and 1.29312
     - vfloor 1.4e-2

The planted fault (setpoint resistor at half its width) still fails
model_window at typical: 566.965 mV after the cut and 566.971 mV before.
Steps of 100 ps in the power-up deck, 20 ps in the detector deck and
10 ps in the ripple deck were tried and not kept, because they moved
fitted parameters by 0.25% to 1.3%.

9.3 Step and wake from the preset
---------------------------------

The step bench started from all nodes at zero and stepped iset at 120 and
270 ns. It now starts from the preset of osc_preset.sp (ctrl held near its
regulated value until 10 ns, det held at rep for the operating point, a
0.22 pC kick) with the supply standing, steps at 70 and 220 ns, and ends at
372 ns in place of 422 ns. Each step keeps its 100 ns window and 50 ns
tail. The zero start had not reached regulation by its up step: over 100
to 120 ns the envelope lay 1.1, 4.7, 0.8 and 0.7 mV below regulation at
typical, slow_hot, slow_cold and fast_cold, more than the 3.1 mV settling
band at slow_hot. The preset start lies within 0.15 mV of regulation over
the 20 ns before its up step. The down step's figures are the same within
0.8 ns, 0.07 points and 0.01 mV, and the up step's differ by what the
unsettled start gave them, as Table 9 shows. The preset deck with the old
edges at slow_hot gave an up settle of 50.21 ns against 50.58 ns, so the
earlier edge itself changes nothing.

.. list-table:: Table 9. Step figures, zero start and preset start
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - up move (%)
     - 8.397 and 8.015
     - 9.689 and 8.105
     - 8.421 and 8.156
     - 7.785 and 7.589
   * - up settle (ns)
     - 38.33 and 38.41
     - 49.20 and 50.58
     - 32.16 and 32.00
     - 30.73 and 30.87
   * - up overshoot (%)
     - 0.486 and 0.546
     - 1.117 and 1.185
     - 0.692 and 0.899
     - 0.605 and 0.681
   * - down settle (ns)
     - 38.41 and 38.49
     - 50.26 and 51.02
     - 32.89 and 32.74
     - 31.10 and 31.03
   * - down overshoot (%)
     - 0.838 and 0.818
     - 1.702 and 1.649
     - 1.007 and 1.004
     - 0.985 and 1.021
   * - ceiling margin (mV)
     - 329.39 and 329.23
     - 254.52 and 254.11
     - 301.82 and 301.42
     - 376.43 and 376.40

The stale case of the wake bench now also starts from the preset, with
en falling at 60 ns and rising at 160 ns, 312 ns in place of 332 ns. From
the zero start the setpoint string still held det and rep about 50 mV
high when en fell at 80 ns, so the hold capacitors did not keep what
regulation leaves; from the preset they are 33 to 50 mV lower at every
corner. The wake figures are the same within 0.4 ns and 0.16 points, and
the stale amplitude within 0.16 mV but at slow_cold, where it is 0.49 mV
lower (311.16 against 311.65 mV) from the held state. This cut saves
little CPU: 13 to 22 s at three corners, while fast_cold took 17 to 28 s
more in two pairs of runs, with 5% fewer Newton iterations but more CPU
per iteration. It is kept because its stale case is now the one that
the definition asks for.

9.4 Cores of the sign-off
-------------------------

``make signoff`` ran both configurations side by side with eight cores
each, so up to sixteen simulations shared eight cores at the start. Each
drawn cell's configuration now takes one core and the whole circuit the
rest. Eight osc runs at typical side by side took 60.8 to 61.9 CPU
seconds each, against 66.6 s for one run on a nearly idle machine, so the
CPU time does not grow with the load, and this change only keeps the
machine from being oversubscribed.

10. The CI run of the second round
==================================

The clean-clone CI run on commit acf9e0f (``HOME=$(mktemp -d) /usr/bin/time
-v bash .ci/run`` in a fresh clone with the shared folder beside it) took
22.9 minutes on 8 cores and 139.4 CPU minutes (8316.3 s user and 47.2 s
system), as .ci/run printed, against 200.0 and 191.0 CPU minutes in the
two runs of section 8. It ended with SIGNOFF PASS for euclevelvco (29 of
29 specification items, 3 of 3 planted faults, the lock check) and for
vco_core, and pytest passed 160 cases. A band run at fast_cold, a few
minutes long, shared the machine with the run's first minutes. Table 10
gives the time of each bench in that run, read from the first and last
file times of its run folders. The whole circuit ran on seven cores and
the core on one, so the machine held at most eight or nine simulations at
once and a run's time is close to its CPU, except for core_band (below).

.. list-table:: Table 10. Bench time in the CI run on commit acf9e0f
   :header-rows: 1
   :widths: 20 16 22 22

   * - Bench
     - Runs
     - Minutes
     - Seconds per run
   * - osc
     - 34
     - 35.6
     - 62.8
   * - startup
     - 12
     - 22.1
     - 110.5
   * - wake
     - 4
     - 19.1
     - 286.8
   * - step
     - 4
     - 16.3
     - 244.6
   * - band
     - 4
     - 11.2
     - 168.3
   * - model
     - 4
     - 8.4
     - 126.4
   * - core_band (vco_core)
     - 4
     - 8.6
     - 129.7
   * - fixedleg
     - 3
     - 4.9
     - 98.8
   * - model_alone
     - 4
     - 4.2
     - 63.3
   * - noise
     - 4
     - 3.8
     - 57.0
   * - fixedtail
     - 1
     - 3.0
     - 180.5
   * - powerdown
     - 4
     - 0.2
     - 2.9

The planted faults reran osc, model_alone and powerdown at the four
corners in 139 s on up to seven cores. The core_band runs read 129.7 s
each by their file times against 53.6 to 80.0 CPU seconds in Table 6.
signoff ran them two at a time and wrote each pair's post-processing logs
when both were done, so that figure holds waiting time.
The largest items left are the 34 osc runs (30 of them mismatch samples),
the twelve start-up runs, whose window the definitions fix, and the wake
and step benches.

11. The divider's share
=======================

The divider adds three things to CI: its own configuration (DRC, LVS,
extraction, the divide bench at two clocks and four corners, and its
fault, which rebuilds the layout and reruns quad_divides), the divider
inside every osc run, and the quad_wake bench at four corners. The osc
bench drives the divider as the buffers' next stage, so the code-4 rows
and quad_mismatch come from the 34 osc runs that CI makes anyway, and only
code 0 has a deck of its own (design review, R23).

Measured alone at typical with ``/usr/bin/time``, an osc run with the
extracted divider took 77.6 CPU seconds against 61.8 s without it, and
quad_wake at fast_cold 138.8 s. The extracted divider holds 38 device
fingers, about an eighth of the whole circuit's, but its rail-to-rail
edges also shorten ngspice's steps. Over 34 osc runs that is about 9 CPU
minutes, and quad_wake adds about 8; the divider's configuration ran in
about 3 minutes on one core. ``make signoff`` on commit 86680aa took
167.9 CPU minutes (10019.8 s user and 54.3 s system) and 29.7 minutes on
8 cores, with up to four other simulations on the machine for part of
the time.

The clean-clone CI run on commit 8f022ab (``HOME=$(mktemp -d)
/usr/bin/time -v bash .ci/run``, with one other simulation on the machine
for its first minutes) took 161.6 CPU minutes (9641.1 s user and 55.1 s
system) and 29.5 minutes on 8 cores, against 139.4 CPU minutes on
acf9e0f. The divider therefore costs about 22 CPU minutes, within the
budget of 180 but over the 10 that were expected of it and over the aim of
150, and it stays on the pending list as divider_cpu. The largest shares
are the divider inside the 34 osc runs and the quad_wake bench.


12. The crossing's row and the buffer-clocked divider bench
===========================================================

The step that mended the divider at the crossing slow_bcs added the
configuration vco_quad (one quad_wake run at slow_bcs) and clocks the
divider's own bench from two of the IP's buffers, which settle for 10 ns
before the measured periods. The clean-clone CI run on commit 5f5477f
(``HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``, with nothing else on
the machine) took 141.1 CPU minutes (8413.2 s user and 51.9 s system) and
30.4 minutes on 8 cores.

By bench, in the same run: the divider's configuration took 44 s of DRC,
130 s of spec runs and 106 s for its fault on one core, vco_quad 109 s,
and the four quad_wake runs of euclevelvco 359 s by their run folders'
file times. Measured alone at typical with ``/usr/bin/time``, beside five
other simulations, an osc run with the divider took 71.7 CPU seconds
against the 61.8 s of a run without it (section 11), about 10 s more in
each of the 34 osc runs. The divider's share is therefore about 18 CPU
minutes, still over the 10 that were expected of it (divider_cpu in
signoff/pending). The whole run is 20 CPU minutes under the 161.6 of the
CI run on commit 8f022ab, with the same benches but for the two above.

A second clean-clone CI run, on commit a580495 with nothing else on the
machine, gave the same spec/values.csv in all four configurations and
took 164.8 CPU minutes (9816.8 s user and 73.3 s system) and 36.9
minutes. The commits between the two change documents and refactor
measure.duty_pct without moving a figure, so the two runs did the same
work. CPU time therefore varies by about 15% from run to run on this
machine, and the step's cost is read from the benches above, not from the
difference of two whole runs. 164.8 is within the budget of 180 and over
the aim of 150.

