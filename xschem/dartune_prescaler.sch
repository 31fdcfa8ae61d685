v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_prescaler: self-biased inverter limiter and CML divide-by-four on the doubler output, off while pre_en is low} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_prescaler.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=pre_en}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=vbias}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=in}
C {opin.sym} -400 -110 0 0 {name=p6 lab=clk_div}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pre_en}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
T {5.2k from pre_en, about 135 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
T {converter tail reference} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RB2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=en}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=nf}
T {5.2k from en, about 130 uA} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MBF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=nf}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nf}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {own follower reference, the converter closed a loop around the chain through nb} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CBF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=nf}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=vss}
T {150 fF, holds nf still} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MF l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=in}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=fs}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {follower, about 4 fF on dbl} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MFT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=fs}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=nf}
C {lab_pin.sym} 1460 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l22 lab=vss}
T {540 uA, drives the first inverter at 6 GHz} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l23 lab=enb}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=pre_en}
C {lab_pin.sym} 1700 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l26 lab=vss}
T {enable buffer} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MEP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=pre_en}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 20 240 0 1 {name=l30 lab=vdd}
T {enable buffer} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l31 lab=en}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 260 270 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l34 lab=vss}
T {enable buffer} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MEP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=en}
C {lab_pin.sym} 500 240 0 1 {name=l38 lab=vdd}
T {holds en at vdd while pre_en bounces with the dividers} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 240 0 0 {name=CE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l39 lab=en}
C {lab_pin.sym} 720 270 0 0 {name=l40 lab=vss}
T {600 fF} 680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 240 0 0 {name=CC1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 210 0 0 {name=l41 lab=fs}
C {lab_pin.sym} 960 270 0 0 {name=l42 lab=a1}
T {150 fF coupling, settles with RF in 1.5 ns} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RF1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 1200 270 0 0 {name=l44 lab=y1}
T {10k self-bias at the trip point} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 1420 240 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 1460 270 0 1 {name=l47 lab=f1}
C {lab_pin.sym} 1460 240 0 1 {name=l48 lab=vss}
T {gain about 1.45 at 6.2 GHz} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l50 lab=a1}
C {lab_pin.sym} 1700 270 0 1 {name=l51 lab=y1}
C {lab_pin.sym} 1700 240 0 1 {name=l52 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MS1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l53 lab=f1}
C {lab_pin.sym} -20 480 0 0 {name=l54 lab=en}
C {lab_pin.sym} 20 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l56 lab=vss}
T {own footer, a shared rail let the chain oscillate} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=CC2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 240 510 0 0 {name=l58 lab=a2}
T {150 fF coupling, settles with RF in 1.5 ns} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=RF2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 450 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 480 510 0 0 {name=l60 lab=y2}
T {10k self-bias at the trip point} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l61 lab=y2}
C {lab_pin.sym} 700 480 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 740 510 0 1 {name=l63 lab=f2}
C {lab_pin.sym} 740 480 0 1 {name=l64 lab=vss}
T {gain about 1.45 at 6.2 GHz} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 980 510 0 1 {name=l67 lab=y2}
C {lab_pin.sym} 980 480 0 1 {name=l68 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MS2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l69 lab=f2}
C {lab_pin.sym} 1180 480 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1220 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l72 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 480 0 0 {name=CC3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l73 lab=y2}
C {lab_pin.sym} 1440 510 0 0 {name=l74 lab=a3}
T {150 fF coupling, settles with RF in 1.5 ns} 1400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=RF3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l75 lab=a3}
C {lab_pin.sym} 1680 510 0 0 {name=l76 lab=y3}
T {10k self-bias at the trip point} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l77 lab=y3}
C {lab_pin.sym} -20 720 0 0 {name=l78 lab=a3}
C {lab_pin.sym} 20 750 0 1 {name=l79 lab=f3}
C {lab_pin.sym} 20 720 0 1 {name=l80 lab=vss}
T {gain about 1.45 at 6.2 GHz} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MP3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l82 lab=a3}
C {lab_pin.sym} 260 750 0 1 {name=l83 lab=y3}
C {lab_pin.sym} 260 720 0 1 {name=l84 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MS3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l85 lab=f3}
C {lab_pin.sym} 460 720 0 0 {name=l86 lab=en}
C {lab_pin.sym} 500 750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 720 0 1 {name=l88 lab=vss}
T {own footer, a shared rail let the chain oscillate} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=CC4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l89 lab=y3}
C {lab_pin.sym} 720 750 0 0 {name=l90 lab=a4}
T {150 fF coupling, settles with RF in 1.5 ns} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=RF4 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l91 lab=a4}
C {lab_pin.sym} 960 750 0 0 {name=l92 lab=y4}
T {10k self-bias at the trip point} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l93 lab=y4}
C {lab_pin.sym} 1180 720 0 0 {name=l94 lab=a4}
C {lab_pin.sym} 1220 750 0 1 {name=l95 lab=f4}
C {lab_pin.sym} 1220 720 0 1 {name=l96 lab=vss}
T {gain about 1.45 at 6.2 GHz} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MP4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l98 lab=a4}
C {lab_pin.sym} 1460 750 0 1 {name=l99 lab=y4}
C {lab_pin.sym} 1460 720 0 1 {name=l100 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 1400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MS4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l101 lab=f4}
C {lab_pin.sym} 1660 720 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1700 750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1700 720 0 1 {name=l104 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CC5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l105 lab=y4}
C {lab_pin.sym} 0 990 0 0 {name=l106 lab=a5}
T {150 fF coupling, settles with RF in 1.5 ns} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=RF5 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 930 0 0 {name=l107 lab=a5}
C {lab_pin.sym} 240 990 0 0 {name=l108 lab=y5}
T {10k self-bias at the trip point} 200 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=MN5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l109 lab=y5}
C {lab_pin.sym} 460 960 0 0 {name=l110 lab=a5}
C {lab_pin.sym} 500 990 0 1 {name=l111 lab=f5}
C {lab_pin.sym} 500 960 0 1 {name=l112 lab=vss}
T {gain about 1.45 at 6.2 GHz} 440 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MP5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l114 lab=a5}
C {lab_pin.sym} 740 990 0 1 {name=l115 lab=y5}
C {lab_pin.sym} 740 960 0 1 {name=l116 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 680 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l117 lab=f5}
C {lab_pin.sym} 940 960 0 0 {name=l118 lab=en}
C {lab_pin.sym} 980 990 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l120 lab=vss}
T {own footer, a shared rail let the chain oscillate} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=CC6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l121 lab=y5}
C {lab_pin.sym} 1200 990 0 0 {name=l122 lab=a6}
T {150 fF coupling, settles with RF in 1.5 ns} 1160 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 960 0 0 {name=RF6 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 930 0 0 {name=l123 lab=a6}
C {lab_pin.sym} 1440 990 0 0 {name=l124 lab=y6}
T {10k self-bias at the trip point} 1400 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MN6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l125 lab=y6}
C {lab_pin.sym} 1660 960 0 0 {name=l126 lab=a6}
C {lab_pin.sym} 1700 990 0 1 {name=l127 lab=f6}
C {lab_pin.sym} 1700 960 0 1 {name=l128 lab=vss}
T {gain about 1.45 at 6.2 GHz} 1640 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=a6}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=y6}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vdd}
T {gain about 1.45 at 6.2 GHz} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MS6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l133 lab=f6}
C {lab_pin.sym} 220 1200 0 0 {name=l134 lab=pre_en}
C {lab_pin.sym} 260 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 260 1200 0 1 {name=l136 lab=vss}
T {own footer, a shared rail let the chain oscillate} 200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=CC7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l137 lab=y6}
C {lab_pin.sym} 480 1230 0 0 {name=l138 lab=a7}
T {150 fF coupling, settles with RF in 1.5 ns} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RF7 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l139 lab=a7}
C {lab_pin.sym} 720 1230 0 0 {name=l140 lab=y7}
T {10k self-bias at the trip point} 680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MN7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l141 lab=y7}
C {lab_pin.sym} 940 1200 0 0 {name=l142 lab=a7}
C {lab_pin.sym} 980 1230 0 1 {name=l143 lab=f7}
C {lab_pin.sym} 980 1200 0 1 {name=l144 lab=vss}
T {gain about 1.45 at 6.2 GHz} 920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=a7}
C {lab_pin.sym} 1220 1230 0 1 {name=l147 lab=y7}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MS7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l149 lab=f7}
C {lab_pin.sym} 1420 1200 0 0 {name=l150 lab=pre_en}
C {lab_pin.sym} 1460 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l152 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=CC8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l153 lab=y7}
C {lab_pin.sym} 1680 1230 0 0 {name=l154 lab=a8}
T {150 fF coupling, settles with RF in 1.5 ns} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RF8 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l155 lab=a8}
C {lab_pin.sym} 0 1470 0 0 {name=l156 lab=y8}
T {10k self-bias at the trip point} -40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=MN8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l157 lab=y8}
C {lab_pin.sym} 220 1440 0 0 {name=l158 lab=a8}
C {lab_pin.sym} 260 1470 0 1 {name=l159 lab=f8}
C {lab_pin.sym} 260 1440 0 1 {name=l160 lab=vss}
T {gain about 1.45 at 6.2 GHz} 200 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1440 0 0 {name=MP8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 460 1440 0 0 {name=l162 lab=a8}
C {lab_pin.sym} 500 1470 0 1 {name=l163 lab=y8}
C {lab_pin.sym} 500 1440 0 1 {name=l164 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 440 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=MS8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l165 lab=f8}
C {lab_pin.sym} 700 1440 0 0 {name=l166 lab=pre_en}
C {lab_pin.sym} 740 1470 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 740 1440 0 1 {name=l168 lab=vss}
T {own footer, a shared rail let the chain oscillate} 680 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1440 0 0 {name=CC9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 0 {name=l169 lab=y8}
C {lab_pin.sym} 960 1470 0 0 {name=l170 lab=a9}
T {150 fF coupling, settles with RF in 1.5 ns} 920 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1440 0 0 {name=RF9 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l171 lab=a9}
C {lab_pin.sym} 1200 1470 0 0 {name=l172 lab=y9}
T {10k self-bias at the trip point} 1160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1440 0 0 {name=MN9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l173 lab=y9}
C {lab_pin.sym} 1420 1440 0 0 {name=l174 lab=a9}
C {lab_pin.sym} 1460 1470 0 1 {name=l175 lab=f9}
C {lab_pin.sym} 1460 1440 0 1 {name=l176 lab=vss}
T {gain about 1.45 at 6.2 GHz} 1400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1440 0 0 {name=MP9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1660 1440 0 0 {name=l178 lab=a9}
C {lab_pin.sym} 1700 1470 0 1 {name=l179 lab=y9}
C {lab_pin.sym} 1700 1440 0 1 {name=l180 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 1640 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MS9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l181 lab=f9}
C {lab_pin.sym} -20 1680 0 0 {name=l182 lab=pre_en}
C {lab_pin.sym} 20 1710 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 1680 0 1 {name=l184 lab=vss}
T {own footer, a shared rail let the chain oscillate} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 1680 0 0 {name=CC10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1650 0 0 {name=l185 lab=y9}
C {lab_pin.sym} 240 1710 0 0 {name=l186 lab=a10}
T {150 fF coupling, settles with RF in 1.5 ns} 200 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1680 0 0 {name=RF10 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1650 0 0 {name=l187 lab=a10}
C {lab_pin.sym} 480 1710 0 0 {name=l188 lab=y10}
T {10k self-bias at the trip point} 440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MN10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l189 lab=y10}
C {lab_pin.sym} 700 1680 0 0 {name=l190 lab=a10}
C {lab_pin.sym} 740 1710 0 1 {name=l191 lab=f10}
C {lab_pin.sym} 740 1680 0 1 {name=l192 lab=vss}
T {gain about 1.45 at 6.2 GHz} 680 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MP10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 940 1680 0 0 {name=l194 lab=a10}
C {lab_pin.sym} 980 1710 0 1 {name=l195 lab=y10}
C {lab_pin.sym} 980 1680 0 1 {name=l196 lab=vdd}
T {gain about 1.45 at 6.2 GHz} 920 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=MS10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l197 lab=f10}
C {lab_pin.sym} 1180 1680 0 0 {name=l198 lab=pre_en}
C {lab_pin.sym} 1220 1710 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1220 1680 0 1 {name=l200 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1680 0 0 {name=CC11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1650 0 0 {name=l201 lab=y10}
C {lab_pin.sym} 1440 1710 0 0 {name=l202 lab=a11}
T {150 fF coupling, settles with RF in 1.5 ns} 1400 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1680 0 0 {name=RF11 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1650 0 0 {name=l203 lab=a11}
C {lab_pin.sym} 1680 1710 0 0 {name=l204 lab=y11}
T {10k self-bias at the trip point} 1640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MN11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l205 lab=y11}
C {lab_pin.sym} -20 1920 0 0 {name=l206 lab=a11}
C {lab_pin.sym} 20 1950 0 1 {name=l207 lab=f11}
C {lab_pin.sym} 20 1920 0 1 {name=l208 lab=vss}
T {strong NMOS, rests low to hold the offset stage high} -40 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1920 0 0 {name=MP11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l210 lab=a11}
C {lab_pin.sym} 260 1950 0 1 {name=l211 lab=y11}
C {lab_pin.sym} 260 1920 0 1 {name=l212 lab=vdd}
T {strong NMOS, rests low to hold the offset stage high} 200 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1920 0 0 {name=MS11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l213 lab=f11}
C {lab_pin.sym} 460 1920 0 0 {name=l214 lab=pre_en}
C {lab_pin.sym} 500 1950 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 500 1920 0 1 {name=l216 lab=vss}
T {own footer, a shared rail let the chain oscillate} 440 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MNO l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l217 lab=yo}
C {lab_pin.sym} 700 1920 0 0 {name=l218 lab=y11}
C {lab_pin.sym} 740 1950 0 1 {name=l219 lab=fo}
C {lab_pin.sym} 740 1920 0 1 {name=l220 lab=vss}
T {DC-coupled, sized and footed as the chain} 680 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1920 0 0 {name=MPO l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 940 1920 0 0 {name=l222 lab=y11}
C {lab_pin.sym} 980 1950 0 1 {name=l223 lab=yo}
C {lab_pin.sym} 980 1920 0 1 {name=l224 lab=vdd}
T {trip 75 mV above the rest level of y11 (38 at ss, 115 at ff)} 920 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=MSO l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 1 {name=l225 lab=fo}
C {lab_pin.sym} 1180 1920 0 0 {name=l226 lab=pre_en}
C {lab_pin.sym} 1220 1950 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1920 0 1 {name=l228 lab=vss}
T {footer} 1160 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1920 0 0 {name=MKO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l230 lab=pre_en}
C {lab_pin.sym} 1460 1950 0 1 {name=l231 lab=yo}
C {lab_pin.sym} 1460 1920 0 1 {name=l232 lab=vdd}
T {holds yo high when off} 1400 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1920 0 0 {name=MNB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l233 lab=yb}
C {lab_pin.sym} 1660 1920 0 0 {name=l234 lab=yo}
C {lab_pin.sym} 1700 1950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1700 1920 0 1 {name=l236 lab=vss}
T {inverted copy for the pseudo-differential driver} 1640 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPB l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l238 lab=yo}
C {lab_pin.sym} 20 2190 0 1 {name=l239 lab=yb}
C {lab_pin.sym} 20 2160 0 1 {name=l240 lab=vdd}
T {inverted copy} -40 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2160 0 0 {name=MDA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 1 {name=l241 lab=ckn}
C {lab_pin.sym} 220 2160 0 0 {name=l242 lab=yo}
C {lab_pin.sym} 260 2190 0 1 {name=l243 lab=tc}
C {lab_pin.sym} 260 2160 0 1 {name=l244 lab=vss}
T {clock pair, full switching} 200 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2160 0 0 {name=MDB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2130 0 1 {name=l245 lab=ckp}
C {lab_pin.sym} 460 2160 0 0 {name=l246 lab=yb}
C {lab_pin.sym} 500 2190 0 1 {name=l247 lab=tc}
C {lab_pin.sym} 500 2160 0 1 {name=l248 lab=vss}
T {clock pair} 440 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2160 0 0 {name=MDT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l249 lab=tc}
C {lab_pin.sym} 700 2160 0 0 {name=l250 lab=nb}
C {lab_pin.sym} 740 2190 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 740 2160 0 1 {name=l252 lab=vss}
T {540 uA, never both clocks low as with two inverters} 680 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2160 0 0 {name=RDA w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2130 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 960 2190 0 0 {name=l254 lab=ckp}
T {load, 0.45 V swing} 920 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2160 0 0 {name=RDB w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2130 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1200 2190 0 0 {name=l256 lab=ckn}
T {load} 1160 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2160 0 0 {name=MAS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2130 0 1 {name=l257 lab=an}
C {lab_pin.sym} 1420 2160 0 0 {name=l258 lab=bn}
C {lab_pin.sym} 1460 2190 0 1 {name=l259 lab=MAs}
C {lab_pin.sym} 1460 2160 0 1 {name=l260 lab=vss}
T {sense pair} 1400 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2160 0 0 {name=MAS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l261 lab=ap}
C {lab_pin.sym} 1660 2160 0 0 {name=l262 lab=bp}
C {lab_pin.sym} 1700 2190 0 1 {name=l263 lab=MAs}
C {lab_pin.sym} 1700 2160 0 1 {name=l264 lab=vss}
T {sense pair} 1640 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MAH1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l265 lab=an}
C {lab_pin.sym} -20 2400 0 0 {name=l266 lab=ap}
C {lab_pin.sym} 20 2430 0 1 {name=l267 lab=MAh}
C {lab_pin.sym} 20 2400 0 1 {name=l268 lab=vss}
T {hold pair, loop gain near 2} -40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2400 0 0 {name=MAH2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l269 lab=ap}
C {lab_pin.sym} 220 2400 0 0 {name=l270 lab=an}
C {lab_pin.sym} 260 2430 0 1 {name=l271 lab=MAh}
C {lab_pin.sym} 260 2400 0 1 {name=l272 lab=vss}
T {hold pair} 200 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2400 0 0 {name=MAC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l273 lab=MAs}
C {lab_pin.sym} 460 2400 0 0 {name=l274 lab=ckp}
C {lab_pin.sym} 500 2430 0 1 {name=l275 lab=MAt}
C {lab_pin.sym} 500 2400 0 1 {name=l276 lab=vss}
T {clock pair} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MAC2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l277 lab=MAh}
C {lab_pin.sym} 700 2400 0 0 {name=l278 lab=ckn}
C {lab_pin.sym} 740 2430 0 1 {name=l279 lab=MAt}
C {lab_pin.sym} 740 2400 0 1 {name=l280 lab=vss}
T {clock pair} 680 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2400 0 0 {name=MALP w=1e-6 l=5.06e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2370 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 960 2430 0 0 {name=l282 lab=ap}
T {load, 15 percent longer to leave the metastable start} 920 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=MALN w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1200 2430 0 0 {name=l284 lab=an}
T {load} 1160 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2400 0 0 {name=MART w=1e-6 l=2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2370 0 0 {name=l285 lab=MAt}
C {lab_pin.sym} 1440 2430 0 0 {name=l286 lab=MAw}
T {resistor tail saves a level} 1400 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MASW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l287 lab=MAw}
C {lab_pin.sym} 1660 2400 0 0 {name=l288 lab=pre_en}
C {lab_pin.sym} 1700 2430 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1700 2400 0 1 {name=l290 lab=vss}
T {tail switch} 1640 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MBS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l291 lab=bn}
C {lab_pin.sym} -20 2640 0 0 {name=l292 lab=ap}
C {lab_pin.sym} 20 2670 0 1 {name=l293 lab=MBs}
C {lab_pin.sym} 20 2640 0 1 {name=l294 lab=vss}
T {sense pair} -40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2640 0 0 {name=MBS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2610 0 1 {name=l295 lab=bp}
C {lab_pin.sym} 220 2640 0 0 {name=l296 lab=an}
C {lab_pin.sym} 260 2670 0 1 {name=l297 lab=MBs}
C {lab_pin.sym} 260 2640 0 1 {name=l298 lab=vss}
T {sense pair} 200 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2640 0 0 {name=MBH1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2610 0 1 {name=l299 lab=bn}
C {lab_pin.sym} 460 2640 0 0 {name=l300 lab=bp}
C {lab_pin.sym} 500 2670 0 1 {name=l301 lab=MBh}
C {lab_pin.sym} 500 2640 0 1 {name=l302 lab=vss}
T {hold pair, loop gain near 2} 440 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2640 0 0 {name=MBH2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l303 lab=bp}
C {lab_pin.sym} 700 2640 0 0 {name=l304 lab=bn}
C {lab_pin.sym} 740 2670 0 1 {name=l305 lab=MBh}
C {lab_pin.sym} 740 2640 0 1 {name=l306 lab=vss}
T {hold pair} 680 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=MBC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=l307 lab=MBs}
C {lab_pin.sym} 940 2640 0 0 {name=l308 lab=ckn}
C {lab_pin.sym} 980 2670 0 1 {name=l309 lab=MBt}
C {lab_pin.sym} 980 2640 0 1 {name=l310 lab=vss}
T {clock pair} 920 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=MBC2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 1 {name=l311 lab=MBh}
C {lab_pin.sym} 1180 2640 0 0 {name=l312 lab=ckp}
C {lab_pin.sym} 1220 2670 0 1 {name=l313 lab=MBt}
C {lab_pin.sym} 1220 2640 0 1 {name=l314 lab=vss}
T {clock pair} 1160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2640 0 0 {name=MBLP w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2610 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1440 2670 0 0 {name=l316 lab=bp}
T {load} 1400 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2640 0 0 {name=MBLN w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2610 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1680 2670 0 0 {name=l318 lab=bn}
T {load} 1640 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2880 0 0 {name=MBRT w=1e-6 l=2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2850 0 0 {name=l319 lab=MBt}
C {lab_pin.sym} 0 2910 0 0 {name=l320 lab=MBw}
T {resistor tail saves a level} -40 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2880 0 0 {name=MBSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2850 0 1 {name=l321 lab=MBw}
C {lab_pin.sym} 220 2880 0 0 {name=l322 lab=pre_en}
C {lab_pin.sym} 260 2910 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 260 2880 0 1 {name=l324 lab=vss}
T {tail switch} 200 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2880 0 0 {name=MCS1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2850 0 1 {name=l325 lab=cn}
C {lab_pin.sym} 460 2880 0 0 {name=l326 lab=dn}
C {lab_pin.sym} 500 2910 0 1 {name=l327 lab=MCs}
C {lab_pin.sym} 500 2880 0 1 {name=l328 lab=vss}
T {sense pair} 440 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2880 0 0 {name=MCS2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=l329 lab=cp}
C {lab_pin.sym} 700 2880 0 0 {name=l330 lab=dp}
C {lab_pin.sym} 740 2910 0 1 {name=l331 lab=MCs}
C {lab_pin.sym} 740 2880 0 1 {name=l332 lab=vss}
T {sense pair} 680 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2880 0 0 {name=MCH1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2850 0 1 {name=l333 lab=cn}
C {lab_pin.sym} 940 2880 0 0 {name=l334 lab=cp}
C {lab_pin.sym} 980 2910 0 1 {name=l335 lab=MCh}
C {lab_pin.sym} 980 2880 0 1 {name=l336 lab=vss}
T {hold pair, loop gain near 2} 920 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=MCH2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l337 lab=cp}
C {lab_pin.sym} 1180 2880 0 0 {name=l338 lab=cn}
C {lab_pin.sym} 1220 2910 0 1 {name=l339 lab=MCh}
C {lab_pin.sym} 1220 2880 0 1 {name=l340 lab=vss}
T {hold pair} 1160 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2880 0 0 {name=MCC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=l341 lab=MCs}
C {lab_pin.sym} 1420 2880 0 0 {name=l342 lab=bp}
C {lab_pin.sym} 1460 2910 0 1 {name=l343 lab=MCt}
C {lab_pin.sym} 1460 2880 0 1 {name=l344 lab=vss}
T {clock pair} 1400 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2880 0 0 {name=MCC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 1 {name=l345 lab=MCh}
C {lab_pin.sym} 1660 2880 0 0 {name=l346 lab=bn}
C {lab_pin.sym} 1700 2910 0 1 {name=l347 lab=MCt}
C {lab_pin.sym} 1700 2880 0 1 {name=l348 lab=vss}
T {clock pair} 1640 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=MCLP w=1e-6 l=9.2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 0 3150 0 0 {name=l350 lab=cp}
T {load, 15 percent longer to leave the metastable start} -40 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 3120 0 0 {name=MCLN w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 3090 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 240 3150 0 0 {name=l352 lab=cn}
T {load} 200 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 3120 0 0 {name=MCRT w=1e-6 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 3090 0 0 {name=l353 lab=MCt}
C {lab_pin.sym} 480 3150 0 0 {name=l354 lab=MCw}
T {resistor tail saves a level} 440 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3120 0 0 {name=MCSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=l355 lab=MCw}
C {lab_pin.sym} 700 3120 0 0 {name=l356 lab=pre_en}
C {lab_pin.sym} 740 3150 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 740 3120 0 1 {name=l358 lab=vss}
T {tail switch} 680 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3120 0 0 {name=MDS1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 1 {name=l359 lab=dn}
C {lab_pin.sym} 940 3120 0 0 {name=l360 lab=cp}
C {lab_pin.sym} 980 3150 0 1 {name=l361 lab=MDs}
C {lab_pin.sym} 980 3120 0 1 {name=l362 lab=vss}
T {sense pair} 920 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=MDS2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l363 lab=dp}
C {lab_pin.sym} 1180 3120 0 0 {name=l364 lab=cn}
C {lab_pin.sym} 1220 3150 0 1 {name=l365 lab=MDs}
C {lab_pin.sym} 1220 3120 0 1 {name=l366 lab=vss}
T {sense pair} 1160 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3120 0 0 {name=MDH1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 1 {name=l367 lab=dn}
C {lab_pin.sym} 1420 3120 0 0 {name=l368 lab=dp}
C {lab_pin.sym} 1460 3150 0 1 {name=l369 lab=MDh}
C {lab_pin.sym} 1460 3120 0 1 {name=l370 lab=vss}
T {hold pair, loop gain near 2} 1400 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3120 0 0 {name=MDH2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l371 lab=dp}
C {lab_pin.sym} 1660 3120 0 0 {name=l372 lab=dn}
C {lab_pin.sym} 1700 3150 0 1 {name=l373 lab=MDh}
C {lab_pin.sym} 1700 3120 0 1 {name=l374 lab=vss}
T {hold pair} 1640 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=MDC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l375 lab=MDs}
C {lab_pin.sym} -20 3360 0 0 {name=l376 lab=bn}
C {lab_pin.sym} 20 3390 0 1 {name=l377 lab=MDt}
C {lab_pin.sym} 20 3360 0 1 {name=l378 lab=vss}
T {clock pair} -40 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3360 0 0 {name=MDC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3330 0 1 {name=l379 lab=MDh}
C {lab_pin.sym} 220 3360 0 0 {name=l380 lab=bp}
C {lab_pin.sym} 260 3390 0 1 {name=l381 lab=MDt}
C {lab_pin.sym} 260 3360 0 1 {name=l382 lab=vss}
T {clock pair} 200 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 3360 0 0 {name=MDLP w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 3330 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 480 3390 0 0 {name=l384 lab=dp}
T {load} 440 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 3360 0 0 {name=MDLN w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3330 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 720 3390 0 0 {name=l386 lab=dn}
T {load} 680 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3360 0 0 {name=MDRT w=1e-6 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3330 0 0 {name=l387 lab=MDt}
C {lab_pin.sym} 960 3390 0 0 {name=l388 lab=MDw}
T {resistor tail saves a level} 920 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3360 0 0 {name=MDSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 1 {name=l389 lab=MDw}
C {lab_pin.sym} 1180 3360 0 0 {name=l390 lab=pre_en}
C {lab_pin.sym} 1220 3390 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 1220 3360 0 1 {name=l392 lab=vss}
T {tail switch} 1160 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3360 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3330 0 1 {name=l393 lab=k1}
C {lab_pin.sym} 1420 3360 0 0 {name=l394 lab=dp}
C {lab_pin.sym} 1460 3390 0 1 {name=l395 lab=tk}
C {lab_pin.sym} 1460 3360 0 1 {name=l396 lab=vss}
T {converter pair} 1400 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3360 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 1 {name=l397 lab=ko}
C {lab_pin.sym} 1660 3360 0 0 {name=l398 lab=dn}
C {lab_pin.sym} 1700 3390 0 1 {name=l399 lab=tk}
C {lab_pin.sym} 1700 3360 0 1 {name=l400 lab=vss}
T {converter pair} 1640 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MK3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l402 lab=k1}
C {lab_pin.sym} 20 3630 0 1 {name=l403 lab=k1}
C {lab_pin.sym} 20 3600 0 1 {name=l404 lab=vdd}
T {mirror load} -40 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3600 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3570 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l406 lab=k1}
C {lab_pin.sym} 260 3630 0 1 {name=l407 lab=ko}
C {lab_pin.sym} 260 3600 0 1 {name=l408 lab=vdd}
T {mirror load} 200 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3600 0 0 {name=MKT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3570 0 1 {name=l409 lab=tk}
C {lab_pin.sym} 460 3600 0 0 {name=l410 lab=nb}
C {lab_pin.sym} 500 3630 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 500 3600 0 1 {name=l412 lab=vss}
T {135 uA tail} 440 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3600 0 0 {name=MKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3570 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 700 3600 0 0 {name=l414 lab=pre_en}
C {lab_pin.sym} 740 3630 0 1 {name=l415 lab=ko}
C {lab_pin.sym} 740 3600 0 1 {name=l416 lab=vdd}
T {holds clk_div high when off without a current path} 680 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3600 0 0 {name=MKU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3570 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 940 3600 0 0 {name=l418 lab=pre_en}
C {lab_pin.sym} 980 3630 0 1 {name=l419 lab=k1}
C {lab_pin.sym} 980 3600 0 1 {name=l420 lab=vdd}
T {turns the mirror off with the tails} 920 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l421 lab=ki}
C {lab_pin.sym} 1180 3600 0 0 {name=l422 lab=ko}
C {lab_pin.sym} 1220 3630 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l424 lab=vss}
T {restoring inverter} 1160 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3570 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1420 3600 0 0 {name=l426 lab=ko}
C {lab_pin.sym} 1460 3630 0 1 {name=l427 lab=ki}
C {lab_pin.sym} 1460 3600 0 1 {name=l428 lab=vdd}
T {restoring inverter} 1400 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 1 {name=l429 lab=clk_div}
C {lab_pin.sym} 1660 3600 0 0 {name=l430 lab=ki}
C {lab_pin.sym} 1700 3630 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 1700 3600 0 1 {name=l432 lab=vss}
T {output inverter} 1640 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3840 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} -20 3840 0 0 {name=l434 lab=ki}
C {lab_pin.sym} 20 3870 0 1 {name=l435 lab=clk_div}
C {lab_pin.sym} 20 3840 0 1 {name=l436 lab=vdd}
T {output inverter} -40 3890 0 0 0.2 0.2 {}
C {capa.sym} 240 3840 0 0 {name=CW_fs m=1 value=3f}
C {lab_pin.sym} 240 3810 0 0 {name=l437 lab=fs}
C {lab_pin.sym} 240 3870 0 0 {name=l438 lab=vss}
C {capa.sym} 480 3840 0 0 {name=CW_y1 m=1 value=2f}
C {lab_pin.sym} 480 3810 0 0 {name=l439 lab=y1}
C {lab_pin.sym} 480 3870 0 0 {name=l440 lab=vss}
C {capa.sym} 720 3840 0 0 {name=CW_y2 m=1 value=2f}
C {lab_pin.sym} 720 3810 0 0 {name=l441 lab=y2}
C {lab_pin.sym} 720 3870 0 0 {name=l442 lab=vss}
C {capa.sym} 960 3840 0 0 {name=CW_y3 m=1 value=2f}
C {lab_pin.sym} 960 3810 0 0 {name=l443 lab=y3}
C {lab_pin.sym} 960 3870 0 0 {name=l444 lab=vss}
C {capa.sym} 1200 3840 0 0 {name=CW_y4 m=1 value=2f}
C {lab_pin.sym} 1200 3810 0 0 {name=l445 lab=y4}
C {lab_pin.sym} 1200 3870 0 0 {name=l446 lab=vss}
C {capa.sym} 1440 3840 0 0 {name=CW_y5 m=1 value=2f}
C {lab_pin.sym} 1440 3810 0 0 {name=l447 lab=y5}
C {lab_pin.sym} 1440 3870 0 0 {name=l448 lab=vss}
C {capa.sym} 1680 3840 0 0 {name=CW_y6 m=1 value=2f}
C {lab_pin.sym} 1680 3810 0 0 {name=l449 lab=y6}
C {lab_pin.sym} 1680 3870 0 0 {name=l450 lab=vss}
C {capa.sym} 0 4080 0 0 {name=CW_y7 m=1 value=2f}
C {lab_pin.sym} 0 4050 0 0 {name=l451 lab=y7}
C {lab_pin.sym} 0 4110 0 0 {name=l452 lab=vss}
C {capa.sym} 240 4080 0 0 {name=CW_y8 m=1 value=2f}
C {lab_pin.sym} 240 4050 0 0 {name=l453 lab=y8}
C {lab_pin.sym} 240 4110 0 0 {name=l454 lab=vss}
C {capa.sym} 480 4080 0 0 {name=CW_y9 m=1 value=2f}
C {lab_pin.sym} 480 4050 0 0 {name=l455 lab=y9}
C {lab_pin.sym} 480 4110 0 0 {name=l456 lab=vss}
C {capa.sym} 720 4080 0 0 {name=CW_y10 m=1 value=2f}
C {lab_pin.sym} 720 4050 0 0 {name=l457 lab=y10}
C {lab_pin.sym} 720 4110 0 0 {name=l458 lab=vss}
C {capa.sym} 960 4080 0 0 {name=CW_y11 m=1 value=2f}
C {lab_pin.sym} 960 4050 0 0 {name=l459 lab=y11}
C {lab_pin.sym} 960 4110 0 0 {name=l460 lab=vss}
C {capa.sym} 1200 4080 0 0 {name=CW_yo m=1 value=3f}
C {lab_pin.sym} 1200 4050 0 0 {name=l461 lab=yo}
C {lab_pin.sym} 1200 4110 0 0 {name=l462 lab=vss}
C {capa.sym} 1440 4080 0 0 {name=CW_yb m=1 value=2f}
C {lab_pin.sym} 1440 4050 0 0 {name=l463 lab=yb}
C {lab_pin.sym} 1440 4110 0 0 {name=l464 lab=vss}
C {capa.sym} 1680 4080 0 0 {name=CW_ckp m=1 value=5f}
C {lab_pin.sym} 1680 4050 0 0 {name=l465 lab=ckp}
C {lab_pin.sym} 1680 4110 0 0 {name=l466 lab=vss}
C {capa.sym} 0 4320 0 0 {name=CW_ckn m=1 value=5f}
C {lab_pin.sym} 0 4290 0 0 {name=l467 lab=ckn}
C {lab_pin.sym} 0 4350 0 0 {name=l468 lab=vss}
C {capa.sym} 240 4320 0 0 {name=CW_ap m=1 value=3f}
C {lab_pin.sym} 240 4290 0 0 {name=l469 lab=ap}
C {lab_pin.sym} 240 4350 0 0 {name=l470 lab=vss}
C {capa.sym} 480 4320 0 0 {name=CW_an m=1 value=3f}
C {lab_pin.sym} 480 4290 0 0 {name=l471 lab=an}
C {lab_pin.sym} 480 4350 0 0 {name=l472 lab=vss}
C {capa.sym} 720 4320 0 0 {name=CW_bp m=1 value=5f}
C {lab_pin.sym} 720 4290 0 0 {name=l473 lab=bp}
C {lab_pin.sym} 720 4350 0 0 {name=l474 lab=vss}
C {capa.sym} 960 4320 0 0 {name=CW_bn m=1 value=5f}
C {lab_pin.sym} 960 4290 0 0 {name=l475 lab=bn}
C {lab_pin.sym} 960 4350 0 0 {name=l476 lab=vss}
C {capa.sym} 1200 4320 0 0 {name=CW_cp m=1 value=3f}
C {lab_pin.sym} 1200 4290 0 0 {name=l477 lab=cp}
C {lab_pin.sym} 1200 4350 0 0 {name=l478 lab=vss}
C {capa.sym} 1440 4320 0 0 {name=CW_cn m=1 value=3f}
C {lab_pin.sym} 1440 4290 0 0 {name=l479 lab=cn}
C {lab_pin.sym} 1440 4350 0 0 {name=l480 lab=vss}
C {capa.sym} 1680 4320 0 0 {name=CW_dp m=1 value=4f}
C {lab_pin.sym} 1680 4290 0 0 {name=l481 lab=dp}
C {lab_pin.sym} 1680 4350 0 0 {name=l482 lab=vss}
C {capa.sym} 0 4560 0 0 {name=CW_dn m=1 value=4f}
C {lab_pin.sym} 0 4530 0 0 {name=l483 lab=dn}
C {lab_pin.sym} 0 4590 0 0 {name=l484 lab=vss}
C {capa.sym} 240 4560 0 0 {name=CW_ko m=1 value=2f}
C {lab_pin.sym} 240 4530 0 0 {name=l485 lab=ko}
C {lab_pin.sym} 240 4590 0 0 {name=l486 lab=vss}
C {capa.sym} 480 4560 0 0 {name=CW_clk_div m=1 value=5f}
C {lab_pin.sym} 480 4530 0 0 {name=l487 lab=clk_div}
C {lab_pin.sym} 480 4590 0 0 {name=l488 lab=vss}
T {CW capacitors are estimated wire loads} -400 4840 0 0 0.25 0.25 {}
