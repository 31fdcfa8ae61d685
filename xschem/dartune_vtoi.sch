v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_vtoi: open-loop V-to-I, trim legs, tail and swing references} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_vtoi.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=trim0}
C {ipin.sym} -400 -50 0 0 {name=p8 lab=en}
C {opin.sym} -400 -20 0 0 {name=p9 lab=vtail}
C {opin.sym} -400 10 0 0 {name=p10 lab=vswref}
C {opin.sym} -400 40 0 0 {name=p11 lab=vbias}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
T {beta multiplier, K = 8} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=nd2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=ns2}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=ns2}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=vss}
T {5.7k, 26 uA a branch} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=nd2}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=nd2}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=nd2}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MSP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=st}
C {lab_pin.sym} 1700 0 0 1 {name=l30 lab=vdd}
T {start-up} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l31 lab=st}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l35 lab=st}
C {lab_pin.sym} 220 240 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 260 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l39 lab=nd2}
C {lab_pin.sym} 460 240 0 0 {name=l40 lab=st}
C {lab_pin.sym} 500 270 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 500 240 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MBPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l44 lab=en}
C {lab_pin.sym} 740 270 0 1 {name=l45 lab=nd2}
C {lab_pin.sym} 740 240 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MBNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 940 240 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 980 270 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPVB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l52 lab=nd2}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=vbias}
C {lab_pin.sym} 1220 240 0 1 {name=l54 lab=vdd}
T {2x a branch} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MNVB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l55 lab=vbias}
C {lab_pin.sym} 1420 240 0 0 {name=l56 lab=vbias}
C {lab_pin.sym} 1460 270 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l58 lab=vss}
T {the vbias reference diode} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MVBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l59 lab=vbias}
C {lab_pin.sym} 1660 240 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1700 270 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RSW w=1e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 0 510 0 0 {name=l64 lab=vswref}
T {6.5k, V_sw near 0.4 V} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=MNSW l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l65 lab=vswref}
C {lab_pin.sym} 220 480 0 0 {name=l66 lab=vbias}
C {lab_pin.sym} 260 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 260 480 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 480 0 0 {name=MP0 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l70 lab=nd2}
C {lab_pin.sym} 500 510 0 1 {name=l71 lab=xin}
C {lab_pin.sym} 500 480 0 1 {name=l72 lab=vdd}
T {I_0, 0.6 of a branch, keeps the replica loop margin at the lowest current} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=RIN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 0 {name=l73 lab=vtune}
C {lab_pin.sym} 720 510 0 0 {name=l74 lab=xin}
T {21k tuning input} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l75 lab=xin}
C {lab_pin.sym} 940 480 0 0 {name=l76 lab=en}
C {lab_pin.sym} 980 510 0 1 {name=l77 lab=gin}
C {lab_pin.sym} 980 480 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNIN l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l79 lab=gin}
C {lab_pin.sym} 1180 480 0 0 {name=l80 lab=gin}
C {lab_pin.sym} 1220 510 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MNINOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l83 lab=gin}
C {lab_pin.sym} 1420 480 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1460 510 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=MNM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l87 lab=vbr}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=gin}
C {lab_pin.sym} 1700 510 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vbr}
C {lab_pin.sym} -20 720 0 0 {name=l92 lab=vtune}
C {lab_pin.sym} 20 750 0 1 {name=l93 lab=nxs}
C {lab_pin.sym} 20 720 0 1 {name=l94 lab=vss}
T {adds current above about 0.5 V} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MNXEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l95 lab=nxs}
C {lab_pin.sym} 220 720 0 0 {name=l96 lab=en}
C {lab_pin.sym} 260 750 0 1 {name=l97 lab=nxr}
C {lab_pin.sym} 260 720 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 480 720 0 0 {name=RX w=0.5e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 690 0 0 {name=l99 lab=nxr}
C {lab_pin.sym} 480 750 0 0 {name=l100 lab=vss}
T {35k} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MPR l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 700 720 0 0 {name=l102 lab=vbr}
C {lab_pin.sym} 740 750 0 1 {name=l103 lab=vbr}
C {lab_pin.sym} 740 720 0 1 {name=l104 lab=vdd}
T {8 units} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MBROFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 720 0 0 {name=l106 lab=en}
C {lab_pin.sym} 980 750 0 1 {name=l107 lab=vbr}
C {lab_pin.sym} 980 720 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=ML16 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l110 lab=vbr}
C {lab_pin.sym} 1220 750 0 1 {name=l111 lab=a16}
C {lab_pin.sym} 1220 720 0 1 {name=l112 lab=vdd}
T {1 um units, short to start fast} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MSW16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l113 lab=a16}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1460 750 0 1 {name=l115 lab=xt}
C {lab_pin.sym} 1460 720 0 1 {name=l116 lab=vdd}
T {series switch} 1400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=ML8 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l118 lab=vbr}
C {lab_pin.sym} 1700 750 0 1 {name=l119 lab=a8}
C {lab_pin.sym} 1700 720 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MSW8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l121 lab=a8}
C {lab_pin.sym} -20 960 0 0 {name=l122 lab=tb3}
C {lab_pin.sym} 20 990 0 1 {name=l123 lab=xt}
C {lab_pin.sym} 20 960 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=ML4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l126 lab=vbr}
C {lab_pin.sym} 260 990 0 1 {name=l127 lab=a4}
C {lab_pin.sym} 260 960 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MSW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l129 lab=a4}
C {lab_pin.sym} 460 960 0 0 {name=l130 lab=tb2}
C {lab_pin.sym} 500 990 0 1 {name=l131 lab=xt}
C {lab_pin.sym} 500 960 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=ML2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l134 lab=vbr}
C {lab_pin.sym} 740 990 0 1 {name=l135 lab=a2}
C {lab_pin.sym} 740 960 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MSW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l137 lab=a2}
C {lab_pin.sym} 940 960 0 0 {name=l138 lab=tb1}
C {lab_pin.sym} 980 990 0 1 {name=l139 lab=xt}
C {lab_pin.sym} 980 960 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l142 lab=vbr}
C {lab_pin.sym} 1220 990 0 1 {name=l143 lab=a1}
C {lab_pin.sym} 1220 960 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=MSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l145 lab=a1}
C {lab_pin.sym} 1420 960 0 0 {name=l146 lab=tb0}
C {lab_pin.sym} 1460 990 0 1 {name=l147 lab=xt}
C {lab_pin.sym} 1460 960 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 1700 990 0 1 {name=l151 lab=tb3}
C {lab_pin.sym} 1700 960 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=tb3}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l158 lab=trim2}
C {lab_pin.sym} 260 1230 0 1 {name=l159 lab=tb2}
C {lab_pin.sym} 260 1200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l161 lab=tb2}
C {lab_pin.sym} 460 1200 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 500 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 500 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l166 lab=trim1}
C {lab_pin.sym} 740 1230 0 1 {name=l167 lab=tb1}
C {lab_pin.sym} 740 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l169 lab=tb1}
C {lab_pin.sym} 940 1200 0 0 {name=l170 lab=trim1}
C {lab_pin.sym} 980 1230 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l174 lab=trim0}
C {lab_pin.sym} 1220 1230 0 1 {name=l175 lab=tb0}
C {lab_pin.sym} 1220 1200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l177 lab=tb0}
C {lab_pin.sym} 1420 1200 0 0 {name=l178 lab=trim0}
C {lab_pin.sym} 1460 1230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MND l=0.6u w=12.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l181 lab=xt}
C {lab_pin.sym} 1660 1200 0 0 {name=l182 lab=vtail}
C {lab_pin.sym} 1700 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l184 lab=vss}
T {tail diode, 1:13.5 to a tail} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNF l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l186 lab=xt}
C {lab_pin.sym} 20 1470 0 1 {name=l187 lab=vtail}
C {lab_pin.sym} 20 1440 0 1 {name=l188 lab=vss}
T {follower charges the tail gates} -40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=MNK l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l189 lab=vtail}
C {lab_pin.sym} 220 1440 0 0 {name=l190 lab=vbias}
C {lab_pin.sym} 260 1470 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 260 1440 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=MXTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l193 lab=xt}
C {lab_pin.sym} 460 1440 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 500 1470 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 500 1440 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=MVTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l197 lab=vtail}
C {lab_pin.sym} 700 1440 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 740 1470 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 740 1440 0 1 {name=l200 lab=vss}
C {capa.sym} 960 1440 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 960 1410 0 0 {name=l201 lab=vtail}
C {lab_pin.sym} 960 1470 0 0 {name=l202 lab=vss}
T {estimated wire load, runs to the core} 920 1490 0 0 0.2 0.2 {}
C {capa.sym} 1200 1440 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1200 1410 0 0 {name=l203 lab=vswref}
C {lab_pin.sym} 1200 1470 0 0 {name=l204 lab=vss}
T {estimated wire load} 1160 1490 0 0 0.2 0.2 {}
C {capa.sym} 1440 1440 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 1440 1410 0 0 {name=l205 lab=vbias}
C {lab_pin.sym} 1440 1470 0 0 {name=l206 lab=vss}
T {estimated wire load} 1400 1490 0 0 0.2 0.2 {}
T {MNX adds current only at the top of vtune, to offset the frequency compression of the mvb there.} -400 1720 0 0 0.25 0.25 {}
T {CW1 to CW3 are estimated wire loads.} -400 1760 0 0 0.25 0.25 {}
