v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_mvb: source-coupled multivibrator with trimmed triode loads} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_mvb.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=vload}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -50 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 -20 0 0 {name=p9 lab=en}
C {iopin.sym} -400 10 0 0 {name=p10 lab=sp}
C {iopin.sym} -400 40 0 0 {name=p11 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wider adds more drain capacitance than gm} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MS2 l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MT1 l=0.6u w=170u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=sp}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
T {102 um2 each, sigma(dI/I) under 0.6%} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MT2 l=0.6u w=170u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=vtail}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CA model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=sn}
T {timing capacitor, half A, 9 um for f_c 2.0 GHz at code 12 and vtune 0.6 V} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=sp}
T {half B, plates swapped} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MLp0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=vload}
C {lab_pin.sym} 1460 30 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 1460 0 0 1 {name=l24 lab=vdd}
T {1.2 um unit fingers, narrow to stay nearer triode} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MLp3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=g3}
C {lab_pin.sym} 1700 30 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 1700 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MLp2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=dp}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MLp1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=dp}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MLp00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=g0}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MLn0 l=0.13u w=19.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=vload}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MLn3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=g3}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=dn}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MLn2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MLn1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=g1}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=dn}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=MLn00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l58 lab=g0}
C {lab_pin.sym} 1700 270 0 1 {name=l59 lab=dn}
C {lab_pin.sym} 1700 240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MC1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 20 510 0 1 {name=l63 lab=dp}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=vdd}
T {swing clamp, conducts from about |V_TP| below vdd} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MC2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 260 510 0 1 {name=l67 lab=dn}
C {lab_pin.sym} 260 480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l69 lab=g3}
C {lab_pin.sym} 460 480 0 0 {name=l70 lab=trim3}
C {lab_pin.sym} 500 510 0 1 {name=l71 lab=vload}
C {lab_pin.sym} 500 480 0 1 {name=l72 lab=vss}
T {passes vload} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 740 510 0 1 {name=l75 lab=g3}
C {lab_pin.sym} 740 480 0 1 {name=l76 lab=vdd}
T {parks unused fingers at vdd} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l77 lab=g2}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 980 510 0 1 {name=l79 lab=vload}
C {lab_pin.sym} 980 480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 1220 510 0 1 {name=l83 lab=g2}
C {lab_pin.sym} 1220 480 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l85 lab=g1}
C {lab_pin.sym} 1420 480 0 0 {name=l86 lab=trim1}
C {lab_pin.sym} 1460 510 0 1 {name=l87 lab=vload}
C {lab_pin.sym} 1460 480 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=MG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 1700 510 0 1 {name=l91 lab=g1}
C {lab_pin.sym} 1700 480 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l93 lab=g0}
C {lab_pin.sym} -20 720 0 0 {name=l94 lab=trim0}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=vload}
C {lab_pin.sym} 20 720 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MG0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 260 750 0 1 {name=l99 lab=g0}
C {lab_pin.sym} 260 720 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 720 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l102 lab=en}
C {lab_pin.sym} 500 750 0 1 {name=l103 lab=enb}
C {lab_pin.sym} 500 720 0 1 {name=l104 lab=vdd}
T {en inverter} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l105 lab=enb}
C {lab_pin.sym} 700 720 0 0 {name=l106 lab=en}
C {lab_pin.sym} 740 750 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=RD w=0.5e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l109 lab=en}
C {lab_pin.sym} 960 750 0 0 {name=l110 lab=ed}
T {hold delay, 33k} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 720 0 0 {name=CD model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l111 lab=ed}
C {lab_pin.sym} 1200 750 0 0 {name=l112 lab=vss}
T {0.35 pF, releases about 9 ns after en} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=ed}
C {lab_pin.sym} 1460 750 0 1 {name=l115 lab=edb}
C {lab_pin.sym} 1460 720 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l117 lab=edb}
C {lab_pin.sym} 1660 720 0 0 {name=l118 lab=ed}
C {lab_pin.sym} 1700 750 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1700 720 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l122 lab=edb}
C {lab_pin.sym} 20 990 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 20 960 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 220 960 0 0 {name=l126 lab=edb}
C {lab_pin.sym} 260 990 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 260 960 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MHOLD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 460 960 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 500 990 0 1 {name=l131 lab=sn}
C {lab_pin.sym} 500 960 0 1 {name=l132 lab=vdd}
T {carries tail 2 and keeps MS2 off until the loop has settled} 440 1010 0 0 0.2 0.2 {}
T {Every load has 31 fingers on each side, so the drain capacitance does not move with the code.} -400 1240 0 0 0.25 0.25 {}
