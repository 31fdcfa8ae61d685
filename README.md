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

Every figure below comes from the schematics (leaf netlists with the kit's junction areas and estimated wire loads). No block is drawn yet, so nothing is extracted. The figures are those of `signoff run signoff/dartune.toml --only spec` in the work tree (build/signoff/dartune/report.json and the run logs under build/signoff/dartune/spec/), which simulated the same netlists that CI builds. signoff/pending lists every row that is not yet met, with its reason.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_typ, calibrated band (chain.cover_pct) | at least 100% | 100% | | | met |
| main_corners | at least 100% | 100% | no output | no output | pending |
| tuning_low (chain.f_low_ghz) | at most 3.1 GHz | 2.34 GHz | no output | no output | pending |
| tuning_high (chain.f_high_ghz) | at least 5.0 GHz | 5.70 GHz | no output | no output | pending |
| calibration, 400 ns after reset (chain.cal_err_pct) | at most 6% | 2.5% (code 8, 4.10 GHz) | no output | no output | pending |
| harmonics_3g1 (harm.sup_3g1_db) | at least 25 dB | 46.6 dB | 46.4 dB | no oscillation | pending |
| harmonics_5g0 (harm.sup_5g0_db) | at least 25 dB | 44.6 dB | 46.5 dB | no oscillation | pending |
| harmonics_3g1_mismatch, 10 samples at tt | at least 25 dB | worst 20.3 dB, 4 of 10 under | | | pending |
| harmonics_5g0_mismatch, 10 samples at tt | at least 25 dB | worst 17.2 dB, 5 of 10 under | | | pending |
| amplitude (harm.amp_min_mv) | at least 80 mV | 137 mV | 36 mV | no oscillation | pending |
| stability (loop.pm_deg) | at least 55 deg | 69.8 deg | 60.6 deg | 78.2 deg | met |
| startup (startup.startup_ns) | at most 30 ns | 25.7 ns | not steady | side check fails | pending |
| power at 5.0 GHz (harm.power_5g0_mw) | at most 24 mW | 23.5 mW | | | met |
| model_agreement | at most 3% | not built | | | pending |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold | | not built | | | pending |
| phase_noise, stretch (pn.pn_1m_dbc, an estimate) | at most -75 dBc/Hz | -58.9 dBc/Hz | -60.4 dBc/Hz | -56.6 dBc/Hz | printed only |

In that run the loop bench at ss_cold and ff_hot stopped on its R1 side measure, which needs the core oscillating by 26 ns, so the loop row's corner figures above are the phase margins that its log printed; the bench now lets that side measure fail (may_fail), and the figure is judged at every corner.

At tt the calibration keeps code 8, and the band then spans 2.34 to 5.70 GHz across the tuning input. The harm bench picked code 7 for its own plateaus (3.10, 4.02 and 5.06 GHz).

### Block benches at tt

These runs print figures that no row holds. They were run with `signoff sim` at tt, from the schematic.

| bench | figures | run folder |
|---|---|---|
| loop | R1 on-side drop over vdd - vswref 0.47, 0.53 and 0.51 at the lowest, middle and highest tail current (expected 1.00 +- 0.05, missed, see doc/design_review.rst S1); vload 0.10 to 0.46 V and the replica load V_DS over V_ov 0.65 to 1.37 over code and vtune (R8) | build/signoff/dartune/spec/loop/tt |
| startup | step error 7 ns after a one-code step 0.77% (R9, at most 1%); lowest tail V_DS - V_DSsat 0.21 V (R2); f_c 2.05 GHz at code 8 and 0.6 V | build/signoff/dartune/spec/startup/tt |
| doubler | at f_c of 1.55 and 2.5 GHz with a 130 mV plate triangle: 83 and 51 mV of 2f at dbl, 204 and 89 mV into 50 ohm; 1st and 3rd at least 33.1 dB under the 2nd with one doubler tail offset by +-1.5% and at least 35.9 dB with the drive's duty at 49.5 and 50.5% (R3, R4) | build/signoff/dbl.sim.doubler/spec/doubler/tt |
| prescaler | no wrong clk_div period at 3.1, 4.0 and 6.0 GHz from 30 mV peak through 1.5 kohm, no edge with the input still, 5.4 mA (R5); at ss_cold no division, at ff_hot 8.4 mA | build/signoff/pre.sim.prescaler/spec |
| logic tests (tests/logic) | counts of 38 to 39, 50, 62 to 63 and 77 to 78 at 3.1, 4.0, 5.0 and 6.2 GHz over six start phases; restart after a reset in mid-calibration; code 15 with cal_done high when clk_div is held | build/logic |

### Run time (R7)

The CPU time of each bench at tt, taken as the user time of single-threaded `signoff sim` runs: chain 14.7 min, harm 2.4 min, loop 1.4 min, startup 1.5 min, pn 2.1 min, doubler 1.4 min, prescaler 1.8 min. The decks now also print ngspice's analysis time (`rusage time`) into their logs. The whole `signoff run --only spec` took 16.7 minutes on 8 cores (89 CPU-minutes), with chain, the ten harm samples and three corners of every bench, and a whole `.ci/run` on a clean clone took 16.3 minutes (88 CPU-minutes) and ended `SIGNOFF OPEN` with `43 passed, 0 failed`.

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
