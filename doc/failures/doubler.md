# Doubler and output buffer: failures met

## Design as it stands

dartune_doubler takes the two timing-capacitor plates through 0.3 pF cap_cmim couplings and 3 kohm rppd gate bias into a resistor-loaded NMOS pair (preamp, 1.25 mA, 800 ohm rsil loads). From plate to cell gate the preamp gives 1.5 to 1.6 at the fundamental. Its outputs are AC-coupled again (0.5 pF, 1.2 kohm bias) into the unbalanced Gilbert cell, which has 8 um small and 88 um large devices at L = 0.13 um, two 1 mA tails (80 um by 1 um) and rsil loads of 1.3 kohm on the small drains (dbl) and 200 ohm on the large ones. All gates are biased from a replica node (400 uA) that holds the tail drains near 0.3 V. The tails mirror a local 200 uA diode that is itself fed from vbias, so the 2 pF of tail gate never hangs on the shared vbias line.

dartune_buffer is an NMOS follower (1 mA) on dbl, an AC-coupled common-source pre-stage (2.5 mA, 185 ohm rsil) and an AC-coupled open-drain cascode (6.5 mA, 130 um) to rf_out. Its bias comes from its own 300 uA resistor reference, switched by en.

Results at tt from the schematic, whole IP (bench harm, run folder build/signoff/dartune.sim.harm/spec/harm/tt):

| figure | 3.1 GHz | 4.0 GHz | 5.0 GHz |
|---|---|---|---|
| 2nd harmonic into 50 ohm | 214 mV | 168 mV | 120 mV |
| 2nd over the larger of 1st and 3rd | 45.0 dB | | 43.4 dB |
| power from vdd | | | 22.0 mW |

Block bench doubler at tt (run folder build/signoff/dbl.sim.doubler/spec/doubler/tt), with a 130 mV triangle on the plates through 300 ohm each unless noted:

| figure | 3.1 GHz out | 5.0 GHz out |
|---|---|---|
| 2nd harmonic at dbl | 83 mV | 51 mV |
| 2nd harmonic into 50 ohm | 204 mV | 89 mV |
| 2nd into 50 ohm with a 100 mV / 170 mV triangle | | 56 / 133 mV |
| 2nd over the larger of 1st and 3rd, 50 ohm | 77 dB | 82 dB |
| the same with one doubler tail +1.5 % / -1.5 % | 33.3 / 33.1 dB | |
| the same with the drive duty at 49.5 % / 50.5 % | 35.9 / 36.1 dB | |
| dbl DC level when driven | 0.88 V | |
| supply current, doubler / buffer | | 3.68 / 9.93 mA |
| cell gate settling to 5 mV after en | 22.8 ns | |

The bench's sawtooths are a little harsher on the doubler than the real plates. At the old sizing the bench gave 57 mV at 5.0 GHz with 150 mV, where harm gave 68 mV.

## Conversion gain far below the architecture estimate

The architecture assumed that the squarer turns 0.37 of a tail current into 2f at a 150 mV triangle. That holds only in weak inversion, and with 1 mA tails weak inversion needs small devices near 200 um. The devices that fit the plate and dbl budgets (8 um) run in strong inversion. With the plates driving the cell directly, the gates saw only 105 to 110 mV peak, the 2f drain current was 25 uA (0.025 of a tail), and dbl carried 24 mV (1 kohm load) to 33 mV (2 kohm) at 5.0 GHz.

Lowering the tails does not help, because the 2f voltage at dbl is set by the drive amplitude squared and by the drain capacitance per unit of 2f current, and weak-inversion devices give less 2f current per unit of gate capacitance on the plates. We therefore added gain ahead of the squarer, where it counts twice, rather than after it. The preamp lifted the cell drive to about 170 mV peak and dbl to 43 to 61 mV.

## Amplitude at 5.0 GHz short with the real plates

The doubler was first sized for a 150 mV triangle, but the real mvb gives only 0.10 to 0.17 V. With the first preamp (450 ohm loads, 1.2 kohm gate bias) and a 5 mA output stage, harm gave 68 mV at 5.0 GHz against the specification's 80 mV, at 19.3 mW.

An AC look at the chain showed where 5 GHz is lost. dbl carries about 45 fF (30 fF of it from the cell's own small drains and RL, 9 fF from the buffer follower, 7 fF from the prescaler), so its impedance falls from 0.90 kohm at 3.1 GHz to 0.64 kohm at 5.0 GHz. The follower passes only 0.63. Dropping the follower and driving the pre-stage from dbl was worse, because the pre-stage's Miller capacitance halves the dbl impedance (0.65 kohm of transimpedance to the load at 5.0 GHz against 0.96 kohm).

The preamp was the cheap place for gain, since the 2f at dbl goes nearly as the square of the cell drive. The plate to cell gate gain was only 1.13 at 2.5 GHz, partly because the 1.2 kohm gate bias loaded the 0.3 pF coupling. Raising the gate bias to 3 kohm and the preamp loads to 800 ohm lifted it to 1.5 and dbl by 1.65 times, for no current. Larger drive pulls more average current through the small devices, so RL went from 1.5 to 1.3 kohm to keep dbl near 0.86 to 0.88 V, which costs nothing at 5 GHz where the node is capacitive. The remaining margin came from the buffer (pre-stage 2 to 2.5 mA, output stage 5 to 6.5 mA), about 1.2 times at 5 GHz for 2 mA.

The preamp drains now sit near 0.7 V, about 0.45 V above the preamp's common source. That still has to be checked at ff_hot, where rsil is highest.

## Gate bias too slow after enable

Every AC-coupled gate starts at 0 V and has to charge its coupling capacitor through its bias resistor, so the bias node must deliver about 1.3 pF times 0.8 V at enable. The 200 uA replica did that in 28 ns (cell gate within 5 mV), against the 10 ns that the architecture allows. A first version fed the tails straight from vbias and loaded that line with 2 pF of gate, which took over 20 ns through the 50 uA reference. The local tail diode fixed the tails. Doubling the replica to 400 uA brought the cell gate to 22.8 ns, but it is still 0.2 V off at 10 ns. Slewing of the replica node alone would take only about 3 ns, so the rest is likely the 50 uA mirror that starts the local bias (about 0.5 pF of PMOS gate on pd) and the preamp outputs stepping onto the cell gates when its tail comes on. A bias that stays up while en is low, or a faster start for pd, is still needed.

## Matching

The kit gives sigma(Vt) = 3.9 mV um over the square root of the area. The 80 um^2 tails at gm/I near 10 per volt give sigma(dI/I) near 0.6 % between the two tails, not 0.4 %, so the tails need about 190 um^2 or source degeneration. The small devices (1 um^2) have a Vt sigma near 3.8 mV. A pair offset puts a 1st harmonic at about 2 delta/A of the 2nd, so the larger drive from the preamp also helps the mismatch rows. With the larger preamp gain, the 1.5 % tail skew leaves 3.1 to 3.3 dB over the 30 dB target.
