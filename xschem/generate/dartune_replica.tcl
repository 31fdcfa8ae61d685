cell "dartune_replica: one mvb side at half width and full tail, switch held on"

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

nmos MS vrep en rs 50u 0.13u 5 "half of MS1, held on by en"
nmos MT rs vtail vss 120u 0.6u 12 "one full mvb tail"
nmos MTX rs vtail vss 20u 0.6u 2 "half of the mvb regeneration tail"
rppd RF vctl vload 1e-6 8e-6 "vload filter, 2.1k"
cmim CF vload vdd 18e-6 18e-6 "0.5 pF to vdd"
pmos ML0 vrep vctl vdd 9.6u 0.13u 16 "half-width copies of the mvb fingers"
pmos ML3 vrep g3 vdd 4.8u 0.13u 8
pmos ML2 vrep g2 vdd 2.4u 0.13u 4
pmos ML1 vrep g1 vdd 1.2u 0.13u 2
pmos ML00 vrep g0 vdd 0.6u 0.13u 1
nmos MG3N g3 trim3 vctl 1u 0.13u 1
pmos MG3P g3 trim3 vdd 1u 0.13u 1
nmos MG2N g2 trim2 vctl 1u 0.13u 1
pmos MG2P g2 trim2 vdd 1u 0.13u 1
nmos MG1N g1 trim1 vctl 1u 0.13u 1
pmos MG1P g1 trim1 vdd 1u 0.13u 1
nmos MG0N g0 trim0 vctl 1u 0.13u 1
pmos MG0P g0 trim0 vdd 1u 0.13u 1

note "The op-amp outside this cell drives vctl so that vrep sits at vswref."
