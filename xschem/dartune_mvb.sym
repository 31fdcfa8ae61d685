v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} -60 230 0 0 0.2 0.2 {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 210 {}
L 4 60 210 -60 210 {}
L 4 -60 210 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout}
T {vdd} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
T {vss} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vtail dir=in}
T {vtail} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vload dir=in}
T {vload} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=trim3 dir=in}
T {trim3} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=trim2 dir=in}
T {trim2} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=trim1 dir=in}
T {trim1} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=trim0 dir=in}
T {trim0} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=en dir=in}
T {en} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=sp dir=inout}
T {sp} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=sn dir=inout}
T {sn} -55 184 0 0 0.2 0.2 {}
