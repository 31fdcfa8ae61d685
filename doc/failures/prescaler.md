# Prescaler failures

The prescaler takes dbl through an NMOS follower into a chain of eleven self-biased CMOS inverters. Each inverter is AC-coupled from the one before it by 150 fF and held at its own trip point by a 10 kΩ rppd from output to input, so device mismatch cannot push the chain into a rail. Every inverter has its own NMOS footer switched by the enable. The chain is followed by one DC-coupled inverter (the offset stage), an inverted copy of its output, and a pseudo-differential pair that turns the two into the CML clock for the first divide-by-two. Two CML divide-by-two stages and the mirror-load converter then give clk_div.

The built-in offset comes from the last self-biased stage, which has a 16 µm NMOS and an 8 µm PMOS, against the offset stage, which is sized like the chain (8 µm and 16 µm). With dbl still, y11 therefore rests 75 mV below the trip point of the offset stage (38 mV at ss_cold, 115 mV at ff_hot), so yo sits near vdd, the clock pair is fully switched (0.33 V static imbalance) and both dividers stand still. A signal of a few hundred millivolts at y11 switches the offset stage fully.

The prescaler testbench (schematic, 30 mV peak from 1.5 kΩ on vdd − 0.32 V, 50 ns window starting at 10 ns) gives:

| corner | wrong periods 3.1 GHz | 4.0 GHz | 6.0 GHz | edges, input still | supply at 4.0 GHz | off |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 5.42 mA | 0.013 µA |
| ss_cold | 38 | 50 | 75 | 0 | 1.60 mA | 0.0001 µA |
| ff_hot | 0 | 0 | 0 | 0 | 8.41 mA | 0.76 µA |

At ss_cold nothing divides, because an inverter at 1.08 V and −20 °C is close to subthreshold and gains only about 0.9 a stage at 3.1 GHz. At ff_hot the supply current is above the 6 mA we allow while calibrating.

The window starts at 10 ns because the chain needs about 7 ns after the sine starts before every input period reaches clk_div. In the calibration sequence the prescaler is enabled 30 ns before the first window. The still-input count starts at 10 ns as well, since the dividers start from their metastable operating point and may settle once, which is not a clock edge.

## Resistor-loaded NMOS limiter had no gain at 6 GHz

The previous limiter was six resistor-loaded NMOS pairs. A pair gains about 2.4 at DC but only 1.5 at 6.2 GHz, whatever width, current and load we tried (0.46 to 1.25 mA a stage), and an input offset grows faster down such a chain than the signal does. With the follower loss of about 0.5, 30 mV reached the offset stages as about 0.1 V differential, below the 0.2 V offset, and only 3.1 GHz divided. The inverter chain gains 1.43 a stage at 6.2 GHz at tt from 8 µm/16 µm devices, so eleven stages bring 32 mV peak to peak at fs to about 1 V at y10 and rail to rail at y11.

## A shared header made the chain oscillate

The first inverter chain was switched by one PMOS header and one NMOS footer shared by all stages. The shared rail closes a loop through every stage, and the chain oscillated with dbl still. It also made the gain look larger than it was. Each stage now has its own footer, and the chain is stable.

## Large coupling capacitors settled too slowly

With 600 fF couplings and 20 kΩ feedback (12 ns), the DC levels of the limiting stages were still moving 20 ns after the sine started, and the duty cycle of y7 swung from 20 % to 80 %. The couplings are now 150 fF and the feedback 10 kΩ (1.5 ns), which costs some gain against the gate capacitance of the next stage, and the eleventh stage was added to make up for it.

## Shared bias and enable lines closed loops around the chain

With the follower tail on the same nb as the converter tail, the converter moved nb, which moved fs, and the chain oscillated by itself. The follower now has its own reference (nf) with 150 fF on it. A second loop ran through pre_en. The testbench drives pre_en through 1 kΩ, the divider tail switches kick it, and the footers of the first stages and the follower reference passed the kick back to the input. The first five footers and the follower reference now hang on en, a local two-inverter copy of pre_en with 600 fF on it. Because the buffer holds en at a rail, a bounce on pre_en does not reach en.

## Two inverters as the divider clock dropped the latch state

Driving the CML latches with ckp from an inverter and ckn from one more inverter left both clocks low for one gate delay on every falling edge of ckp. Both clock pairs were then off, the latch lost its state, and the first divider toggled at about 1/2.6 of 6 GHz. The offset stage was also too weak in the pull-down (4 µm NMOS against 32 µm PMOS), so yo was high for 70 % of the period. The clock is now made by a pseudo-differential pair driven by yo and its inverted copy, which keeps the tail current flowing in one side or the other, and the offset is taken from the last self-biased stage so the offset stage can be sized like the chain.

## The second divider got too little swing at 6 GHz

With the CML clock from the new driver the first divider divided correctly at 6 GHz, but its output (0.22 V a side) was too small for the second divider, whose output swing collapsed to 0.12 V. Lower tail resistors (560 Ω in the first divider, 840 Ω in the second) raise the swings to 0.28 V and 0.44 V a side.

## Three-level latches did not regenerate

The first dividers stacked a mirror tail, the clock pair and the data pair, which left the clock pair about 0.1 V at 1.2 V supply, and the hold pairs carried 75 to 95 µA a side, so the latch loop gain was near 1. The latches have resistor tails and hold pairs twice as wide as the sense pairs (8 µm against 4 µm in the first divider).

## The divider runs free unless its clock is held hard

With its clock at DC, the strong divider is a two-latch ring and oscillates by itself. A static clock imbalance of 0.2 V differential did not stop the old dividers at tt or ff_hot, and 0.3 V did. The clock driver rests fully switched at 0.33 V, which holds the present dividers at every corner tried.

## A symmetric divider does not start in a transient

The operating point of a perfectly symmetric CML divider is its metastable state, and with no noise the transient stays there. One load resistor of the first latch in each divider is 15 % longer. With 5 % and the stronger latches, the first divider took 5 to 8 ns to leave that state and produced edges on the way.

## Converter drew current while off

With pre_en low the dividers' outputs rise to vdd, which turns both converter inputs on. An NMOS that pulled the mirror output low then carried 133 µA from vdd through the PMOS mirror and the input pair. A PMOS on the mirror gate and another on the mirror output now hold both at vdd, so there is no current path, and clk_div rests high. While off, every inverter footer is open and yo is held at vdd, so the chain and the clock driver draw no current either.
