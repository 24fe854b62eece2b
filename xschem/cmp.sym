v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 15 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
L 4 -100 0 -80 0 {}
T {outp} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
L 4 -100 20 -80 20 {}
T {outn} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {clk} -75 35 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
L 4 80 40 100 40 {}
T {q} 75 35 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pd dir=in}
L 4 -100 60 -80 60 {}
T {pd} -75 55 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
T {@name} -80 -40 0 0 0.3 0.3 {}
T {StrongARM comparator, q = 1 when outp > outn} -80 120 0 0 0.15 0.15 {}
