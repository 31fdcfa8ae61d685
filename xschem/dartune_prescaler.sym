v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pre_en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=in dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=clk_div dir=out}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 10 -100 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 40 0 0 0.15 0.15 {}
T {pre_en} -95 -27 0 0 0.15 0.15 {}
T {in} -95 13 0 0 0.15 0.15 {}
T {clk_div} 50 -7 0 0 0.15 0.15 {}
