# dartune

dartune is an inductorless VCO hard macro for the transmitter of an FM-UWB radio, in IHP SG13G2 with 1.2 V sg13_lv devices. A source-coupled relaxation multivibrator runs near 2 GHz on trimmed triode PMOS loads with a diode clamp on each drain, and an unbalanced MOS Gilbert cell doubles it into the 3.1 to 5.0 GHz band. The doubler is a squarer driven by the triangle on the multivibrator's timing capacitor, so its output carries the 2nd harmonic and cancels the 1st and 3rd. An open-drain buffer drives 50 ohm through an off-chip choke. At start-up a small SystemVerilog state machine counts the divided output against a 100 MHz reference and trims the tail current so that the band sits around 4.0 GHz. vtune is driven from 0.2 to 1.0 V, and calibration runs at 0.6 V. Below 0.2 V the core can stop at the slow corner. The code is found once after reset and then held. It does not follow temperature or supply, so the band holds only near the conditions of the calibration, and the macro must be reset to calibrate again after a change (a code found at 27 C and 1.2 V loses the top of the band at -20 C and 1.08 V).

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

Every figure below comes from the whole `.ci/run` on a clean clone of commit 8756624 with an empty HOME, unless it says otherwise. In that run every row of signoff/dartune.toml simulates the extracted multivibrator, replica and doubler, with the V-to-I, op-amp, buffer and prescaler as schematics ("extracted core" below). It took 80.2 minutes (491 CPU-minutes) on 8 cores and ended `83 passed, 0 failed`: the dartune configuration SIGNOFF OPEN with the planted Miller-capacitor fault caught (30.998 deg at ss_cold with the fault), the core configuration SIGNOFF PASS, and the own rule check found no violation in any drawn cell. signoff/pending lists every row that is not met, with its reason.

| row | limit | tt | ss_cold | ff_hot | view | state |
|---|---|---|---|---|---|---|
| main_typ, calibrated band (chain.cover_pct) | at least 100% | 100% (band 2.26 to 5.69 GHz) | | | extracted core | met |
| main_corners | at least 100% | 100% | 0% (band 0.85 to 2.98 GHz, calibration ended at code 15 with 2.24 GHz) | refused: the high window (5.68 GHz) was unsteady, its cycles from 108 to 122 mV | extracted core | pending |
| tuning_low (chain.f_low_ghz) | at most 3.1 GHz | 2.26 GHz | 0.85 GHz | no figure (2.46 GHz read from the wave) | extracted core | pending |
| tuning_high (chain.f_high_ghz) | at least 5.0 GHz | 5.69 GHz | 2.98 GHz | no figure (5.68 GHz read from the wave) | extracted core | pending |
| calibration (chain.cal_err_pct) | at most 6% | 4.29% (code 13, 4.17 GHz) | 44.0% (code 15, 2.24 GHz) | no figure (code 0, 4.19 GHz read from the wave, 4.7%) | extracted core | pending |
| harmonics_3g1 (harm.sup_3g1_db) | at least 25 dB | 43.0 dB | no figure: the 4.0 and 5.0 GHz plateaus are out of reach and the deck stops | 40.6 dB | extracted core | pending |
| harmonics_5g0 (harm.sup_5g0_db) | at least 25 dB | 42.9 dB | as harmonics_3g1 | 39.3 dB | extracted core | pending |
| harmonics_3g1_mismatch, 10 samples at tt | at least 25 dB | 28.5 to 40.0 dB, every sample over 25 dB | | | extracted core | met |
| harmonics_5g0_mismatch, 10 samples at tt | at least 25 dB | 22.8 to 38.8 dB, one sample of ten (sample 1) under 25 dB | | | extracted core | pending |
| amplitude (harm.amp_min_mv) | at least 80 mV | 129.5 mV | as harmonics_3g1 | 65.0 mV | extracted core | pending |
| power at 5.0 GHz (harm.power_5g0_mw) | at most 24 mW | 23.73 mW | | | extracted core | met |
| stability (loop.pm_deg) | at least 55 deg | 100.9 deg | 74.4 deg (code 15, vtune 0.2 V) | 95.9 deg | extracted core | met |
| startup (startup.startup_ns) | at most 30 ns | 25.2 ns (code 0 at vtune 0.2 V runs at 0.70 GHz) | no figure: fewer than 8 cycles before the trim step at 45 ns | 14.6 ns | extracted core | pending |
| model_agreement, logic rows | | not built | | | | pending |
| phase_noise, stretch (pn.pn_1m_dbc, an estimate) | at most -75 dBc/Hz | -62.9 dBc/Hz (code 11) | -64.7 dBc/Hz (code 15) | -63.8 dBc/Hz (code 1) | extracted core | printed only |

The harm plateaus ran within 1% of their names (3.105, 3.995 and 4.993 GHz at tt, 3.099, 3.982 and 4.976 GHz at ff_hot). I_0 of the V-to-I is 0.6 of a branch, which lifts the bottom of vtune at every corner. With the shorter hold that meets the start-up row at tt and ff_hot, but ff_hot calibrates at code 0 with no trim left below (doc/failures.md). The replica loop's margin comes from the op-amp, whose nulling resistor puts a zero near the pole of the replica drain, and the loop bench reads it by double injection at the op-amp's input, so every load stays in place. At ss_cold the top of the tuning range stays near 3.0 GHz at the output, so calibration ends 44% short and harm's plateaus above it cannot be reached (F2, C2 in doc/design_review.rst). At typical process, 1.08 V and -20 C calibration also ends at code 15 short of 4.0 GHz, and the band's top stays under 5.0 GHz (F2).

In the same run the loop bench printed a replica loop phase margin of 100.9 to 106.0 deg at tt, 74.4 to 106.5 deg at ss_cold and 95.9 to 98.2 deg at ff_hot over codes 0 and 15 at vtune 0.2 and 1.0 V and code 8 at 0.6 V, a loop-gain margin of the balanced multivibrator (F1) of 2.17 to 4.78 at tt, 2.04 to 3.41 at ss_cold and 1.72 to 3.28 at ff_hot over both ends of code and vtune, and on-side drops over vdd - vswref (R1) of 1.18 to 1.31 at tt and 1.12 to 1.18 at ff_hot (1.69 to 1.76 at ss_cold, C1). The startup bench printed a lowest swing after a vtune step of 0.79, 0.033 and 0.77 of the settled swing at tt, ss_cold and ff_hot (step_swing; the bench counts the dip at ss_cold as a stop), a multivibrator tail V_DS - V_DSsat at code 15 and vtune 1.0 V of -0.130, 0.013 and -0.079 V (C3), and f_c at code 8 and 0.6 V of 1.81, 0.89 and 2.79 GHz at tt, ss_cold and ff_hot.

### Block benches

The doubler bench was run at each corner outside CI on the extracted doubler, with a 180 mV plate triangle and the buffer as it was before its output stage went from 40 to 36 times its reference: 197.1, 143.5 and 94.6 mV into 50 ohm at 3.1, 4.0 and 5.0 GHz at tt, 184.9, 141.3 and 95.4 mV at ss_cold and 160.6, 113.8 and 74.0 mV at ff_hot, with doubler and buffer drawing 13.4 to 13.6 mA at tt. The prescaler bench (schematic, 50 mV peak from 1.5 kohm, a flip-flop on clk_div, run outside CI on the third CML attempt, the prescaler of the design) gives every clk_div period right from 3.1 GHz up to 6.9 GHz at tt, 6.05 GHz at ss_cold and 7.7 GHz at ff_hot, no clk_div edge from a still input at any of the three, 3.6 to 8.8 ns of settling after pre_en and 6.78 mA at tt. In 10 mismatch samples at tt every sample divides up to 6.0 GHz, one gives 3 wrong periods at 6.9 GHz, and four give 2 to 82 edges with the input still. The logic tests count 38 to 39, 50, 62 to 63 and 77 to 78 at 3.1, 4.0, 5.0 and 6.2 GHz over six start phases.

### Core layout

The multivibrator, the replica and the doubler are drawn by layout/*.tcl on the kit's Magic device generators as multi-finger strips that share their diffusion, each strip in its own guard ring. Matched devices are interleaved in common centroid with dummies at the row ends, the multivibrator's clamps sit between its switches in the same row, and its timing capacitor is two cross-coupled cap_cmim halves side by side. Every row of signoff/dartune.toml simulates the three cells extracted. The figures below are from `signoff run signoff/core.toml` in the whole CI run of commit 8756624 (extracted layout).

| cell | area | wiring capacitance | DRC, LVS, extraction | plot |
|---|---|---|---|---|
| dartune_mvb | 6127 um2 | 366.7 fF | pass | doc/dartune_mvb.png |
| dartune_replica | 2173 um2 | 121.6 fF | pass | doc/dartune_replica.png |
| dartune_doubler | 27160 um2 | 721.9 fF | pass | doc/dartune_doubler.png |

Each multivibrator drain now carries about 50 fF of wiring and each plate 51 to 62 fF, against about 190 and 150 to 163 fF in the first, single-finger drawing. In the same run the core's own rows gave a 2f at dbl of 71.0 to 100.1 mV (at least 50), a plate drive of 307.0 to 344.2 mV at code 8 (at least 100), and the replica drain within 0.02 to 0.79 mV of vswref (at most 10).

![dartune_mvb](doc/dartune_mvb.png) ![dartune_replica](doc/dartune_replica.png) ![dartune_doubler](doc/dartune_doubler.png)

### Crossings (outside CI)

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow (benches/crossings.toml), from the schematics. The loop and startup columns were run on the design as it now stands (work tree of the change that gave the op-amp its 2u/0.5u input pair and 2.9 kohm nulling resistor), with the loop bench's double injection. The prescaler and doubler columns are older, run on the CML prescaler and the redrawn doubler's schematic with the buffer before its output stage went from 40 to 36 times its reference, and neither block has changed since apart from that buffer stage. step_swing is the lowest swing after the vtune step from 0.6 to 0.2 V at code 8 over the settled swing.

| crossing | loop: pm_deg | startup: startup_ns, step_swing | doubler: 2f into 50 ohm at 3.1 / 5.0 GHz | prescaler: wrong periods at 3.1 / 4.0 / 5.0 / 6.0 GHz and at the top frequency, still edges |
|---|---|---|---|---|
| ss, 1.32 V, -20 C | 109.7 | 34.0 ns (miss), 0.87 | 327.8 / 225.9 mV | 0 / 0 / 0 / 0, 0 at 7.7 GHz, 0 |
| ss, 1.08 V, 85 C | 89.4 | 34.5 ns (miss), 0.15 | 130.8 / 72.9 mV (miss) | 0 / 0 / 0 / 5, 8 at 6.05 GHz, 0 (miss) |
| ff, 1.08 V, 85 C | 91.4 | 18.8 ns, 0.63 | 109.3 / 64.7 mV (miss) | 0 / 0 / 0 / 0, 0 at 6.05 GHz, 0 |
| ff, 1.32 V, -20 C | 98.0 | 16.4 ns, 0.93 | 290.4 / 198.1 mV | 0 / 0 / 0 / 0, 0 at 7.7 GHz, 0 |
| ss with fast rppd and cap_cmim, 1.08 V, -20 C | 69.9 | fewer than 8 cycles before the trim step (miss), 0.002 (core stops) | 162.9 / 110.1 mV | 30 / 39 / 49 / 59, 59 at 6.05 GHz, 0 (no division) |
| ff with slow rppd and cap_cmim, 1.32 V, 85 C | 96.8 | 22.6 ns, 0.88 | 179.5 / 93.2 mV | 0 / 0 / 0 / 0, 0 at 7.7 GHz, 2 (miss) |

At ff with slow passives the loop bench's loop-gain margin of the balanced multivibrator is 1.499 at code 0 and vtune 0.2 V, just under the 1.5 aimed for in F1 (2.66 to 2.93 at the other ends). The ss misses share the cause of the ss_cold start-up row, too little tail current at the bottom of vtune (F2). Typical process at 1.08 V and -20 C is not one of the crossings above, and there calibration also ends at code 15 short of 4.0 GHz and the band's top stays under 5.0 GHz, for the same cause (F2).

Every miss is a row of signoff/pending (crossings). At ss with fast passives the limiter and clock driver work, but the dividers swing too little to toggle. Larger divider tails brought the dividers back there, though 6.05 GHz still gave 6 wrong periods, and made them run free from a still input at ss_cold, so they did not go into the design (doc/failures.md).

### Mismatch, 100 samples

`make mismatch100` has not been run, so no worst figure or yield of the two harmonic rows over 100 samples is recorded. With the extracted core a harm sample takes about 14 CPU-minutes, so the 100 samples take about 23 CPU-hours.

### Run time (R7)

With the extracted multivibrator, replica and doubler a harm run takes about 14 CPU-minutes and the chain at tt about 26. The whole `.ci/run` above took 80.2 minutes (491 CPU-minutes) on 8 cores, far over the 30 minutes aimed at. The chain runs at the three corners took 22.5 to 22.9 minutes of analysis each, and the planted Miller-capacitor fault, which reruns the loop bench at the three corners, took 16.4 minutes.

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
