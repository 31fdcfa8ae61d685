Design review
=============

The architecture was read against the specification before any circuit was drawn. The
reviews worked concrete cases by hand (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the CPU time of the longest run) and
reported only faults with a failing case. The table keeps each finding, the fix
that the design carries and the test or run that covers it. A second reading
added S1 and S2, which were then checked by simulation. The first cut was then
reviewed at the corners (F1 to F8), and the architecture that those findings
call for was reviewed again before it was simulated (V1 to V7), both below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The on side of the multivibrator carries two tail currents, but a
       half-scale replica carried half a tail, so its load ran at a quarter of
       the core's current density and the core swing came out about twice
       vdd - vswref.
     - serious
     - The replica is one multivibrator side at half width with one full tail.
     - loop prints the core's on-side drop over vdd - vswref at the lowest,
       middle and highest tail current, expected 1.00 +- 0.05. At tt it reads
       0.47 to 0.53, a miss explained under S1.
   * - R2
     - The switch that turns on pulls the off tail's drain down to
       vdd - V_sw - V_GS at the end of each ramp. At ss_cold with a 0.15 to
       0.25 V swing the tails left saturation at the top code and vtune 1.0 V.
     - serious
     - Switches near 70 mV overdrive, tails with V_DSsat at most 0.15 V, and
       vdd - V_sw - V_GS(on) at least V_DSsat + 50 mV at ss_cold.
     - startup prints the lowest tail V_DS - V_DSsat over a cycle
       (tail_headroom_v, 0.21 V at tt); chain.f_high_ghz at ss_cold (pending).
   * - R3
     - Driven DC-coupled from the square drains, the doubler gave 2f only in
       narrow dips, 15 to 40 mV into 50 ohm against the 80 mV limit.
     - serious
     - The doubler is driven from the timing capacitor's plates (a triangle),
       AC-coupled by cap_cmim and biased through rppd.
     - the doubler bench prints 2f at dbl at f_c of 1.55 and 2.5 GHz;
       harm.amp_min_mv.
   * - R4
     - With the square drive a 1% doubler tail mismatch put the 1st harmonic only
       21 to 27 dB under the 2nd, and an mvb tail mismatch adds a 3rd of about
       3 pi epsilon.
     - serious
     - Triangle drive, doubler tails sized for sigma(dI/I) <= 0.4%, mvb tails
       for 0.6%.
     - the doubler bench with one doubler tail offset by +-1.5% and the drive's
       duty cycle skewed as by an mvb tail mismatch of +-2%; the harm mismatch
       rows.
   * - R5
     - The first divide-by-two, clocked by dbl against its own low-passed copy,
       could not be steered by a dip train, and a balanced CML divider with no
       input divides on its own.
     - serious
     - A small follower on dbl, then a chain of AC-coupled, self-biased CMOS
       inverters whose last stage has a skewed trip point as the built-in
       offset, ahead of the two CML dividers. The resistor-loaded NMOS limiter
       first tried gained only about 1.5 a stage at 6 GHz.
     - the prescaler bench counts wrong clk_div periods at 3.1, 4.0 and 6.0 GHz
       and clk_div edges with the input still.
   * - R6
     - A counter clocked at 0.65 ns by clk_div misses setup at the slow Liberty
       corner.
     - serious
     - clk_div clocks only a free-running toggle; two counters on its two edges
       run at 1.3 ns and their sum is the clk_div count.
     - the logic test counts at 3.1, 4.0, 5.0 and 6.2 GHz over several start
       phases; cal_flow setup slack (not built yet, pending).
   * - R7
     - The CI budget did not close with a harm bench that repeated calibration
       and restarted per frequency.
     - serious
     - harm runs no logic and no restarts: short core runs pick the code and the
       tuning inputs, then one transient with three 40 ns plateaus.
     - the CPU time of each bench in README.md. With the extracted doubler a
       harm run takes about 10 CPU-minutes and the chain over 30, and the last
       whole CI run on a clean clone had not finished after 35 minutes on 8
       cores, so the budget no longer closes.
   * - R8
     - A fixed triode load cannot follow a 4.3 to 1 span of tail current.
     - serious
     - Load fingers follow the trim code (16 + code units) in the multivibrator
       and the replica, so vload sees only the vtune span.
     - loop prints vload and the replica load's V_DS over V_ov at both ends of
       code and vtune.
   * - R9
     - A new code cannot settle in 2 ns through the vload filter and the loop.
     - minor
     - Filter and loop together keep tau at most 5 ns.
     - startup prints the frequency error 7 ns after a one-code step
       (step_err_pct, 0.77% at tt).
   * - R10
     - After code 15 is kept, the fifth window's partner wraps to code 0.
     - minor
     - The fifth window's code is clamped to 0 to 15.
     - the logic test with clk_div held still ends at code 15 with cal_done
       high.
   * - R11
     - The architecture capped f_out at code 8 at 5.5 GHz, but the spread allows
       6.0 GHz.
     - minor
     - The cap reads 6.0 GHz, inside the counter's 6.2 GHz constraint.
     - chain at ff_hot.
   * - S1
     - The multivibrator flips when its loop gain reaches one, long before the
       capacitor reaches V_sw, so a 120 to 150 mV swing gives a triangle of only
       24 to 48 mV, and with the triode loads the balanced state can be stable.
     - serious
     - Held. With the planned sizes at tt the multivibrator did not oscillate at
       150 or 173 mV of swing, barely at 205 mV (12 mV triangle), and gave a
       144 mV triangle at 256 mV. V_sw is now about 0.43 V at tt from a
       beta-multiplier current through rppd, so it follows n V_T with
       temperature, the load fingers are narrower, and the timing capacitor is
       0.36 pF. The R1 ratio no longer reads the replica's density, because the
       switches never reach the fully switched state (0.33 to 0.47 with the
       doubler as load).
     - startup (startup_ns, the triangle amplitude it prints), loop, and the
       multivibrator runs in doc/failures.md.
   * - S2
     - No device size gives the doubler 120 mV at dbl with 1.0 mA tails and
       15 fF on dbl, because devices that fit the plate and dbl budgets run in
       strong inversion, where a +-150 mV drive gives about 0.08 I of 2f.
     - serious
     - Held, and worse than estimated: 0.025 I (24 to 33 mV at dbl at
       5.0 GHz). Lower tails do not help, since the 2f voltage goes with the
       square of the drive. A resistor-loaded NMOS preamp inside the doubler
       now lifts the plate triangle before the squarer, and the buffer's
       pre-stage and output stage carry more current. In the last CI run harm
       at tt gave 47.4 mV with the extracted doubler at 22.1 mW, against 89 mV
       from the doubler's schematic (README.md).
     - harm.amp_min_mv and harm.power_5g0_mw; the doubler bench.

Review of the first cut
-----------------------

The first cut met the main row at tt. It was then rerun block by block at ss_cold and ff_hot
and its waveforms were measured again by an independent spectrum fit. F1 is the root of F2,
F4 and F5. The state column says what the design now does and what is still open; the open
items are also rows of signoff/pending, and doc/failures.md keeps the attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix and state
     - covered by
   * - F1
     - The multivibrator is a marginal near-sinusoidal oscillator. At balance the net
       drain conductance is -0.94 mS at tt and +0.47 mS at ff_hot, so it dies at
       ff_hot at every code, stops for about 20 ns after a fast vtune step at tt, and
       its swing is not the replica's V_sw.
     - serious
     - Open. One attempt (series rppd in the load units, narrower switches, a larger
       timing capacitor) reached a margin of 1.07 to 1.35 against the 1.5 aimed for,
       and lost the steady tone at ss_cold, so it did not go into the design. The
       drawn multivibrator carries about 190 fF of wiring on each drain, and with
       it the core does not oscillate even at tt (core_osc in signoff/core.toml).
       The next step is a higher load resistance with a swing clamp held by a
       replica of the clamp (V1), sized for the drawn drain capacitance.
     - loop or startup printing the loop-gain margin at both ends of code and vtune
       at every corner (not built yet); startup; chain at every corner
   * - F2
     - The tail current spreads 2.7 times from ss to ff against a trim span of 1.94,
       so calibration cannot reach 4.0 GHz at ss_cold, and the trim legs keep only
       0.13 V there.
     - serious
     - Open. A common-gate tuning input with its mid-point from an I_B R drop
       removed the V_GS from the tuning current in the F1 attempt, but the follower
       still lifts xt to about 0.93 V at ss_cold.
     - chain at every corner; a code sweep at vtune 0.6 V (not built yet)
   * - F3
     - The self-biased inverter chain of the prescaler cannot work at 1.08 V and
       -20 C, and its dividers fail at 6 GHz there.
     - serious
     - Open. A CML front end with common-source gain stages divided only up to
       4.0 GHz at tt and not at ss_cold, and a 70 mV hold-off offset that stops the
       dividers with a still input also swallows a 50 mV input. The first cut stays
       in the design.
     - the prescaler bench at every corner up to that corner's top frequency
   * - F4
     - 36 mV at ss_cold, and 19.2 mA at tt. The buffer's (VDD - V_GS)/R bias drops
       its gain from 1.40 to 0.87 at ss_cold.
     - serious
     - The doubler and buffer take their bias from constant-gm references, and a
       second preamp stage lifts the cell drive. With a 180 mV plate triangle the
       doubler bench gives at least 92 mV into 50 ohm at 5.0 GHz at every corner.
       Doubler and buffer draw 12.7 mA at tt, more than the 8.5 mA aimed for.
     - harm.amp_min_mv at every corner; harm.power_5g0_mw at tt; the doubler bench
       prints each block's current
   * - F5
     - About 11 dB more suppression is needed under mismatch: the 1st harmonic over
       the 2nd goes as 2.6 V_os/A.
     - serious
     - Open. The larger drive did not improve the worst of ten samples at 5.0 GHz
       (17.2 dB). Growing the small devices in L breaks the width ratio of 11. The
       preamp's own offsets, which turn into even-order drive distortion, are the
       next suspect.
     - harm_3g1_mismatch and harm_5g0_mismatch (10 samples); make mismatch100
   * - F6
     - Figures were measured where their names did not say: harm's "5.0 GHz"
       plateau ran at 4.54 GHz at ss_cold, startup read a dying ring, and the chain's
       low window read a restart burst.
     - serious
     - harm refines each tuning input by a secant run and refuses a plateau that is
       not within 1% of 3.1, 4.0 or 5.0 GHz. The chain refuses a window whose 2nd
       harmonic is under 40 mV. The frequency measure refuses irregular crossings,
       unsteady swings and values that are not finite, each with a test.
     - harm, chain and startup at every corner; tests/measure.test
   * - F7
     - Start-up was shown only at code 0 and vtune 0.2 V, and the doubler's gate bias
       took 22.8 ns to settle.
     - minor
     - Partly fixed. The doubler holds its coupled gates at vdd while off, which
       brings the gate bias to 17.9 to 20.4 ns. Start-up at code 15 and vtune 1.0 V
       is not yet in the startup bench.
     - startup at every corner; the doubler bench's settling figure
   * - F8
     - The doubler preamp tail had 8 mV of V_DS - V_DSsat at ss_cold, the cell tails
       36 mV.
     - minor
     - Fixed in the doubler: 53.5 mV for the first preamp tail, 59.8 mV for the
       cell tails at ss_cold (doubler bench). The multivibrator tails are printed by
       startup.
     - the doubler bench and startup at ss_cold

Review of the revised architecture
----------------------------------

The changes that F1 to F8 called for (a load that separates loop gain from swing, the tail
current and swing from one reference, a CML front end in the prescaler, constant-gm bias in the
doubler and buffer) were read as a plan before any of them was simulated. The review worked
cases at the worst corner with the kit's figures for the passives and the bias reference, and
kept only faults with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A relaxation multivibrator with a loop gain A of 4 or more at f_c of 1.55 to
       3.4 GHz needs switches with f_T near ten times f_c. With the switch sizes
       that the drain capacitance allows, A of 4 cannot be reached at ff_hot.
     - serious
     - Taken into F1: the aim is a small-signal margin of 1.5 over the gain needed, with the plate drive held at 180 to 320 mV, not a relaxation swing. Not met yet.
     - as F1
   * - V2
     - A series rppd in each load finger linearizes the load, but if it takes more
       than about 0.7 of the swing at the largest unit current the PMOS leaves
       triode and the load no longer follows the code.
     - minor
     - Checked in the F1 attempt, whose series rppd took about half of the swing at the largest unit current.
     - the loop bench's vload and replica load figures
   * - V3
     - A tuning mid-point taken as vdd/2 against a tuning scale from I_B R, which
       spreads 0.742 to 1.435 over the crossings, moves the calibration point off
       vtune 0.6 V and shrinks the band at the crossings.
     - serious
     - The F1 attempt took the mid-point and the tuning scale from the same I_B R. Not in the design yet.
     - make crossings, recorded in README.md
   * - V4
     - The doubler's preamp needs about 3 mA for its gain at 2.5 GHz with the cell
       gates as its load, unless the small devices grow in L rather than W.
     - minor
     - The doubler has two preamp stages of 1.04 and 1.5 mA. Growing the small devices in L was tried and breaks the width ratio.
     - the doubler bench
   * - V5
     - The highest output that calibration can visit is about 5.5 GHz at ss_cold,
       6.3 GHz at tt and 7.0 GHz at ff_hot, and up to 7.2 GHz at the low-supply hot
       crossings, above the 6.2 GHz that the first cut's dividers were sized for.
     - serious
     - Taken into F3 as the frequencies that the prescaler must divide at each corner. Not met yet.
     - the prescaler bench at every corner
   * - V6
     - The ratio of rsil to rppd spreads from -12% to +20% over the corners, so a
       gain set by an rsil load on a bias referenced to rppd moves by up to 1.6 dB.
     - minor
     - The doubler's preamp loads are rppd. The cell loads stay rsil, as the specification asks, and the buffer's reference uses an rsil resistor so that its gain tracks its rsil load.
     - harm.amp_min_mv at every corner
   * - V7
     - Tails near 1.5 mA in the multivibrator bring the whole IP near 20 mW at tt
       before margin, against the 24 mW limit.
     - minor
     - The multivibrator keeps its first-cut tails, and power is held to the limit by the doubler and buffer currents.
     - harm.power_5g0_mw at tt, and each block's current printed by harm
