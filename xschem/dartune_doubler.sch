v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_doubler: unbalanced Gilbert doubler, output from the small devices} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_doubler.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vbias}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=sp}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=sn}
C {opin.sym} -400 -80 0 0 {name=p7 lab=dbl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vbias}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vt}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
T {passes vbias, no DC current} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=vt}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {tails off while en is low} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNR l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=vt}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
T {50 uA, copy of the vbias diode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=vg}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=vdd}
T {400 uA into the gate-bias replica, charges the coupling caps at enable} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=vdd}
T {200 uA into the local tail diode} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=pd}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {mirror off while en is low} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MT l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l37 lab=nt}
C {lab_pin.sym} 220 240 0 0 {name=l38 lab=nt}
C {lab_pin.sym} 260 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l40 lab=vss}
T {local tail reference, keeps 2 pF of tail gate off vbias} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l41 lab=nt}
C {lab_pin.sym} 460 240 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 500 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 500 240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MR l=0.13u w=38.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l45 lab=vg}
C {lab_pin.sym} 700 240 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 740 270 0 1 {name=l47 lab=sr}
C {lab_pin.sym} 740 240 0 1 {name=l48 lab=vss}
T {large-device density at rest} 680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RS w=2e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l49 lab=sr}
C {lab_pin.sym} 960 270 0 0 {name=l50 lab=vss}
T {750 ohm, puts the tail drains near 0.3 V} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=CIP model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 1200 270 0 0 {name=l52 lab=ip}
T {0.3 pF, 6x the preamp gate} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 240 0 0 {name=CIN model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 1440 270 0 0 {name=l54 lab=in}
C {sg13g2_pr/rppd.sym} 1680 240 0 0 {name=RIP w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 210 0 0 {name=l55 lab=vg}
C {lab_pin.sym} 1680 270 0 0 {name=l56 lab=ip}
T {3k gate bias, passes 0.9 of the plate swing at 1.55 GHz} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RIN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l57 lab=vg}
C {lab_pin.sym} 0 510 0 0 {name=l58 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=M7 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l59 lab=on}
C {lab_pin.sym} 220 480 0 0 {name=l60 lab=ip}
C {lab_pin.sym} 260 510 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 260 480 0 1 {name=l62 lab=vss}
T {preamp pair, 0.6 mA a side} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=M8 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l63 lab=op}
C {lab_pin.sym} 460 480 0 0 {name=l64 lab=in}
C {lab_pin.sym} 500 510 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 500 480 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M9 l=1u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 700 480 0 0 {name=l68 lab=nt}
C {lab_pin.sym} 740 510 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 740 480 0 1 {name=l70 lab=vss}
T {preamp tail 1.25 mA} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 480 0 0 {name=RPA w=1e-6 l=113e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 960 510 0 0 {name=l72 lab=on}
T {800 ohm, plate to cell gate gain 1.5 to 1.6} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 480 0 0 {name=RPB w=1e-6 l=113e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1200 510 0 0 {name=l74 lab=op}
C {sg13g2_pr/cap_cmim.sym} 1440 480 0 0 {name=CCP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l75 lab=op}
C {lab_pin.sym} 1440 510 0 0 {name=l76 lab=gp}
T {0.5 pF, 7x the cell gate} 1400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 480 0 0 {name=CCN model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l77 lab=on}
C {lab_pin.sym} 1680 510 0 0 {name=l78 lab=gn}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RBP w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 0 750 0 0 {name=l80 lab=gp}
T {1.2k gate bias} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 720 0 0 {name=RBN w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 690 0 0 {name=l81 lab=vg}
C {lab_pin.sym} 240 750 0 0 {name=l82 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=M1 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l83 lab=dl}
C {lab_pin.sym} 460 720 0 0 {name=l84 lab=gp}
C {lab_pin.sym} 500 750 0 1 {name=l85 lab=s1}
C {lab_pin.sym} 500 720 0 1 {name=l86 lab=vss}
T {large, 11 x 8 um} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l87 lab=dbl}
C {lab_pin.sym} 700 720 0 0 {name=l88 lab=gn}
C {lab_pin.sym} 740 750 0 1 {name=l89 lab=s1}
C {lab_pin.sym} 740 720 0 1 {name=l90 lab=vss}
T {small, drives dbl} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l91 lab=dbl}
C {lab_pin.sym} 940 720 0 0 {name=l92 lab=gp}
C {lab_pin.sym} 980 750 0 1 {name=l93 lab=s2}
C {lab_pin.sym} 980 720 0 1 {name=l94 lab=vss}
T {small, drives dbl} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M3 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l95 lab=dl}
C {lab_pin.sym} 1180 720 0 0 {name=l96 lab=gn}
C {lab_pin.sym} 1220 750 0 1 {name=l97 lab=s2}
C {lab_pin.sym} 1220 720 0 1 {name=l98 lab=vss}
T {large} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=M5 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l99 lab=s1}
C {lab_pin.sym} 1420 720 0 0 {name=l100 lab=nt}
C {lab_pin.sym} 1460 750 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l102 lab=vss}
T {1 mA tail, 80 um2 for matching} 1400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=M6 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l103 lab=s2}
C {lab_pin.sym} 1660 720 0 0 {name=l104 lab=nt}
C {lab_pin.sym} 1700 750 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1700 720 0 1 {name=l106 lab=vss}
T {1 mA tail} 1640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 960 0 0 {name=RL w=0.5e-6 l=93.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l108 lab=dbl}
T {1.3k load of the small drains, dbl near 0.86 V when driven} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 240 960 0 0 {name=RL2 w=2e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 930 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 240 990 0 0 {name=l110 lab=dl}
T {200 ohm load of the large drains} 200 1010 0 0 0.2 0.2 {}
C {capa.sym} 480 960 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 480 930 0 0 {name=l111 lab=dbl}
C {lab_pin.sym} 480 990 0 0 {name=l112 lab=vss}
C {capa.sym} 720 960 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 720 930 0 0 {name=l113 lab=gp}
C {lab_pin.sym} 720 990 0 0 {name=l114 lab=vss}
C {capa.sym} 960 960 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 960 930 0 0 {name=l115 lab=gn}
C {lab_pin.sym} 960 990 0 0 {name=l116 lab=vss}
C {capa.sym} 1200 960 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1200 930 0 0 {name=l117 lab=op}
C {lab_pin.sym} 1200 990 0 0 {name=l118 lab=vss}
C {capa.sym} 1440 960 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 1440 930 0 0 {name=l119 lab=on}
C {lab_pin.sym} 1440 990 0 0 {name=l120 lab=vss}
