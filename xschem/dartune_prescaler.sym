v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} -60 130 0 0 0.2 0.2 {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout}
T {vdd} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
T {vss} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pre_en dir=in}
T {pre_en} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vbias dir=in}
T {vbias} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=in dir=in}
T {in} -55 64 0 0 0.2 0.2 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=clk_div dir=out}
T {clk_div} 55 84 0 1 0.2 0.2 {}
