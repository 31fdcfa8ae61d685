cell "dartune_buffer: follower, pre-stage and open-drain cascode"

port iopin vdd
port iopin vss
port ipin en
port ipin in
port opin rf_out

pmos MI1 enb en vdd 1u 0.13u 1 "enable inverter"
nmos MI2 enb en vss 0.5u 0.13u 1
pmos MPS rt enb vdd 10u 0.13u 2 "reference switch"
rppd RREF rt nb 1e-6 6.1e-6 "1.6k sets about 300 uA, enough to charge the coupling caps fast"
nmos MB nb nb vss 6u 0.13u 2 "reference diode, 50 uA/um"
nmos MBO nb enb vss 1u 0.13u 1 "mirrors off while en is low"
nmos MF vdd in fo 20u 0.13u 4 "follower, keeps dbl light"
nmos MFS fo nb vss 20u 0.13u 4 "1 mA follower sink"
cmim C1 fo pg 23e-6 23e-6 "0.8 pF"
rppd RB1 nb pg 1e-6 11.4e-6 "3k gate bias, settles in 15 ns"
nmos MP pre pg vss 50u 0.13u 10 "pre-stage 2.5 mA"
rsil RP vdd pre 2e-6 52e-6 "185 ohm, pre near 0.74 V"
cmim C2 pre og 25.8e-6 25.8e-6 "1 pF"
rppd RB2 nb og 1e-6 7.5e-6 "2k gate bias"
nmos MO oc og vss 130u 0.13u 26 "output 6.5 mA at 50 uA/um"
nmos MC rf_out vdd oc 130u 0.13u 26 "cascode, open drain"
wire CW1 fo 3f
wire CW2 pre 5f
wire CW3 og 5f
