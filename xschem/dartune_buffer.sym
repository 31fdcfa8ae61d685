v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {in} -55 54 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {rf_out} 55 -6 0 1 0.2 0.2 {}
B 5 -82 -2 -77 2 {name=vdd dir=inout}
B 5 -82 17 -77 22 {name=vss dir=inout}
B 5 -82 37 -77 42 {name=en dir=in}
B 5 -82 57 -77 62 {name=in dir=in}
B 5 77 -2 82 2 {name=rf_out dir=out}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
