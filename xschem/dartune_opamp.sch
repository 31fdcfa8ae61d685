v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_opamp: two-stage Miller op-amp with nulling resistor} -400 -320 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/cco.py. Edit its device lists and rerun it.} -400 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -90 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en inverter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l9 lab=rt}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 460 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
T {bias switch} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=RB w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l13 lab=rt}
C {lab_pin.sym} 660 30 0 0 {name=l14 lab=nb}
T {15k, about 40 uA} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l18 lab=vss}
T {bias diode} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1120 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MTAILA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l23 lab=tla}
C {lab_pin.sym} 1300 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1340 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l26 lab=vss}
T {split tails, 40 uA each for slew} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MTAILB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l27 lab=tlb}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1560 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RS w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=tla}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=tlb}
T {5k degeneration halves gm1 and keeps the slew} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=da}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=tla}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {NMOS pair, inputs near 0.8 V} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 200 440 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 240 470 0 1 {name=l39 lab=tlb}
C {lab_pin.sym} 240 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 440 0 0 {name=MPA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l41 lab=da}
C {lab_pin.sym} 420 440 0 0 {name=l42 lab=da}
C {lab_pin.sym} 460 410 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 440 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 440 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 640 440 0 0 {name=l46 lab=da}
C {lab_pin.sym} 680 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 440 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=MP2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l49 lab=out}
C {lab_pin.sym} 860 440 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 900 410 0 1 {name=l51 lab=p2s}
C {lab_pin.sym} 900 440 0 1 {name=l52 lab=vdd}
T {second stage} 840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 440 0 0 {name=MP2EN l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l53 lab=p2s}
C {lab_pin.sym} 1080 440 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1120 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 440 0 1 {name=l56 lab=vdd}
T {lets o1 park low with no current} 1060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 440 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 410 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1300 440 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1340 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1340 440 0 1 {name=l60 lab=vss}
T {sink 2.5x the bias} 1280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 440 0 0 {name=RZ w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 410 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 1540 470 0 0 {name=l62 lab=cz}
T {nulling resistor} 1500 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l63 lab=cz}
C {lab_pin.sym} 0 690 0 0 {name=l64 lab=out}
T {Miller cap, 1.0 pF} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MO1OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=o1}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {o1 parks low so MP2 starts on} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 880 0 0 {name=MOUTOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 850 0 1 {name=l69 lab=out}
C {lab_pin.sym} 200 880 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 240 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 240 880 0 1 {name=l72 lab=vss}
T {parks the loads fully on} 180 930 0 0 0.2 0.2 {}
