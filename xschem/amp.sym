v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 135 -150 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vdd dir=inout}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vss dir=inout}
B 5 -152.5 -52.5 -147.5 -47.5 {name=iop dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=ion dir=inout}
B 5 147.5 -32.5 152.5 -27.5 {name=outp dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=outn dir=out}
B 5 -152.5 7.5 -147.5 12.5 {name=amp_gain[1] dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=amp_gain[0] dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=ib_amp dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=vcm dir=out}
B 5 -152.5 97.5 -147.5 102.5 {name=pd dir=in}
L 7 -150 -110 -130 -110 {}
T {vdd} -125 -116 0 0 0.15 0.15 {}
L 7 -150 -80 -130 -80 {}
T {vss} -125 -86 0 0 0.15 0.15 {}
L 7 -150 -50 -130 -50 {}
T {iop} -125 -56 0 0 0.15 0.15 {}
L 7 -150 -20 -130 -20 {}
T {ion} -125 -26 0 0 0.15 0.15 {}
L 7 130 -30 150 -30 {}
T {outp} 125 -36 0 1 0.15 0.15 {}
L 7 130 0 150 0 {}
T {outn} 125 -6 0 1 0.15 0.15 {}
L 7 -150 10 -130 10 {}
T {amp_gain[1]} -125 4 0 0 0.15 0.15 {}
L 7 -150 40 -130 40 {}
T {amp_gain[0]} -125 34 0 0 0.15 0.15 {}
L 7 -150 70 -130 70 {}
T {ib_amp} -125 64 0 0 0.15 0.15 {}
L 7 130 30 150 30 {}
T {vcm} 125 24 0 1 0.15 0.15 {}
L 7 -150 100 -130 100 {}
T {pd} -125 94 0 0 0.15 0.15 {}
