v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_buffer: cascoded common-source pre-stage and open-drain cascode} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_buffer.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=in}
C {opin.sym} -400 -140 0 0 {name=p5 lab=rf_out}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MEP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=ec}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {cascode gates, low while en is low} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=ec}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CEC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=ec}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=vss}
T {0.6 pF, AC ground for the cascode gates} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vss}
T {beta multiplier at the density of the signal devices, K = 8} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=nd2}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=ns2}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rsil.sym} 1680 0 0 0 {name=R1 w=0.5e-6 l=103e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l27 lab=ns2}
C {lab_pin.sym} 1680 30 0 0 {name=l28 lab=vss}
T {1.4k. rsil on purpose, its tempco adds current when cold and holds the output gain at ss_cold} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=nd2}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=nd2}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=nd2}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MSP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=st}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=vdd}
T {start-up} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=st}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=st}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=nd2}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=st}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MBPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=nd2}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MBNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l57 lab=vbn}
C {lab_pin.sym} 1660 240 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1700 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPA l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=nd2}
C {lab_pin.sym} 20 510 0 1 {name=l63 lab=na}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=vdd}
T {pre-stage reference} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=MBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l65 lab=na}
C {lab_pin.sym} 220 480 0 0 {name=l66 lab=na}
C {lab_pin.sym} 260 510 0 1 {name=l67 lab=nas}
C {lab_pin.sym} 260 480 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MSA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l69 lab=nas}
C {lab_pin.sym} 460 480 0 0 {name=l70 lab=en}
C {lab_pin.sym} 500 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 500 480 0 1 {name=l72 lab=vss}
T {opens the diode while en is low} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=CNA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l73 lab=na}
C {lab_pin.sym} 720 510 0 0 {name=l74 lab=vss}
T {0.5 pF, holds na at 2f} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l76 lab=nd2}
C {lab_pin.sym} 980 510 0 1 {name=l77 lab=nb}
C {lab_pin.sym} 980 480 0 1 {name=l78 lab=vdd}
T {output stage reference} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MBB l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l79 lab=nb}
C {lab_pin.sym} 1180 480 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 1220 510 0 1 {name=l81 lab=nbs}
C {lab_pin.sym} 1220 480 0 1 {name=l82 lab=vss}
T {sets the output stage at 36 times its current, for the power at 5.0 GHz} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MSB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l83 lab=nbs}
C {lab_pin.sym} 1420 480 0 0 {name=l84 lab=en}
C {lab_pin.sym} 1460 510 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=MPUG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=en}
C {lab_pin.sym} 1700 510 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 1700 480 0 1 {name=l90 lab=vdd}
T {holds the coupled gates at vdd while en is low} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPUO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l92 lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l93 lab=og}
C {lab_pin.sym} 20 720 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 240 720 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 690 0 0 {name=l95 lab=in}
C {lab_pin.sym} 240 750 0 0 {name=l96 lab=pg}
T {0.15 pF, keeps dbl light} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 720 0 0 {name=RB1 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 690 0 0 {name=l97 lab=na}
C {lab_pin.sym} 480 750 0 0 {name=l98 lab=pg}
T {1.1k, high-pass near 0.9 GHz trims the 1st harmonic} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MP l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l99 lab=pc}
C {lab_pin.sym} 700 720 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 740 750 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l102 lab=vss}
T {pre-stage, drives the output gate through C2} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MPC l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l103 lab=pre}
C {lab_pin.sym} 940 720 0 0 {name=l104 lab=ec}
C {lab_pin.sym} 980 750 0 1 {name=l105 lab=pc}
C {lab_pin.sym} 980 720 0 1 {name=l106 lab=vss}
T {cascode, removes the Miller load from dbl} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=RP w=4e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 690 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1200 750 0 0 {name=l108 lab=pre}
T {270 ohm, pre pole near 5 GHz} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 720 0 0 {name=C2 model=cap_cmim w=16.2e-6 l=16.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 690 0 0 {name=l109 lab=pre}
C {lab_pin.sym} 1440 750 0 0 {name=l110 lab=og}
T {0.4 pF} 1400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 720 0 0 {name=RB2 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 690 0 0 {name=l111 lab=nb}
C {lab_pin.sym} 1680 750 0 0 {name=l112 lab=og}
T {2.9k gate bias} 1640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MO l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l113 lab=oc}
C {lab_pin.sym} -20 960 0 0 {name=l114 lab=og}
C {lab_pin.sym} 20 990 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l116 lab=vss}
T {output, 80 um for gain into the 50 ohm pad} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=MC l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l117 lab=rf_out}
C {lab_pin.sym} 220 960 0 0 {name=l118 lab=ec}
C {lab_pin.sym} 260 990 0 1 {name=l119 lab=oc}
C {lab_pin.sym} 260 960 0 1 {name=l120 lab=vss}
T {cascode, open drain} 200 1010 0 0 0.2 0.2 {}
C {capa.sym} 480 960 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 480 930 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 480 990 0 0 {name=l122 lab=vss}
C {capa.sym} 720 960 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 720 930 0 0 {name=l123 lab=pre}
C {lab_pin.sym} 720 990 0 0 {name=l124 lab=vss}
C {capa.sym} 960 960 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 960 930 0 0 {name=l125 lab=og}
C {lab_pin.sym} 960 990 0 0 {name=l126 lab=vss}
T {While en is low the gates of MP and MO are held at vdd with both cascodes off, so at enable the coupling capacitors discharge into the reference diodes.} -400 1240 0 0 0.25 0.25 {}
