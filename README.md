# dartune

dartune is an inductorless VCO hard macro for the transmitter of an FM-UWB radio, in IHP SG13G2 with 1.2 V sg13_lv devices. A source-coupled relaxation multivibrator runs near 2 GHz, and an unbalanced MOS Gilbert cell doubles it into the 3.1 to 5.0 GHz band. The doubler is a squarer driven by the triangle on the multivibrator's timing capacitor, so its output carries the 2nd harmonic and cancels the 1st and 3rd. An open-drain buffer drives 50 ohm through an off-chip choke. At start-up a small SystemVerilog state machine counts the divided output against a 100 MHz reference and trims the tail current so that the band sits around 4.0 GHz.

```
 vtune ─►┌──────┐ vtail  ┌───────────────┐ sp/sn  ┌─────────┐ dbl ┌────────┐ rf_out ─► pad ─ choke(Q10) ─ vdd
         │ vtoi │───────►│ mvb           │──────► │ doubler │──┬─►│ buffer │          └─ 10 pF ─ 50 Ω
 trim ──►│      │ vswref │ (floating C)  │ (C's   └─────────┘  │  └────────┘
         └──────┘──┐     └───────▲───────┘  plates)             │  ┌───────────┐ clk_div ┌────────────┐
                   └─►┌─────────┐│vload                         └─►│ prescaler │────────►│ dartune_cal│◄─ clk_ref, rst_n
                      │ replica ├┘                                 │  (CML ÷4) │◄─pre_en─┤  (logic)   ├─► trim[3:0], osc_en, pre_en, cal_done
                      └─────────┘                                  └───────────┘         └────────────┘
```

## Results

Every figure below comes from a whole `.ci/run` on a clean clone of commit ac59fa1 with an empty HOME, unless it says otherwise. In that run every row of signoff/dartune.toml simulates the schematics, except the doubler, whose extracted layout is simulated. The dartune configuration ended SIGNOFF FAIL because the calibrated band at tt had no figure and was not yet listed in signoff/pending (it is now, see main_typ); the planted Miller-capacitor fault was caught. The core configuration ended SIGNOFF OPEN (DRC, LVS, extraction and the planted layout fault passed), the own rule check found no violation in any drawn cell, and the run ended `77 passed, 1 failed`, the one failure being that dartune verdict. Its tests had ended 74 passed, 0 failed (measures 40, rule checks 22, logic 12). signoff/pending lists every row that is not met, with its reason.

| row | limit | tt | ss_cold | ff_hot | view | state |
|---|---|---|---|---|---|---|
| main_typ, calibrated band (chain.cover_pct) | at least 100% | refused: the low window after the vtune step held cycles from 3.3 to 165 mV (most likely the restart after the step, F1) | | | schematic, extracted doubler | pending |
| main_corners | at least 100% | as main_typ | no output (35.9 mV in the calibration window) | no output (3.4 uV) | same | pending |
| tuning_low, tuning_high, calibration (chain) | 3.1 GHz, 5.0 GHz, 6% | no figure (as main_typ); the calibration kept code 7 at 4.03 GHz (0.7% off), read from the chain's wave | no output | no output | same | pending |
| harmonics_3g1 (harm.sup_3g1_db) | at least 25 dB | 38.5 dB | refused, unsteady swing | no figure | same | pending |
| harmonics_5g0 (harm.sup_5g0_db) | at least 25 dB | 33.6 dB | refused, unsteady swing | no figure | same | pending |
| harmonics_3g1_mismatch, 10 samples at tt | at least 25 dB | 33.9, 31.8 and 29.1 dB in samples 1, 2 and 7; samples 3 to 6 and 8 to 10 refused as unsteady | | | same | pending |
| harmonics_5g0_mismatch, 10 samples at tt | at least 25 dB | 30.5, 29.5 and 24.5 dB in samples 1, 2 and 7; the rest as above | | | same | pending |
| amplitude (harm.amp_min_mv) | at least 80 mV | 47.4 mV | refused, unsteady swing | no figure | same | pending |
| stability (loop.pm_deg) | at least 55 deg | 70.2 deg | 61.2 deg | 78.7 deg | schematic | met |
| startup (startup.startup_ns) | at most 30 ns | 26.9 ns | no steady start (999) | 18.5 ns | schematic, extracted doubler | pending |
| power at 5.0 GHz (harm.power_5g0_mw) | at most 24 mW | 22.1 mW | | | schematic, extracted doubler | met |
| model_agreement, logic rows | | not built | | | | pending |
| phase_noise, stretch (pn.pn_1m_dbc, an estimate) | at most -75 dBc/Hz | -58.5 dBc/Hz (code 7, 3.98 GHz) | -58.8 dBc/Hz (code 15, 3.51 GHz) | no oscillation to search the code from | schematic | printed only |

The extracted doubler costs about half of the output (harm at tt gave 89 mV with the doubler's schematic in the work tree, and 47 mV extracted), so amplitude is no longer met at tt. The harm plateaus ran within 1% of their names (3.108, 4.013 and 5.010 GHz at tt). The steadiness check of the frequency measure compares single output cycles and so refuses outputs whose 1st harmonic makes alternate cycles unequal; that is listed in signoff/pending (steady_swing).

In the same run the loop bench printed R1 ratios of 0.48, 0.53 and 0.51 at tt (S1), startup printed a step error of 0.72% at tt and 0.68% at ss_cold (R9) and a lowest tail V_DS - V_DSsat of 0.21 V at tt and 0.25 V at ss_cold (R2), and f_c at code 8 and 0.6 V of 2.08 GHz at tt.

### Block benches

The doubler bench was run at each corner outside CI from the doubler's schematic with its estimated wire loads, before it was drawn, with a 180 mV plate triangle: 196.9 / 112.3 mV into 50 ohm at 3.1 / 5.0 GHz at tt, 174.3 / 105.7 mV at ss_cold and 165.2 / 92.1 mV at ff_hot; one doubler tail +-1.5% and a duty of 49.5 or 50.5% leave at least 36.5 dB; doubler and buffer draw 4.59 and 8.14 mA at tt. The extracted doubler gives 52.6, 59.7 and 42.8 mV of 2f at dbl at tt, ss_cold and ff_hot (core_doubler in signoff/core.toml, work tree). The prescaler is the first cut's inverter chain, whose bench at tt divides correctly at 3.1, 4.0 and 6.0 GHz and does not divide at ss_cold. The logic tests count 38 to 39, 50, 62 to 63 and 77 to 78 at 3.1, 4.0, 5.0 and 6.2 GHz over six start phases.

### Core layout

The multivibrator, the replica and the doubler are drawn by layout/*.tcl on the kit's Magic device generators, one single-finger device per schematic finger with its own guard ring, in rows with a bus channel above and below each. Matched devices are interleaved in common centroid with dummies at the row ends, and the timing capacitor is two cross-coupled cap_cmim halves side by side. The figures below are from `signoff run signoff/core.toml` in the work tree on commit ac59fa1 (extracted layout), which ended SIGNOFF OPEN with DRC, LVS, extraction and the planted layout fault passing.

| cell | area | wiring capacitance | DRC, LVS, extraction | plot |
|---|---|---|---|---|
| dartune_mvb | 8510 um2 | 884 fF | pass | doc/dartune_mvb.png |
| dartune_replica | 3243 um2 | 244 fF | pass | doc/dartune_replica.png |
| dartune_doubler | 25962 um2 | 1158 fF | pass | doc/dartune_doubler.png |

The drawn wiring is far above the schematics' estimates: about 190 fF on each multivibrator drain against 5 fF, and 37 to 43 fF on the doubler's preamp and cell gate nets. With it the multivibrator does not oscillate even at tt (core_osc plate drive 0.005 mV), and the doubler gives about half of its schematic output. signoff/dartune.toml therefore simulates only the extracted doubler; the multivibrator and replica stay schematics there, and doc/failures.md has the details.

![dartune_mvb](doc/dartune_mvb.png) ![dartune_replica](doc/dartune_replica.png) ![dartune_doubler](doc/dartune_doubler.png)

### Crossings (outside CI)

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow (benches/crossings.toml), from the schematics. The runs below were made in the work tree before the multivibrator and replica were drawn. The doubler runs at ss_high_cold and ss_low_hot still had the doubler's estimated wire loads, the later ones did not. The prescaler is the first cut's inverter chain.

| crossing | loop: pm_deg | startup: startup_ns, step_err_pct | doubler: 2f into 50 ohm at 3.1 / 5.0 GHz | prescaler: wrong periods at 3.1 / 4.0 / 6.0 GHz, still edges |
|---|---|---|---|---|
| ss, 1.32 V, -20 C | 52.9 (miss) | 29.0 ns, 0.29% | 293.7 / 189.0 mV | 0 / 0 / 4, 0 (miss at 6.0 GHz) |
| ss, 1.08 V, 85 C | 68.5 | 30.1 ns (miss), 3.10% (miss) | 110.3 / 56.6 mV (miss) | 37 / 50 / 75, 0 (no division) |
| ff, 1.08 V, 85 C | 70.6 | no steady oscillation, the bench stopped | 86.9 / 49.5 mV (miss) | 38 / 99 / 66, 139 (no division, free-running) |
| ff, 1.32 V, -20 C | 56.1 | 20.9 ns, 0.73% | 252.1 / 165.4 mV | 0 / 0 / 0, 0 |
| ss with fast rppd and cap_cmim, 1.08 V, -20 C | 48.6 (miss) | no steady oscillation, the bench stopped | 132.8 / 85.5 mV | 38 / 50 / 75, 0 (no division) |
| ff with slow rppd and cap_cmim, 1.32 V, 85 C | 81.9 | 25.4 ns, 0.11% | (see build/crossings) | 0 / 0 / 0, 0 |

Every miss is a row of signoff/pending (crossings). The prescaler bench's off current reads about 52 uA at every crossing because its ideal vbias stand-in is counted in the supply it measures.

### Mismatch, 100 samples

`make mismatch100` has not been run, so no worst figure or yield of the two harmonic rows over 100 samples is recorded.

### Run time (R7)

With the extracted doubler a harm run takes about 10 CPU-minutes instead of 2.4, and the chain more than 30. The dartune configuration of the `.ci/run` above took 2294 s (38 minutes) of spec on 8 cores, and the whole run took 46.4 minutes (292 CPU-minutes), well over the 30 minutes aimed at.

## Using it

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make chain` | builds the leaf netlists, the core layouts and the logic's d_cosim library, then runs the whole IP with its calibration logic at typical and prints the calibrated band (`cover_pct`, `f_low_ghz`, `f_high_ghz`, `cal_err_pct`) |
| `make test` | builds everything, runs the measure, rule-check and logic tests, the project's own LU.b and wide-line spacing check on each drawn cell, then `signoff run` whole on signoff/dartune.toml and signoff/core.toml, prints the open items of signoff/pending, and ends with `N passed, N failed` |

CI (`.ci/run`) runs `make clean` and `make test`. Longer runs are make targets outside CI: `make crossings` (each block's shortest bench at the specification's crossings), `make mismatch100` (100 fixed-seed samples of harm at typical, with the worst figure and yield of the two harmonic rows) and `make records` (the doubler and prescaler block benches at typical). `make layout` draws the three core cells into build/layout/, and `tclsh tools/layout/png.tcl build/layout/CELL.gds CELL doc/CELL.png` plots one.

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of `SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending), ngspice 45 with XSPICE and d_cosim, xschem, Magic, netgen and KLayout (which `signoff` drives for DRC, LVS and extraction), Verilator, Icarus Verilog, tclsh 8.6 and GNU make, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols; generate/ holds their device lists and leaf.tcl, which types them out (`make schematics`) |
| spice/ | the core and top levels, written by hand, and the logic's d_cosim wrapper |
| layout/ | Magic Tcl scripts of the drawn core cells and the drawing primitives that they share |
| rtl/ | calibration logic and its cosim shell |
| benches/ | ngspice decks, and the configuration of the crossings runs |
| tools/ | the Tcl measures (frequency, harmonics, band, calibration error, yield), the benches' post scripts, the GDS reader and the own rule checks, the layout marker step and plot |
| tests/ | tests of the measures, the rule checks and the logic; tests/cases/ holds the synthetic tones, the drawn rule cases' generator and their inputs; tests/faults/ the planted faults |
| signoff/ | the configurations (dartune.toml for the rows, core.toml for the drawn cells), the locked limits and the list of open items |
| doc/ | design review, failure notes, plots of the drawn cells |
