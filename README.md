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

The top cell `vco` (circuit/vco.sp) holds the four blocks below, the second buffer and the estimated wire loads outside the core. The inductor is a bench model (bench/tank_inductor.sp) and is not part of the IP.

| Block | File | Content |
|---|---|---|
| vco_core | circuit/vco_core.sp, layout/vco_core.py | cross-coupled pair (240u), self-cascode fixed tail leg, long-channel regulated leg, NMOS inversion varactors, 3-bit binary MIM bank with switches and plate bias, fixed MIM, tank trunk |
| vco_detector | circuit/vco_detector.sp | followers, replica at twice their density, setpoint string, bias reference with a x8 mirror |
| vco_ota | circuit/vco_ota.sp | PMOS-input five-transistor OTA, dominant pole on ctrl |
| vco_buffer | circuit/vco_buffer.sp | three split-gate gain stages on a biasn replica, AC-coupled self-biased output inverter for 20 fF |

## 2 Results

The figures below are from the `signoff run` of both configurations that .ci/run made in a fresh clone of commit 386aaaa. The commits after it change only documents, records and two benches. The core_ac block bench is run by no CI row. The noise bench now holds ctrl at its regulated mean for its operating point (R13 in doc/design_review.rst), which gives -114.4 dBc/Hz at typical and -114.0 dBc/Hz at slow_hot in `signoff sim` runs, so the phase_noise row below is from the earlier bench. The core vco_core is simulated from its Magic extraction (capacitance only) in every bench, and the detector, OTA and buffers from their schematics with estimated wire loads, so signoff labels the rows "on the schematic" while the core in them is extracted. Each row is judged at the four corners (typical, slow_hot, slow_cold, fast_cold), amplitude_mismatch in ten and the project's amplitude_mismatch_30 in thirty fixed-seed samples at typical. Rows marked project are the project's own.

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
| model_agreement | at most 10% | not built |  |  |
| phase_noise (stretch, Leeson estimate from .noise) | at most -105 dBc/Hz | -111.0 dBc/Hz | -110.5 dBc/Hz (fast_cold) | noise |
| tail_ratio (stretch aim 0.6) |  | 1.02 | 0.528 mA over 0.517 mA | osc, fixedtail |
| step_moves (project) | at least 4% | 7.6% | 7.4% (fast_cold) | step |
| step_ceiling (project) | at least 0 mV | 341 mV | 273 mV (slow_hot) | step |
| fixed_leg_alone (project) | at most 225 mV at fast_cold |  | 208.6 mV | fixedleg |
| fixed_leg_growth (project) | at most 5.6 ns at slow_hot |  | 4.96 ns | fixedleg |
| core_band (vco_core) | at least 0 MHz | 24.4 MHz | 19.9 MHz (slow_hot) | core_band |

The drawn core is 169.7 um by 89.9 um (15,267 um2 in signoff's figure vco_core.area_um2) with 516 fF of extracted wiring capacitance (vco_core.wiring_fF). It is DRC- and LVS-clean in signoff's run, its extraction holds 212 devices (187 NMOS fingers, 9 PMOS and 16 MIMs), and layout/rules.py finds no LU.b or wide-metal spacing violation. The picture is doc/vco_core.png.

![vco_core](doc/vco_core.png)

Both planted faults were caught in the same run: swapped OTA inputs fail step_moves, and a missing TopVia2 under the tank trunks fails LVS. That .ci/run took 2294 s (38 minutes) of wall time on 8 cores while the make mismatch and make crossings records ran on the same machine, against the 30 minutes CI aims at; signoff's two runs took 153 and 34 CPU minutes in an earlier run of the same benches, about 24 minutes of 8 cores.

Thirty samples of osc at slow_hot and fast_cold are recorded by `make mismatch` in doc/mismatch_corners.txt and summarised in doc/mismatch.rst.

The shortest bench of each block and the whole circuit's osc bench were run once at the crossed corners by `make crossings` (doc/crossings.txt), on the same design with the core extracted. The regulated amplitude stays within 273.9 mV (ss with bcs passives) and 319.3 mV (ff with wcs passives), and 305.7 mV at ff, 1.08 V and 85 C. The buffers swing 1.055 V or more at 1.08 V from 125 mV per side, the OTA keeps at least 30 dB of gain, and the detector's tank load stays between 16.3 and 17.8 fF. At ff, 1.08 V and 85 C the bank bits' Q reads 35 against the plan's 40, which no row judges, and the large-signal point of core_ac stops at its first step (timestep too small), which stays in the pending list. Band coverage was not run at the crossings. Open rows and parts not built yet are listed in signoff/pending, which CI prints.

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
