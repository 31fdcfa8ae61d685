v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_doubler: unbalanced Gilbert doubler, output from the small devices} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/doubler_buffer.py from its device list. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vbias}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=sp}
C {ipin.sym} -400 -60 0 0 {name=p6 lab=sn}
C {opin.sym} -400 -20 0 0 {name=p7 lab=dbl}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l109 lab=vbias}
C {lab_pin.sym} 500 0 0 0 {name=l110 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l111 lab=vt}
C {lab_pin.sym} 540 0 0 1 {name=l112 lab=vss}
T {passes vbias, no DC current} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l113 lab=vt}
C {lab_pin.sym} 760 0 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 800 30 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l116 lab=vss}
T {tails off while en is low} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNR l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l117 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l118 lab=vt}
C {lab_pin.sym} 1060 30 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l120 lab=vss}
T {50 uA, copy of the vbias diode} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l121 lab=pd}
C {lab_pin.sym} 1280 0 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 1320 -30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l125 lab=vg}
C {lab_pin.sym} -20 260 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 20 230 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l128 lab=vdd}
T {400 uA into the gate-bias replica, charges the coupling caps at enable} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l129 lab=nt}
C {lab_pin.sym} 240 260 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 280 230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 280 260 0 1 {name=l132 lab=vdd}
T {200 uA into the local tail diode} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l133 lab=pd}
C {lab_pin.sym} 500 260 0 0 {name=l134 lab=en}
C {lab_pin.sym} 540 230 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l136 lab=vdd}
T {mirror off while en is low} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MT l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l137 lab=nt}
C {lab_pin.sym} 760 260 0 0 {name=l138 lab=nt}
C {lab_pin.sym} 800 290 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l140 lab=vss}
T {local tail reference, keeps 2 pF of tail gate off vbias} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l141 lab=nt}
C {lab_pin.sym} 1020 260 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 1060 290 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MR l=0.13u w=38.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l145 lab=vg}
C {lab_pin.sym} 1280 260 0 0 {name=l146 lab=vg}
C {lab_pin.sym} 1320 290 0 1 {name=l147 lab=sr}
C {lab_pin.sym} 1320 260 0 1 {name=l148 lab=vss}
T {large-device density at rest} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RS w=2e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l149 lab=sr}
C {lab_pin.sym} 0 550 0 1 {name=l150 lab=vss}
T {750 ohm, puts the tail drains near 0.3 V} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=CIP model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l151 lab=sp}
C {lab_pin.sym} 260 550 0 1 {name=l152 lab=ip}
T {0.3 pF, 6x the preamp gate} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CIN model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l153 lab=sn}
C {lab_pin.sym} 520 550 0 1 {name=l154 lab=in}
C {sg13g2_pr/rppd.sym} 780 520 0 0 {name=RIP w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 1 {name=l155 lab=vg}
C {lab_pin.sym} 780 550 0 1 {name=l156 lab=ip}
T {3k gate bias, passes 0.9 of the plate swing at 1.55 GHz} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RIN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 1 {name=l157 lab=vg}
C {lab_pin.sym} 1040 550 0 1 {name=l158 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M7 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l159 lab=on}
C {lab_pin.sym} 1280 520 0 0 {name=l160 lab=ip}
C {lab_pin.sym} 1320 550 0 1 {name=l161 lab=sa}
C {lab_pin.sym} 1320 520 0 1 {name=l162 lab=vss}
T {preamp pair, 0.6 mA a side} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M8 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l163 lab=op}
C {lab_pin.sym} -20 780 0 0 {name=l164 lab=in}
C {lab_pin.sym} 20 810 0 1 {name=l165 lab=sa}
C {lab_pin.sym} 20 780 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=M9 l=1u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l167 lab=sa}
C {lab_pin.sym} 240 780 0 0 {name=l168 lab=nt}
C {lab_pin.sym} 280 810 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 280 780 0 1 {name=l170 lab=vss}
T {preamp tail 1.25 mA} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 780 0 0 {name=RPA w=1e-6 l=113e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 520 810 0 1 {name=l172 lab=on}
T {800 ohm, plate to cell gate gain 1.5 to 1.6} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 780 0 0 {name=RPB w=1e-6 l=113e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 780 810 0 1 {name=l174 lab=op}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=CCP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l175 lab=op}
C {lab_pin.sym} 1040 810 0 1 {name=l176 lab=gp}
T {0.5 pF, 7x the cell gate} 1000 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=CCN model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l177 lab=on}
C {lab_pin.sym} 1300 810 0 1 {name=l178 lab=gn}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RBP w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l179 lab=vg}
C {lab_pin.sym} 0 1070 0 1 {name=l180 lab=gp}
T {1.2k gate bias} -40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1040 0 0 {name=RBN w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1010 0 1 {name=l181 lab=vg}
C {lab_pin.sym} 260 1070 0 1 {name=l182 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=M1 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l183 lab=dl}
C {lab_pin.sym} 500 1040 0 0 {name=l184 lab=gp}
C {lab_pin.sym} 540 1070 0 1 {name=l185 lab=s1}
C {lab_pin.sym} 540 1040 0 1 {name=l186 lab=vss}
T {large, 11 x 8 um} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l187 lab=dbl}
C {lab_pin.sym} 760 1040 0 0 {name=l188 lab=gn}
C {lab_pin.sym} 800 1070 0 1 {name=l189 lab=s1}
C {lab_pin.sym} 800 1040 0 1 {name=l190 lab=vss}
T {small, drives dbl} 740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l191 lab=dbl}
C {lab_pin.sym} 1020 1040 0 0 {name=l192 lab=gp}
C {lab_pin.sym} 1060 1070 0 1 {name=l193 lab=s2}
C {lab_pin.sym} 1060 1040 0 1 {name=l194 lab=vss}
T {small, drives dbl} 1000 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1040 0 0 {name=M3 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 1 {name=l195 lab=dl}
C {lab_pin.sym} 1280 1040 0 0 {name=l196 lab=gn}
C {lab_pin.sym} 1320 1070 0 1 {name=l197 lab=s2}
C {lab_pin.sym} 1320 1040 0 1 {name=l198 lab=vss}
T {large} 1260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M5 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l199 lab=s1}
C {lab_pin.sym} -20 1300 0 0 {name=l200 lab=nt}
C {lab_pin.sym} 20 1330 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l202 lab=vss}
T {1 mA tail, 80 um2 for matching} -40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=M6 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=l203 lab=s2}
C {lab_pin.sym} 240 1300 0 0 {name=l204 lab=nt}
C {lab_pin.sym} 280 1330 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 280 1300 0 1 {name=l206 lab=vss}
T {1 mA tail} 220 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 1300 0 0 {name=RL w=0.5e-6 l=93.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1270 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 520 1330 0 1 {name=l208 lab=dbl}
T {1.3k load of the small drains, dbl near 0.86 V when driven} 480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 1300 0 0 {name=RL2 w=2e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1270 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 780 1330 0 1 {name=l210 lab=dl}
T {200 ohm load of the large drains} 740 1360 0 0 0.2 0.2 {}
C {capa.sym} 1040 1300 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 1040 1270 0 1 {name=l211 lab=dbl}
C {lab_pin.sym} 1040 1330 0 1 {name=l212 lab=vss}
C {capa.sym} 1300 1300 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1300 1270 0 1 {name=l213 lab=gp}
C {lab_pin.sym} 1300 1330 0 1 {name=l214 lab=vss}
C {capa.sym} 0 1560 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 0 1530 0 1 {name=l215 lab=gn}
C {lab_pin.sym} 0 1590 0 1 {name=l216 lab=vss}
C {capa.sym} 260 1560 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 260 1530 0 1 {name=l217 lab=op}
C {lab_pin.sym} 260 1590 0 1 {name=l218 lab=vss}
C {capa.sym} 520 1560 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 520 1530 0 1 {name=l219 lab=on}
C {lab_pin.sym} 520 1590 0 1 {name=l220 lab=vss}
