v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_vtoi: open-loop V-to-I, trim legs, tail and swing references} -400 -320 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/cco.py. Edit its device lists and rerun it.} -400 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -90 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=trim0}
C {ipin.sym} -400 -30 0 0 {name=p8 lab=en}
C {opin.sym} -400 0 0 0 {name=p9 lab=vtail}
C {opin.sym} -400 30 0 0 {name=p10 lab=vswref}
C {opin.sym} -400 60 0 0 {name=p11 lab=vbias}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
T {beta multiplier, K = 8} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=nd2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=ns2}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R1 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l17 lab=ns2}
C {lab_pin.sym} 880 30 0 0 {name=l18 lab=vss}
T {5.7k, 26 uA a branch} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l19 lab=nd2}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=nd2}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1300 0 0 0 {name=l24 lab=nd2}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MSP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=st}
C {lab_pin.sym} -20 220 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l30 lab=vdd}
T {start-up} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 220 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l31 lab=st}
C {lab_pin.sym} 200 220 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 240 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 240 220 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=MSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l35 lab=st}
C {lab_pin.sym} 420 220 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 460 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 460 220 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l39 lab=nd2}
C {lab_pin.sym} 640 220 0 0 {name=l40 lab=st}
C {lab_pin.sym} 680 250 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 680 220 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=MBPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l43 lab=nd2}
C {lab_pin.sym} 860 220 0 0 {name=l44 lab=en}
C {lab_pin.sym} 900 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 900 220 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MBNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 1080 220 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1120 250 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPVB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=vbias}
C {lab_pin.sym} -20 440 0 0 {name=l52 lab=nd2}
C {lab_pin.sym} 20 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l54 lab=vdd}
T {2x a branch} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 0 {name=MNVB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l55 lab=vbias}
C {lab_pin.sym} 200 440 0 0 {name=l56 lab=vbias}
C {lab_pin.sym} 240 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 240 440 0 1 {name=l58 lab=vss}
T {the vbias reference diode} 180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 440 0 0 {name=MVBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l59 lab=vbias}
C {lab_pin.sym} 420 440 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 460 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 460 440 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 660 440 0 0 {name=RSW w=1e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 660 470 0 0 {name=l64 lab=vswref}
T {6.5k, V_sw near 0.4 V} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=MNSW l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l65 lab=vswref}
C {lab_pin.sym} 860 440 0 0 {name=l66 lab=vbias}
C {lab_pin.sym} 900 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 900 440 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP0 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=xin}
C {lab_pin.sym} -20 660 0 0 {name=l70 lab=nd2}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=vdd}
T {I_0, half a branch} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 660 0 0 {name=RIN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=vtune}
C {lab_pin.sym} 220 690 0 0 {name=l74 lab=xin}
T {21k tuning input} 180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 660 0 0 {name=MNEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l75 lab=xin}
C {lab_pin.sym} 420 660 0 0 {name=l76 lab=en}
C {lab_pin.sym} 460 690 0 1 {name=l77 lab=gin}
C {lab_pin.sym} 460 660 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 660 0 0 {name=MNIN l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 630 0 1 {name=l79 lab=gin}
C {lab_pin.sym} 640 660 0 0 {name=l80 lab=gin}
C {lab_pin.sym} 680 690 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 680 660 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=MNINOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l83 lab=gin}
C {lab_pin.sym} 860 660 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 900 690 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 900 660 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=MNM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l87 lab=vbr}
C {lab_pin.sym} 1080 660 0 0 {name=l88 lab=gin}
C {lab_pin.sym} 1120 690 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1120 660 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 660 0 0 {name=MNX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 1 {name=l91 lab=vbr}
C {lab_pin.sym} 1300 660 0 0 {name=l92 lab=vtune}
C {lab_pin.sym} 1340 690 0 1 {name=l93 lab=nxs}
C {lab_pin.sym} 1340 660 0 1 {name=l94 lab=vss}
T {adds current above about 0.5 V} 1280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 660 0 0 {name=MNXEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 630 0 1 {name=l95 lab=nxs}
C {lab_pin.sym} 1520 660 0 0 {name=l96 lab=en}
C {lab_pin.sym} 1560 690 0 1 {name=l97 lab=nxr}
C {lab_pin.sym} 1560 660 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RX w=0.5e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l99 lab=nxr}
C {lab_pin.sym} 0 910 0 0 {name=l100 lab=vss}
T {35k} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 880 0 0 {name=MPR l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 910 0 1 {name=l101 lab=vbr}
C {lab_pin.sym} 200 880 0 0 {name=l102 lab=vbr}
C {lab_pin.sym} 240 850 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 240 880 0 1 {name=l104 lab=vdd}
T {8 units} 180 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 880 0 0 {name=MBROFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 910 0 1 {name=l105 lab=vbr}
C {lab_pin.sym} 420 880 0 0 {name=l106 lab=en}
C {lab_pin.sym} 460 850 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 460 880 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=ML16 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l109 lab=a16}
C {lab_pin.sym} -20 1100 0 0 {name=l110 lab=vbr}
C {lab_pin.sym} 20 1070 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l112 lab=vdd}
T {1 um units, short to start fast} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1100 0 0 {name=MSW16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1130 0 1 {name=l113 lab=xt}
C {lab_pin.sym} 200 1100 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 240 1070 0 1 {name=l115 lab=a16}
C {lab_pin.sym} 240 1100 0 1 {name=l116 lab=vdd}
T {series switch} 180 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1100 0 0 {name=ML8 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1130 0 1 {name=l117 lab=a8}
C {lab_pin.sym} 420 1100 0 0 {name=l118 lab=vbr}
C {lab_pin.sym} 460 1070 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 460 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=MSW8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1130 0 1 {name=l121 lab=xt}
C {lab_pin.sym} 640 1100 0 0 {name=l122 lab=tb3}
C {lab_pin.sym} 680 1070 0 1 {name=l123 lab=a8}
C {lab_pin.sym} 680 1100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=ML4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1130 0 1 {name=l125 lab=a4}
C {lab_pin.sym} 860 1100 0 0 {name=l126 lab=vbr}
C {lab_pin.sym} 900 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 900 1100 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=MSW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l129 lab=xt}
C {lab_pin.sym} 1080 1100 0 0 {name=l130 lab=tb2}
C {lab_pin.sym} 1120 1070 0 1 {name=l131 lab=a4}
C {lab_pin.sym} 1120 1100 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1100 0 0 {name=ML2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1130 0 1 {name=l133 lab=a2}
C {lab_pin.sym} 1300 1100 0 0 {name=l134 lab=vbr}
C {lab_pin.sym} 1340 1070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1340 1100 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1100 0 0 {name=MSW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1130 0 1 {name=l137 lab=xt}
C {lab_pin.sym} 1520 1100 0 0 {name=l138 lab=tb1}
C {lab_pin.sym} 1560 1070 0 1 {name=l139 lab=a2}
C {lab_pin.sym} 1560 1100 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l141 lab=a1}
C {lab_pin.sym} -20 1320 0 0 {name=l142 lab=vbr}
C {lab_pin.sym} 20 1290 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1320 0 0 {name=MSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1350 0 1 {name=l145 lab=xt}
C {lab_pin.sym} 200 1320 0 0 {name=l146 lab=tb0}
C {lab_pin.sym} 240 1290 0 1 {name=l147 lab=a1}
C {lab_pin.sym} 240 1320 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l149 lab=tb3}
C {lab_pin.sym} -20 1540 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 20 1510 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1540 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1510 0 1 {name=l153 lab=tb3}
C {lab_pin.sym} 200 1540 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 240 1570 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 240 1540 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1540 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l157 lab=tb2}
C {lab_pin.sym} 420 1540 0 0 {name=l158 lab=trim2}
C {lab_pin.sym} 460 1510 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 460 1540 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1540 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1510 0 1 {name=l161 lab=tb2}
C {lab_pin.sym} 640 1540 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 680 1570 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 680 1540 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1540 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l165 lab=tb1}
C {lab_pin.sym} 860 1540 0 0 {name=l166 lab=trim1}
C {lab_pin.sym} 900 1510 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 900 1540 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1540 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1510 0 1 {name=l169 lab=tb1}
C {lab_pin.sym} 1080 1540 0 0 {name=l170 lab=trim1}
C {lab_pin.sym} 1120 1570 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1120 1540 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1540 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 1 {name=l173 lab=tb0}
C {lab_pin.sym} 1300 1540 0 0 {name=l174 lab=trim0}
C {lab_pin.sym} 1340 1510 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1340 1540 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1540 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1510 0 1 {name=l177 lab=tb0}
C {lab_pin.sym} 1520 1540 0 0 {name=l178 lab=trim0}
C {lab_pin.sym} 1560 1570 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1560 1540 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MND l=0.6u w=12.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l181 lab=xt}
C {lab_pin.sym} -20 1980 0 0 {name=l182 lab=vtail}
C {lab_pin.sym} 20 2010 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l184 lab=vss}
T {tail diode, 1:9.5 to a tail} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1980 0 0 {name=MNF l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1950 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 200 1980 0 0 {name=l186 lab=xt}
C {lab_pin.sym} 240 2010 0 1 {name=l187 lab=vtail}
C {lab_pin.sym} 240 1980 0 1 {name=l188 lab=vss}
T {follower charges the tail gates} 180 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1980 0 0 {name=MNK l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1950 0 1 {name=l189 lab=vtail}
C {lab_pin.sym} 420 1980 0 0 {name=l190 lab=vbias}
C {lab_pin.sym} 460 2010 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 460 1980 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1980 0 0 {name=MXTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1950 0 1 {name=l193 lab=xt}
C {lab_pin.sym} 640 1980 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 680 2010 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 680 1980 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1980 0 0 {name=MVTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1950 0 1 {name=l197 lab=vtail}
C {lab_pin.sym} 860 1980 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 900 2010 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 900 1980 0 1 {name=l200 lab=vss}
C {capa.sym} 1100 1980 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 1950 0 0 {name=l201 lab=vtail}
C {lab_pin.sym} 1100 2010 0 0 {name=l202 lab=vss}
T {estimated wire load, runs to the core} 1060 2030 0 0 0.2 0.2 {}
C {capa.sym} 1320 1980 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1320 1950 0 0 {name=l203 lab=vswref}
C {lab_pin.sym} 1320 2010 0 0 {name=l204 lab=vss}
T {estimated wire load} 1280 2030 0 0 0.2 0.2 {}
C {capa.sym} 1540 1980 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1540 1950 0 0 {name=l205 lab=vbias}
C {lab_pin.sym} 1540 2010 0 0 {name=l206 lab=vss}
T {estimated wire load} 1500 2030 0 0 0.2 0.2 {}
T {MNX adds current only at the top of vtune, to offset the frequency compression of the mvb there.} -400 2640 0 0 0.25 0.25 {}
T {CW1 to CW3 are estimated wire loads.} -400 2680 0 0 0.25 0.25 {}
