cell "dartune_replica: one mvb side at half width, switch held on"

port iopin vdd
port iopin vss
port ipin vtail
port ipin vctl
port opin vrep
port ipin trim3
port ipin trim2
port ipin trim1
port ipin trim0
port ipin en
port opin vload

nmos MS vrep en rs 30u 0.13u 3 "half of MS1, held on by en"
nmos MT rs vtail vss 100u 0.6u 10 "0.59 of an mvb tail on half the load, 1.18 times the balanced density"
rppd RF vctl vload 1e-6 8e-6 "vload filter, 2.1k"
cmim CF vload vdd 18e-6 18e-6 "0.5 pF to vdd"
pmos ML0 vrep vctl vdd 9.6u 0.13u 16 "half-width copies of the mvb fingers"
pmos ML3 vrep g3 vdd 4.8u 0.13u 8
pmos ML2 vrep g2 vdd 2.4u 0.13u 4
pmos ML1 vrep g1 vdd 1.2u 0.13u 2
pmos ML00 vrep g0 vdd 0.6u 0.13u 1
pmos MC vrep vrep vdd 20u 0.13u 4 "half of one mvb clamp"
nmos MG3N g3 trim3 vctl 1u 0.13u 1
pmos MG3P g3 trim3 vdd 1u 0.13u 1
nmos MG2N g2 trim2 vctl 1u 0.13u 1
pmos MG2P g2 trim2 vdd 1u 0.13u 1
nmos MG1N g1 trim1 vctl 1u 0.13u 1
pmos MG1P g1 trim1 vdd 1u 0.13u 1
nmos MG0N g0 trim0 vctl 1u 0.13u 1
pmos MG0P g0 trim0 vdd 1u 0.13u 1

note "The op-amp outside this cell drives vctl so that vrep sits at vswref."
note "The loads are set near the balanced density, not the on-side one, to keep the loop gain at balance. The clamps limit the on side."
