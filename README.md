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

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make chain` | builds the leaf netlists and the logic's d_cosim library, then runs the whole IP with its calibration logic at typical and prints the calibrated band (`cover_pct`, `f_low_ghz`, `f_high_ghz`, `cal_err_pct`) |
| `make test` | builds everything, runs the measure and logic tests, then `signoff run signoff/dartune.toml` whole, prints the open items of signoff/pending, and ends with `N passed, N failed` |

CI (`.ci/run`) runs `make clean` and `make test`.

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of `SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending), ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, tclsh 8.6 and GNU make, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols; generate/ holds the scripts that typed them out |
| spice/ | the core and top levels, written by hand, and the logic's d_cosim wrapper |
| rtl/ | calibration logic and its cosim shell |
| benches/ | ngspice decks |
| tools/ | the Tcl measures (frequency, harmonics, band, calibration error) and the benches' post scripts |
| tests/ | tests of the measures and of the logic; tests/cases/ holds the synthetic tones and their generator |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, failure notes |
