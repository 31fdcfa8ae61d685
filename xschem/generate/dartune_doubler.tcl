cell "dartune_doubler: unbalanced Gilbert doubler, output from the small devices"

port iopin vdd
port iopin vss
port ipin vbias
port ipin en
port ipin sp
port ipin sn
port opin dbl

pmos MI1 enb en vdd 1u 0.13u 1 "enable inverter"
nmos MI2 enb en vss 0.5u 0.13u 1
nmos MSW vbias en vt 4u 0.13u 1 "passes vbias, no DC current"
nmos MOFF vt enb vss 1u 0.13u 1 "tails off while en is low"
nmos MNR pd vt vss 4u 1u 2 "50 uA, copy of the vbias diode"
pmos MP1 pd pd vdd 8u 0.5u 2
pmos MP2 vg pd vdd 64u 0.5u 16 "400 uA into the gate-bias replica, charges the coupling caps at enable"
pmos MP3 nt pd vdd 32u 0.5u 8 "200 uA into the local tail diode"
pmos MPU pd en vdd 1u 0.13u 1 "mirror off while en is low"
nmos MT nt nt vss 16u 1u 8 "local tail reference, keeps 2 pF of tail gate off vbias"
nmos MTOFF nt enb vss 1u 0.13u 1
nmos MR vg vg sr 38.4u 0.13u 8 "large-device density at rest"
rppd RS sr vss 2e-6 5.6e-6 "750 ohm, puts the tail drains near 0.3 V"
cmim CIP sp ip 14.2e-6 14.2e-6 "0.3 pF, 6x the preamp gate"
cmim CIN sn in 14.2e-6 14.2e-6
rppd RIP vg ip 1e-6 11e-6 "3k gate bias, passes 0.9 of the plate swing at 1.55 GHz"
rppd RIN vg in 1e-6 11e-6
nmos M7 on ip sa 40u 0.13u 10 "preamp pair, 0.6 mA a side"
nmos M8 op in sa 40u 0.13u 10
nmos M9 sa nt vss 100u 1u 50 "preamp tail 1.25 mA"
rsil RPA vdd on 1e-6 113e-6 "800 ohm, plate to cell gate gain 1.5 to 1.6"
rsil RPB vdd op 1e-6 113e-6
cmim CCP op gp 18.3e-6 18.3e-6 "0.5 pF, 7x the cell gate"
cmim CCN on gn 18.3e-6 18.3e-6
rppd RBP vg gp 1e-6 4.4e-6 "1.2k gate bias"
rppd RBN vg gn 1e-6 4.4e-6
nmos M1 dl gp s1 88u 0.13u 22 "large, 11 x 8 um"
nmos M4 dbl gn s1 8u 0.13u 2 "small, drives dbl"
nmos M2 dbl gp s2 8u 0.13u 2 "small, drives dbl"
nmos M3 dl gn s2 88u 0.13u 22 large
nmos M5 s1 nt vss 80u 1u 40 "1 mA tail, 80 um2 for matching"
nmos M6 s2 nt vss 80u 1u 40 "1 mA tail"
rsil RL vdd dbl 0.5e-6 93.5e-6 "1.3k load of the small drains, dbl near 0.86 V when driven"
rsil RL2 vdd dl 2e-6 56e-6 "200 ohm load of the large drains"
wire CW1 dbl 5f
wire CW2 gp 3f
wire CW3 gn 3f
wire CW4 op 3f
wire CW5 on 3f
