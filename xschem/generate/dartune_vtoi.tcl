cell "dartune_vtoi: open-loop V-to-I, trim legs, tail and swing references"

port iopin vdd
port iopin vss
port ipin vtune
port ipin trim3
port ipin trim2
port ipin trim1
port ipin trim0
port ipin en
port opin vtail
port opin vswref
port opin vbias

pmos MIP enb en vdd 1u 0.13u 1 "en inverter"
nmos MIN enb en vss 0.5u 0.13u 1
nmos MN1 vbn vbn vss 5u 1u 1 "beta multiplier, K = 8"
nmos MN2 nd2 vbn ns2 40u 1u 8
rppd R1 ns2 vss 1e-6 22e-6 "5.7k, 26 uA a branch"
pmos MP1 nd2 nd2 vdd 10u 1u 2
pmos MP2 vbn nd2 vdd 10u 1u 2
pmos MSP st enb vdd 0.5u 4u 1 start-up
nmos MSN st vbn vss 1u 0.13u 1
nmos MSOFF st enb vss 0.5u 0.13u 1
nmos MST nd2 st vbn 4u 0.13u 1
pmos MBPOFF nd2 en vdd 1u 0.13u 1
nmos MBNOFF vbn enb vss 1u 0.13u 1
pmos MPVB vbias nd2 vdd 20u 1u 4 "2x a branch"
nmos MNVB vbias vbias vss 4u 1u 2 "the vbias reference diode"
nmos MVBOFF vbias enb vss 1u 0.13u 1
rppd RSW vdd vswref 1e-6 25e-6 "6.5k, V_sw near 0.4 V"
nmos MNSW vswref vbias vss 4u 1u 2
pmos MP0 xin nd2 vdd 6u 1u 1 "I_0, 0.6 of a branch, keeps the replica loop margin at the lowest current"
rppd RIN vtune xin 0.5e-6 40e-6 "21k tuning input"
nmos MNEN xin en gin 4u 0.13u 1
nmos MNIN gin gin vss 5u 0.5u 1
nmos MNINOFF gin enb vss 1u 0.13u 1
nmos MNM vbr gin vss 5u 0.5u 1
nmos MNX vbr vtune nxs 2u 0.13u 1 "adds current above about 0.5 V"
nmos MNXEN nxs en nxr 2u 0.13u 1
rppd RX nxr vss 0.5e-6 67e-6 35k
pmos MPR vbr vbr vdd 8u 0.5u 8 "8 units"
pmos MBROFF vbr en vdd 1u 0.13u 1
pmos ML16 a16 vbr vdd 16u 0.5u 16 "1 um units, short to start fast"
pmos MSW16 xt enb a16 8u 0.13u 4 "series switch"
pmos ML8 a8 vbr vdd 8u 0.5u 8
pmos MSW8 xt tb3 a8 4u 0.13u 2
pmos ML4 a4 vbr vdd 4u 0.5u 4
pmos MSW4 xt tb2 a4 2u 0.13u 1
pmos ML2 a2 vbr vdd 2u 0.5u 2
pmos MSW2 xt tb1 a2 1u 0.13u 1
pmos ML1 a1 vbr vdd 1u 0.5u 1
pmos MSW1 xt tb0 a1 0.5u 0.13u 1
pmos MI3P tb3 trim3 vdd 1u 0.13u 1
nmos MI3N tb3 trim3 vss 0.5u 0.13u 1
pmos MI2P tb2 trim2 vdd 1u 0.13u 1
nmos MI2N tb2 trim2 vss 0.5u 0.13u 1
pmos MI1P tb1 trim1 vdd 1u 0.13u 1
nmos MI1N tb1 trim1 vss 0.5u 0.13u 1
pmos MI0P tb0 trim0 vdd 1u 0.13u 1
nmos MI0N tb0 trim0 vss 0.5u 0.13u 1
nmos MND xt vtail vss 12.6u 0.6u 2 "tail diode, 1:13.5 to a tail"
nmos MNF vdd xt vtail 8u 0.5u 2 "follower charges the tail gates"
nmos MNK vtail vbias vss 4u 1u 2
nmos MXTOFF xt enb vss 1u 0.13u 1
nmos MVTOFF vtail enb vss 1u 0.13u 1
wire CW1 vtail 20f "estimated wire load, runs to the core"
wire CW2 vswref 10f "estimated wire load"
wire CW3 vbias 10f "estimated wire load"

note "MNX adds current only at the top of vtune, to offset the frequency compression of the mvb there."
note "CW1 to CW3 are estimated wire loads."
