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
                        regulated     replica <- iset
                        leg <-- ctrl     det   rep
                                 ^        |     |
                                 +----- vco_ota -+
```

The top cell `vco` (circuit/vco.sp) holds the four blocks below, the second buffer and the estimated wire loads outside the core. Its last pin, en, powers the IP down when low. The core has no enable of its own, because its tail legs stop with ctrl and biasn held at vss. The inductor is a bench model (bench/tank_inductor.sp) and is not part of the IP.

| Block | File | Content |
|---|---|---|
| vco_core | circuit/vco_core.sp, layout/vco_core.py | cross-coupled pair (240u), self-cascode fixed tail leg, long-channel regulated leg, NMOS inversion varactors, 3-bit binary MIM bank with switches and plate bias, fixed MIM, tank trunk |
| vco_detector | circuit/vco_detector.sp | followers, replica at twice their density, setpoint string, bias reference with a x8 mirror, power-down switches on both references, pgate and biasn |
| vco_ota | circuit/vco_ota.sp | PMOS-input five-transistor OTA, dominant pole on ctrl, power-down clamp on ctrl |
| vco_buffer | circuit/vco_buffer.sp | three split-gate gain stages on a biasn replica, AC-coupled self-biased output inverter for 20 fF with a power-down header and output clamp |

## 2 Results

The datasheet, doc/datasheet.rst, gives every figure with the run that made it. The table below is from `signoff run signoff/euclevelvco.toml --release` on commit 9867568 (doc/release.txt), which ended with SIGNOFF PASS; the commits after it change no circuit, bench deck or model equation. The core vco_core is simulated from its Magic extraction (capacitance only) in every bench, and the detector, OTA and buffers from their schematics with estimated wire loads, so signoff labels the rows "on the schematic" while the core in them is extracted. Each row is judged at the four corners (typical, slow_hot, slow_cold, fast_cold), amplitude_mismatch in ten and the project's amplitude_mismatch_30 in thirty fixed-seed samples at typical. Rows marked project are the project's own.

| Row | Limit | Typical | Worst over corners | Bench |
|---|---|---|---|---|
| oscillation_typical | 250 to 350 mV | 303.4 mV |  | osc |
| oscillation | 250 to 350 mV | 303.4 mV | 283.0 mV (fast_cold) to 319.9 mV (slow_hot) | osc |
| amplitude | 250 to 350 mV | 302.0 mV | 281.9 mV (fast_cold) to 316.6 mV (slow_hot) | startup |
| amplitude_mismatch | 250 to 350 mV | 291.1 to 317.0 mV in 10 samples |  | osc |
| amplitude_mismatch_30 (project) | mean ± 3σ in 250 to 350 mV | 284.5 to 320.5 mV |  | osc, 30 samples |
| band | at least 0 MHz | 23.1 MHz | 16.8 MHz (slow_hot) | band |
| startup_settle | at most 100 ns | 29.0 ns | 50.6 ns (slow_hot) | startup |
| startup_overshoot | at most 20% | 0.44% | 2.10% (fast_cold) | startup |
| startup_ripple | at most 5% | 0.36% | 0.53% (slow_hot) | startup |
| buffer_start | at most 100 ns | 17 ns | 33 ns (slow_hot) | startup |
| step_settle | at most 100 ns | 33.0 ns | 44.3 ns (slow_hot) | step |
| step_overshoot | at most 20% | 1.23% | 1.83% (slow_cold) | step |
| step_ripple | at most 5% | 0.13% | 0.13% (typical) | step |
| supply_current | at most 2.4 mA | 1.59 mA |  | osc |
| model_agreement | at most 10% | 1.35% | 3.67% (slow_cold) | model |
| model_window (project) | 250 to 350 mV | 307.5 mV | 283.2 mV (fast_cold) to 329.9 mV (slow_hot) | model_alone |
| phase_noise (stretch, Leeson estimate from .noise) | at most -105 dBc/Hz | -114.4 dBc/Hz | -114.0 dBc/Hz (slow_hot) | noise |
| tail_ratio (stretch aim 0.6) |  | 1.02 | 0.528 mA over 0.517 mA | osc, fixedtail |
| step_moves (project) | at least 4% | 7.6% | 7.4% (fast_cold) | step |
| step_ceiling (project) | at least 0 mV | 341 mV | 273 mV (slow_hot) | step |
| fixed_leg_alone (project) | at most 225 mV at fast_cold |  | 208.6 mV | fixedleg |
| fixed_leg_growth (project) | at most 5.6 ns at slow_hot |  | 4.96 ns | fixedleg |
| core_band (vco_core) | at least 0 MHz | 24.4 MHz | 19.9 MHz (slow_hot) | core_band, CI run on b5d5e53 |

The Verilog-A model (model/vco.va) is fitted at each corner from block benches on the extracted core and runs in the same osc bench as the transistors. Its regulated amplitude is within 0.06 to 3.67% of theirs, its frequency within 0.4%, and its step settling within 8%; its start-up settling is 17 to 25% shorter than the transistors' at typical, slow_cold and fast_cold (doc/datasheet.rst, section 13).

The drawn core is 169.7 um by 89.9 um (15,267 um2 in signoff's figure vco_core.area_um2) with 516 fF of extracted wiring capacitance (vco_core.wiring_fF), in the CI run on commit b5d5e53. It is DRC- and LVS-clean in signoff's run, its extraction holds 212 devices (187 NMOS fingers, 9 PMOS and 16 MIMs), and layout/rules.py finds no LU.b or wide-metal spacing violation. The picture is doc/vco_core.png.

![vco_core](doc/vco_core.png)

Three planted faults are caught: swapped OTA inputs fail step_moves, a setpoint resistor drawn at half its width moves the model's amplitude out of the window (model_window, 481.5 to 567.6 mV), and a missing TopVia2 under the tank trunks fails LVS. CI on commit b5d5e53, in a fresh clone with an empty HOME, gave SIGNOFF PASS for both configurations with the figures above and took 2145 s (35.8 minutes) on 8 cores, against the 30 minutes that CI aims at; the model's three benches (model, model_alone and its fault) take about 40 of its CPU minutes.

### Power-down

The power-down mode (pin en) came after that release, with five project rows. They were run with `signoff sim` at each corner on commit 4538acf, one bench at a time, and not in a whole `signoff run`. The powerdown bench reads the current of vdd and both reference pins 450 ns after en falls, from a transient. The wake bench wakes the circuit twice from the en edge: after 100 ns of power-down from regulation, with the detector's hold capacitors as regulation left them, and after a long power-down that starts from the operating point. The wake figures below give both cases, short power-down first.

| Row (project) | Limit | Typical | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| pd_current | at most 1 uA | 0.075 uA | 0.155 uA | 0.032 uA | 0.043 uA | powerdown |
| wake_settle | at most 100 ns | 49.9, 51.5 ns | 61.4, 62.8 ns | 67.1, 71.6 ns | 41.6, 43.1 ns | wake |
| wake_overshoot | at most 20% | 0.23, 0.29% | 1.82, 2.16% | 1.51, 2.84% | 0.06, 0.06% | wake |
| wake_ripple | at most 5% | 0.20, 0.20% | 0.74, 0.89% | 0.37, 0.74% | 0.21, 0.20% | wake |
| wake_buffer | at most 100 ns | 31, 32 ns | 47, 48 ns | 23, 24 ns | 19, 20 ns | wake |

With en high, osc, startup and step at typical moved by at most 0.2 mV of amplitude and about 1 ns of settling against the same runs on e47c2a3. Leaving out the OTA's clamp on ctrl (tests/faults/ctrl_hold_missing.patch) raises the power-down current to 630 to 1142 uA over the four corners in the powerdown bench on a patched copy.

Thirty samples of osc at slow_hot and fast_cold are recorded by `make mismatch` in doc/mismatch_corners.txt and summarised in doc/mismatch.rst. The shortest bench of each block and the whole circuit's osc bench were run once at the crossed corners by `make crossings` (doc/crossings.txt); the amplitude stays within 273.9 to 319.3 mV there. The model's records (tuning curves, start-up and step envelopes, bank and vtune changes) are made by `make records` (doc/records.txt and the plots in doc/). Open items are listed in signoff/pending, which CI prints.

## 3 Running it

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (with its OSDI models), OpenVAF for the Verilog-A model, KLayout, Magic and Netgen, GNU make, Python 3 with venv, and a Python with the klayout module named by `$PYTHON_EXE` for the kit's PCells. The Python packages (numpy, scipy, matplotlib, pytest, klayout) are installed by `make setup` into build/venv. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The main job runs the start-up bench at typical and plots its envelope to build/plots/startup_envelope.png (doc/startup_envelope.png is a copy):

    make startup

The core cell vco_core is drawn by layout/vco_core.py into build/layout/vco_core.gds, which is never committed. The same target measures the latch-up tie reach (LU.b) and the wide-metal spacing on the drawn cell with layout/rules.py and fails on a violation; signoff's DRC and LVS remain the sign-off. `make plot-layout` redraws doc/vco_core.png.

    make layout

The Verilog-A model model/vco.va is compiled by OpenVAF into build/model/vco.osdi:

    make model

The tests run pytest on the measurement, fit and rule code, build the layout and the model, and then run `signoff run` on every configuration in signoff/ (euclevelvco, the whole circuit, and vco_core, the drawn core):

    make test

Records too long for CI are make targets whose output is committed in doc/, failures included. `make records` fits the model at each corner and runs its tuning curves over all eight codes at 21 vtune points, the start-up and setpoint-step envelopes and the bank-code and vtune changes, with the transistors beside it (doc/records.txt and the plots of doc/datasheet.rst). `make mismatch` runs 30 fixed-seed samples of osc at slow_hot and fast_cold (doc/mismatch_corners.txt). `make crossings` runs the shortest bench of each block and the whole circuit at the crossed corners of crossings/crossings.toml (ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives) into doc/crossings.txt.

CI runs .ci/run, which installs the system packages, checks the tools, runs `make setup` and `make test`, prints signoff/pending and the time each stage took.

## 4 Files

| Folder | Content |
|---|---|
| circuit/ | the top cell and one hand-written subcircuit per block |
| bench/ | ngspice decks, the tank inductor and the shared fixture of the whole circuit |
| layout/ | the core's layout script on the kit's PCells, its rule measurements and the script that draws its picture |
| model/ | the Verilog-A model, the top cell on it, its block benches and the decks of its records |
| euclevelvco/ | Python measurements (envelope, frequency, settling, band margin), bench post-processing, the fixedtail command, the model's fit, its bench and its records |
| tests/ | pytest cases, with written inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossed corners, run by make crossings and not by CI |
| records/ | the configuration of the model's records, run by make records and not by CI |
| doc/ | design review, design failures, mismatch and crossing records, attempts at missed limits, plots |
