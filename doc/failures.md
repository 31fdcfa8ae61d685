# Design failures

Each note gives the failing case, its cause and the fix, block by block. Figures come from schematic runs at tt unless a corner is named.

## CCO core: design failures

### Swing too small for the multivibrator to switch

The first sizing followed the frequency budget, with a replica swing V_sw of 120 to 150 mV.
We simulated the multivibrator alone at tt (100 um switches at 0.13 um, 0.65 pF timing capacitor,
0.75 mA tails, triode loads whose gate was swept, and a half-width copy of the on side carrying
2 I_tail to read V_sw).

| V_sw from the on-side copy | oscillates | capacitor voltage peak | drain difference peak | f_c |
|---|---|---|---|---|
| 150 mV | no | 0 | 0 | none |
| 173 mV | no | 0 | 0 | none |
| 205 mV | barely | 12 mV | 30 mV | 2.2 GHz, near-sinusoidal |
| 256 mV | yes | 144 mV | 313 mV | 1.51 GHz |
| 336 mV | yes | 211 mV | 436 mV | 1.13 GHz |

The pair flips when its loop gain reaches one, long before the capacitor reaches V_sw.
At 150 mV the balanced state is stable, so the oscillator does not run at all.
The triode loads make it worse, because near saturation at 2 I_tail they drop only about a quarter of V_sw at balance.
With n V_T near 35 mV, a 144 mV triangle needs about 8 n V_T of swing, as the reduced model predicts.

We fixed it at the cause. V_sw is now about 0.43 V at tt, taken from a beta-multiplier current,
so it follows n V_T to first order and the triangle stays near 4 n V_T.
The load fingers were narrowed to 1.2 um so that the loads stay closer to triode at 2 I_tail,
and the timing capacitor was cut to 0.36 pF to keep f_c near 2.15 GHz at code 8.
The capacitor peak is now 0.12 to 0.17 V over the tuning range, and the lowest tail V_DS - V_DSsat was 0.19 V at code 15 and vtune 1.0 V.

Because the switches never reach the fully switched state, the drain drop at mid-ramp is only 0.33 to 0.47 of vdd - vswref with the doubler as load (0.54 to 0.59 with plain 150 fF plate loads).
The replica still runs at the on-side density, but this ratio no longer measures it.

### Symmetric start after enable

With en low the loads were parked off and one drain was pulled low.
The tails and the replica loop then took longer to settle than the held state lasted,
so the multivibrator reached its balanced point with no differential signal left and never started.
Parking the loads fully on made no difference.
Now sn is held at vdd by a PMOS that carries tail 2 until an RC delay after en has passed, about 9 ns since the start-up note below (14 ns before).
The replica loop has settled by then, so the oscillator starts from a large, known state.

### Op-amp slew during start-up

The op-amp output parked at a rail had to slew 0.4 to 0.8 V through the Miller capacitor.
A long, narrow input pair also starved the tail at the 0.8 V input level.
The pair became 4 um by 1 um with split tails and 5 kOhm source degeneration, and later 2 um by 0.5 um at the same W/L ("Replica loop margin read through a choke").
Stage 1 and the output park low, and a PMOS in the source of the second stage keeps it off while en is low.
The output comes up within about 3 ns of enable.

### Balanced state stable at high codes

In the whole-chain testbench at tt the calibration stepped the code 8, 12, 14, 15.
The capacitor swing fell at every step (0.22 V peak-to-peak at code 8, 0.14 V at code 12, 63 mV at code 14)
and died away at code 15, so the output was dead when calibration ended.
The kick at enable had started the oscillator, and nothing restarted it.
It was reproduced with a scratch deck of the vtoi, the core and the real doubler and buffer, with code steps at 80, 140 and 200 ns (the step deck below),
and the start without the kick was checked with a second scratch deck in which the mvb hold was disabled
and 1 fF of plate wiring imbalance was the only asymmetry (the no-kick deck below).
Neither deck was kept, so the figures below cannot be rerun as they stand; startup and loop now cover both cases.

The cause is the loop gain at balance, not the code step.
For the differential half circuit, with C_x twice the timing capacitor plus the plate parasitics and C_d the drain node
(mostly the opposite switch's gate), the balanced state is unstable only if

    g_m (C_x - C_d) > C_x (g_load + g_ds - g_m,x)

where g_m,x is the negative conductance of a cross-coupled pair at the drains (zero in the old design).
The switches have a fixed width while the tail current follows 16 + code, so their g_m/I falls at high codes.
At tt and vtune 0.6 V, A = g_m/(g_load + g_ds) went from 1.9 at code 0 to 1.6 at code 15, and with C_d/C_x near 0.35 that left no margin.
The 150 fF stand-in doubler used by the block benches adds more plate capacitance than the real doubler,
which is why those benches kept oscillating.
The code step itself is harmless. vload moves by about 2 mV and the swing briefly grows, then settles at the new code's level.

The fix adds a regeneration pair (MX1, MX2) at the drains, with its own tail MTX at a third of a tail on vtail,
so its g_m follows code and vtune like the main pair.
The replica carries half of that current in its own MTX, so V_sw is still regulated on the whole on-side current.
A = g_m/(g_load + g_ds - g_m,x) is now 2.2 at code 8 and 2.0 at code 15 (tt, vtune 0.6 V).
The larger swing slowed the oscillator by 15%, so the tail diode MND went from 14 um to 12.6 um (tails up 11%).
Note that two things that look like cheaper cures fail:

- Shrinking the timing capacitor to 0.29 pF to win back the frequency raises C_d/C_x, and balance was stable again at codes 8 and 15.
- Two thirds of a tail in the pair takes vload to the rail at vtune 1.0 V, because the pair's current also flows in the loads.

| check (tt unless noted) | before | after |
|---|---|---|
| step deck, capacitor swing at code 15 | 60 mV, decaying in the chain | 212 mV, steady |
| step deck at ss_cold, code 15 | | 167 mV, steady |
| no-kick deck, codes 0, 8, 15 at vtune 0.2, 0.6, 1.0 V | code 15 grows with a time constant of about 20 ns at 0.6 V | all start within 20 ns, and at ss_cold within 60 ns |
| f_c at code 8, vtune 0.6 V (no-kick deck) | 2.22 GHz | 2.05 GHz |
| f_c at code 15, vtune 1.0 V (no-kick deck) | 3.96 GHz | 3.49 GHz |
| startup_ns | 29.0 ns | 25.7 ns |
| pm_deg | 62.3 deg | 69.8 deg |
| lowest vload, code 0 and vtune 1.0 V | 0.21 V | 0.10 V |

The hold at enable is kept because it shortens the start-up, but the oscillator no longer needs it.

ff_hot is still open. There the tail current is about 1.7 times the tt value and the timing capacitor is at its low end,
so A is 1.9 at code 8 and 1.8 at code 15, and the step deck showed no oscillation at any code, as it did before the fix.
Wider switches (160 um) did not help there, so the next step is to find what, beyond A, damps the large-signal cycle at ff_hot.

### Loop gain against swing at the corners, first attempt (F1, F2)

F1 asks for a small-signal loop gain at the balanced point of at least 1.5 times the gain that oscillation needs, at every corner and at both ends of code and vtune. The review of the revised architecture (V1) showed that a true relaxation with A of 4 or more cannot be had here, since it needs an f_T near ten times f_c, so the aim is a near-sinusoidal core with margin and a controlled plate drive of 180 to 320 mV.

The attempt, in a separate copy of the project, cut the switches from 100 to 50 um (less drain capacitance), raised the timing capacitor to 0.47 pF, and put a 910 ohm rppd in series with each load unit with wider PMOS fingers, so the load is more linear and gm R at balance higher for the same swing. In the V-to-I a common-gate input held the tuning node at a mid-point made from an I_B R drop, so the tuning current no longer carried a V_GS, which had halved the tail at ss_cold (F2, V3), and V_sw was taken from a copy of the same tuning path.

At tt it ran at 2.10 GHz at code 8 with 205 to 211 mV of plate drive, but the margin was only 1.07 to 1.35 where it was measured, and at ff_hot, code 15, the balanced point was damped (net plate conductance +1.10 and +0.61 mS at vtune 0.2 and 1.0 V). At ss_cold the core gave no steady tone, with the drains near 0.1 V and the replica drain swinging between 0.05 and 0.7 V although the replica loop's AC phase margin read 65 to 75 degrees. In the whole chain at tt, harm's 3.1 GHz plateau ran at 2.48 GHz, so its tuning curve did not fit the plateau search. The trim legs kept only about 0.15 V at ss_cold because the follower lifts xt to about 0.93 V, and a vtail driven by the tail diode alone left vtail at high impedance, which the core kicked.

This attempt did not go into the design. The next step is the review's own proposal, a load of two to three times the resistance with a swing clamp held by a replica of the clamp, or a stronger regeneration pair, with the margin measured in the loop bench at both ends of code and vtune. Note that `reset` in an ngspice control loop undoes an earlier `alter` of an AC magnitude, so the alter must follow each reset.

### Loop gain against swing at the corners, second attempt (F1, F2)

The second attempt kept the reviewed plan's source-coupled core and sized it for the drawn wiring, with 90 fF on each drain and 70 fF on each plate as a budget for a denser drawing. The switches went to 60 um, the tails to 180 um at 0.6 um, the timing capacitor to two 12.5 um squares and the load fingers to 2.2 um, with the regeneration pair kept at a third of a tail. The V-to-I forced a quarter of vtune across a 5 kohm rppd with an OTA, so the tail current carried no V_GS, and the replica became a quarter-width copy on half a tail. The oscillator blocks drew 5.55 mA at tt.

The loop bench gained a balanced copy of the oscillator with en held high. A current pair into the drains gives the drain admittance, and the margin is the DC load conductance minus the real part of the admittance where its imaginary part crosses zero, over the DC load conductance. No corner reached 1.5 at all four ends of code and vtune:

| corner | code 0, vtune 0.2 V | code 0, 1.0 V | code 15, 0.2 V | code 15, 1.0 V |
|---|---|---|---|---|
| tt | 1.59 | 1.65 | 1.17 | 1.17 |
| ss_cold | 1.46 | 1.62 | 1.09 | 1.10 |
| ff_hot | 1.38 | 1.35 | 1.02 | 0.96 |

With the wiring, C_d is about 380 fF, and a timing capacitor large enough for C_d/C_x near 1/3 pulls the frequency below the window within the current budget. A regeneration pair of a full tail gave margins of 2 to 14 at tt, but it cancels the load conductance at one current only, so the margin fell below 1 at ff_hot and code 15, and at ss_cold the balanced state latched at DC. Start-up took 37 to 39 ns, the tails lost their headroom at code 15 and vtune 1.0 V (0.024 V at tt, -0.002 V at ss_cold), and harm's 3.1 GHz plateau ran at 3.0 GHz at tt, so harm refused it. A fast downward vtune step stopped the core until a 13 ns pole was put on the divided tuning input, after which the swing in the 20 ns after the step stayed above 0.8 of its settled value at tt and ss_cold.

The review of this plan (W1 to W6 in doc/design_review.rst) found the tuning range at a fixed code only 1.30 times from 0.6 to 1.0 V, because the OTA's loop gain is 8.6 to 20 dB and the tail diode's fingers do not match the tails', the replica loop at its rail at ss_cold, and a supply pushing of about 60% of the tuning gain, since V_sw no longer comes from the tail's own current. This attempt did not go into the design either. The notes below are what it met.

- A replica whose tail fingers were half the width of the core's ran about 16% under the on-side density and showed a larger swing and margin than the core has. The finger widths must match.
- A plain tail diode whose mirror gate parked at vdd took more than 20 ns to bring the tails up at vtune 0.2 V, so a 4 ns pull-down pulse after en was added. It overshoots the tails by 2.3 to 5.8 times.
- The OTA moved the tail current within about 1 ns of a vtune step, faster than the replica loop could follow, which stopped the core.

The next step is the clamp load of the reviewed plan, which was not built, or a top frequency per corner that stays within the loop gain that the drawn switches allow.

### Loop gain against swing at the corners, third attempt (F1, F2)

The third attempt built the reviewed clamp with plain diodes, and it is now the design. The regeneration pair went, the switches are 60 um, the tails 170 um at 0.6 um and the timing capacitor two 9 um squares. Each drain has a 40 um diode-connected PMOS to vdd (MC1, MC2) beside the trimmed triode loads, and the replica the same diode at half width. The replica's tail was cut to 1.18 times the balanced current density, so the replica loop sets the loads near the balanced point, where their resistance is higher, and the diodes take the excess current on the on side. The V-to-I is still the open-loop one.

It was first sized on the schematic with 90 fF on each drain and 70 fF on each plate as a wiring budget and a 10 um capacitor. The loop bench gained the second attempt's balanced copy, and every margin reached 1.5 there (doubler extracted, the rest schematics):

| corner | code 0, vtune 0.2 V | code 0, 1.0 V | code 15, 0.2 V | code 15, 1.0 V | pm_deg |
|---|---|---|---|---|---|
| tt | 5.78 | 2.76 | 3.96 | 2.23 | 89.0 |
| ss_cold | 3.84 | 2.47 | 3.17 | 2.10 | 57.7 |
| ff_hot | 1.94 | 2.09 | 3.36 | 1.75 | 88.4 |

With the 10 um capacitor the tuning window was lost at tt (code 15 gave 3.64 GHz at vtune 0.6 V, so no code reached 4.0 GHz) and at ss_cold (f_c at code 15 and vtune 1.0 V was 1.24 GHz). The replica's density and the capacitor trade margin against frequency and headroom (code 15, vtune 1.0 V, schematic doubler):

| replica tail (density) | capacitor | margin tt / ss_cold / ff_hot | f_c at tt | tail headroom at tt |
|---|---|---|---|---|
| 120 um (1.41) | 9 um | 1.16 / 1.16 / 0.94 | 3.50 GHz | -0.05 V |
| 120 um (1.41) | 12 um | 1.63 / 1.57 / 1.41 | 2.57 GHz | -0.08 V |
| 140 um (1.65) | 12 um | 1.22 / 1.20 / 1.05 | 3.20 GHz | -0.01 V |
| 110 um (1.29) | 11 um | 1.85 / 1.77 / 1.56 | 2.56 GHz | -0.10 V |
| 100 um (1.18) | 10 um | 2.21 / 2.07 / 1.74 | 2.54 GHz | -0.12 V |

Wider switches (100 and 140 um) lowered the ff_hot margin to 1.43 and 1.13 and gained only 20 to 50 mV of headroom. The drawn multivibrator then came out far under the wiring budget (about 50 fF on each drain, 51 and 62 fF on the plates), which gave the room for the 9 um capacitor. Extracted, with the 9 um capacitor, the loop bench gave margins of 2.19 to 5.60 at tt, 2.04 to 3.71 at ss_cold and 1.74 to 2.05 at ff_hot, and the chain at tt met every row (code 14, 4.05 GHz, band 2.00 to 5.70 GHz), in runs of the work tree before the CI run.

The attempt leaves three things open, each with its cause.

- The V-to-I subtracts a V_GS from vtune, so at code 15 and vtune 1.0 V a tail carries about 1.1 mA at ss_cold, 2.4 mA at tt and 3.4 mA at ff_hot. The top of ss_cold stays under 2.5 GHz, as in the design before (F2).
- The diodes conduct from |V_TP| below vdd, which moves by about 0.2 V from ss_cold to ff_hot. They hardly conduct at ss_cold, and at ff_hot a wider diode takes over at balance (80 um gave a margin of 0.48 at code 0 and vtune 0.2 V), so the on-side drop is 1.2 to 1.8 times vdd - vswref and the tails lose their headroom at the top current (about -0.1 V at code 15 and vtune 1.0 V).
- After a downward vtune step the tail current falls within about 1 ns while vctl must rise by about 0.14 V. At tt the swing dips to between 0.14 and 0.47 of its settled value before it recovers, and at ss_cold, where the op-amp takes about 12 ns, the core stopped in the schematic runs.

The next step is a V-to-I whose current carries no V_GS, with a slow tuning path, so that each corner's top current is just what 2.5 GHz needs. A clamp held at V_sw by a replica would also need a clamp node that the loop drives, since a PMOS diode from vdd only limits current.

### Replica loop margin with the clamp load

With the clamp-load replica the replica loop's phase margin at ss_cold, code 0 and vtune 0.2 V fell to 53.0 deg, under the 55 deg row, because the loop gain there is 61 dB and its unity-gain frequency rose to 166 MHz. A 50% longer nulling resistor made it worse (47.8 deg). A Miller capacitor of 30 um on a side (1.3 pF against 1.0 pF) gave 62.1 deg at that point (loop bench at ss_cold, work tree), but it slowed the replica loop. In the chain the vtune step from 0.2 to 1.0 V at 460 ns first drops the output to about 15 mV for a nanosecond, then overshoots to about 0.6 V peak to peak. With 1.3 pF the swing was still falling from 245 to 215 mV in the high window 15 to 29 ns after the step at tt (117 to 139 mV at ff_hot), so the chain refused that window as unsteady, where 1.0 pF gave 235 to 223 mV and a figure. The capacitor stays at 1.0 pF. Every margin in this note and the next was read through the loop bench's old choke break, which read about 6 deg high at ss_cold ("Replica loop margin read through a choke"). Both effects come from the replica loop driving a load that the clamp takes over only partly (C1 in doc/design_review.rst).

### Replica loop margin, second and third attempts

At ss_cold, code 0 and vtune 0.2 V the replica loop has 61.0 dB of gain and crosses unity at 162 MHz, against 52.9 dB and 75 MHz at code 15 and vtune 1.0 V. The second attempt worked on the op-amp (loop bench at ss_cold, extracted multivibrator and replica, work tree). A second stage at twice its current (MN2 40 um, MP2 32 um) moved the crossover up to 264 MHz and gave 49.6 deg, a nulling resistor of half the length gave 13.5 deg, and 1.3 pF with the doubled second stage gave 54.5 deg. The crossover follows the second stage here, so more gm2 moved the crossover rather than the second pole.

The loop gain is highest where the tail current is lowest, because the replica loads come nearest to saturation there, and at ss_cold the open-loop V-to-I gives almost nothing at vtune 0.2 V, since I_0 is reduced by a V_GS over the input resistor. The third attempt raised I_0 (MP0). The table gives the phase margin at that point and the chain's calibration at ff_hot, where the lowest code sets how far down calibration can go (extracted core, work tree; I_0 in branches of the beta multiplier).

| I_0 | phase margin at ss_cold (choke break) | chain at ff_hot: code, calibration window |
|---|---|---|
| 0.5 (before) | 52.3 deg | code 2, 3.99 GHz (the last CI run before this change) |
| 0.575 | 56.8 deg | code 0, 4.14 GHz (3.4%) |
| 0.6 | 58.2 deg | code 0, 4.19 GHz (4.6%) |
| 0.65 | 60.9 deg | code 0, 4.28 GHz (7.1%) |
| 0.7 | 63.5 deg | code 0, 4.38 GHz (9.5%) |
| 0.8 | 68.2 deg | not run |
| 1.0 | 75.6 deg | code 0, 4.94 GHz (23%) |

I_0 is now 0.6 of a branch. Its 58.2 deg came through the choke break, and with the op-amp input's load kept on the replica drain the same circuit has 51.6 deg, so I_0 alone did not meet the row. It keeps calibration at ff_hot within 6%, but only at code 0, so ff_hot has no trim left below. A larger margin at ss_cold needs the V-to-I without a V_GS (F2). At tt, I_0 of 0.65 gave code 11 and a band of 2.27 to 5.55 GHz, and 1.0 gave code 5 and 2.60 to 5.13 GHz.

### Replica loop margin read through a choke

The loop bench opened the replica loop with a 1 GH choke between the replica drain and the op-amp input and drove the input through a 1 GF capacitor. At AC the choke took the op-amp's input gate (4 um by 1 um, about 19 fF at ss_cold) off vrep. At ss_cold, code 0 and vtune 0.2 V vrep is a high-impedance node, because the loads come near saturation and the clamp hardly conducts, so its pole sat near the 133 MHz crossover. The bench read 58.2 deg there where the loop had 51.6 deg, and the row was passed by the way the loop was opened.

The bench now breaks the loop at the op-amp's non-inverting input by Middlebrook's double injection. One AC run drives a voltage source in series there (Tv), one drives a current into the op-amp side (Ti), and T = (Tv Ti - 1)/(Tv + Ti + 2) keeps the loads of both sides in place. The loop is a balanced copy of the whole analog IP with the buffer, the prescaler, the wire loads and the output network, read at codes 0 and 15 at vtune 0.2 and 1.0 V and at code 8 and 0.6 V.

The fix is in the op-amp. The input pair is 2 um by 0.5 um at the same W/L, a quarter of the gate area on vrep, and the nulling resistor is 5.5 um (2.9 kohm against 2.2 kohm), which puts the left-half-plane zero near the replica-drain pole. The table gives the worst margin of the five points, from the AC part of the bench in a scratch deck (extracted multivibrator, replica and doubler, the rest schematics, work tree). The deck has the 50 ohm load without the pad and the choke's loss, so it read 52.4 deg for the old op-amp where the bench reads 51.6. At ss with fast rppd and cap_cmim the nulling resistor is lowest against 1/gm2, so that crossing gains most from the longer resistor.

| op-amp | ss_cold | ss, fast passives, 1.08 V, -20 C |
|---|---|---|
| RZ 4 um, pair 4u/1u (before) | 52.4 deg | 34.3 deg |
| RZ 3 um | 35.9 deg | 20.6 deg |
| RZ 6 um | 56.5 deg | 53.3 deg |
| RZ 8 um | 29.4 deg | 50.4 deg |
| RS 20 um (gm1 lower) | 56.8 deg | 39.7 deg |
| CC 30 um (1.3 pF) | 61.2 deg | 44.5 deg |
| pair 2u/0.5u | 61.5 deg | 44.2 deg |
| pair 2u/0.5u, RZ 5 um | 77.6 deg | 58.0 deg |
| pair 2u/0.5u, RZ 5.5 um (now) | 74.2 deg | 64.8 deg |
| pair 2u/0.5u, RZ 6 um | 67.2 deg | 72.6 deg |

A longer resistor alone moves the crossover up, so code 15 at vtune 0.2 V loses (29.4 deg with 8 um). The 50% longer resistor that read 47.8 deg through the choke on the core of the first note above has 56.5 deg on this core. In the same scratch deck the design now has 81.6 deg at tt, 1.08 V and -20 C (65.5 before). With the planted Miller-capacitor fault (0.22 pF) the loop bench gave 31.0 deg at ss_cold in the CI run of commit 8756624.

The op-amp change leaves every DC point as it was (f_c at code 8 and 0.6 V 1.81 GHz at tt and 2.79 GHz at ff_hot, startup bench), so it moves only the loop's dynamics. In the CI run of commit 8756624 (extracted core) the startup bench gave 25.2 ns at tt (23.6 before) and 14.6 ns at ff_hot, and at ss_cold still fewer than 8 cycles before the trim step, and after the vtune step from 0.6 to 0.2 V the swing fell to 0.033 of its settled value (step_swing, 0.004 before), which the bench counts as a stop. The chain at tt calibrated at code 13 (4.17 GHz, 4.29%, band 2.26 to 5.69 GHz) where the CI run of commit a3027fe gave code 11 and 0.92%. The logic's count windows start on the trim step itself, so each count holds the loop's settling after the step. Why the code moved by two was not separated in a run. At ff_hot it calibrated at code 0 with 4.19 GHz read from the wave (4.7%), and the high window was again refused as unsteady (cycles from 108 to 122 mV). At ss_cold the chain now reads every window (band 0.85 to 2.98 GHz, calibration at code 15 and 2.24 GHz), where its low window gave irregular crossings before.

### Start-up at the lowest tail current

The startup row times the start at code 0 and vtune 0.2 V, where the core runs slowest. Before this attempt it took 31.0 ns at tt and 23.0 ns at ff_hot, and at ss_cold it gave no steady tone before the trim step at 45 ns (the last CI run before this change). About 14 ns of it is the hold that keeps sn at vdd until the replica loop has settled (see "Symmetric start after enable"). The startup bench gave these times in work-tree runs (extracted core).

| I_0, hold resistor | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5, 50 kohm (before) | 31.0 ns | no steady tone | 23.0 ns |
| 0.5, 33 kohm | 25.7 ns | no steady tone | 15.2 ns |
| 0.6, 33 kohm (now) | 23.6 ns | fewer than 8 cycles before 45 ns | 14.6 ns |
| 0.7, 33 kohm | 22.3 ns | fewer than 8 cycles before 45 ns | 16.4 ns |
| 0.8, 33 kohm | not run | 38.1 ns | 16.6 ns |
| 1.0, 50 kohm | 23.0 ns | 34.4 ns | 19.5 ns |
| 1.0, 33 kohm | 22.7 ns | 27.9 ns | not run |
| 1.0, 25 kohm | 22.0 ns | 28.1 ns | not run |

The shorter hold (33 kohm, release about 9 ns after en) is now the design, and every start stayed clean. At ss_cold only I_0 of one branch started the core in time, and that moves ff_hot calibration to 4.94 GHz (previous note), so the row stays open at ss_cold. With I_0 of 0.6 the core at ss_cold still stops after the vtune step from 0.6 to 0.2 V at code 8 (step_swing 0.004), where one branch kept 0.37 of its swing. Both point to the same cause as F2, too little tail current at the bottom of vtune at ss_cold.

### Output buffer bias for the power at 5.0 GHz

With the clamp core the plates swing more and the tails carry more current at 5.0 GHz, and harm at tt gave 24.28 mW against the 24 mW row, with 139.5 mV of output. The buffer's output stage now mirrors its reference at 36 instead of 40 times (MBB 2.2 um), which gave 23.75 mW and 134.3 mV (harm at tt, extracted core, work tree).

## Doubler and output buffer: failures met

### Design as it stands

dartune_doubler takes the two timing-capacitor plates through 0.3 pF cap_cmim couplings into two resistor-loaded NMOS preamp pairs in cascade (1.04 mA and 1.5 mA tails, rppd loads of 720 and 810 ohm), each AC-coupled, so the plate to cell gate gain is about 2.2 at 2.5 GHz. The unbalanced Gilbert cell keeps its 8 um small and 88 um large devices at L = 0.13 um, with two tails of about 0.7 mA (80 um by 0.75 um) and rsil loads of 900 ohm on dbl and 200 ohm on the large drains. Every tail and gate-bias replica mirrors a 104 uA copy of vbias, so gm R follows the constant-gm reference. While en is low every coupled gate is held at vdd.

dartune_buffer is a cascoded common-source pre-stage AC-coupled from dbl through 0.15 pF, then an 80 um output stage with its open-drain cascode. It has its own beta multiplier built from 0.13 um devices with an rsil resistor, so its current rises when cold and holds the gain at ss_cold.

Block bench doubler with a 180 mV plate triangle through 300 ohm a side (runs outside CI at each corner, from the schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2f into 50 ohm at 3.1 / 5.0 GHz | 196.9 / 112.3 mV | 174.3 / 105.7 mV | 165.2 / 92.1 mV |
| the same with a 320 mV triangle | 217.7 / 146.2 mV | 172.4 / 122.6 mV | 213.4 / 138.2 mV |
| 2f at dbl at 3.1 / 5.0 GHz | 108.3 / 72.9 mV | 113.7 / 80.0 mV | 95.6 / 62.9 mV |
| 1st and 3rd under the 2nd, one tail +-1.5 % / duty 49.5 and 50.5 % | 36.8 / 39.6 dB | 36.5 / 40.5 dB | 36.9 / 38.6 dB |
| doubler / buffer current at 5.0 GHz | 4.59 / 8.14 mA | 3.93 / 6.30 mA | 5.13 / 10.34 mA |
| lowest tail V_DS - V_DSsat (cell, first and second preamp) | 106 / 108 / 158 mV | 59.8 / 53.5 / 111 mV | 114 / 129 / 191 mV |
| cell gate within 5 mV after en | 17.9 ns | 20.4 ns | 18.2 ns |

### Amplitude at ss_cold (F4)

The first cut gave 36 mV at ss_cold. Its buffer was biased by (VDD - V_GS)/R, so the output stage fell from 6.2 to 3.8 mA and its gain from 1.40 to 0.87, and the doubler tails fell from 1.17 to 0.68 mA. Both blocks now take their bias from a constant-gm reference. A beta multiplier of 1 um devices did not hold the gm of the 0.13 um devices (the buffer current fell to 0.47 of tt at ss_cold), so the buffer's own multiplier uses 0.13 um devices with an rsil resistor. The second preamp stage lifts the cell drive, which counts twice because the 2f at dbl goes with the square of the drive.

### Gate bias after enable (F7)

At enable the coupling capacitors were charged from 100 to 400 uA mirrors through large tail-gate areas, so the gate bias took 22.8 ns. The coupled gates are now held at vdd while en is low, with the replica path opened, so at enable the capacitors discharge into the replica diodes, and the mirrors have small gates. That gives 17.9 to 20.4 ns, still over the 10 ns aim. The second preamp's output rests about 0.28 V below the cell gate bias, so the gate node still has to recharge the coupling capacitors with a time constant near 3.5 ns.

### Mismatch (F5)

With ten fixed-seed samples of the doubler and buffer alone at tt (a block deck with the 180 mV triangle, outside CI), the worst sample gave 21.9 dB at 3.1 GHz (1 of 10 under 25 dB) and 17.2 dB at 5.0 GHz (5 of 10 under 25 dB), no better at 5.0 GHz than the first cut. A deterministic 3 mV offset on a small device gives 31 dB and a 1 % tail skew 34 dB, so single offsets of the cell do not explain the worst samples. The preamp's own offsets turn its large output into even-order distortion, and a drive component at 2 f_c mixes in the squarer into f_c and 3 f_c at the output. That path has not been separated in a run yet.

Growing the small devices in L did not work. Against the 0.13 um large devices, 8 um small devices at 0.26 to 0.52 um give a current ratio of only 2.6 to 6 instead of 11 and about 40 % less 2f at the same drive. Four times the area at a ratio near 11 needs both devices at the longer L, which doubles the gate load that the preamp must drive.

At 5.0 GHz the 50 ohm output is 2 to 3 dB worse than dbl, because the buffer favours f over 2f. The dbl node carries 84 fF with the buffer against 35 fF without it (an AC run at 5.0 GHz), far above the 15 fF of the architecture.

### ngspice habits

`min()` fails on vectors in ngspice's control language (use vecmin), and `linearize` drops every vector that it is not given, so every needed vector must be listed. `signoff sim --samples` runs its samples on every core unless `-j` limits them.

## Prescaler failures

The first cut's prescaler, which the third CML attempt below replaced, took dbl through an NMOS follower into a chain of eleven self-biased CMOS inverters. Each inverter is AC-coupled from the one before it by 150 fF and held at its own trip point by a 10 kΩ rppd from output to input, so device mismatch cannot push the chain into a rail. Every inverter has its own NMOS footer switched by the enable. The chain is followed by one DC-coupled inverter (the offset stage), an inverted copy of its output, and a pseudo-differential pair that turns the two into the CML clock for the first divide-by-two. Two CML divide-by-two stages and the mirror-load converter then give clk_div.

The built-in offset comes from the last self-biased stage, which has a 16 µm NMOS and an 8 µm PMOS, against the offset stage, which is sized like the chain (8 µm and 16 µm). With dbl still, y11 therefore rests 75 mV below the trip point of the offset stage (38 mV at ss_cold, 115 mV at ff_hot), so yo sits near vdd, the clock pair is fully switched (0.33 V static imbalance) and both dividers stand still. A signal of a few hundred millivolts at y11 switches the offset stage fully.

The prescaler testbench (schematic, 30 mV peak from 1.5 kΩ on vdd − 0.32 V, 50 ns window starting at 10 ns) gives:

| corner | wrong periods 3.1 GHz | 4.0 GHz | 6.0 GHz | edges, input still | supply at 4.0 GHz | off |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 5.42 mA | 0.013 µA |
| ss_cold | 38 | 50 | 75 | 0 | 1.60 mA | 0.0001 µA |
| ff_hot | 0 | 0 | 0 | 0 | 8.41 mA | 0.76 µA |

At ss_cold nothing divides, because an inverter at 1.08 V and −20 °C is close to subthreshold and gains only about 0.9 a stage at 3.1 GHz. At ff_hot the supply current is above the 6 mA we allow while calibrating.

The window starts at 10 ns because the chain needs about 7 ns after the sine starts before every input period reaches clk_div. In the calibration sequence the prescaler is enabled 30 ns before the first window. The still-input count starts at 10 ns as well, since the dividers start from their metastable operating point and may settle once, which is not a clock edge.

### Resistor-loaded NMOS limiter had no gain at 6 GHz

The previous limiter was six resistor-loaded NMOS pairs. A pair gains about 2.4 at DC but only 1.5 at 6.2 GHz, whatever width, current and load we tried (0.46 to 1.25 mA a stage), and an input offset grows faster down such a chain than the signal does. With the follower loss of about 0.5, 30 mV reached the offset stages as about 0.1 V differential, below the 0.2 V offset, and only 3.1 GHz divided. The inverter chain gains 1.43 a stage at 6.2 GHz at tt from 8 µm/16 µm devices, so eleven stages bring 32 mV peak to peak at fs to about 1 V at y10 and rail to rail at y11.

### A shared header made the chain oscillate

The first inverter chain was switched by one PMOS header and one NMOS footer shared by all stages. The shared rail closes a loop through every stage, and the chain oscillated with dbl still. It also made the gain look larger than it was. Each stage now has its own footer, and the chain is stable.

### Large coupling capacitors settled too slowly

With 600 fF couplings and 20 kΩ feedback (12 ns), the DC levels of the limiting stages were still moving 20 ns after the sine started, and the duty cycle of y7 swung from 20 % to 80 %. The couplings are now 150 fF and the feedback 10 kΩ (1.5 ns), which costs some gain against the gate capacitance of the next stage, and the eleventh stage was added to make up for it.

### Shared bias and enable lines closed loops around the chain

With the follower tail on the same nb as the converter tail, the converter moved nb, which moved fs, and the chain oscillated by itself. The follower now has its own reference (nf) with 150 fF on it. A second loop ran through pre_en. The testbench drives pre_en through 1 kΩ, the divider tail switches kick it, and the footers of the first stages and the follower reference passed the kick back to the input. The first five footers and the follower reference now hang on en, a local two-inverter copy of pre_en with 600 fF on it. Because the buffer holds en at a rail, a bounce on pre_en does not reach en.

### Two inverters as the divider clock dropped the latch state

Driving the CML latches with ckp from an inverter and ckn from one more inverter left both clocks low for one gate delay on every falling edge of ckp. Both clock pairs were then off, the latch lost its state, and the first divider toggled at about 1/2.6 of 6 GHz. The offset stage was also too weak in the pull-down (4 µm NMOS against 32 µm PMOS), so yo was high for 70 % of the period. The clock is now made by a pseudo-differential pair driven by yo and its inverted copy, which keeps the tail current flowing in one side or the other, and the offset is taken from the last self-biased stage so the offset stage can be sized like the chain.

### The second divider got too little swing at 6 GHz

With the CML clock from the new driver the first divider divided correctly at 6 GHz, but its output (0.22 V a side) was too small for the second divider, whose output swing collapsed to 0.12 V. Lower tail resistors (560 Ω in the first divider, 840 Ω in the second) raise the swings to 0.28 V and 0.44 V a side.

### Three-level latches did not regenerate

The first dividers stacked a mirror tail, the clock pair and the data pair, which left the clock pair about 0.1 V at 1.2 V supply, and the hold pairs carried 75 to 95 µA a side, so the latch loop gain was near 1. The latches have resistor tails and hold pairs twice as wide as the sense pairs (8 µm against 4 µm in the first divider).

### The divider runs free unless its clock is held hard

With its clock at DC, the strong divider is a two-latch ring and oscillates by itself. A static clock imbalance of 0.2 V differential did not stop the old dividers at tt or ff_hot, and 0.3 V did. The clock driver rests fully switched at 0.33 V, which holds the present dividers at every corner tried.

### A symmetric divider does not start in a transient

The operating point of a perfectly symmetric CML divider is its metastable state, and with no noise the transient stays there. One load resistor of the first latch in each divider is 15 % longer. With 5 % and the stronger latches, the first divider took 5 to 8 ns to leave that state and produced edges on the way.

### Converter drew current while off

With pre_en low the dividers' outputs rise to vdd, which turns both converter inputs on. An NMOS that pulled the mirror output low then carried 133 µA from vdd through the PMOS mirror and the input pair. A PMOS on the mirror gate and another on the mirror output now hold both at vdd, so there is no current path, and clk_div rests high. While off, every inverter footer is open and yo is held at vdd, so the chain and the clock driver draw no current either.

### CML front end at the corners, first attempt (F3)

F3 asked for a CML limiter on dbl with gm R held by the constant-gm bias. A draft with three CML stages on rppd loads had its tails in triode (I R/2 too large for the headroom), a stage gain near 1.2, and latches that stayed balanced with a hold gm R near 1. It was replaced by five AC-coupled common-source stages biased from a replica of vbias, two DC-coupled CML driver stages with a 70 mV built-in offset, and stronger dividers (hold gm R near 2). With 50 mV peak from 1.5 kohm and a flip-flop on clk_div, every period was right only up to 4.0 GHz at tt (one wrong period at 5.0 GHz), up to 6.0 GHz at ff_hot and at no frequency at ss_cold. With the input still the dividers gave 3 edges at tt and 101 at ff_hot, at 3.9 mA at tt (prescaler bench, schematic, in a separate copy of the project).

The conflict is between the offset and the signal. The dividers run free unless their clock is held about 0.24 V to one side, while a 50 mV input gave only +-0.15 V of clock at 6 GHz, because a CML or common-source stage here gains only 1.2 to 1.5 at 8 GHz. A 45 mV offset let the dividers run (127 still edges at tt), and 70 mV broke division at 6 GHz. A cross-coupled hysteresis pair in the first driver divided at 6 GHz at tt but gave 64 still edges at tt and 110 at ff_hot. With dbl at 0.75 V at ss_cold the follower's tail went into triode, which AC coupling of the follower gate fixed, and the coupling capacitors settled in 13 to 29 ns through 20 kohm until fast-start switches shorted the bias resistors for the first 4.5 ns.

This attempt did not go into the design, which keeps the first cut's inverter chain until a front end divides at every corner.

### CML limiter at the corners, second attempt (F3)

The second attempt spent current for bandwidth, since the prescaler runs only during calibration: 11 DC-coupled CML stages (4 um pairs, 312 uA tails, 2 kohm narrow rppd loads), an offset stage with unequal loads (1.2 kohm and 400 ohm) that holds its output about 0.25 V to one side with the input still, a clock driver, the first attempt's dividers on a bias line of their own, and a stronger CML to CMOS converter. With 50 mV peak from 1.5 kohm (prescaler bench, schematic, in a separate copy of the project) every clk_div period was right up to 8.0 GHz at tt and ff_hot and up to 5.0 GHz at ss_cold, where 6.0 and 6.05 GHz gave 5 wrong periods because the dividers started 13 ns after pre_en. With the input still the limiter oscillated by itself through the shared tail bias (8 clk_div edges at tt, 5 at ff_hot), it drew 7.3 mA at tt, and it has no offset cancellation, so a few millivolts of input offset may saturate it under mismatch (not simulated).

Moving the dividers to their own bias line took the still edges at ff_hot from 39 to 5. Shortening the tails to 0.3 um for a faster bias cost tail current at ss_cold, where 6.05 GHz stopped dividing, and wider tails won it back. A converter of 104 uA held its output at 0.75 V at ss_cold, and 208 uA with 6 um mirrors fixed it. A wire load on one gate of the first DC-coupled pair and not on its partner unbalanced the limiter while vref settled.

A whole-chain run at ss_cold with this prescaler ended with 35.4 mV of 2nd harmonic in the calibration window (chain, schematic with the extracted doubler), so the chain fails there on the oscillator's amplitude before the prescaler is tested. It did not go into the design either, and the still-input oscillation and the late start at ss_cold are its next fixes.

### CML limiter at the corners, third attempt (F3)

The third attempt is in the design. Nine DC-coupled CML stages (4 um pairs, 390 uA tails, 2 kohm rppd loads) sit on four bias lines, each with its own mirror and 55 fF to ground, so the chain no longer closes a loop through a shared tail bias. An offset loop takes the outputs of stage 4 through two 40 kohm rhigh resistors and 388 fF (a 5 MHz pole) back to the input gates. Stage 5 has one load 3.3% longer than the other, which holds the clock about 0.5 V to one side with the input still, where the signal is already several times larger than at the input. With 50 mV peak from 1.5 kohm (prescaler bench, schematic) every clk_div period is right from 3.1 GHz up to 6.9 GHz at tt, 6.05 GHz at ss_cold and 7.7 GHz at ff_hot, with no clk_div edge from a still input at any of the three, settling 3.6 to 8.8 ns after pre_en and drawing 6.78 mA at tt. In 10 mismatch samples at tt every sample divides up to 6.0 GHz, one gives 3 wrong periods at 6.9 GHz, and four give 2 to 82 edges with the input still, because the random offsets of stages 5 to 9 (about 7.6 mV sigma a pair) can cancel the built-in 13 mV. A scratch deck at ss 1.08 V 85 C gave 8 wrong periods at 6.05 GHz and no division at 7.2 GHz.

- At 1.08 V the first divider kept its balanced operating point under a centred clock at 6 GHz, and a 5 to 15% load asymmetry only moved that point. A delayed copy of pre_en now pulls the divider outputs low for the first 5 to 7 ns.
- Any hold-off placed at the limiter output (unequal output loads, a fixed current, a peak-detect that released a hold current) shifted the clock at ss_cold by about 0.1 V, and the divider did not toggle. The 13 mV at stage 5 leaves four stages of gain after it.
- A divider with stronger hold devices still ran free on a balanced clock, since two regenerative latches in a ring oscillate. The still clock is held by the limiter instead.
- A few millivolts of start-up imbalance at stage 1 decayed through zero over about 10 ns and flipped the clock, giving 8 edges at tt, until the offset loop closed around stages 1 to 4.
- rppd feedback resistors of 76 um loaded stage 4 and cut its gain at 8 GHz from 1.35 to 1.16. The loop uses 13.5 um rhigh instead.
- A divider bias diode with the tails' finger width left the dividers about 10% under their mirror ratio and 0.2 V peak to peak at 5 GHz at ss_cold. A narrower diode runs them 16% denser.

### Dividers at ss with fast passives (crossings)

In `make crossings` the third attempt's prescaler gave no clk_div at all at ss, 1.08 V, -20 C with fast rppd and cap_cmim, while it divides correctly at ss_cold. A probe deck at 4.0 GHz found the limiter and the clock driver working (0.39 V and 0.28 V peak to peak) but the first divider swinging only 0.17 V against 0.27 V at ss_cold, and the second divider and the converter still. The constant-gm bias does not raise the divider currents enough to make up for the lower rppd, and 12% less I R is enough to stop latches that run near their edge at 1.08 V.

Larger divider tails (first divider 33.6 to 42 um, second 14.4 to 21.6 um) brought every stage back at that crossing (0.24, 0.25 and 1.03 V at ap, cp and the converter output), and every period stayed right at tt, ff_hot and ss 1.32 V -20 C. They did not go into the design. At ss with fast passives 6.05 GHz still gave 6 wrong periods and 3.1 GHz 30, and with the input still the stronger dividers ran free at ss_cold (144 edges) and at ff 1.08 V 85 C (183), because the held clock no longer holds them. The next step is a divider bias whose I R follows the rppd loads, for example a current set by a copy of the load resistor, so that the latches keep the swing of ss_cold at every passives corner.

## Layout failures

The three core cells are drawn by layout/*.tcl on the kit's Magic device generators. The first drawings placed one single-finger device per schematic finger, each with its own guard ring, in rows with a bus channel above and below, and all three cells have since been redrawn as multi-finger strips. The notes below are the kit rules that the first drafts broke, and what extraction showed.

### Rule slips in the drafts

- The gate's Metal2 patch of layout/common.tcl sat 0.15 um diagonally from the drain and source Metal2 of a 4u/0.5u PMOS (M2.b). The doubler draws that patch 0.2 um wide and downward, with its Via2 0.6 um below the gate.
- On 0.5 um NMOS the generator puts the gate's Via1 and Metal2 pad 0.105 to 0.15 um from the drain and source pads, and those pads are under the Metal2 minimum area (M2.b, M2.d). Those cells are drawn with viagate 0 and take the gate out on Metal1 away from the channel. Drawing every cell that way widened the drain and source Metal1 near the gate contact and broke M1.e, so it is used only there.
- The rsil terminal pads, the 0.6 um replica load fingers' strips and the end pads of a 0.5 um rppd turned on its side were under the Metal2 minimum area (M2.d), so each gets a Metal2 patch.
- Metal5 joins 0.47 um from a MIM bottom plate broke M5.f, which asks 0.6 um beside wide Metal5. The joins keep 0.7 um.
- The gate's Metal1, Via1 and Via2 stack broke the via end-cap rules (V1.c1, M2.c1, V2.c1) until its Metal1 and Metal2 ran 0.15 um past the via.
- Magic leaves EXTBlock out of its GDS over rppd, so LVS saw no resistor. The layout scripts list a marker over each rppd and tools/layout/markers.tcl adds it to the GDS.
- A Metal1 tab that stopped short of a guard ring left the NMOS bodies on an untied substrate net in LVS, and a floating tab gave Magic an infinite capacitance on which ext2spice never returned. The tabs now reach into the ring.

### Wiring that the estimates missed

The schematics carried 2 to 5 fF of estimated wiring on each sensitive net. Extraction gives far more.

| cell | net | extracted wiring |
|---|---|---|
| dartune_mvb | dp, dn | 191.8, 190.0 fF |
| dartune_mvb | sp, sn | 149.6, 162.8 fF |
| dartune_replica | vrep | 67.7 fF |
| dartune_doubler | gp, gn | 36.8, 39.9 fF |
| dartune_doubler | op, on | 43.0, 39.9 fF |
| dartune_doubler | dbl | 14.7 fF |

With that wiring the multivibrator does not oscillate at tt (core_osc, plate drive 0.005 mV), which is F1 again with a larger drain capacitance. The extracted doubler gives about half of the schematic's 2f at 3.1 GHz and 40 % at 5.0 GHz (doubler bench at tt: 137.7 against 207.6 mV and 51.8 against 123.8 mV into 50 ohm). Removing only the capacitance on the preamp and cell gate nets restored 107 of 116 mV at dbl, so the loss is in those nets and not in the single-finger devices. A bus pitch of 1.5 um in the signal rows recovered part of it for 23 % more area. About 44 fF of each mvb drain is the switches' own drain and source metal, which a layout of multi-finger devices with shared diffusion would cut. The first doubler draft had 17 fF between o1n and o1p from the bus order, which gave 34 dB of suppression at dbl, and mirrored rows with the two nets of a pair on neighbouring buses fixed it. In the mvb a grounded shield bus with a free track on each side of dp and dn balances the drains within 2 fF.

### Multivibrator and replica redrawn densely

The clamp-load multivibrator and its replica are drawn like the doubler, as multi-finger strips that share their diffusion. The switch row runs dummy, MS1, MS2, the two clamps, MS2, MS1, dummy, so the clamps sit in common centroid between the switches and their gates and drains land on the switch row's dp and dn buses. The two tails share one strip in common centroid with their own dummies, since 17 fingers is odd, and the hold device sits beside them. In the load and switch rows the rail contacts go up to a strapped guard ring on Metal1 instead of down to a bus. Each net now carries the capacitances below (extracted C elements summed with every neighbour, the devices' own junctions not included).

| net | single-finger drawing | dense drawing |
|---|---|---|
| dp, dn | 191.8, 190.0 fF | 49.8, 52.0 fF |
| sp, sn | 149.6, 162.8 fF | 50.7, 62.0 fF |

sn carries about 11 fF more than sp because the hold device's drain sits beside its vdd source. The multivibrator is 6347 um2 against 8510 and the replica 2172 um2 against 3243. Each rppd leaves a floating net of under 1 fF in the extraction, which LVS does not see. The startup and loop benches read the tail and replica-load operating points from replica devices driven by voltage copies of their gate and drain, as the doubler bench does, because the device probes of a schematic do not exist in an extracted netlist.

### Doubler redrawn for its wiring

The doubler is now drawn as multi-finger strips that share their diffusion, one guard ring a strip, with the 48-finger quad mirrored and dummies at both ends. Its gate and preamp-output nets fell from 37 to 43 fF to about 25 fF, and the whole cell's wiring from 1158 to 722 fF. The second preamp pair grew from 87 to 116 um at 2.0 mA with 610 ohm loads, the couplings to the second stage from 0.3 to 0.5 pF, and the gate bias resistors from 1.2 to 2.4 kohm. The extracted doubler gives 86.8, 101.7 and 72.7 mV of 2f at dbl at tt, ss_cold and ff_hot (core_doubler, signoff/core.toml, before 52.6, 59.7 and 42.8 mV). The notes below are what the redraw met.

- Gate drops of gp and gn that alternated every 0.51 um coupled the two nets by 17 fF. One Metal2 strap and one drop for each run of five or six same-net gates bring it to 4.7 fF.
- Metal2 over every contact of a strip put 18 to 20 fF between op and the tail node. Contacts on Metal1 only, with one Via1 at the strip top, give 11 fF. That Via1 broke V1.c1 until the Metal1 ran 0.2 um past it on each side.
- At 0.51 um finger pitch a Via1 on each gate contact breaks M1.b, so those gates leave on Metal1 and take the via below the strip.
- A capacitor shorter than the tallest one in its row took its plate tab from the row top and left ip, in, jp and jn open in LVS. Each tab now starts at its own capacitor's top.
- The gate bias resistors load the drive far more than their RC corner suggests. Going from 2.9 to 1.2 kohm cost 20% of the 2f, and 1.2 to 2.4 kohm gained 7 to 9%. The cause is inferred, not separated.
- The cell gate bias now settles in 24 to 27 ns after enable, against 17.9 ns before, because the larger couplings and bias resistors slow the recovery of vgp and jp. A start-up boost of the bias replicas is the next step.
- Device probes such as @n.xdbl.xm5 do not exist in an extracted netlist, so the doubler bench reads each tail's margin from replica devices driven by voltage copies of its gate and drain.

### Doubler gate bias and tail headroom, second attempt (F7, F8)

A second attempt, in a separate copy of the project and drawn and extracted there, found three causes of the slow gate bias. The NMOS that passed vbias to the mirror gate had about 0.5 V of gate drive at ss_cold, so every mirror current crept up for about 10 ns. The replicas returned through the 770 ohm rppd RS, and since every coupled gate hangs on them, RS and the couplings made one shared pole of about 4 ns. And as the preamp tails start, their outputs fall 0.3 to 0.5 V, which pulls the cell and second-preamp gates 0.15 to 0.2 V low through the 0.5 pF couplings.

The mirror was switched at its drain with its gate kept on vbias, the replicas returned through an NMOS diode (80 um by 0.75 um) in place of RS, and a timer fed by 13 uA from the mirror strapped gp, gn, jp and jn to their replicas for about 12 ns. On the extracted doubler the gate bias then settled in 11.6 to 11.9 ns at tt, ss_cold and ff_hot (before 22.7 to 25.5 ns, enable-only scratch deck), and the cell tails at ss_cold kept 106.8 mV of V_DS - V_DSsat (before 52.8 mV with an 830 ohm RS). The cost was output. core_doubler fell to 76.2, 82.9 and 69.7 mV at tt, ss_cold and ff_hot, the doubler bench's 5.0 GHz output into 50 ohm to 84.1, 80.5 and 67.7 mV, and the ff_hot cell tails to 51.7 mV, because the diode holds the tail node near 0.40 V at ss_cold and 0.36 V at ff_hot and takes headroom from the quad.

- Straps on ip and in made the settling slower.
- Straps placed beside the gate pull-ups in the load row raised dbl's 1st harmonic from 0.44 to 0.74 mV and cut the suppression at dbl to about 41 dB. Beside the bias resistors they do not.
- With the resistor return kept and the straps added, the settling was 17.7 ns (schematic, ss_cold), so the diode buys most of it.
- RS at 830 ohm alone gave the cell tails 52.8 mV at ss_cold and cost 2 to 5% of the 5.0 GHz output.

This attempt did not go into the design, because it was made while the amplitude row was short at every corner and would have widened that gap. A diode with a small rppd in series, which would put the tail node between the two, is the next step.

## Integration

### A stopped output read as a frequency

The first whole-chain run at tt reported 0.96 GHz after calibration and a 92% band, although the output carried only microvolts because the multivibrator had died on the code steps. The crossing measure counted crossings of numerical noise around the mean. The frequency measure now refuses a window whose swing is under 1 mV, and its tests include a 1 uV tone and a flat line.

### Short runs in one deck lost their results

The harm and pn decks run several short transients with alterparam and reset. Each tran makes a new plot, so vectors made with let in the previous plot were gone and the search stopped with invalid expressions. Results that must outlive a run are now kept in ngspice variables (set NAME = "$&vector").

### Alternate output cycles refused as an unsteady swing

The frequency measure compared the swing of single output cycles. A doubled output whose 1st harmonic is 20 to 25 dB down has alternate cycles that differ by about 10%, so harm refused 7 of the 10 mismatch samples at tt although each held a steady tone. The measure now judges steadiness by groups of whole core periods (two output cycles each in harm and chain). Read again in this way, the waveforms of the last CI run give a figure in every sample (15.9 to 33.9 dB at 3.1 GHz, 12.5 to 30.5 dB at 5.0 GHz). At ss_cold the refusal stands, because the swing there still falls by a fifth to a third inside each plateau. The measure's tests hold a doubled output with alternate cycles unequal, refused cycle by cycle and read by pairs, and a growing doubled output refused by pairs.

### A negative phase margin stopped the loop bench

With the planted Miller-capacitor fault the replica loop at ss_cold, code 0 and vtune 0.2 V has -1.6 deg of phase margin. The loop bench took any negative pm_deg for its "no unity-gain crossing" mark and quit, so signoff saw an error instead of a missed row and did not count the fault as caught (CI run of commit a3027fe). The bench now marks a point with no crossing by -999, which it refuses, and prints a negative margin as a figure. Rerun with the fault applied to a copy, it printed -1.5942 deg and missed the row.
