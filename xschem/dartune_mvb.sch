v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_mvb: source-coupled multivibrator with trimmed triode loads} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=vload}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 -90 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -30 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 0 0 0 {name=p9 lab=en}
C {iopin.sym} -400 30 0 0 {name=p10 lab=sp}
C {iopin.sym} -400 60 0 0 {name=p11 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gm at balance sets the loop gain that starts the flip} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MS2 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MT1 l=0.6u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=sp}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
T {72 um2 each, estimated sigma(dI/I) 0.6%} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MT2 l=0.6u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=vtail}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=CA model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 880 30 0 0 {name=l18 lab=sn}
T {timing capacitor, half A} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CB model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 1100 30 0 0 {name=l20 lab=sp}
T {half B, plates swapped} 1060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MLp0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=dp}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=vload}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vdd}
T {1.2 um unit fingers, narrow to stay nearer triode} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 220 0 0 {name=MLp3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 250 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 200 220 0 0 {name=l26 lab=g3}
C {lab_pin.sym} 240 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 240 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 220 0 0 {name=MLp2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 250 0 1 {name=l29 lab=dp}
C {lab_pin.sym} 420 220 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 460 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 460 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 220 0 0 {name=MLp1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 250 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 640 220 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 680 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 680 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=MLp00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 860 220 0 0 {name=l38 lab=g0}
C {lab_pin.sym} 900 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 900 220 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MLn0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=dn}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=vload}
C {lab_pin.sym} 20 410 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 440 0 0 {name=MLn3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l45 lab=dn}
C {lab_pin.sym} 200 440 0 0 {name=l46 lab=g3}
C {lab_pin.sym} 240 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 240 440 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 440 0 0 {name=MLn2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 420 440 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 460 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 460 440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 440 0 0 {name=MLn1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 640 440 0 0 {name=l54 lab=g1}
C {lab_pin.sym} 680 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 680 440 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=MLn00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 860 440 0 0 {name=l58 lab=g0}
C {lab_pin.sym} 900 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 900 440 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=g3}
C {lab_pin.sym} -20 660 0 0 {name=l62 lab=trim3}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=vload}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=vss}
T {passes vload} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 660 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l65 lab=g3}
C {lab_pin.sym} 200 660 0 0 {name=l66 lab=trim3}
C {lab_pin.sym} 240 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 240 660 0 1 {name=l68 lab=vdd}
T {parks unused fingers at vdd} 180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 660 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l69 lab=g2}
C {lab_pin.sym} 420 660 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 460 690 0 1 {name=l71 lab=vload}
C {lab_pin.sym} 460 660 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 660 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l73 lab=g2}
C {lab_pin.sym} 640 660 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 680 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 680 660 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l77 lab=g1}
C {lab_pin.sym} 860 660 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 900 690 0 1 {name=l79 lab=vload}
C {lab_pin.sym} 900 660 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 660 0 0 {name=MG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l81 lab=g1}
C {lab_pin.sym} 1080 660 0 0 {name=l82 lab=trim1}
C {lab_pin.sym} 1120 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1120 660 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 660 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 1 {name=l85 lab=g0}
C {lab_pin.sym} 1300 660 0 0 {name=l86 lab=trim0}
C {lab_pin.sym} 1340 690 0 1 {name=l87 lab=vload}
C {lab_pin.sym} 1340 660 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 660 0 0 {name=MG0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l89 lab=g0}
C {lab_pin.sym} 1520 660 0 0 {name=l90 lab=trim0}
C {lab_pin.sym} 1560 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1560 660 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l93 lab=enb}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=en}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l96 lab=vdd}
T {en inverter} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l97 lab=enb}
C {lab_pin.sym} 200 1100 0 0 {name=l98 lab=en}
C {lab_pin.sym} 240 1130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 240 1100 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 440 1100 0 0 {name=RD w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1070 0 0 {name=l101 lab=en}
C {lab_pin.sym} 440 1130 0 0 {name=l102 lab=ed}
T {hold delay, 50k} 400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 1100 0 0 {name=CD model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l103 lab=ed}
C {lab_pin.sym} 660 1130 0 0 {name=l104 lab=vss}
T {0.35 pF, releases about 14 ns after en} 620 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1130 0 1 {name=l105 lab=edb}
C {lab_pin.sym} 860 1100 0 0 {name=l106 lab=ed}
C {lab_pin.sym} 900 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 900 1100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l109 lab=edb}
C {lab_pin.sym} 1080 1100 0 0 {name=l110 lab=ed}
C {lab_pin.sym} 1120 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 1100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1100 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1130 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 1300 1100 0 0 {name=l114 lab=edb}
C {lab_pin.sym} 1340 1070 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1340 1100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1100 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1070 0 1 {name=l117 lab=hold}
C {lab_pin.sym} 1520 1100 0 0 {name=l118 lab=edb}
C {lab_pin.sym} 1560 1130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1560 1100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MHOLD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l121 lab=sn}
C {lab_pin.sym} -20 1320 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 20 1290 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=vdd}
T {carries tail 2 and keeps MS2 off until the loop has settled} -40 1370 0 0 0.2 0.2 {}
C {capa.sym} 220 1320 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 1290 0 0 {name=l125 lab=sp}
C {lab_pin.sym} 220 1350 0 0 {name=l126 lab=vss}
T {estimated wire load} 180 1370 0 0 0.2 0.2 {}
C {capa.sym} 440 1320 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1290 0 0 {name=l127 lab=sn}
C {lab_pin.sym} 440 1350 0 0 {name=l128 lab=vss}
T {estimated wire load} 400 1370 0 0 0.2 0.2 {}
C {capa.sym} 660 1320 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 660 1290 0 0 {name=l129 lab=dp}
C {lab_pin.sym} 660 1350 0 0 {name=l130 lab=vss}
T {estimated wire load} 620 1370 0 0 0.2 0.2 {}
C {capa.sym} 880 1320 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 1290 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 880 1350 0 0 {name=l132 lab=vss}
T {estimated wire load} 840 1370 0 0 0.2 0.2 {}
T {Every load has 31 fingers on each side, so the drain capacitance does not move with the code.} -400 1760 0 0 0.25 0.25 {}
T {CW1 to CW4 are estimated wire loads.} -400 1800 0 0 0.25 0.25 {}
