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
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNR l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=vt}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
T {104 uA, twice the vbias diode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {small gate area, so pd settles in about 1 ns} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=vdd}
T {mirror off while en is low} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP2 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=vg}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=vdd}
T {312 uA into the cell gate-bias replica} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP3 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=nt}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {312 uA into the cell tail diode} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MP4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 260 270 0 1 {name=l39 lab=vgp}
C {lab_pin.sym} 260 240 0 1 {name=l40 lab=vdd}
T {208 uA into the preamp gate-bias replica, four coupled gates hang on it} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MP5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 500 270 0 1 {name=l43 lab=ntp}
C {lab_pin.sym} 500 240 0 1 {name=l44 lab=vdd}
T {104 uA into the preamp tail diode} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MT l=0.75u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l45 lab=nt}
C {lab_pin.sym} 700 240 0 0 {name=l46 lab=nt}
C {lab_pin.sym} 740 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l48 lab=vss}
T {cell tail reference, 1:2.35} 680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l49 lab=nt}
C {lab_pin.sym} 940 240 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 980 270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MTP l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l53 lab=ntp}
C {lab_pin.sym} 1180 240 0 0 {name=l54 lab=ntp}
C {lab_pin.sym} 1220 270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l56 lab=vss}
T {preamp tail reference} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MTPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l57 lab=ntp}
C {lab_pin.sym} 1420 240 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1460 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MR l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l61 lab=vg}
C {lab_pin.sym} 1660 240 0 0 {name=l62 lab=vg}
C {lab_pin.sym} 1700 270 0 1 {name=l63 lab=sr}
C {lab_pin.sym} 1700 240 0 1 {name=l64 lab=vss}
T {density of the large devices at balance} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MRP l=0.13u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l65 lab=vgp}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=vgp}
C {lab_pin.sym} 20 510 0 1 {name=l67 lab=sr}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=vss}
T {density of the second preamp pair} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=RS w=1e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 450 0 0 {name=l69 lab=sr}
C {lab_pin.sym} 240 510 0 0 {name=l70 lab=rb}
T {770 ohm, puts the tail drains near 0.40 V for the cell tail headroom at full drive} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MSR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 460 480 0 0 {name=l72 lab=en}
C {lab_pin.sym} 500 510 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 500 480 0 1 {name=l74 lab=vss}
T {opens the replica path while en is low} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MPUIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l76 lab=en}
C {lab_pin.sym} 740 510 0 1 {name=l77 lab=ip}
C {lab_pin.sym} 740 480 0 1 {name=l78 lab=vdd}
T {holds the coupled gates at vdd while en is low} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPUIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l80 lab=en}
C {lab_pin.sym} 980 510 0 1 {name=l81 lab=in}
C {lab_pin.sym} 980 480 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPUJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l84 lab=en}
C {lab_pin.sym} 1220 510 0 1 {name=l85 lab=jp}
C {lab_pin.sym} 1220 480 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MPUJN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l88 lab=en}
C {lab_pin.sym} 1460 510 0 1 {name=l89 lab=jn}
C {lab_pin.sym} 1460 480 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=MPUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1700 510 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 1700 480 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l96 lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=gn}
C {lab_pin.sym} 20 720 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 240 720 0 0 {name=CIP model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 690 0 0 {name=l99 lab=sp}
C {lab_pin.sym} 240 750 0 0 {name=l100 lab=ip}
T {0.3 pF, 5x the first preamp gate} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 720 0 0 {name=CIN model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l101 lab=sn}
C {lab_pin.sym} 480 750 0 0 {name=l102 lab=in}
C {sg13g2_pr/rppd.sym} 720 720 0 0 {name=RIP w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 690 0 0 {name=l103 lab=vgp}
C {lab_pin.sym} 720 750 0 0 {name=l104 lab=ip}
T {2.9k gate bias} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=RIN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l105 lab=vgp}
C {lab_pin.sym} 960 750 0 0 {name=l106 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M10 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l107 lab=o1n}
C {lab_pin.sym} 1180 720 0 0 {name=l108 lab=ip}
C {lab_pin.sym} 1220 750 0 1 {name=l109 lab=s0}
C {lab_pin.sym} 1220 720 0 1 {name=l110 lab=vss}
T {first preamp pair, 0.52 mA a side} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=M11 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l111 lab=o1p}
C {lab_pin.sym} 1420 720 0 0 {name=l112 lab=in}
C {lab_pin.sym} 1460 750 0 1 {name=l113 lab=s0}
C {lab_pin.sym} 1460 720 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=M12 l=0.26u w=60u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l115 lab=s0}
C {lab_pin.sym} 1660 720 0 0 {name=l116 lab=ntp}
C {lab_pin.sym} 1700 750 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1700 720 0 1 {name=l118 lab=vss}
T {first preamp tail 1.04 mA, wide for headroom} 1640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R10 w=2e-6 l=5.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l120 lab=o1n}
T {720 ohm, gain near 1.7 at 2.5 GHz} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=R11 w=2e-6 l=5.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 930 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 240 990 0 0 {name=l122 lab=o1p}
C {sg13g2_pr/cap_cmim.sym} 480 960 0 0 {name=C10 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l123 lab=o1n}
C {lab_pin.sym} 480 990 0 0 {name=l124 lab=jp}
T {0.5 pF, removes the first pair's offset and passes 0.8 of o1n to the second pair's gates} 440 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=C11 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l125 lab=o1p}
C {lab_pin.sym} 720 990 0 0 {name=l126 lab=jn}
C {sg13g2_pr/rppd.sym} 960 960 0 0 {name=R12 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 0 {name=l127 lab=vgp}
C {lab_pin.sym} 960 990 0 0 {name=l128 lab=jp}
T {2.9k gate bias} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=R13 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l129 lab=vgp}
C {lab_pin.sym} 1200 990 0 0 {name=l130 lab=jn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=M7 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l131 lab=on}
C {lab_pin.sym} 1420 960 0 0 {name=l132 lab=jp}
C {lab_pin.sym} 1460 990 0 1 {name=l133 lab=sa}
C {lab_pin.sym} 1460 960 0 1 {name=l134 lab=vss}
T {second preamp pair, 1.0 mA a side} 1400 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=M8 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l135 lab=op}
C {lab_pin.sym} 1660 960 0 0 {name=l136 lab=jn}
C {lab_pin.sym} 1700 990 0 1 {name=l137 lab=sa}
C {lab_pin.sym} 1700 960 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 l=0.26u w=116u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l139 lab=sa}
C {lab_pin.sym} -20 1200 0 0 {name=l140 lab=ntp}
C {lab_pin.sym} 20 1230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l142 lab=vss}
T {second preamp tail 2.0 mA, it sets the drive at the cell gates} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1200 0 0 {name=RPA w=2e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 240 1230 0 0 {name=l144 lab=on}
T {610 ohm, the op and on pole above 1.5 GHz with the drawn gate wiring} 200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1200 0 0 {name=RPB w=2e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 480 1230 0 0 {name=l146 lab=op}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CCP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l147 lab=op}
C {lab_pin.sym} 720 1230 0 0 {name=l148 lab=gp}
T {0.5 pF, 5x the cell gate} 680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CCN model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l149 lab=on}
C {lab_pin.sym} 960 1230 0 0 {name=l150 lab=gn}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RBP w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l151 lab=vg}
C {lab_pin.sym} 1200 1230 0 0 {name=l152 lab=gp}
T {2.4k gate bias, lighter on the drive at the cell gates} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=RBN w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1170 0 0 {name=l153 lab=vg}
C {lab_pin.sym} 1440 1230 0 0 {name=l154 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=M1 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l155 lab=dl}
C {lab_pin.sym} 1660 1200 0 0 {name=l156 lab=gp}
C {lab_pin.sym} 1700 1230 0 1 {name=l157 lab=s1}
C {lab_pin.sym} 1700 1200 0 1 {name=l158 lab=vss}
T {large, 11 x 8 um} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l159 lab=dbl}
C {lab_pin.sym} -20 1440 0 0 {name=l160 lab=gn}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=s1}
C {lab_pin.sym} 20 1440 0 1 {name=l162 lab=vss}
T {small, drives dbl} -40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l163 lab=dbl}
C {lab_pin.sym} 220 1440 0 0 {name=l164 lab=gp}
C {lab_pin.sym} 260 1470 0 1 {name=l165 lab=s2}
C {lab_pin.sym} 260 1440 0 1 {name=l166 lab=vss}
T {small, drives dbl} 200 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=M3 l=0.13u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l167 lab=dl}
C {lab_pin.sym} 460 1440 0 0 {name=l168 lab=gn}
C {lab_pin.sym} 500 1470 0 1 {name=l169 lab=s2}
C {lab_pin.sym} 500 1440 0 1 {name=l170 lab=vss}
T {large} 440 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=M5 l=0.75u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l171 lab=s1}
C {lab_pin.sym} 700 1440 0 0 {name=l172 lab=nt}
C {lab_pin.sym} 740 1470 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 740 1440 0 1 {name=l174 lab=vss}
T {about 0.7 mA, 60 um2 for matching} 680 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=M6 l=0.75u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l175 lab=s2}
C {lab_pin.sym} 940 1440 0 0 {name=l176 lab=nt}
C {lab_pin.sym} 980 1470 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 980 1440 0 1 {name=l178 lab=vss}
T {about 0.7 mA} 920 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 1440 0 0 {name=RL w=0.5e-6 l=65e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1200 1470 0 0 {name=l180 lab=dbl}
T {900 ohm, dbl near 0.86 V at tt} 1160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1440 1440 0 0 {name=RL2 w=2e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1410 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1440 1470 0 0 {name=l182 lab=dl}
T {200 ohm load of the large drains} 1400 1490 0 0 0.2 0.2 {}
T {While en is low every coupled gate is held at vdd and the replica path is open, so at enable the coupling capacitors discharge into the replica diodes instead of being charged from the mirror currents.} -400 1720 0 0 0.25 0.25 {}
