v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_mvb: source-coupled multivibrator with trimmed triode loads} -400 -320 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/cco.py. Edit its device lists and rerun it.} -400 -360 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MX1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=sx}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
T {regeneration pair, -gm at the drains keeps balance unstable} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MX2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=sx}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MTX l=0.6u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=sx}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=vtail}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vss}
T {a third of a tail, so -gm follows code and vtune} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=CA model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 1540 30 0 0 {name=l30 lab=sn}
T {timing capacitor, half A} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CB model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=sp}
T {half B, plates swapped} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MLp0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=dp}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=vload}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
T {1.2 um unit fingers, narrow to stay nearer triode} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 440 0 0 {name=MLp3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 200 440 0 0 {name=l38 lab=g3}
C {lab_pin.sym} 240 410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 240 440 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 440 0 0 {name=MLp2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l41 lab=dp}
C {lab_pin.sym} 420 440 0 0 {name=l42 lab=g2}
C {lab_pin.sym} 460 410 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 440 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 440 0 0 {name=MLp1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l45 lab=dp}
C {lab_pin.sym} 640 440 0 0 {name=l46 lab=g1}
C {lab_pin.sym} 680 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 440 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=MLp00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 860 440 0 0 {name=l50 lab=g0}
C {lab_pin.sym} 900 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MLn0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l53 lab=dn}
C {lab_pin.sym} -20 660 0 0 {name=l54 lab=vload}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 660 0 0 {name=MLn3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 200 660 0 0 {name=l58 lab=g3}
C {lab_pin.sym} 240 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 240 660 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 660 0 0 {name=MLn2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 420 660 0 0 {name=l62 lab=g2}
C {lab_pin.sym} 460 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 460 660 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 660 0 0 {name=MLn1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l65 lab=dn}
C {lab_pin.sym} 640 660 0 0 {name=l66 lab=g1}
C {lab_pin.sym} 680 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 680 660 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=MLn00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 690 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 860 660 0 0 {name=l70 lab=g0}
C {lab_pin.sym} 900 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 900 660 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l73 lab=g3}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 20 910 0 1 {name=l75 lab=vload}
C {lab_pin.sym} 20 880 0 1 {name=l76 lab=vss}
T {passes vload} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 880 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 910 0 1 {name=l77 lab=g3}
C {lab_pin.sym} 200 880 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 240 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 240 880 0 1 {name=l80 lab=vdd}
T {parks unused fingers at vdd} 180 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 880 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 850 0 1 {name=l81 lab=g2}
C {lab_pin.sym} 420 880 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 460 910 0 1 {name=l83 lab=vload}
C {lab_pin.sym} 460 880 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 880 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 910 0 1 {name=l85 lab=g2}
C {lab_pin.sym} 640 880 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 680 850 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 680 880 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 880 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 850 0 1 {name=l89 lab=g1}
C {lab_pin.sym} 860 880 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 900 910 0 1 {name=l91 lab=vload}
C {lab_pin.sym} 900 880 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 880 0 0 {name=MG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 910 0 1 {name=l93 lab=g1}
C {lab_pin.sym} 1080 880 0 0 {name=l94 lab=trim1}
C {lab_pin.sym} 1120 850 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1120 880 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 880 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 850 0 1 {name=l97 lab=g0}
C {lab_pin.sym} 1300 880 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 1340 910 0 1 {name=l99 lab=vload}
C {lab_pin.sym} 1340 880 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 880 0 0 {name=MG0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 910 0 1 {name=l101 lab=g0}
C {lab_pin.sym} 1520 880 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 1560 850 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1560 880 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l105 lab=enb}
C {lab_pin.sym} -20 1320 0 0 {name=l106 lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l108 lab=vdd}
T {en inverter} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1320 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1290 0 1 {name=l109 lab=enb}
C {lab_pin.sym} 200 1320 0 0 {name=l110 lab=en}
C {lab_pin.sym} 240 1350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 240 1320 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 440 1320 0 0 {name=RD w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1290 0 0 {name=l113 lab=en}
C {lab_pin.sym} 440 1350 0 0 {name=l114 lab=ed}
T {hold delay, 50k} 400 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 1320 0 0 {name=CD model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1290 0 0 {name=l115 lab=ed}
C {lab_pin.sym} 660 1350 0 0 {name=l116 lab=vss}
T {0.35 pF, releases about 14 ns after en} 620 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1320 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1350 0 1 {name=l117 lab=edb}
C {lab_pin.sym} 860 1320 0 0 {name=l118 lab=ed}
C {lab_pin.sym} 900 1290 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 900 1320 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1320 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1290 0 1 {name=l121 lab=edb}
C {lab_pin.sym} 1080 1320 0 0 {name=l122 lab=ed}
C {lab_pin.sym} 1120 1350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1120 1320 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1320 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1350 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 1300 1320 0 0 {name=l126 lab=edb}
C {lab_pin.sym} 1340 1290 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1340 1320 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1320 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1290 0 1 {name=l129 lab=hold}
C {lab_pin.sym} 1520 1320 0 0 {name=l130 lab=edb}
C {lab_pin.sym} 1560 1350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1560 1320 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MHOLD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l133 lab=sn}
C {lab_pin.sym} -20 1540 0 0 {name=l134 lab=hold}
C {lab_pin.sym} 20 1510 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l136 lab=vdd}
T {carries tail 2 and keeps MS2 off until the loop has settled} -40 1590 0 0 0.2 0.2 {}
C {capa.sym} 220 1540 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 1510 0 0 {name=l137 lab=sp}
C {lab_pin.sym} 220 1570 0 0 {name=l138 lab=vss}
T {estimated wire load} 180 1590 0 0 0.2 0.2 {}
C {capa.sym} 440 1540 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1510 0 0 {name=l139 lab=sn}
C {lab_pin.sym} 440 1570 0 0 {name=l140 lab=vss}
T {estimated wire load} 400 1590 0 0 0.2 0.2 {}
C {capa.sym} 660 1540 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 660 1510 0 0 {name=l141 lab=dp}
C {lab_pin.sym} 660 1570 0 0 {name=l142 lab=vss}
T {estimated wire load} 620 1590 0 0 0.2 0.2 {}
C {capa.sym} 880 1540 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 1510 0 0 {name=l143 lab=dn}
C {lab_pin.sym} 880 1570 0 0 {name=l144 lab=vss}
T {estimated wire load} 840 1590 0 0 0.2 0.2 {}
T {Every load has 31 fingers on each side, so the drain capacitance does not move with the code.} -400 1980 0 0 0.25 0.25 {}
T {CW1 to CW4 are estimated wire loads.} -400 2020 0 0 0.25 0.25 {}
