v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_buffer: follower, pre-stage and open-drain cascode} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/doubler_buffer.py from its device list. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=in}
C {opin.sym} -400 -100 0 0 {name=p5 lab=rf_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l101 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=vdd}
T {enable inverter} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l105 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l106 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l109 lab=rt}
C {lab_pin.sym} 500 0 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 540 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l112 lab=vdd}
T {reference switch} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RREF w=1e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l113 lab=rt}
C {lab_pin.sym} 780 30 0 1 {name=l114 lab=nb}
T {1.6k sets about 300 uA, enough to charge the coupling caps fast} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l115 lab=nb}
C {lab_pin.sym} 1020 0 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 1060 30 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l118 lab=vss}
T {reference diode, 50 uA/um} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MBO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l119 lab=nb}
C {lab_pin.sym} 1280 0 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 1320 30 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l122 lab=vss}
T {mirrors off while en is low} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l124 lab=in}
C {lab_pin.sym} 20 290 0 1 {name=l125 lab=fo}
C {lab_pin.sym} 20 260 0 1 {name=l126 lab=vss}
T {follower, keeps dbl light} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MFS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l127 lab=fo}
C {lab_pin.sym} 240 260 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 280 290 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l130 lab=vss}
T {1 mA follower sink} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l131 lab=fo}
C {lab_pin.sym} 520 290 0 1 {name=l132 lab=pg}
T {0.8 pF} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=RB1 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 1 {name=l133 lab=nb}
C {lab_pin.sym} 780 290 0 1 {name=l134 lab=pg}
T {3k gate bias, settles in 15 ns} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MP l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l135 lab=pre}
C {lab_pin.sym} 1020 260 0 0 {name=l136 lab=pg}
C {lab_pin.sym} 1060 290 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l138 lab=vss}
T {pre-stage 2.5 mA} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 260 0 0 {name=RP w=2e-6 l=52e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1300 290 0 1 {name=l140 lab=pre}
T {185 ohm, pre near 0.74 V} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l141 lab=pre}
C {lab_pin.sym} 0 550 0 1 {name=l142 lab=og}
T {1 pF} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=RB2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 260 550 0 1 {name=l144 lab=og}
T {2k gate bias} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MO l=0.13u w=130u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l145 lab=oc}
C {lab_pin.sym} 500 520 0 0 {name=l146 lab=og}
C {lab_pin.sym} 540 550 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l148 lab=vss}
T {output 6.5 mA at 50 uA/um} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MC l=0.13u w=130u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l149 lab=rf_out}
C {lab_pin.sym} 760 520 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 800 550 0 1 {name=l151 lab=oc}
C {lab_pin.sym} 800 520 0 1 {name=l152 lab=vss}
T {cascode, open drain} 740 580 0 0 0.2 0.2 {}
C {capa.sym} 1040 520 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 1040 490 0 1 {name=l153 lab=fo}
C {lab_pin.sym} 1040 550 0 1 {name=l154 lab=vss}
C {capa.sym} 1300 520 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 1300 490 0 1 {name=l155 lab=pre}
C {lab_pin.sym} 1300 550 0 1 {name=l156 lab=vss}
C {capa.sym} 0 780 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 0 750 0 1 {name=l157 lab=og}
C {lab_pin.sym} 0 810 0 1 {name=l158 lab=vss}
