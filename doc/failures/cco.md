# CCO core: design failures

## Swing too small for the multivibrator to switch

The first sizing followed the frequency plan, with a replica swing V_sw of 120 to 150 mV.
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

## Symmetric start after enable

With en low the loads were parked off and one drain was pulled low.
The tails and the replica loop then took longer to settle than the held state lasted,
so the multivibrator reached its balanced point with no differential signal left and never started.
Parking the loads fully on made no difference.
Now sn is held at vdd by a PMOS that carries tail 2 until an RC delay of about 14 ns after en has passed.
The replica loop has settled by then, so the oscillator starts from a large, known state.

## Op-amp slew during start-up

The op-amp output parked at a rail had to slew 0.4 to 0.8 V through the Miller capacitor.
A long, narrow input pair also starved the tail at the 0.8 V input level.
The pair is now 4 um by 1 um with split tails and 5 kOhm source degeneration.
Stage 1 and the output park low, and a PMOS in the source of the second stage keeps it off while en is low.
The output comes up within about 3 ns of enable.

## Balanced state stable at high codes

In the whole-chain testbench at tt the calibration stepped the code 8, 12, 14, 15.
The capacitor swing fell at every step (0.22 V peak-to-peak at code 8, 0.14 V at code 12, 63 mV at code 14)
and died away at code 15, so the output was dead when calibration ended.
The kick at enable had started the oscillator, and nothing restarted it.
We reproduce it with build/work/cco2/step.sp (vtoi, core, the real doubler and buffer, code steps at 80, 140 and 200 ns)
and check the start without the kick with build/work/cco2/nokick.sp, where the mvb hold is disabled
and 1 fF of plate wiring imbalance is the only asymmetry.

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
| step.sp, capacitor swing at code 15 | 60 mV, decaying in the chain | 212 mV, steady |
| step.sp at ss_cold, code 15 | | 167 mV, steady |
| nokick.sp, codes 0, 8, 15 at vtune 0.2, 0.6, 1.0 V | code 15 grows with a time constant of about 20 ns at 0.6 V | all start within 20 ns, and at ss_cold within 60 ns |
| f_c at code 8, vtune 0.6 V (nokick.sp) | 2.22 GHz | 2.05 GHz |
| f_c at code 15, vtune 1.0 V (nokick.sp) | 3.96 GHz | 3.49 GHz |
| startup_ns | 29.0 ns | 25.7 ns |
| pm_deg | 62.3 deg | 69.8 deg |
| lowest vload, code 0 and vtune 1.0 V | 0.21 V | 0.10 V |

The hold at enable is kept because it shortens the start-up, but the oscillator no longer needs it.

ff_hot is still open. There the tail current is about 1.7 times the tt value and the timing capacitor is at its low end,
so A is 1.9 at code 8 and 1.8 at code 15, and step.sp shows no oscillation at any code, as it did before the fix.
Wider switches (160 um) did not help there, so the next step is to find what, beyond A, damps the large-signal cycle at ff_hot.
