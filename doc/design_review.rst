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
     - Loop gain fixed on the extracted layout by the third attempt, the clamp
       load of V1 with plain PMOS diodes and a replica at 1.18 times the
       balanced density: the margin is at least 1.5 at every corner and both
       ends of code and vtune, and the core runs at ff_hot. The first two
       attempts reached margins of 1.07 to 1.35 and 0.96 to 1.65 and did not go
       into the design. Still open: the swing is not V_sw (C1), the tails lose
       their headroom at code 15 and vtune 1.0 V (C3), and after a fast vtune
       step the swing dips to a fraction of its settled value before it
       recovers. The figures are in README.md.
     - loop prints the balanced-copy margin at both ends of code and vtune at every
       corner; startup prints the swing after a fast vtune step (step_swing); chain
       at every corner
   * - F2
     - The tail current spreads 2.7 times from ss to ff against a trim span of 1.94,
       so calibration cannot reach 4.0 GHz at ss_cold, and the trim legs keep only
       0.13 V there.
     - serious
     - Open. A common-gate tuning input (first F1 attempt) and an OTA that forces
       vtune across an rppd (second attempt) each took the V_GS out of the tuning
       current, and the second brought f_c at code 8 and 0.6 V to 2.29, 2.31 and
       2.72 GHz at tt, ss_cold and ff_hot, but neither went into the design (F1, W1).
       The clamp-load core kept the open-loop V-to-I. With I_0 raised to 0.6 of a
       branch for the replica loop's margin, its f_c at code 8 and 0.6 V is 0.89,
       1.81 and 2.79 GHz at ss_cold, tt and ff_hot (startup bench, CI run of commit
       8756624), so ff_hot calibrates at code 0 and ss_cold at code 15 (C2).
     - chain at every corner; a code sweep at vtune 0.6 V (not built yet)
   * - F3
     - The self-biased inverter chain of the prescaler cannot work at 1.08 V and
       -20 C, and its dividers fail at 6 GHz there.
     - serious
     - Fixed on the schematic by the third attempt: nine CML stages on four bias
       lines with an offset loop, and a 13 mV hold-off at stage 5. From 50 mV peak
       every clk_div period is right up to 6.9, 6.05 and 7.7 GHz at tt, ss_cold and
       ff_hot, with no edge from a still input. Under mismatch four of ten samples
       give edges with the input still, and ss 1.08 V 85 C misses 6.05 GHz.
     - the prescaler bench at every corner up to that corner's top frequency
   * - F4
     - 36 mV at ss_cold, and 19.2 mA at tt. The buffer's (VDD - V_GS)/R bias drops
       its gain from 1.40 to 0.87 at ss_cold.
     - serious
     - The doubler and buffer take their bias from constant-gm references, and a
       second preamp stage lifts the cell drive. With a 180 mV plate triangle the
       doubler bench gave at least 92 mV into 50 ohm at 5.0 GHz at every corner
       from the schematic. Drawn and resized, the extracted doubler gives 74.0 to
       95.4 mV there, and doubler and buffer draw 13.4 to 13.6 mA at tt, more than
       the 8.5 mA aimed for.
     - harm.amp_min_mv at every corner; harm.power_5g0_mw at tt; the doubler bench
       prints each block's current
   * - F5
     - About 11 dB more suppression is needed under mismatch: the 1st harmonic over
       the 2nd goes as 2.6 V_os/A.
     - serious
     - Open. The larger drive did not improve the worst of ten samples at 5.0 GHz.
       Growing the small devices in L breaks the width ratio of 11. The redrawn
       doubler gives 25.2 to 43.1 dB of suppression at dbl over ten samples of
       core_doubler at tt. The preamp's own offsets, which turn into even-order
       drive distortion, are the next suspect.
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
     - Open. The doubler holds its coupled gates at vdd while off, but the redrawn
       doubler's larger couplings and bias resistors bring its gate bias to 24 to
       27 ns. A second attempt (a diode return and timed straps) settled in 11.6 to
       11.9 ns but cost 5 to 18% of the 2f and did not go into the design
       (doc/failures.md). The startup bench times the start at code 0 and vtune
       0.2 V only, where the core is steady 25.2 and 14.6 ns after en at tt and
       ff_hot and not within 45 ns at ss_cold (CI run of commit 8756624). At code 15 and vtune 1.0 V it only needs the core running by
       19 ns, and it now steps vtune from 0.6 V to 0.2 and 1.0 V at code 8.
     - startup at every corner; the doubler bench's settling figure
   * - F8
     - The doubler preamp tail had 8 mV of V_DS - V_DSsat at ss_cold, the cell tails
       36 mV.
     - minor
     - Open. The redrawn doubler keeps 64.3 and 83.6 mV on its preamp tails at
       ss_cold but 46.1 mV on its cell tails (doubler bench, extracted). An 830 ohm
       RS gave 52.8 mV and the diode return of the second F7 attempt 106.8 mV, each
       at a cost in output, and neither is in the design. The multivibrator tails
       are printed by startup.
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

Review of the second oscillator attempt
---------------------------------------

The second attempt at F1 and F2 changed the V-to-I from the plan's open-loop input to an OTA
that forces a quarter of vtune across a 5 kohm rppd, dropped the follower on the tail diode,
raised V_sw, added a start-up pulse, and made the replica a quarter-width copy on half a tail.
Because the open-loop V-to-I is part of the architecture, the changed plan was read again by
schematic runs at the corners and crossings before it went further. The findings below have a
failing case each; the attempt itself is recorded in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix direction
     - covered by
   * - W1
     - The tuning range at a fixed code is too small. At code 8, f(1.0)/f(0.6) is 1.31,
       1.30 and 1.31 at tt, ss_cold and ff_hot, against 1.45 in the plan. The OTA's DC
       loop gain is only 8.6 to 20 dB, and the tail diode's 6.3 um fingers against the
       tails' 15 um fingers give a mirror ratio of 16.4 to 21.7 instead of 14.3.
     - serious
     - An OTA gain of 40 dB or more, the tail diode drawn from the tails' fingers at
       their V_DS, then a tuning law steeper than proportional.
     - a tuning sweep at the calibrated code at every corner; chain.f_high_ghz
   * - W2
     - The replica loop runs out of range at slow corners. At ss_cold, code 0 and vtune
       1.0 V, vctl is at the rail and vrep sits 29 mV under vswref, because the tails
       carry more current than drawn (W1).
     - serious
     - Restore the drawn tail current, then size the load units for vctl at least
       0.1 V above vss at ss_cold, code 0 and vtune 1.0 V.
     - loop, printing vctl and vrep - vswref at both ends of code and vtune
   * - W3
     - V_sw no longer tracks the tail current, so the frequency follows the supply:
       at tt, code 8 and vtune 0.6 V, f_c moves by -2.5 GHz/V of vdd at the output,
       about 60% of the tuning gain.
     - serious
     - Take the tail scale and the swing from one current again, or give I_B supply
       rejection.
     - a pushing line at vdd +-60 mV in the model bench
   * - W4
     - The enable step couples 13 to 22 mV into the divided tuning node, which decays
       with a 13 ns pole, so the tail current is still 3.6 to 4.6% high when the first
       counting window starts.
     - minor
     - Filter after the OTA, or hold its output biased while en is low.
     - startup, the frequency error over the first window; chain.cal_err_pct
   * - W5
     - The new tuning path adds about 190 nV/sqrt(Hz) at vtune, -65 dBc/Hz at 1 MHz
       from 4.0 GHz on its own.
     - minor
     - Sense more signal across the resistor and degenerate the mirrors.
     - pn, with the tuning path as its own line
   * - W6
     - The replica's 0.55 um load fingers against the core's 2.2 um carry 0.976 to 1.084
       of the core's current density, so the core's drop misses V_sw by up to 8%.
     - minor
     - Draw the replica units with the core's finger width.
     - loop, the R1 figures at both ends of vtune

The same runs found the OTA loop stable at every corner (83 to 104 degrees), the tuning input
near 77 kohm, the calibration point and its reach sound, and the bias path within 1% of a one-code
step in 2.2 to 3.0 ns. Mismatch, power, the chain and extracted netlists were not part of this
review.

Review of the clamp-load core
-----------------------------

The third attempt at F1 replaced the regeneration pair with PMOS diode clamps on the drains and
ran the replica at 1.18 times the balanced current density. It was read again after it had been
sized and drawn, before it went into the design, with the extracted multivibrator, replica and
doubler in a scratch deck at codes 0, 8 and 15 and at the three corners (a 42 ns transient,
measured from 34 to 42 ns). The currents and headroom below come from schematic-sized copies of
one clamp, the loads and one tail, driven with the voltages of that transient, so they are
quasi-static estimates. The loop, startup, chain, harm and pn benches were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix direction and state
     - covered by
   * - C1
     - Neither the replica nor the clamp sets the swing. The on-side drop is 1.20 to
       2.02 times V_sw, and the plate peak stays at 0.28 to 0.35 V while V_sw goes from
       0.300 V at ss_cold to 0.435 V at ff_hot. The replica at 0.59 of the on-side
       density only sets the load gate, and the clamp follows |V_TP|: it carries 13 to
       15% of the on-side current at ss_cold and 21 to 52% at ff_hot.
     - serious
     - Reference the clamp to V_sw, for example through a clamp gate that a replica of
       the clamp holds at V_sw, or run the replica at the on-side density with its
       clamp. Open.
     - loop, the R1 ratios at three tail currents
   * - C2
     - No output in band at ss_cold. Code 15 at vtune 1.0 V gives f_c 1.43 GHz, so
       2.85 GHz out. f_c at code 8 and 0.6 V is 0.86, 1.72 and 2.66 GHz at ss_cold, tt
       and ff_hot, a spread of 3.1 against a trim span of 1.94.
     - serious
     - C1 first, then a code sweep at 0.6 V at each corner, and a trim span of about
       2.8 if the spread stays. Open, with F2.
     - chain at every corner
   * - C3
     - The tails leave saturation: V_DS - V_DSsat is -0.060 V at ss_cold, code 8 and
       0.6 V, -0.106 V at ss_cold, code 15 and 1.0 V, and -0.072 V at ff_hot, code 15
       and 1.0 V. At ss_cold the on-side drop may be at most about 0.45 V, and it is
       0.58 to 0.61 V.
     - serious
     - Hold the on-side drop under about 0.45 V at ss_cold (with C1), or shorten the
       tails' V_DSsat. Open.
     - startup.tail_headroom_v at every corner
   * - C4
     - Two bench figures read 0 without an error on the extracted cells, since the
       extracted devices are named X0, X1 and so on: the startup bench's tail headroom
       and the loop bench's replica load bias.
     - serious
     - Fixed before the attempt went in: both benches read replica devices driven by
       voltage copies of the gate and drain.
     - startup, loop
   * - C5
     - Supply pushing: 5% more vdd moves f_c at code 8 and 0.6 V by 4.8% at tt and 12.1%
       at ss_cold, since V_sw follows vdd by 7.4% and 21% and C1 keeps the swing from
       following it.
     - minor
     - With C1. Open.
     - not yet in a bench
   * - C6
     - The plate drive is 0.33 to 0.35 V at tt and ss_cold, above the 320 mV that the
       doubler was characterised for.
     - minor
     - With C1. Open.
     - the doubler bench at 320 mV drive; harm
   * - C7
     - The loop bench's choke break took the op-amp input's load off vrep, so it read
       58.2 deg at ss_cold where the loop had 51.6.
     - serious
     - Double injection in the loop bench. Op-amp pair 2u/0.5u, RZ 2.9 kohm. Fixed.
     - loop.pm_deg at five points
   * - C8
     - The README gave no vtune range, showed the calibration miss only at slow process,
       and did not say that the code is held over temperature and supply.
     - minor
     - Stated in the README and signoff/pending.
     - none, documents only

The same runs found the replica loop holding vrep within 1.5 mV of vswref everywhere but at
ss_cold and code 0 (10 mV at 42 ns), the core oscillating at all nine points with a steady peak,
the off-side drain within 56 mV of vdd, f_c at tt matching the capacitor's sizing, and the
extracted multivibrator matching its schematic in LVS. Clamp mismatch was estimated at a few mV
only. Tail headroom at tt and pushing at ff_hot were not checked.
