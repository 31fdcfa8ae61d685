v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_replica: one mvb side at half width, switch held on} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/leaf.tcl from xschem/generate/dartune_replica.tcl. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -170 0 0 {name=p4 lab=vctl}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vrep}
C {ipin.sym} -400 -110 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -50 0 0 {name=p8 lab=trim1}
C {ipin.sym} -400 -20 0 0 {name=p9 lab=trim0}
C {ipin.sym} -400 10 0 0 {name=p10 lab=en}
C {opin.sym} -400 40 0 0 {name=p11 lab=vload}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {half of MS1, held on by en} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MT l=0.6u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vtail}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
T {0.59 of an mvb tail on half the load, 1.18 times the balanced density} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RF w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=vctl}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=vload}
T {vload filter, 2.1k} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=vload}
C {lab_pin.sym} 720 30 0 0 {name=l12 lab=vdd}
T {0.5 pF to vdd} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=ML0 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vctl}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vrep}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {half-width copies of the mvb fingers} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=ML3 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=g3}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vrep}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=ML2 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=g2}
C {lab_pin.sym} 1460 30 0 1 {name=l23 lab=vrep}
C {lab_pin.sym} 1460 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=ML1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 1700 30 0 1 {name=l27 lab=vrep}
C {lab_pin.sym} 1700 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=ML00 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=g0}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=vrep}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MC l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=vrep}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=vrep}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vdd}
T {half of one mvb clamp} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=g3}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=trim3}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=vctl}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=g3}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=g2}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=vctl}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=trim2}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=g2}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=g1}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=vctl}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=MG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} 1700 270 0 1 {name=l59 lab=g1}
C {lab_pin.sym} 1700 240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=g0}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=trim0}
C {lab_pin.sym} 20 510 0 1 {name=l63 lab=vctl}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MG0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l66 lab=trim0}
C {lab_pin.sym} 260 510 0 1 {name=l67 lab=g0}
C {lab_pin.sym} 260 480 0 1 {name=l68 lab=vdd}
T {The op-amp outside this cell drives vctl so that vrep sits at vswref.} -400 760 0 0 0.25 0.25 {}
T {The loads are set near the balanced density, not the on-side one, to keep the loop gain at balance. The clamps limit the on side.} -400 800 0 0 0.25 0.25 {}
