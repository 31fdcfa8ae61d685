cell "dartune_buffer: cascoded common-source pre-stage and open-drain cascode"

port iopin vdd
port iopin vss
port ipin en
port ipin in
port opin rf_out

pmos MI1 enb en vdd 1u 0.13u 1 "enable inverter"
nmos MI2 enb en vss 0.5u 0.13u 1
pmos MEP ec enb vdd 4u 0.13u 1 "cascode gates, low while en is low"
nmos MEN ec enb vss 1u 0.13u 1
cmim CEC ec vss 20e-6 20e-6 "0.6 pF, AC ground for the cascode gates"

nmos MN1 vbn vbn vss 2u 0.13u 1 "beta multiplier at the density of the signal devices, K = 8"
nmos MN2 nd2 vbn ns2 16u 0.13u 8
rsil R1 ns2 vss 0.5e-6 103e-6 "1.4k. rsil on purpose, its tempco adds current when cold and holds the output gain at ss_cold"
pmos MP1 nd2 nd2 vdd 10u 0.5u 2
pmos MP2 vbn nd2 vdd 10u 0.5u 2
pmos MSP st enb vdd 1u 2u 1 start-up
nmos MSN st vbn vss 1u 0.13u 1
nmos MSOFF st enb vss 0.5u 0.13u 1
nmos MST nd2 st vbn 4u 0.13u 1
pmos MBPOFF nd2 en vdd 1u 0.13u 1
nmos MBNOFF vbn enb vss 1u 0.13u 1

pmos MPA na nd2 vdd 10u 0.5u 2 "pre-stage reference"
nmos MBA na na nas 2u 0.13u 1
nmos MSA nas en vss 4u 0.13u 1 "opens the diode while en is low"
cmim CNA na vss 18e-6 18e-6 "0.5 pF, holds na at 2f"
pmos MPB nb nd2 vdd 10u 0.5u 2 "output stage reference"
nmos MBB nb nb nbs 2.2u 0.13u 1 "sets the output stage at 36 times its current, for the power at 5.0 GHz"
nmos MSB nbs en vss 4u 0.13u 1
pmos MPUG pg en vdd 1u 0.13u 1 "holds the coupled gates at vdd while en is low"
pmos MPUO og en vdd 1u 0.13u 1

cmim C1 in pg 10e-6 10e-6 "0.15 pF, keeps dbl light"
rppd RB1 na pg 1e-6 4e-6 "1.1k, high-pass near 0.9 GHz trims the 1st harmonic"
nmos MP pc pg vss 32u 0.13u 4 "pre-stage, drives the output gate through C2"
nmos MPC pre ec pc 32u 0.13u 4 "cascode, removes the Miller load from dbl"
rppd RP vdd pre 4e-6 4e-6 "270 ohm, pre pole near 5 GHz"
cmim C2 pre og 16.2e-6 16.2e-6 "0.4 pF"
rppd RB2 nb og 1e-6 11e-6 "2.9k gate bias"
nmos MO oc og vss 80u 0.13u 16 "output, 80 um for gain into the 50 ohm pad"
nmos MC rf_out ec oc 80u 0.13u 16 "cascode, open drain"
wire CW1 pg 3f
wire CW2 pre 5f
wire CW3 og 5f

note "While en is low the gates of MP and MO are held at vdd with both cascodes off, so at enable the coupling capacitors discharge into the reference diodes."
