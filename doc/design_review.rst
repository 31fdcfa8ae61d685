Design review
=============

The architecture was read against the specification before any circuit was drawn. The
reviews worked concrete cases by hand (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the CPU time of the longest run) and
reported only faults with a failing case. The table keeps each finding, the fix
that the design carries and the test or run that covers it. A second reading
added S1 and S2, which were then checked by simulation.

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
     - the CPU time of each bench in README.md; a whole CI run on a clean
       clone took 16.3 minutes on 8 cores.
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
       pre-stage and output stage carry more current. harm at tt gives
       120 mV at 5.0 GHz into 50 ohm at 22.0 mW.
     - harm.amp_min_mv and harm.power_5g0_mw; the doubler bench.
