# Doubler and output buffer: failures met

## Design as it stands

dartune_doubler takes the two timing-capacitor plates through 0.3 pF cap_cmim couplings into a resistor-loaded NMOS pair (preamp, 1.25 mA, 450 ohm rsil loads). The preamp outputs are AC-coupled again (0.5 pF) into the unbalanced Gilbert cell, which has 8 um small and 88 um large devices at L = 0.13 um, two 1 mA tails (80 um by 1 um) and rsil loads of 1.5 kohm on the small drains (dbl) and 200 ohm on the large ones. All gates are biased through 1.2 kohm rppd from a replica node that holds the tail drains near 0.3 V. The tails mirror a local 200 uA diode that is itself fed from vbias, so the 2 pF of tail gate never hangs on the shared vbias line.

dartune_buffer is an NMOS follower (1 mA) on dbl, an AC-coupled common-source pre-stage (2 mA, 220 ohm rsil) and an AC-coupled open-drain cascode (5 mA, 100 um) to rf_out. Its bias comes from its own 300 uA resistor reference, switched by en.

Results at tt from the schematic (bench doubler, run folder build/signoff/dbl.sim.doubler/spec/doubler/tt), with a 150 mV triangle on the plates through 300 ohm each:

| figure | 3.1 GHz out | 5.0 GHz out |
|---|---|---|
| 2nd harmonic at dbl | 61 mV | 43 mV |
| 2nd harmonic into 50 ohm | 121 mV | 59 mV |
| 2nd over the larger of 1st and 3rd, 50 ohm | 61 dB | 64 dB |
| the same with one doubler tail +1.5 % / -1.5 % | 31.1 / 31.4 dB | |
| the same with the drive duty at 49.5 % / 50.5 % | 35.2 / 34.4 dB | |
| supply current, doubler / buffer | | 3.49 / 7.79 mA |

## Conversion gain far below the plan

The plan assumed that the squarer turns 0.37 of a tail current into 2f at a 150 mV triangle. That holds only in weak inversion, and with 1 mA tails weak inversion needs small devices near 200 um. The devices that fit the plate and dbl budgets (8 um) run in strong inversion. With the plates driving the cell directly, the gates saw only 105 to 110 mV peak, the 2f drain current was 25 uA (0.025 of a tail), and dbl carried 24 mV (1 kohm load) to 33 mV (2 kohm) at 5.0 GHz.

Lowering the tails does not help, because the 2f voltage at dbl is set by the drive amplitude squared and by the drain capacitance per unit of 2f current, and weak-inversion devices give less 2f current per unit of gate capacitance on the plates. We therefore added gain ahead of the squarer, where it counts twice, rather than after it. The preamp lifted the cell drive to about 170 mV peak and dbl to 43 to 61 mV.

## Amplitude at 5.0 GHz still short

With a 150 mV triangle the output is 59 mV at 5.0 GHz against the specification's 80 mV. The buffer gain falls from 2.0 at 3.1 GHz to 1.4 at 5.0 GHz, mostly in the follower (0.55 at 5 GHz) and the 1.5 kohm dbl node. The output follows the drive amplitude closely:

| plate triangle, peak | 100 mV | 150 mV | 200 mV | 300 mV |
|---|---|---|---|---|
| 2nd harmonic at dbl, 5.0 GHz | 20 mV | 43 mV | 71 mV | 124 mV |
| 2nd harmonic into 50 ohm, 5.0 GHz | 28 mV | 59 mV | 92 mV | 130 mV |

A plate swing of 200 mV or more reaches the amplitude row at typical. At 150 mV, the buffer needs about 1.5 times more gain at 5 GHz, which the 24 mW budget does not leave room for as the blocks stand (11.3 mA here).

## Gate bias too slow after enable

Every AC-coupled gate starts at 0 V and has to charge its coupling capacitor through its bias resistor, so the bias node must deliver about 1.3 pF times 0.8 V at enable. The 200 uA replica does that in 28 ns (cell gate within 5 mV), against the 10 ns that the plan gives. A first version fed the tails straight from vbias and loaded that line with 2 pF of gate, which took over 20 ns through the 50 uA reference. The local tail diode fixed the tails, but the gate-bias node still needs a stronger pull-up at enable or a bias that stays up while en is low.

## Matching

The kit gives sigma(Vt) = 3.9 mV um over the square root of the area. The 80 um^2 tails at gm/I near 10 per volt give sigma(dI/I) near 0.6 % between the two tails, not 0.4 %, so the tails need about 190 um^2 or source degeneration. The small devices (1 um^2) have a Vt sigma near 3.8 mV. A pair offset puts a 1st harmonic at about 2 delta/A of the 2nd, so the larger drive from the preamp also helps the mismatch rows. The 1.5 % tail skew already leaves only 1.1 to 1.4 dB over the 30 dB target.
