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
nmos MNR pd vt vss 8u 1u 4 "104 uA, twice the vbias diode"
pmos MP1 pd pd vdd 8u 0.5u 2 "small gate area, so pd settles in about 1 ns"
pmos MPU pd en vdd 1u 0.13u 1 "mirror off while en is low"
pmos MP2 vg pd vdd 24u 0.5u 6 "312 uA into the cell gate-bias replica"
pmos MP3 nt pd vdd 24u 0.5u 6 "312 uA into the cell tail diode"
pmos MP4 vgp pd vdd 16u 0.5u 4 "208 uA into the preamp gate-bias replica, four coupled gates hang on it"
pmos MP5 ntp pd vdd 8u 0.5u 2 "104 uA into the preamp tail diode"

nmos MT nt nt vss 34u 0.75u 8 "cell tail reference, 1:2.35"
nmos MTOFF nt enb vss 1u 0.13u 1
nmos MTP ntp ntp vss 6u 0.26u 2 "preamp tail reference"
nmos MTPOFF ntp enb vss 1u 0.13u 1
nmos MR vg vg sr 30u 0.13u 6 "density of the large devices at balance"
nmos MRP vgp vgp sr 6.6u 0.13u 2 "density of the second preamp pair"
rppd RS sr rb 1e-6 2.85e-6 "770 ohm, puts the tail drains near 0.40 V for the cell tail headroom at full drive"
nmos MSR rb en vss 4u 0.13u 1 "opens the replica path while en is low"

pmos MPUIP ip en vdd 1u 0.13u 1 "holds the coupled gates at vdd while en is low"
pmos MPUIN in en vdd 1u 0.13u 1
pmos MPUJP jp en vdd 1u 0.13u 1
pmos MPUJN jn en vdd 1u 0.13u 1
pmos MPUP gp en vdd 1u 0.13u 1
pmos MPUN gn en vdd 1u 0.13u 1

cmim CIP sp ip 14.2e-6 14.2e-6 "0.3 pF, 5x the first preamp gate"
cmim CIN sn in 14.2e-6 14.2e-6
rppd RIP vgp ip 1e-6 11e-6 "2.9k gate bias"
rppd RIN vgp in 1e-6 11e-6
nmos M10 o1n ip s0 20u 0.13u 5 "first preamp pair, 0.52 mA a side"
nmos M11 o1p in s0 20u 0.13u 5
nmos M12 s0 ntp vss 60u 0.26u 16 "first preamp tail 1.04 mA, wide for headroom"
rppd R10 vdd o1n 2e-6 5.3e-6 "720 ohm, gain near 1.7 at 2.5 GHz"
rppd R11 vdd o1p 2e-6 5.3e-6
cmim C10 o1n jp 18.3e-6 18.3e-6 "0.5 pF, removes the first pair's offset and passes 0.8 of o1n to the second pair's gates"
cmim C11 o1p jn 18.3e-6 18.3e-6
rppd R12 vgp jp 1e-6 11e-6 "2.9k gate bias"
rppd R13 vgp jn 1e-6 11e-6

nmos M7 on jp sa 40u 0.13u 10 "second preamp pair, 1.0 mA a side"
nmos M8 op jn sa 40u 0.13u 10
nmos M9 sa ntp vss 116u 0.26u 32 "second preamp tail 2.0 mA, it sets the drive at the cell gates"
rppd RPA vdd on 2e-6 4.5e-6 "610 ohm, the op and on pole above 1.5 GHz with the drawn gate wiring"
rppd RPB vdd op 2e-6 4.5e-6
cmim CCP op gp 18.3e-6 18.3e-6 "0.5 pF, 5x the cell gate"
cmim CCN on gn 18.3e-6 18.3e-6
rppd RBP vg gp 1e-6 9e-6 "2.4k gate bias, lighter on the drive at the cell gates"
rppd RBN vg gn 1e-6 9e-6

nmos M1 dl gp s1 88u 0.13u 22 "large, 11 x 8 um"
nmos M4 dbl gn s1 8u 0.13u 2 "small, drives dbl"
nmos M2 dbl gp s2 8u 0.13u 2 "small, drives dbl"
nmos M3 dl gn s2 88u 0.13u 22 large
nmos M5 s1 nt vss 80u 0.75u 8 "about 0.7 mA, 60 um2 for matching"
nmos M6 s2 nt vss 80u 0.75u 8 "about 0.7 mA"
rsil RL vdd dbl 0.5e-6 65e-6 "900 ohm, dbl near 0.86 V at tt"
rsil RL2 vdd dl 2e-6 56e-6 "200 ohm load of the large drains"

note "While en is low every coupled gate is held at vdd and the replica path is open, so at enable the coupling capacitors discharge into the replica diodes instead of being charged from the mirror currents."
