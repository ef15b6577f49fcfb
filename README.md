<!-- ---------------------------------------------------------------------
     README.md    euclevelvco, amplitude-regulated 2.4 GHz LC VCO
     --------------------------------------------------------------------- -->

# euclevelvco

euclevelvco is an amplitude-regulated LC VCO for the 2.400 to 2.485 GHz band of a low-power radio, in IHP SG13G2 at 1.2 V. A cross-coupled sg13_lv NMOS pair drives an external 4 nH centre-tapped inductor. Two source followers rectify the tank swing onto a hold capacitor, a replica follower biased at the setpoint gives the reference, and a five-transistor OTA sets the gate of the regulated tail leg. The loop holds GmRp just above one and the differential peak amplitude near 300 mV at every corner, where a fixed tail would have to be sized for the worst tank and the slow corner. MOS varactors tune within a band, a 3-bit cap_cmim bank selects the band, and two buffers give a full-swing differential clock. Each buffer has three split-gate push-pull gain stages biased from biasn, so that it keeps its gain at ss, 1.08 V and -40 C, ahead of an AC-coupled self-biased inverter that drives the next stage. The pair, the tail legs, the varactors and the bank are drawn as one cell, vco_core, and every whole-circuit figure is simulated on its extraction.

## 1 Block diagram

```
                      vdd (centre tap, external inductor)
                                 |
        +-------------- tank_inductor, 4 nH, Q 12 ---------------+
        |                                                          |
 tankp -+-----------------------------+--------------+------------+- tankn
        |                             |              |
        |  vco_core (drawn)       vco_detector   vco_buffer x2
 vtune ----> varactors  M1, M2       followers      |       |
 band[2:0] -> MIM bank  fixed leg <-- biasn <- ibias outp    outn
                        regulated     replica <- iset   |       |
                        leg <-- ctrl     det   rep     vco_divider (drawn)
                                 ^        |     |       ip in   qp qn
                                 +----- vco_ota -+      (vco_quad only)
```

The top cell `vco` (circuit/vco.sp) holds the first four blocks below, the second buffer and the estimated wire loads outside the core. The LO generator `vco_quad` (circuit/vco_quad.sp) holds vco and the divider, which gives I and Q at half the carrier. Its last pin, en, powers the IP down when low. The core has no enable of its own, because its tail legs stop with ctrl and biasn held at vss. The inductor is a bench model (bench/tank_inductor.sp) and is not part of the IP.

| Block | File | Content |
|---|---|---|
| vco_core | circuit/vco_core.sp, layout/vco_core.py | cross-coupled pair (240u), self-cascode fixed tail leg with units switched by the bank bits, long-channel regulated leg, NMOS inversion varactors, 3-bit binary MIM bank with switches and plate bias, common-mode MIMs to vss through rsil, tank trunk |
| vco_detector | circuit/vco_detector.sp | followers, replica at twice their density, setpoint string, bias reference with a x8 mirror, power-down switches on both references, pgate and biasn |
| vco_ota | circuit/vco_ota.sp | PMOS-input five-transistor OTA, dominant pole on ctrl, power-down clamp on ctrl |
| vco_buffer | circuit/vco_buffer.sp | three split-gate gain stages on a biasn replica, AC-coupled self-biased output inverter for 20 fF with a power-down header and output clamp |
| vco_divider | circuit/vco_divider.sp, layout/vco_divider.py | quadrature divide-by-two for the LO generator vco_quad: two static CMOS latches in a master-slave loop, each written through an NMOS on its own clock, skewed output inverters for 20 fF, resets on en |

## 2 Results

The datasheet, doc/datasheet.rst, gives every figure with the run that made it. The tables below are from the CI run on commit 5f5477f, `bash .ci/run` in a fresh clone with an empty HOME, which ended with SIGNOFF OPEN for euclevelvco (37 of 38 items, quad_mismatch open on the pending list, 3 of 3 planted faults) and SIGNOFF PASS for vco_core, vco_divider and vco_quad. The core vco_core is simulated from its Magic extraction (capacitance only) in every bench, and the detector, OTA and buffers from their schematics with estimated wire loads, so signoff labels the rows "on the schematic" while the core in them is extracted. Each row is judged at the four corners (typical, slow_hot, slow_cold, fast_cold), amplitude_mismatch in ten and the project's amplitude_mismatch_30 in thirty fixed-seed samples at typical. Rows marked project are the project's own.

| Row | Limit | Typical | Worst over corners | Bench |
|---|---|---|---|---|
| oscillation_typical | 250 to 350 mV | 305.9 mV |  | osc |
| oscillation | 250 to 350 mV | 305.9 mV | 282.8 mV (fast_cold) to 329.4 mV (slow_hot) | osc |
| amplitude | 250 to 350 mV | 304.3 mV | 281.8 mV (fast_cold) to 321.6 mV (slow_hot) | startup |
| amplitude_mismatch | 250 to 350 mV | 303.8 to 317.5 mV in 10 samples |  | osc |
| amplitude_mismatch_30 (project) | mean ± 3σ in 250 to 350 mV | 288.7 to 324.4 mV |  | osc, 30 samples |
| band | at least 0 MHz | 25.7 MHz | 18.0 MHz (slow_hot) | band |
| startup_settle | at most 100 ns | 32.8 ns | 56.7 ns (slow_hot) | startup |
| startup_overshoot | at most 20% | 0.47% | 2.31% (slow_hot) | startup |
| startup_ripple | at most 5% | 0.38% | 1.27% (slow_hot) | startup |
| buffer_start | at most 100 ns | 16 ns | 32 ns (slow_hot) | startup |
| step_settle | at most 100 ns | 38.6 ns | 51.6 ns (slow_hot) | step |
| step_overshoot | at most 20% | 0.81% | 1.69% (slow_hot) | step |
| step_ripple | at most 5% | 0.13% | 0.14% (slow_hot) | step |
| supply_current | at most 2.4 mA | 1.79 mA |  | osc |
| model_agreement | at most 10% | 1.51% | 1.51% (typical) | model |
| model_window (project) | 250 to 350 mV | 310.5 mV | 286.2 mV (fast_cold) to 334.2 mV (slow_hot) | model_alone |
| phase_noise (stretch, Leeson estimate from .noise, ctrl held, amplitude loop's noise not included) | at most -105 dBc/Hz | -114.4 dBc/Hz | -114.1 dBc/Hz (slow_hot) | noise |
| tail_ratio (stretch aim 0.6) |  | 1.04 | 0.540 mA over 0.520 mA | osc, fixedtail |
| step_moves (project) | at least 4% | 8.0% | 7.6% (fast_cold) | step |
| step_ceiling (project) | at least 0 mV | 329 mV | 254 mV (slow_hot) | step |
| fixed_leg_alone (project) | at most 225 mV at fast_cold |  | 209.2 mV | fixedleg |
| fixed_leg_growth (project) | at most 5.6 ns at slow_hot |  | 4.82 ns | fixedleg |
| core_band (vco_core) | at least 0 MHz | 26.4 MHz | 22.9 MHz (slow_hot) | core_band |

### Amplitude over the bank codes

The pair's current pulses drive the tank's common mode at twice the carrier, and the followers rectify each node's positive peak. In the release the common-mode resonance lay near twice the carrier, so the regulated amplitude rose by 33 mV from code 7 to code 0 at typical and left the window at code 0 at both slow corners. The fixed MIM is now split into two MIMs from the tank nodes to a midpoint that reaches vss through a 39 ohm rsil, which keeps the differential capacitance and takes the common-mode resonance well below twice the carrier. The bank bits also switch 6, 2 and 2 units into a 26-unit fixed leg, so that the fixed leg follows the tank's capacitance and the loop keeps control at the high-Rp end. The project rows run the start-up bench at both ends of the tuning range at every corner; each cell gives code 0 with vtune 1.1 V first and code 7 with vtune 0.1 V second.

| Row (project) | Limit | Typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| amplitude_codes | 250 to 350 mV | 306.2, 301.0 mV | 326.9, 312.5 mV | 317.8, 315.0 mV | 283.9, 281.2 mV |
| settle_codes | at most 100 ns | 24.2, 36.2 ns | 50.5, 60.6 ns | 40.3, 45.6 ns | 13.4, 18.0 ns |
| overshoot_codes | at most 20% | 0.45, 0.57% | 1.22, 3.32% | 0.36, 0.32% | 6.40, 0.36% |
| fixed_leg_codes | fixed leg alone at least 10% below regulated |  |  |  | 14.8% |

### Power-down

The last pin of vco, en, powers the IP down when low. en opens the setpoint string at its top and the ibias diode and its copy at their feet, holds pgate at vdd and biasn and ctrl at vss, and holds the buffers' bias off, with their outputs pulled low and the output inverters' PMOS opened by a header. The powerdown bench reads the current of vdd and both reference pins 450 ns after en falls, from a transient. The wake bench wakes the circuit twice from the en edge: after 100 ns of power-down from regulation, reached from a preset of ctrl and the tank, with the detector's hold capacitors as regulation left them, and after a long power-down that starts from the operating point. The wake figures give both cases, short power-down first (one figure where both read the same).

| Row (project) | Limit | Typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| pd_current | at most 1 uA | 0.093 uA | 0.178 uA | 0.047 uA | 0.057 uA |
| wake_settle | at most 100 ns | 54.1, 55.4 ns | 65.8, 66.9 ns | 70.4, 73.9 ns | 43.5, 44.6 ns |
| wake_overshoot | at most 20% | 0.78, 0.91% | 4.35, 4.79% | 3.22, 5.21% | 0.15, 0.15% |
| wake_ripple | at most 5% | 0.30, 0.35% | 2.27, 2.56% | 1.10, 1.81% | 0.20, 0.18% |
| wake_buffer | at most 100 ns | 31, 32 ns | 47, 48 ns | 22, 24 ns | 19, 20 ns |

### Quadrature divider

The LO generator vco_quad feeds outp and outn to the drawn divider vco_divider, which gives I and Q at half the carrier into 20 fF each. Each of its two latches is written only through an NMOS on its own clock's rising edge, so the buffers' common duty error cancels. The osc bench drives the divider as the buffers' next stage on a supply of its own, and the bench quad_wake wakes vco_quad from a long power-down at code 0 and vtune 1.1 V. The configuration vco_divider judges the cell alone at 2.0 and 3.0 GHz, clocked by two of the IP's buffers on the regulated tank amplitude of the crossing below, and the configuration vco_quad runs quad_wake at that crossing, ss, 1.08 V and -40 C with bcs passives (slow_bcs), where the buffers' edges are slowest and the carrier fastest. The figures below are from the CI run on commit 5f5477f, with the divider simulated from its extraction (doc/datasheet.rst, section 17).

| Row (project) | Limit | Typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| quad_divides (vco_divider) | 1.99 to 2.01 at 2.0 and 3.0 GHz | 2.000, 2.001 | 2.001, 1.999 | 2.001, 1.999 | 2.000, 2.000 |
| clock_load (vco_divider) | at most 20 fF | 14.8, 13.8 fF | 13.0, 12.3 fF | 12.9, 12.3 fF | 16.4, 15.6 fF |
| divider_off_current (vco_divider) | at most 0.1 uA | 0.0013 uA | 0.0012 uA | 0.00009 uA | 0.0018 uA |
| quad_phase, code 4 | at most 2 deg | 0.14 deg | 0.44 deg | 0.49 deg | 0.07 deg |
| quad_duty, code 4 | 50 +- 2% | 1.01% | 1.50% | 0.80% | 0.11% |
| quad_swing, code 4 | at least 90% of vdd | 103.5% | 101.4% | 103.1% | 103.3% |
| lo_supply | at most 2.4 mA at typical | 2.24 mA | 2.02 mA | 1.95 mA | 2.42 mA |
| quad_phase_code0 | at most 2 deg | 0.19 deg | 0.45 deg | 0.49 deg | 0.09 deg |
| quad_duty_code0 | 50 +- 2% | 1.18% | 0.48% | 0.49% | 0.14% |
| quad_swing_code0 | at least 90% of vdd | 103.2% | 99.8% | 102.0% | 103.4% |
| quad_wake | at most 110 ns | 24.9 ns | 39.3 ns | 23.1 ns | 18.1 ns |
| quad_mismatch, 10 samples at typical | at most 3 deg | 0.04 to 5.22 deg, missed |  |  |  |
| quad_ratio_code0 (vco_quad), at slow_bcs | 1.99 to 2.01 | 2.000 at 2.81 GHz |  |  |  |

quad_mismatch is missed and stays in signoff/pending: under mismatch the two buffers' rising edges lie up to 8.2 ps from half a period apart, and each latch is clocked by its own buffer. The divider draws 0.451 mA at typical and 2.44 GHz on its own bench, above the 0.4 mA expected of it. At slow_bcs vco_quad divides up to 3.06 GHz with the bench inductor scaled down. The cell is 10.65 um by 18.30 um (194.0 um2), DRC- and LVS-clean, with no LU.b or wide-metal spacing violation in layout/rules.py.

![vco_divider](doc/vco_divider.png)

### Frequency pushing

`make pushing` runs osc at code 4 and vtune 0.6 V at each corner's supply and 50 mV below it (doc/pushing.txt, run on commit e36a6d9, whose circuit is that of 5c60a12). The varactors hang between the tank, which sits at vdd, and vtune, so the supply moves their bias.

| Corner | Frequency | Pushing |
|---|---|---|
| typical | 2436.7 MHz at 1.20 V | -260 MHz/V |
| slow_hot | 2447.9 MHz at 1.08 V | -340 MHz/V |
| slow_cold | 2467.3 MHz at 1.08 V | -346 MHz/V |
| fast_cold | 2445.8 MHz at 1.32 V | -72 MHz/V |

### Model, layout, faults and CI

The Verilog-A model (model/vco.va) is fitted at each corner from block benches on the extracted core and runs in the same osc bench as the transistors. It takes en, and its followers see the node's peak offset that a short ripple bench on the core measures. Its regulated amplitude is within 1.22 to 1.51% of the transistors' in the CI run on commit 5f5477f. The model's records (make records) were last made at every corner on the release's core; on this core only the envelopes record, which now holds a wake-up case beside the start-up and steps, was run, at typical (doc/datasheet.rst, section 15).

The drawn core is 186.4 um by 101.0 um (18,840 um2 in signoff's figure vco_core.area_um2, CI run on commit 5c60a12). It is DRC- and LVS-clean in signoff's run, and layout/rules.py finds no LU.b or wide-metal spacing violation. The picture is doc/vco_core.png.

![vco_core](doc/vco_core.png)

Five planted faults are caught: swapped OTA inputs fail oscillation (410.6 to 1372.2 mV), a setpoint resistor drawn at half its width moves the model's amplitude out of the window (model_window, 515.4 to 614.6 mV), a missing clamp on ctrl in power-down fails pd_current (622 to 1128 uA), a missing TopVia2 under the tank trunks fails LVS, and the divider's slave latch clocked on clkp, in both the schematic and the layout, fails quad_divides (1 to 4 at seven of its eight points, on the circuit of commit 7ce250e); the first four were last caught in `make signoff` on commit 86680aa, and all five are caught in the CI run below. The clean-clone CI run on commit 5f5477f ended with SIGNOFF OPEN for euclevelvco (37 of 38 items met, quad_mismatch open on the pending list, 3 of 3 faults caught) and SIGNOFF PASS for vco_core, vco_divider and vco_quad, in 30.4 minutes on 8 cores and 141.1 CPU minutes, which .ci/run prints. A second clean-clone run on commit a580495, whose later commits change documents and one refactor that leaves every figure as it was, gave the same spec/values.csv in every configuration and took 36.9 minutes and 164.8 CPU minutes: within the budget of 180 CPU minutes for a two-core machine, and over the aim of 150. The band benches search the best bank code instead of running all eight, and the step bench and the wake bench's short power-down start from a preset of ctrl and the tank; doc/ci_time.rst gives the time by bench and shows each cut's figures beside the longer runs'.

Thirty samples of osc at slow_hot and fast_cold (`make mismatch`, doc/mismatch_corners.txt and doc/mismatch.rst) and the crossed corners (`make crossings`, doc/crossings.txt) were recorded on the release's core and were not run again for this step; the crossings' list of benches now holds the divider alone, which has not been run there on its final layout. Open items are listed in signoff/pending, which CI prints.

## 3 Running it

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (with its OSDI models), OpenVAF for the Verilog-A model, KLayout, Magic and Netgen, GNU make, Python 3 with venv, and a Python with the klayout module named by `$PYTHON_EXE` for the kit's PCells. The Python packages (numpy, scipy, matplotlib, pytest, klayout) are installed by `make setup` into build/venv. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The main job runs the start-up bench at typical and plots its envelope to build/plots/startup_envelope.png (doc/startup_envelope.png is a copy):

    make startup

The core cell vco_core is drawn by layout/vco_core.py into build/layout/vco_core.gds and the divider by layout/vco_divider.py into build/layout/vco_divider.gds, which are never committed; both take the kit's PCells, layers and vias through layout/kit.py. The same target measures the latch-up tie reach (LU.b) and the wide-metal spacing on each drawn cell with layout/rules.py and fails on a violation; signoff's DRC and LVS remain the sign-off. `make plot-layout` redraws doc/vco_core.png and doc/vco_divider.png, and `make plot-quad` runs osc at typical and plots the clocks and the divider's outputs to doc/quadrature.png.

    make layout

The Verilog-A model model/vco.va is compiled by OpenVAF into build/model/vco.osdi:

    make model

The tests run pytest on the measurement, fit and rule code, build the layout and the model, and then run `signoff run` on every configuration in signoff/ (euclevelvco, the whole circuit, vco_core, the drawn core, vco_divider, the drawn divider, and vco_quad, the LO generator at the crossing ss, 1.08 V, -40 C with bcs passives):

    make test

Records too long for CI are make targets whose output is committed in doc/, failures included. `make records` fits the model at each corner and runs its tuning curves over all eight codes at 21 vtune points, the start-up, setpoint-step and wake-up envelopes and the bank-code and vtune changes, with the transistors beside it (doc/records.txt and the plots of doc/datasheet.rst). `make pushing` runs osc at each corner's supply and 50 mV below it (doc/pushing.txt). `make mismatch` runs 30 fixed-seed samples of osc at slow_hot and fast_cold (doc/mismatch_corners.txt). `make quadrature` runs the LO generator vco_quad at code 4, vtune 0.6 V and typical, once on the model, whose divider is the second module of model/vco.va, and once on the transistors (doc/quadrature_model.txt). `make crossings` runs the shortest bench of each block and the whole circuit at the crossed corners of crossings/crossings.toml (ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives) into doc/crossings.txt.

CI runs .ci/run, which installs the system packages, checks the tools, runs `make setup` and `make test`, prints signoff/pending and the time each stage took.

## 4 Files

| Folder | Content |
|---|---|
| circuit/ | the top cell and one hand-written subcircuit per block |
| bench/ | ngspice decks, the tank inductor and the shared fixture of the whole circuit |
| layout/ | the core's and the divider's layout scripts on the kit's PCells, their shared PCell and via helpers, the rule measurements and the script that draws their pictures |
| model/ | the Verilog-A model, the top cell and the LO generator on it, its block benches and the decks of its records |
| euclevelvco/ | Python measurements (envelope, frequency, settling, band margin), bench post-processing, the fixedtail command, the model's fit, its bench and its records |
| tests/ | pytest cases, with written inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossed corners, run by make crossings and not by CI |
| records/ | the configuration of the model's records, run by make records and not by CI |
| doc/ | design review, design failures, mismatch and crossing records, attempts at missed limits, plots |
