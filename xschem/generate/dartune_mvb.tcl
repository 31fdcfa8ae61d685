cell "dartune_mvb: source-coupled multivibrator with trimmed triode loads"

port iopin vdd
port iopin vss
port ipin vtail
port ipin vload
port ipin trim3
port ipin trim2
port ipin trim1
port ipin trim0
port ipin en
port iopin sp
port iopin sn

nmos MS1 dp dn sp 60u 0.13u 6 "wider adds more drain capacitance than gm"
nmos MS2 dn dp sn 60u 0.13u 6
nmos MT1 sp vtail vss 170u 0.6u 17 "102 um2 each, sigma(dI/I) under 0.6%"
nmos MT2 sn vtail vss 170u 0.6u 17
cmim CA sp sn 9e-6 9e-6 "timing capacitor, half A, 9 um for f_c 2.0 GHz at code 12 and vtune 0.6 V"
cmim CB sn sp 9e-6 9e-6 "half B, plates swapped"
pmos MLp0 dp vload vdd 19.2u 0.13u 16 "1.2 um unit fingers, narrow to stay nearer triode"
pmos MLp3 dp g3 vdd 9.6u 0.13u 8
pmos MLp2 dp g2 vdd 4.8u 0.13u 4
pmos MLp1 dp g1 vdd 2.4u 0.13u 2
pmos MLp00 dp g0 vdd 1.2u 0.13u 1
pmos MLn0 dn vload vdd 19.2u 0.13u 16
pmos MLn3 dn g3 vdd 9.6u 0.13u 8
pmos MLn2 dn g2 vdd 4.8u 0.13u 4
pmos MLn1 dn g1 vdd 2.4u 0.13u 2
pmos MLn00 dn g0 vdd 1.2u 0.13u 1
pmos MC1 dp dp vdd 40u 0.13u 8 "swing clamp, conducts from about |V_TP| below vdd"
pmos MC2 dn dn vdd 40u 0.13u 8
nmos MG3N g3 trim3 vload 1u 0.13u 1 "passes vload"
pmos MG3P g3 trim3 vdd 1u 0.13u 1 "parks unused fingers at vdd"
nmos MG2N g2 trim2 vload 1u 0.13u 1
pmos MG2P g2 trim2 vdd 1u 0.13u 1
nmos MG1N g1 trim1 vload 1u 0.13u 1
pmos MG1P g1 trim1 vdd 1u 0.13u 1
nmos MG0N g0 trim0 vload 1u 0.13u 1
pmos MG0P g0 trim0 vdd 1u 0.13u 1
pmos MIP enb en vdd 1u 0.13u 1 "en inverter"
nmos MIN enb en vss 0.5u 0.13u 1
rppd RD en ed 0.5e-6 64e-6 "hold delay, 33k"
cmim CD ed vss 15.3e-6 15.3e-6 "0.35 pF, releases about 9 ns after en"
pmos MD1P edb ed vdd 1u 0.13u 1
nmos MD1N edb ed vss 0.5u 0.13u 1
pmos MD2P hold edb vdd 2u 0.13u 1
nmos MD2N hold edb vss 1u 0.13u 1
pmos MHOLD sn hold vdd 20u 0.13u 4 "carries tail 2 and keeps MS2 off until the loop has settled"

note "Every load has 31 fingers on each side, so the drain capacitance does not move with the code."
