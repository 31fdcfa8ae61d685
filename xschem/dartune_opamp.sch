v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_opamp: two-stage Miller op-amp with nulling resistor} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_opamp.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en inverter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=rt}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {bias switch} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RB w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=rt}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=nb}
T {15k, about 40 uA} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vss}
T {bias diode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MTAILA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=tla}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vss}
T {split tails, 40 uA each for slew} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MTAILB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l27 lab=tlb}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RS w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l31 lab=tla}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=tlb}
T {5k degeneration halves gm1 and keeps the slew} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MNA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=da}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=tla}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vss}
T {NMOS pair, inputs near 0.8 V, small gate on the replica drain} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=tlb}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MPA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=da}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=da}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=da}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=o1}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MP2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=p2s}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
T {second stage} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MP2EN l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=p2s}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vdd}
T {lets o1 park low with no current} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1660 240 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1700 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l60 lab=vss}
T {sink 2.5x the bias} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RZ w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 0 510 0 0 {name=l62 lab=cz}
T {2.9k, zero near the replica drain pole} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l63 lab=cz}
C {lab_pin.sym} 240 510 0 0 {name=l64 lab=out}
T {Miller cap, 1.0 pF} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MO1OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 460 480 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 500 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 500 480 0 1 {name=l68 lab=vss}
T {o1 parks low so MP2 starts on} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MOUTOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l69 lab=out}
C {lab_pin.sym} 700 480 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 740 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 480 0 1 {name=l72 lab=vss}
T {parks the loads fully on} 680 530 0 0 0.2 0.2 {}
