cell "dartune_opamp: two-stage Miller op-amp with nulling resistor"

port iopin vdd
port iopin vss
port ipin inp
port ipin inn
port opin out
port ipin en

pmos MIP enb en vdd 1u 0.13u 1 "en inverter"
nmos MIN enb en vss 0.5u 0.13u 1
pmos MSW rt enb vdd 2u 0.13u 1 "bias switch"
rppd RB rt nb 0.5e-6 29e-6 "15k, about 40 uA"
nmos MB nb nb vss 8u 1u 2 "bias diode"
nmos MBOFF nb enb vss 1u 0.13u 1
nmos MTAILA tla nb vss 8u 1u 2 "split tails, 40 uA each for slew"
nmos MTAILB tlb nb vss 8u 1u 2
rppd RS tla tlb 0.5e-6 10e-6 "5k degeneration halves gm1 and keeps the slew"
nmos MNA da inn tla 2u 0.5u 1 "NMOS pair, inputs near 0.8 V, small gate on the replica drain"
nmos MNB o1 inp tlb 2u 0.5u 1
pmos MPA da da vdd 8u 0.5u 2
pmos MPB o1 da vdd 8u 0.5u 2
pmos MP2 out o1 p2s 16u 0.3u 4 "second stage"
pmos MP2EN p2s enb vdd 16u 0.13u 4 "lets o1 park low with no current"
nmos MN2 out nb vss 20u 1u 4 "sink 2.5x the bias"
rppd RZ o1 cz 0.5e-6 5.5e-6 "2.9k, zero near the replica drain pole"
cmim CC cz out 26e-6 26e-6 "Miller cap, 1.0 pF"
nmos MO1OFF o1 enb vss 1u 0.13u 1 "o1 parks low so MP2 starts on"
nmos MOUTOFF out enb vss 2u 0.13u 1 "parks the loads fully on"
