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
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 15 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
L 4 -100 0 -80 0 {}
T {vref} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_dac dir=inout}
L 4 80 40 100 40 {}
T {ib_dac} 75 35 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
L 4 -100 20 -80 20 {}
T {pd} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dac[7] dir=in}
L 4 -100 40 -80 40 {}
T {dac[7]} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dac[6] dir=in}
L 4 -100 60 -80 60 {}
T {dac[6]} -75 55 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=dac[5] dir=in}
L 4 -100 80 -80 80 {}
T {dac[5]} -75 75 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=dac[4] dir=in}
L 4 -100 100 -80 100 {}
T {dac[4]} -75 95 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=dac[3] dir=in}
L 4 -100 120 -80 120 {}
T {dac[3]} -75 115 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=dac[2] dir=in}
L 4 -100 140 -80 140 {}
T {dac[2]} -75 135 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=dac[1] dir=in}
L 4 -100 160 -80 160 {}
T {dac[1]} -75 155 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=dac[0] dir=in}
L 4 -100 180 -80 180 {}
T {dac[0]} -75 175 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=half dir=in}
L 4 -100 200 -80 200 {}
T {half} -75 195 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vam dir=out}
L 4 80 60 100 60 {}
T {vam} 75 55 0 1 0.2 0.2 {}
T {@symname} -40 225 0 0 0.3 0.3 {}
T {@name} -80 -40 0 0 0.3 0.3 {}
T {R-2R DAC, vam = vref + (code + half/2) LSB} -80 240 0 0 0.15 0.15 {}
