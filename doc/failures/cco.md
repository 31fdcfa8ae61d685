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
The capacitor peak is now 0.12 to 0.17 V over the tuning range, and the lowest tail V_DS - V_DSsat is 0.19 V at code 15 and vtune 1.0 V.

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
