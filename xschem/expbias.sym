v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 240 130 240 {}
L 4 -130 -20 -130 240 {}
L 4 130 -20 130 240 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vdd dir=inout}
L 4 -150 0 -130 0 {}
T {vdd} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
L 4 -150 20 -130 20 {}
T {vss} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ibias dir=inout}
L 4 -150 40 -130 40 {}
T {ibias} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=pd dir=in}
L 4 -150 60 -130 60 {}
T {pd} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=bias[6] dir=in}
L 4 -150 80 -130 80 {}
T {bias[6]} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=bias[5] dir=in}
L 4 -150 100 -130 100 {}
T {bias[5]} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=bias[4] dir=in}
L 4 -150 120 -130 120 {}
T {bias[4]} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=bias[3] dir=in}
L 4 -150 140 -130 140 {}
T {bias[3]} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=bias[2] dir=in}
L 4 -150 160 -130 160 {}
T {bias[2]} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=bias[1] dir=in}
L 4 -150 180 -130 180 {}
T {bias[1]} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=bias[0] dir=in}
L 4 -150 200 -130 200 {}
T {bias[0]} -125 196 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=sens dir=out}
L 4 130 0 150 0 {}
T {sens} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_dac dir=inout}
L 4 130 20 150 20 {}
T {ib_dac} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ib_gm dir=inout}
L 4 130 40 150 40 {}
T {ib_gm} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=ib_amp dir=inout}
L 4 130 60 150 60 {}
T {ib_amp} 125 56 0 1 0.2 0.2 {}
T {@symname} 0 245 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {----------------------------------------
expbias.sym
Exponential sensor bias symbol
----------------------------------------} -130 -140 0 0 0.2 0.2 {}
