v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dartune_prescaler: self-biased inverter limiter and CML divide-by-four on the doubler output, off while pre_en is low} -400 -300 0 0 0.4 0.4 {}
T {Typed out by xschem/generate/prescaler.py from xschem/generate/prescaler_devices.py. Edit the list and rerun it.} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pre_en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=in}
C {opin.sym} -400 -40 0 0 {name=p5 lab=clk_div}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l101 lab=pre_en}
C {lab_pin.sym} 0 30 0 0 {name=l102 lab=nb}
T {5.2k from pre_en, about 135 uA} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l103 lab=nb}
C {lab_pin.sym} 220 0 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 220 30 0 1 {name=l106 lab=vss}
T {converter tail reference} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l107 lab=en}
C {lab_pin.sym} 400 30 0 0 {name=l108 lab=nf}
T {5.2k from en, about 130 uA} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l109 lab=nf}
C {lab_pin.sym} 620 0 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l111 lab=nf}
C {lab_pin.sym} 620 30 0 1 {name=l112 lab=vss}
T {own follower reference, the converter closed a loop around the chain through nb} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CBF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l113 lab=nf}
C {lab_pin.sym} 800 30 0 0 {name=l114 lab=vss}
T {150 fF, holds nf still} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MF l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l115 lab=in}
C {lab_pin.sym} 1020 0 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l118 lab=fs}
T {follower, about 4 fF on dbl} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MFT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l119 lab=nf}
C {lab_pin.sym} 1220 0 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l121 lab=fs}
C {lab_pin.sym} 1220 30 0 1 {name=l122 lab=vss}
T {540 uA, drives the first inverter at 6 GHz} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l123 lab=pre_en}
C {lab_pin.sym} 1420 0 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l125 lab=enb}
C {lab_pin.sym} 1420 30 0 1 {name=l126 lab=vss}
T {enable buffer} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MEP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l127 lab=pre_en}
C {lab_pin.sym} 20 300 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l130 lab=enb}
T {enable buffer} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 220 300 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 220 270 0 1 {name=l133 lab=en}
C {lab_pin.sym} 220 330 0 1 {name=l134 lab=vss}
T {enable buffer} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MEP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l135 lab=enb}
C {lab_pin.sym} 420 300 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 420 270 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l138 lab=en}
T {holds en at vdd while pre_en bounces with the dividers} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l139 lab=en}
C {lab_pin.sym} 600 330 0 0 {name=l140 lab=vss}
T {600 fF} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l141 lab=fs}
C {lab_pin.sym} 800 330 0 0 {name=l142 lab=a1}
T {150 fF coupling, settles with RF in 1.5 ns} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RF1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l143 lab=a1}
C {lab_pin.sym} 1000 330 0 0 {name=l144 lab=y1}
T {10k self-bias at the trip point} 960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l145 lab=a1}
C {lab_pin.sym} 1220 300 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1220 270 0 1 {name=l147 lab=y1}
C {lab_pin.sym} 1220 330 0 1 {name=l148 lab=f1}
T {gain about 1.45 at 6.2 GHz} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l149 lab=a1}
C {lab_pin.sym} 1420 300 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1420 270 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1420 330 0 1 {name=l152 lab=y1}
T {gain about 1.45 at 6.2 GHz} 1360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l153 lab=en}
C {lab_pin.sym} 20 600 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l155 lab=f1}
C {lab_pin.sym} 20 630 0 1 {name=l156 lab=vss}
T {own footer, a shared rail let the chain oscillate} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CC2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l157 lab=y1}
C {lab_pin.sym} 200 630 0 0 {name=l158 lab=a2}
T {150 fF coupling, settles with RF in 1.5 ns} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RF2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l159 lab=a2}
C {lab_pin.sym} 400 630 0 0 {name=l160 lab=y2}
T {10k self-bias at the trip point} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l161 lab=a2}
C {lab_pin.sym} 620 600 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 620 570 0 1 {name=l163 lab=y2}
C {lab_pin.sym} 620 630 0 1 {name=l164 lab=f2}
T {gain about 1.45 at 6.2 GHz} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l165 lab=a2}
C {lab_pin.sym} 820 600 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 820 570 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l168 lab=y2}
T {gain about 1.45 at 6.2 GHz} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MS2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l169 lab=en}
C {lab_pin.sym} 1020 600 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1020 570 0 1 {name=l171 lab=f2}
C {lab_pin.sym} 1020 630 0 1 {name=l172 lab=vss}
T {own footer, a shared rail let the chain oscillate} 960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CC3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l173 lab=y2}
C {lab_pin.sym} 1200 630 0 0 {name=l174 lab=a3}
T {150 fF coupling, settles with RF in 1.5 ns} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RF3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l175 lab=a3}
C {lab_pin.sym} 1400 630 0 0 {name=l176 lab=y3}
T {10k self-bias at the trip point} 1360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l177 lab=a3}
C {lab_pin.sym} 20 900 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l179 lab=y3}
C {lab_pin.sym} 20 930 0 1 {name=l180 lab=f3}
T {gain about 1.45 at 6.2 GHz} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MP3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l181 lab=a3}
C {lab_pin.sym} 220 900 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 220 870 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l184 lab=y3}
T {gain about 1.45 at 6.2 GHz} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MS3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l185 lab=en}
C {lab_pin.sym} 420 900 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=l187 lab=f3}
C {lab_pin.sym} 420 930 0 1 {name=l188 lab=vss}
T {own footer, a shared rail let the chain oscillate} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l189 lab=y3}
C {lab_pin.sym} 600 930 0 0 {name=l190 lab=a4}
T {150 fF coupling, settles with RF in 1.5 ns} 560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RF4 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l191 lab=a4}
C {lab_pin.sym} 800 930 0 0 {name=l192 lab=y4}
T {10k self-bias at the trip point} 760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l193 lab=a4}
C {lab_pin.sym} 1020 900 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1020 870 0 1 {name=l195 lab=y4}
C {lab_pin.sym} 1020 930 0 1 {name=l196 lab=f4}
T {gain about 1.45 at 6.2 GHz} 960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l197 lab=a4}
C {lab_pin.sym} 1220 900 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1220 870 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l200 lab=y4}
T {gain about 1.45 at 6.2 GHz} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MS4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l201 lab=en}
C {lab_pin.sym} 1420 900 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1420 870 0 1 {name=l203 lab=f4}
C {lab_pin.sym} 1420 930 0 1 {name=l204 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l205 lab=y4}
C {lab_pin.sym} 0 1230 0 0 {name=l206 lab=a5}
T {150 fF coupling, settles with RF in 1.5 ns} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RF5 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l207 lab=a5}
C {lab_pin.sym} 200 1230 0 0 {name=l208 lab=y5}
T {10k self-bias at the trip point} 160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l209 lab=a5}
C {lab_pin.sym} 420 1200 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 420 1170 0 1 {name=l211 lab=y5}
C {lab_pin.sym} 420 1230 0 1 {name=l212 lab=f5}
T {gain about 1.45 at 6.2 GHz} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l213 lab=a5}
C {lab_pin.sym} 620 1200 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 620 1170 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l216 lab=y5}
T {gain about 1.45 at 6.2 GHz} 560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l217 lab=en}
C {lab_pin.sym} 820 1200 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 820 1170 0 1 {name=l219 lab=f5}
C {lab_pin.sym} 820 1230 0 1 {name=l220 lab=vss}
T {own footer, a shared rail let the chain oscillate} 760 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CC6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l221 lab=y5}
C {lab_pin.sym} 1000 1230 0 0 {name=l222 lab=a6}
T {150 fF coupling, settles with RF in 1.5 ns} 960 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RF6 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l223 lab=a6}
C {lab_pin.sym} 1200 1230 0 0 {name=l224 lab=y6}
T {10k self-bias at the trip point} 1160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MN6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l225 lab=a6}
C {lab_pin.sym} 1420 1200 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1420 1170 0 1 {name=l227 lab=y6}
C {lab_pin.sym} 1420 1230 0 1 {name=l228 lab=f6}
T {gain about 1.45 at 6.2 GHz} 1360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l229 lab=a6}
C {lab_pin.sym} 20 1500 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l232 lab=y6}
T {gain about 1.45 at 6.2 GHz} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MS6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l233 lab=pre_en}
C {lab_pin.sym} 220 1500 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 220 1470 0 1 {name=l235 lab=f6}
C {lab_pin.sym} 220 1530 0 1 {name=l236 lab=vss}
T {own footer, a shared rail let the chain oscillate} 160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CC7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l237 lab=y6}
C {lab_pin.sym} 400 1530 0 0 {name=l238 lab=a7}
T {150 fF coupling, settles with RF in 1.5 ns} 360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RF7 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l239 lab=a7}
C {lab_pin.sym} 600 1530 0 0 {name=l240 lab=y7}
T {10k self-bias at the trip point} 560 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l241 lab=a7}
C {lab_pin.sym} 820 1500 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 820 1470 0 1 {name=l243 lab=y7}
C {lab_pin.sym} 820 1530 0 1 {name=l244 lab=f7}
T {gain about 1.45 at 6.2 GHz} 760 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MP7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l245 lab=a7}
C {lab_pin.sym} 1020 1500 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1020 1470 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1020 1530 0 1 {name=l248 lab=y7}
T {gain about 1.45 at 6.2 GHz} 960 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MS7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l249 lab=pre_en}
C {lab_pin.sym} 1220 1500 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1220 1470 0 1 {name=l251 lab=f7}
C {lab_pin.sym} 1220 1530 0 1 {name=l252 lab=vss}
T {own footer, a shared rail let the chain oscillate} 1160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CC8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l253 lab=y7}
C {lab_pin.sym} 1400 1530 0 0 {name=l254 lab=a8}
T {150 fF coupling, settles with RF in 1.5 ns} 1360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RF8 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l255 lab=a8}
C {lab_pin.sym} 0 1830 0 0 {name=l256 lab=y8}
T {10k self-bias at the trip point} -40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l257 lab=a8}
C {lab_pin.sym} 220 1800 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 220 1770 0 1 {name=l259 lab=y8}
C {lab_pin.sym} 220 1830 0 1 {name=l260 lab=f8}
T {gain about 1.45 at 6.2 GHz} 160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l261 lab=a8}
C {lab_pin.sym} 420 1800 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 420 1770 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l264 lab=y8}
T {gain about 1.45 at 6.2 GHz} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MS8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l265 lab=pre_en}
C {lab_pin.sym} 620 1800 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 620 1770 0 1 {name=l267 lab=f8}
C {lab_pin.sym} 620 1830 0 1 {name=l268 lab=vss}
T {own footer, a shared rail let the chain oscillate} 560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CC9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l269 lab=y8}
C {lab_pin.sym} 800 1830 0 0 {name=l270 lab=a9}
T {150 fF coupling, settles with RF in 1.5 ns} 760 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RF9 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l271 lab=a9}
C {lab_pin.sym} 1000 1830 0 0 {name=l272 lab=y9}
T {10k self-bias at the trip point} 960 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l273 lab=a9}
C {lab_pin.sym} 1220 1800 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1220 1770 0 1 {name=l275 lab=y9}
C {lab_pin.sym} 1220 1830 0 1 {name=l276 lab=f9}
T {gain about 1.45 at 6.2 GHz} 1160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MP9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1800 0 0 {name=l277 lab=a9}
C {lab_pin.sym} 1420 1800 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 1420 1770 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1420 1830 0 1 {name=l280 lab=y9}
T {gain about 1.45 at 6.2 GHz} 1360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MS9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l281 lab=pre_en}
C {lab_pin.sym} 20 2100 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 20 2070 0 1 {name=l283 lab=f9}
C {lab_pin.sym} 20 2130 0 1 {name=l284 lab=vss}
T {own footer, a shared rail let the chain oscillate} -40 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2100 0 0 {name=CC10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2070 0 0 {name=l285 lab=y9}
C {lab_pin.sym} 200 2130 0 0 {name=l286 lab=a10}
T {150 fF coupling, settles with RF in 1.5 ns} 160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=RF10 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l287 lab=a10}
C {lab_pin.sym} 400 2130 0 0 {name=l288 lab=y10}
T {10k self-bias at the trip point} 360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MN10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=l289 lab=a10}
C {lab_pin.sym} 620 2100 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 620 2070 0 1 {name=l291 lab=y10}
C {lab_pin.sym} 620 2130 0 1 {name=l292 lab=f10}
T {gain about 1.45 at 6.2 GHz} 560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MP10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l293 lab=a10}
C {lab_pin.sym} 820 2100 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 820 2070 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 820 2130 0 1 {name=l296 lab=y10}
T {gain about 1.45 at 6.2 GHz} 760 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MS10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l297 lab=pre_en}
C {lab_pin.sym} 1020 2100 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1020 2070 0 1 {name=l299 lab=f10}
C {lab_pin.sym} 1020 2130 0 1 {name=l300 lab=vss}
T {own footer, a shared rail let the chain oscillate} 960 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CC11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l301 lab=y10}
C {lab_pin.sym} 1200 2130 0 0 {name=l302 lab=a11}
T {150 fF coupling, settles with RF in 1.5 ns} 1160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2100 0 0 {name=RF11 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l303 lab=a11}
C {lab_pin.sym} 1400 2130 0 0 {name=l304 lab=y11}
T {10k self-bias at the trip point} 1360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l305 lab=a11}
C {lab_pin.sym} 20 2400 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 20 2370 0 1 {name=l307 lab=y11}
C {lab_pin.sym} 20 2430 0 1 {name=l308 lab=f11}
T {strong NMOS, rests low to hold the offset stage high} -40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MP11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=l309 lab=a11}
C {lab_pin.sym} 220 2400 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 220 2370 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 220 2430 0 1 {name=l312 lab=y11}
T {strong NMOS, rests low to hold the offset stage high} 160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MS11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l313 lab=pre_en}
C {lab_pin.sym} 420 2400 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 420 2370 0 1 {name=l315 lab=f11}
C {lab_pin.sym} 420 2430 0 1 {name=l316 lab=vss}
T {own footer, a shared rail let the chain oscillate} 360 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MNO l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2400 0 0 {name=l317 lab=y11}
C {lab_pin.sym} 620 2400 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 620 2370 0 1 {name=l319 lab=yo}
C {lab_pin.sym} 620 2430 0 1 {name=l320 lab=fo}
T {DC-coupled, sized and footed as the chain} 560 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPO l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l321 lab=y11}
C {lab_pin.sym} 820 2400 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 820 2370 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 820 2430 0 1 {name=l324 lab=yo}
T {trip 75 mV above the rest level of y11 (38 at ss, 115 at ff)} 760 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MSO l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l325 lab=pre_en}
C {lab_pin.sym} 1020 2400 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 1020 2370 0 1 {name=l327 lab=fo}
C {lab_pin.sym} 1020 2430 0 1 {name=l328 lab=vss}
T {footer} 960 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MKO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l329 lab=pre_en}
C {lab_pin.sym} 1220 2400 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1220 2370 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1220 2430 0 1 {name=l332 lab=yo}
T {holds yo high when off} 1160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2400 0 0 {name=l333 lab=yo}
C {lab_pin.sym} 1420 2400 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1420 2370 0 1 {name=l335 lab=yb}
C {lab_pin.sym} 1420 2430 0 1 {name=l336 lab=vss}
T {inverted copy for the pseudo-differential driver} 1360 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPB l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l337 lab=yo}
C {lab_pin.sym} 20 2700 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 20 2670 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l340 lab=yb}
T {inverted copy} -40 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MDA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2700 0 0 {name=l341 lab=yo}
C {lab_pin.sym} 220 2700 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 220 2670 0 1 {name=l343 lab=ckn}
C {lab_pin.sym} 220 2730 0 1 {name=l344 lab=tc}
T {clock pair, full switching} 160 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MDB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l345 lab=yb}
C {lab_pin.sym} 420 2700 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 420 2670 0 1 {name=l347 lab=ckp}
C {lab_pin.sym} 420 2730 0 1 {name=l348 lab=tc}
T {clock pair} 360 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MDT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2700 0 0 {name=l349 lab=nb}
C {lab_pin.sym} 620 2700 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 620 2670 0 1 {name=l351 lab=tc}
C {lab_pin.sym} 620 2730 0 1 {name=l352 lab=vss}
T {540 uA, never both clocks low as with two inverters} 560 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=RDA w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 800 2730 0 0 {name=l354 lab=ckp}
T {load, 0.45 V swing} 760 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2700 0 0 {name=RDB w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1000 2730 0 0 {name=l356 lab=ckn}
T {load} 960 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MAS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l357 lab=bn}
C {lab_pin.sym} 1220 2700 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1220 2670 0 1 {name=l359 lab=an}
C {lab_pin.sym} 1220 2730 0 1 {name=l360 lab=MAs}
T {sense pair} 1160 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MAS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2700 0 0 {name=l361 lab=bp}
C {lab_pin.sym} 1420 2700 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 1420 2670 0 1 {name=l363 lab=ap}
C {lab_pin.sym} 1420 2730 0 1 {name=l364 lab=MAs}
T {sense pair} 1360 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MAH1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l365 lab=ap}
C {lab_pin.sym} 20 3000 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 20 2970 0 1 {name=l367 lab=an}
C {lab_pin.sym} 20 3030 0 1 {name=l368 lab=MAh}
T {hold pair, loop gain near 2} -40 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MAH2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3000 0 0 {name=l369 lab=an}
C {lab_pin.sym} 220 3000 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 220 2970 0 1 {name=l371 lab=ap}
C {lab_pin.sym} 220 3030 0 1 {name=l372 lab=MAh}
T {hold pair} 160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MAC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l373 lab=ckp}
C {lab_pin.sym} 420 3000 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 420 2970 0 1 {name=l375 lab=MAs}
C {lab_pin.sym} 420 3030 0 1 {name=l376 lab=MAt}
T {clock pair} 360 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MAC2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3000 0 0 {name=l377 lab=ckn}
C {lab_pin.sym} 620 3000 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 620 2970 0 1 {name=l379 lab=MAh}
C {lab_pin.sym} 620 3030 0 1 {name=l380 lab=MAt}
T {clock pair} 560 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3000 0 0 {name=MALP w=1e-6 l=5.06e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2970 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 800 3030 0 0 {name=l382 lab=ap}
T {load, 15 percent longer to leave the metastable start} 760 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3000 0 0 {name=MALN w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2970 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 1000 3030 0 0 {name=l384 lab=an}
T {load} 960 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=MART w=1e-6 l=2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l385 lab=MAt}
C {lab_pin.sym} 1200 3030 0 0 {name=l386 lab=MAw}
T {resistor tail saves a level} 1160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=MASW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3000 0 0 {name=l387 lab=pre_en}
C {lab_pin.sym} 1420 3000 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 1420 2970 0 1 {name=l389 lab=MAw}
C {lab_pin.sym} 1420 3030 0 1 {name=l390 lab=vss}
T {tail switch} 1360 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MBS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l391 lab=ap}
C {lab_pin.sym} 20 3300 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 20 3270 0 1 {name=l393 lab=bn}
C {lab_pin.sym} 20 3330 0 1 {name=l394 lab=MBs}
T {sense pair} -40 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MBS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3300 0 0 {name=l395 lab=an}
C {lab_pin.sym} 220 3300 0 1 {name=l396 lab=vss}
C {lab_pin.sym} 220 3270 0 1 {name=l397 lab=bp}
C {lab_pin.sym} 220 3330 0 1 {name=l398 lab=MBs}
T {sense pair} 160 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MBH1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3300 0 0 {name=l399 lab=bp}
C {lab_pin.sym} 420 3300 0 1 {name=l400 lab=vss}
C {lab_pin.sym} 420 3270 0 1 {name=l401 lab=bn}
C {lab_pin.sym} 420 3330 0 1 {name=l402 lab=MBh}
T {hold pair, loop gain near 2} 360 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=MBH2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3300 0 0 {name=l403 lab=bn}
C {lab_pin.sym} 620 3300 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 620 3270 0 1 {name=l405 lab=bp}
C {lab_pin.sym} 620 3330 0 1 {name=l406 lab=MBh}
T {hold pair} 560 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MBC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3300 0 0 {name=l407 lab=ckn}
C {lab_pin.sym} 820 3300 0 1 {name=l408 lab=vss}
C {lab_pin.sym} 820 3270 0 1 {name=l409 lab=MBs}
C {lab_pin.sym} 820 3330 0 1 {name=l410 lab=MBt}
T {clock pair} 760 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3300 0 0 {name=MBC2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3300 0 0 {name=l411 lab=ckp}
C {lab_pin.sym} 1020 3300 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 1020 3270 0 1 {name=l413 lab=MBh}
C {lab_pin.sym} 1020 3330 0 1 {name=l414 lab=MBt}
T {clock pair} 960 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=MBLP w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3270 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1200 3330 0 0 {name=l416 lab=bp}
T {load} 1160 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3300 0 0 {name=MBLN w=1e-6 l=4.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3270 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 1400 3330 0 0 {name=l418 lab=bn}
T {load} 1360 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=MBRT w=1e-6 l=2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l419 lab=MBt}
C {lab_pin.sym} 0 3630 0 0 {name=l420 lab=MBw}
T {resistor tail saves a level} -40 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MBSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3600 0 0 {name=l421 lab=pre_en}
C {lab_pin.sym} 220 3600 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 220 3570 0 1 {name=l423 lab=MBw}
C {lab_pin.sym} 220 3630 0 1 {name=l424 lab=vss}
T {tail switch} 160 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MCS1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3600 0 0 {name=l425 lab=dn}
C {lab_pin.sym} 420 3600 0 1 {name=l426 lab=vss}
C {lab_pin.sym} 420 3570 0 1 {name=l427 lab=cn}
C {lab_pin.sym} 420 3630 0 1 {name=l428 lab=MCs}
T {sense pair} 360 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MCS2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3600 0 0 {name=l429 lab=dp}
C {lab_pin.sym} 620 3600 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 620 3570 0 1 {name=l431 lab=cp}
C {lab_pin.sym} 620 3630 0 1 {name=l432 lab=MCs}
T {sense pair} 560 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MCH1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3600 0 0 {name=l433 lab=cp}
C {lab_pin.sym} 820 3600 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 820 3570 0 1 {name=l435 lab=cn}
C {lab_pin.sym} 820 3630 0 1 {name=l436 lab=MCh}
T {hold pair, loop gain near 2} 760 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3600 0 0 {name=MCH2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3600 0 0 {name=l437 lab=cn}
C {lab_pin.sym} 1020 3600 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 1020 3570 0 1 {name=l439 lab=cp}
C {lab_pin.sym} 1020 3630 0 1 {name=l440 lab=MCh}
T {hold pair} 960 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MCC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3600 0 0 {name=l441 lab=bp}
C {lab_pin.sym} 1220 3600 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 1220 3570 0 1 {name=l443 lab=MCs}
C {lab_pin.sym} 1220 3630 0 1 {name=l444 lab=MCt}
T {clock pair} 1160 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MCC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3600 0 0 {name=l445 lab=bn}
C {lab_pin.sym} 1420 3600 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 1420 3570 0 1 {name=l447 lab=MCh}
C {lab_pin.sym} 1420 3630 0 1 {name=l448 lab=MCt}
T {clock pair} 1360 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=MCLP w=1e-6 l=9.2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 0 3930 0 0 {name=l450 lab=cp}
T {load, 15 percent longer to leave the metastable start} -40 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3900 0 0 {name=MCLN w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3870 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 200 3930 0 0 {name=l452 lab=cn}
T {load} 160 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 3900 0 0 {name=MCRT w=1e-6 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3870 0 0 {name=l453 lab=MCt}
C {lab_pin.sym} 400 3930 0 0 {name=l454 lab=MCw}
T {resistor tail saves a level} 360 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=MCSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3900 0 0 {name=l455 lab=pre_en}
C {lab_pin.sym} 620 3900 0 1 {name=l456 lab=vss}
C {lab_pin.sym} 620 3870 0 1 {name=l457 lab=MCw}
C {lab_pin.sym} 620 3930 0 1 {name=l458 lab=vss}
T {tail switch} 560 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=MDS1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3900 0 0 {name=l459 lab=cp}
C {lab_pin.sym} 820 3900 0 1 {name=l460 lab=vss}
C {lab_pin.sym} 820 3870 0 1 {name=l461 lab=dn}
C {lab_pin.sym} 820 3930 0 1 {name=l462 lab=MDs}
T {sense pair} 760 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3900 0 0 {name=MDS2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3900 0 0 {name=l463 lab=cn}
C {lab_pin.sym} 1020 3900 0 1 {name=l464 lab=vss}
C {lab_pin.sym} 1020 3870 0 1 {name=l465 lab=dp}
C {lab_pin.sym} 1020 3930 0 1 {name=l466 lab=MDs}
T {sense pair} 960 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=MDH1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3900 0 0 {name=l467 lab=dp}
C {lab_pin.sym} 1220 3900 0 1 {name=l468 lab=vss}
C {lab_pin.sym} 1220 3870 0 1 {name=l469 lab=dn}
C {lab_pin.sym} 1220 3930 0 1 {name=l470 lab=MDh}
T {hold pair, loop gain near 2} 1160 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MDH2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3900 0 0 {name=l471 lab=dn}
C {lab_pin.sym} 1420 3900 0 1 {name=l472 lab=vss}
C {lab_pin.sym} 1420 3870 0 1 {name=l473 lab=dp}
C {lab_pin.sym} 1420 3930 0 1 {name=l474 lab=MDh}
T {hold pair} 1360 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MDC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4200 0 0 {name=l475 lab=bn}
C {lab_pin.sym} 20 4200 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 20 4170 0 1 {name=l477 lab=MDs}
C {lab_pin.sym} 20 4230 0 1 {name=l478 lab=MDt}
T {clock pair} -40 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MDC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4200 0 0 {name=l479 lab=bp}
C {lab_pin.sym} 220 4200 0 1 {name=l480 lab=vss}
C {lab_pin.sym} 220 4170 0 1 {name=l481 lab=MDh}
C {lab_pin.sym} 220 4230 0 1 {name=l482 lab=MDt}
T {clock pair} 160 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 4200 0 0 {name=MDLP w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4170 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 400 4230 0 0 {name=l484 lab=dp}
T {load} 360 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 4200 0 0 {name=MDLN w=1e-6 l=8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4170 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} 600 4230 0 0 {name=l486 lab=dn}
T {load} 560 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 4200 0 0 {name=MDRT w=1e-6 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 4170 0 0 {name=l487 lab=MDt}
C {lab_pin.sym} 800 4230 0 0 {name=l488 lab=MDw}
T {resistor tail saves a level} 760 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4200 0 0 {name=MDSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4200 0 0 {name=l489 lab=pre_en}
C {lab_pin.sym} 1020 4200 0 1 {name=l490 lab=vss}
C {lab_pin.sym} 1020 4170 0 1 {name=l491 lab=MDw}
C {lab_pin.sym} 1020 4230 0 1 {name=l492 lab=vss}
T {tail switch} 960 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4200 0 0 {name=l493 lab=dp}
C {lab_pin.sym} 1220 4200 0 1 {name=l494 lab=vss}
C {lab_pin.sym} 1220 4170 0 1 {name=l495 lab=k1}
C {lab_pin.sym} 1220 4230 0 1 {name=l496 lab=tk}
T {converter pair} 1160 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4200 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4200 0 0 {name=l497 lab=dn}
C {lab_pin.sym} 1420 4200 0 1 {name=l498 lab=vss}
C {lab_pin.sym} 1420 4170 0 1 {name=l499 lab=ko}
C {lab_pin.sym} 1420 4230 0 1 {name=l500 lab=tk}
T {converter pair} 1360 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MK3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4500 0 0 {name=l501 lab=k1}
C {lab_pin.sym} 20 4500 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 20 4470 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 20 4530 0 1 {name=l504 lab=k1}
T {mirror load} -40 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4500 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4500 0 0 {name=l505 lab=k1}
C {lab_pin.sym} 220 4500 0 1 {name=l506 lab=vdd}
C {lab_pin.sym} 220 4470 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 220 4530 0 1 {name=l508 lab=ko}
T {mirror load} 160 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4500 0 0 {name=MKT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4500 0 0 {name=l509 lab=nb}
C {lab_pin.sym} 420 4500 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 420 4470 0 1 {name=l511 lab=tk}
C {lab_pin.sym} 420 4530 0 1 {name=l512 lab=vss}
T {135 uA tail} 360 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4500 0 0 {name=MKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4500 0 0 {name=l513 lab=pre_en}
C {lab_pin.sym} 620 4500 0 1 {name=l514 lab=vdd}
C {lab_pin.sym} 620 4470 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} 620 4530 0 1 {name=l516 lab=ko}
T {holds clk_div high when off without a current path} 560 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=MKU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4500 0 0 {name=l517 lab=pre_en}
C {lab_pin.sym} 820 4500 0 1 {name=l518 lab=vdd}
C {lab_pin.sym} 820 4470 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 820 4530 0 1 {name=l520 lab=k1}
T {turns the mirror off with the tails} 760 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4500 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4500 0 0 {name=l521 lab=ko}
C {lab_pin.sym} 1020 4500 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 1020 4470 0 1 {name=l523 lab=ki}
C {lab_pin.sym} 1020 4530 0 1 {name=l524 lab=vss}
T {restoring inverter} 960 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4500 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4500 0 0 {name=l525 lab=ko}
C {lab_pin.sym} 1220 4500 0 1 {name=l526 lab=vdd}
C {lab_pin.sym} 1220 4470 0 1 {name=l527 lab=vdd}
C {lab_pin.sym} 1220 4530 0 1 {name=l528 lab=ki}
T {restoring inverter} 1160 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4500 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4500 0 0 {name=l529 lab=ki}
C {lab_pin.sym} 1420 4500 0 1 {name=l530 lab=vss}
C {lab_pin.sym} 1420 4470 0 1 {name=l531 lab=clk_div}
C {lab_pin.sym} 1420 4530 0 1 {name=l532 lab=vss}
T {output inverter} 1360 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4800 0 0 {name=l533 lab=ki}
C {lab_pin.sym} 20 4800 0 1 {name=l534 lab=vdd}
C {lab_pin.sym} 20 4770 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 20 4830 0 1 {name=l536 lab=clk_div}
T {output inverter} -40 4860 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 4800 0 0 {name=CW_fs m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 4770 0 0 {name=l537 lab=fs}
C {lab_pin.sym} 200 4830 0 0 {name=l538 lab=vss}
C {devices/capa.sym} 400 4800 0 0 {name=CW_y1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 4770 0 0 {name=l539 lab=y1}
C {lab_pin.sym} 400 4830 0 0 {name=l540 lab=vss}
C {devices/capa.sym} 600 4800 0 0 {name=CW_y2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 4770 0 0 {name=l541 lab=y2}
C {lab_pin.sym} 600 4830 0 0 {name=l542 lab=vss}
C {devices/capa.sym} 800 4800 0 0 {name=CW_y3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 4770 0 0 {name=l543 lab=y3}
C {lab_pin.sym} 800 4830 0 0 {name=l544 lab=vss}
C {devices/capa.sym} 1000 4800 0 0 {name=CW_y4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 4770 0 0 {name=l545 lab=y4}
C {lab_pin.sym} 1000 4830 0 0 {name=l546 lab=vss}
C {devices/capa.sym} 1200 4800 0 0 {name=CW_y5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 4770 0 0 {name=l547 lab=y5}
C {lab_pin.sym} 1200 4830 0 0 {name=l548 lab=vss}
C {devices/capa.sym} 1400 4800 0 0 {name=CW_y6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 4770 0 0 {name=l549 lab=y6}
C {lab_pin.sym} 1400 4830 0 0 {name=l550 lab=vss}
C {devices/capa.sym} 0 5100 0 0 {name=CW_y7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 5070 0 0 {name=l551 lab=y7}
C {lab_pin.sym} 0 5130 0 0 {name=l552 lab=vss}
C {devices/capa.sym} 200 5100 0 0 {name=CW_y8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5070 0 0 {name=l553 lab=y8}
C {lab_pin.sym} 200 5130 0 0 {name=l554 lab=vss}
C {devices/capa.sym} 400 5100 0 0 {name=CW_y9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 5070 0 0 {name=l555 lab=y9}
C {lab_pin.sym} 400 5130 0 0 {name=l556 lab=vss}
C {devices/capa.sym} 600 5100 0 0 {name=CW_y10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 5070 0 0 {name=l557 lab=y10}
C {lab_pin.sym} 600 5130 0 0 {name=l558 lab=vss}
C {devices/capa.sym} 800 5100 0 0 {name=CW_y11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 5070 0 0 {name=l559 lab=y11}
C {lab_pin.sym} 800 5130 0 0 {name=l560 lab=vss}
C {devices/capa.sym} 1000 5100 0 0 {name=CW_yo m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 5070 0 0 {name=l561 lab=yo}
C {lab_pin.sym} 1000 5130 0 0 {name=l562 lab=vss}
C {devices/capa.sym} 1200 5100 0 0 {name=CW_yb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 5070 0 0 {name=l563 lab=yb}
C {lab_pin.sym} 1200 5130 0 0 {name=l564 lab=vss}
C {devices/capa.sym} 1400 5100 0 0 {name=CW_ckp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 5070 0 0 {name=l565 lab=ckp}
C {lab_pin.sym} 1400 5130 0 0 {name=l566 lab=vss}
C {devices/capa.sym} 0 5400 0 0 {name=CW_ckn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 5370 0 0 {name=l567 lab=ckn}
C {lab_pin.sym} 0 5430 0 0 {name=l568 lab=vss}
C {devices/capa.sym} 200 5400 0 0 {name=CW_ap m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5370 0 0 {name=l569 lab=ap}
C {lab_pin.sym} 200 5430 0 0 {name=l570 lab=vss}
C {devices/capa.sym} 400 5400 0 0 {name=CW_an m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 5370 0 0 {name=l571 lab=an}
C {lab_pin.sym} 400 5430 0 0 {name=l572 lab=vss}
C {devices/capa.sym} 600 5400 0 0 {name=CW_bp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 5370 0 0 {name=l573 lab=bp}
C {lab_pin.sym} 600 5430 0 0 {name=l574 lab=vss}
C {devices/capa.sym} 800 5400 0 0 {name=CW_bn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 5370 0 0 {name=l575 lab=bn}
C {lab_pin.sym} 800 5430 0 0 {name=l576 lab=vss}
C {devices/capa.sym} 1000 5400 0 0 {name=CW_cp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 5370 0 0 {name=l577 lab=cp}
C {lab_pin.sym} 1000 5430 0 0 {name=l578 lab=vss}
C {devices/capa.sym} 1200 5400 0 0 {name=CW_cn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 5370 0 0 {name=l579 lab=cn}
C {lab_pin.sym} 1200 5430 0 0 {name=l580 lab=vss}
C {devices/capa.sym} 1400 5400 0 0 {name=CW_dp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 5370 0 0 {name=l581 lab=dp}
C {lab_pin.sym} 1400 5430 0 0 {name=l582 lab=vss}
C {devices/capa.sym} 0 5700 0 0 {name=CW_dn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 5670 0 0 {name=l583 lab=dn}
C {lab_pin.sym} 0 5730 0 0 {name=l584 lab=vss}
C {devices/capa.sym} 200 5700 0 0 {name=CW_ko m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5670 0 0 {name=l585 lab=ko}
C {lab_pin.sym} 200 5730 0 0 {name=l586 lab=vss}
C {devices/capa.sym} 400 5700 0 0 {name=CW_clk_div m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 5670 0 0 {name=l587 lab=clk_div}
C {lab_pin.sym} 400 5730 0 0 {name=l588 lab=vss}
T {CW capacitors are estimated wire loads} -400 6050 0 0 0.3 0.3 {}
