v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_buffer: follower, pre-stage and open-drain cascode} -400 -340 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=rt}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {reference switch} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RREF w=1e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=rt}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=nb}
T {1.6k sets about 300 uA, enough to charge the coupling caps fast} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vss}
T {reference diode, 50 uA/um} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MBO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vss}
T {mirrors off while en is low} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=in}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=fo}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vss}
T {follower, keeps dbl light} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MFS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l27 lab=fo}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l30 lab=vss}
T {1 mA follower sink} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l31 lab=fo}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=pg}
T {0.8 pF} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 240 0 0 {name=RB1 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 210 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 240 270 0 0 {name=l34 lab=pg}
T {3k gate bias, settles in 15 ns} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MP l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l35 lab=pre}
C {lab_pin.sym} 460 240 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 500 240 0 1 {name=l38 lab=vss}
T {pre-stage 2.5 mA} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 720 240 0 0 {name=RP w=2e-6 l=52e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 720 270 0 0 {name=l40 lab=pre}
T {185 ohm, pre near 0.74 V} 680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 240 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 210 0 0 {name=l41 lab=pre}
C {lab_pin.sym} 960 270 0 0 {name=l42 lab=og}
T {1 pF} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RB2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 1200 270 0 0 {name=l44 lab=og}
T {2k gate bias} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MO l=0.13u w=130u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l45 lab=oc}
C {lab_pin.sym} 1420 240 0 0 {name=l46 lab=og}
C {lab_pin.sym} 1460 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l48 lab=vss}
T {output 6.5 mA at 50 uA/um} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MC l=0.13u w=130u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l49 lab=rf_out}
C {lab_pin.sym} 1660 240 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1700 270 0 1 {name=l51 lab=oc}
C {lab_pin.sym} 1700 240 0 1 {name=l52 lab=vss}
T {cascode, open drain} 1640 290 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 0 450 0 0 {name=l53 lab=fo}
C {lab_pin.sym} 0 510 0 0 {name=l54 lab=vss}
C {capa.sym} 240 480 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 240 450 0 0 {name=l55 lab=pre}
C {lab_pin.sym} 240 510 0 0 {name=l56 lab=vss}
C {capa.sym} 480 480 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 480 450 0 0 {name=l57 lab=og}
C {lab_pin.sym} 480 510 0 0 {name=l58 lab=vss}
