v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmp.sch
StrongARM comparator with SR output latch
------------------------------------------------------------} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk}
C {opin.sym} -300 200 0 0 {name=p6 lab=q}
C {ipin.sym} -300 240 0 0 {name=p7 lab=pd}
T {Power-down and clock gate
----------------------------} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=MNPD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 100 -30 100 -50 {lab=pdb}
C {lab_pin.sym} 100 -50 3 1 {name=l1 sig_type=std_logic lab=pdb}
N 100 30 100 50 {lab=vss}
C {lab_pin.sym} 100 50 1 0 {name=l2 sig_type=std_logic lab=vss}
N 60 0 40 0 {lab=pd}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N 100 0 120 0 {lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {pd inverter} 40 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPPD
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 -30 360 -50 {lab=vdd}
C {lab_pin.sym} 360 -50 3 1 {name=l5 sig_type=std_logic lab=vdd}
N 360 30 360 50 {lab=pdb}
C {lab_pin.sym} 360 50 1 0 {name=l6 sig_type=std_logic lab=pdb}
N 320 0 300 0 {lab=pd}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=pd}
N 360 0 380 0 {lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {pd inverter, long to cut ff leakage} 300 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNCG1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -30 620 -50 {lab=ckb}
C {lab_pin.sym} 620 -50 3 1 {name=l9 sig_type=std_logic lab=ckb}
N 620 30 620 50 {lab=cgm}
C {lab_pin.sym} 620 50 1 0 {name=l10 sig_type=std_logic lab=cgm}
N 580 0 560 0 {lab=clk}
C {lab_pin.sym} 560 0 0 0 {name=l11 sig_type=std_logic lab=clk}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 640 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {clock NAND, stacked pull-down} 560 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MNCG2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 -30 880 -50 {lab=cgm}
C {lab_pin.sym} 880 -50 3 1 {name=l13 sig_type=std_logic lab=cgm}
N 880 30 880 50 {lab=vss}
C {lab_pin.sym} 880 50 1 0 {name=l14 sig_type=std_logic lab=vss}
N 840 0 820 0 {lab=pdb}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=pdb}
N 880 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {clock NAND, stacked pull-down} 820 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MPCG1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1140 -30 1140 -50 {lab=vdd}
C {lab_pin.sym} 1140 -50 3 1 {name=l17 sig_type=std_logic lab=vdd}
N 1140 30 1140 50 {lab=ckb}
C {lab_pin.sym} 1140 50 1 0 {name=l18 sig_type=std_logic lab=ckb}
N 1100 0 1080 0 {lab=clk}
C {lab_pin.sym} 1080 0 0 0 {name=l19 sig_type=std_logic lab=clk}
N 1140 0 1160 0 {lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {clock NAND pull-up} 1080 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MPCG2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 -30 1400 -50 {lab=vdd}
C {lab_pin.sym} 1400 -50 3 1 {name=l21 sig_type=std_logic lab=vdd}
N 1400 30 1400 50 {lab=ckb}
C {lab_pin.sym} 1400 50 1 0 {name=l22 sig_type=std_logic lab=ckb}
N 1360 0 1340 0 {lab=pdb}
C {lab_pin.sym} 1340 0 0 0 {name=l23 sig_type=std_logic lab=pdb}
N 1400 0 1420 0 {lab=vdd}
C {lab_pin.sym} 1420 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {clock NAND pull-up} 1340 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNCK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1660 -30 1660 -50 {lab=ck}
C {lab_pin.sym} 1660 -50 3 1 {name=l25 sig_type=std_logic lab=ck}
N 1660 30 1660 50 {lab=vss}
C {lab_pin.sym} 1660 50 1 0 {name=l26 sig_type=std_logic lab=vss}
N 1620 0 1600 0 {lab=ckb}
C {lab_pin.sym} 1600 0 0 0 {name=l27 sig_type=std_logic lab=ckb}
N 1660 0 1680 0 {lab=vss}
C {lab_pin.sym} 1680 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {clock driver, about 20 fF load} 1600 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPCK
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1920 -30 1920 -50 {lab=vdd}
C {lab_pin.sym} 1920 -50 3 1 {name=l29 sig_type=std_logic lab=vdd}
N 1920 30 1920 50 {lab=ck}
C {lab_pin.sym} 1920 50 1 0 {name=l30 sig_type=std_logic lab=ck}
N 1880 0 1860 0 {lab=ckb}
C {lab_pin.sym} 1860 0 0 0 {name=l31 sig_type=std_logic lab=ckb}
N 1920 0 1940 0 {lab=vdd}
C {lab_pin.sym} 1940 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {clock driver, long to cut ff leakage} 1860 75 0 0 0.15 0.15 {}
T {StrongARM latch
----------------------------} 0 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 640 0 0 {name=MTAIL
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 100 610 100 590 {lab=tail}
C {lab_pin.sym} 100 590 3 1 {name=l33 sig_type=std_logic lab=tail}
N 100 670 100 690 {lab=vss}
C {lab_pin.sym} 100 690 1 0 {name=l34 sig_type=std_logic lab=vss}
N 60 640 40 640 {lab=ck}
C {lab_pin.sym} 40 640 0 0 {name=l35 sig_type=std_logic lab=ck}
N 100 640 120 640 {lab=vss}
C {lab_pin.sym} 120 640 2 0 {name=l36 sig_type=std_logic lab=vss}
T {tail switch, small drop at peak current} 40 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 0 {name=M1P
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 360 610 360 590 {lab=dp}
C {lab_pin.sym} 360 590 3 1 {name=l37 sig_type=std_logic lab=dp}
N 360 670 360 690 {lab=tail}
C {lab_pin.sym} 360 690 1 0 {name=l38 sig_type=std_logic lab=tail}
N 320 640 300 640 {lab=outp}
C {lab_pin.sym} 300 640 0 0 {name=l39 sig_type=std_logic lab=outp}
N 360 640 380 640 {lab=vss}
C {lab_pin.sym} 380 640 2 0 {name=l40 sig_type=std_logic lab=vss}
T {input pair, WL = 16 um2 for offset, sets kickback} 300 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M1N
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 610 620 590 {lab=dn}
C {lab_pin.sym} 620 590 3 1 {name=l41 sig_type=std_logic lab=dn}
N 620 670 620 690 {lab=tail}
C {lab_pin.sym} 620 690 1 0 {name=l42 sig_type=std_logic lab=tail}
N 580 640 560 640 {lab=outn}
C {lab_pin.sym} 560 640 0 0 {name=l43 sig_type=std_logic lab=outn}
N 620 640 640 640 {lab=vss}
C {lab_pin.sym} 640 640 2 0 {name=l44 sig_type=std_logic lab=vss}
T {input pair, WL = 16 um2 for offset, sets kickback} 560 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 640 0 0 {name=M2P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 610 880 590 {lab=lp}
C {lab_pin.sym} 880 590 3 1 {name=l45 sig_type=std_logic lab=lp}
N 880 670 880 690 {lab=dp}
C {lab_pin.sym} 880 690 1 0 {name=l46 sig_type=std_logic lab=dp}
N 840 640 820 640 {lab=ln}
C {lab_pin.sym} 820 640 0 0 {name=l47 sig_type=std_logic lab=ln}
N 880 640 900 640 {lab=vss}
C {lab_pin.sym} 900 640 2 0 {name=l48 sig_type=std_logic lab=vss}
T {nmos latch, L = 0.5 for 1 mV input share} 820 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=M2N
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1140 610 1140 590 {lab=ln}
C {lab_pin.sym} 1140 590 3 1 {name=l49 sig_type=std_logic lab=ln}
N 1140 670 1140 690 {lab=dn}
C {lab_pin.sym} 1140 690 1 0 {name=l50 sig_type=std_logic lab=dn}
N 1100 640 1080 640 {lab=lp}
C {lab_pin.sym} 1080 640 0 0 {name=l51 sig_type=std_logic lab=lp}
N 1140 640 1160 640 {lab=vss}
C {lab_pin.sym} 1160 640 2 0 {name=l52 sig_type=std_logic lab=vss}
T {nmos latch, L = 0.5 for 1 mV input share} 1080 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 640 0 0 {name=M3P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 610 1400 590 {lab=vdd}
C {lab_pin.sym} 1400 590 3 1 {name=l53 sig_type=std_logic lab=vdd}
N 1400 670 1400 690 {lab=lp}
C {lab_pin.sym} 1400 690 1 0 {name=l54 sig_type=std_logic lab=lp}
N 1360 640 1340 640 {lab=ln}
C {lab_pin.sym} 1340 640 0 0 {name=l55 sig_type=std_logic lab=ln}
N 1400 640 1420 640 {lab=vdd}
C {lab_pin.sym} 1420 640 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {pmos latch, L = 0.5 for 1 mV input share} 1340 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 640 0 0 {name=M3N
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 610 1660 590 {lab=vdd}
C {lab_pin.sym} 1660 590 3 1 {name=l57 sig_type=std_logic lab=vdd}
N 1660 670 1660 690 {lab=ln}
C {lab_pin.sym} 1660 690 1 0 {name=l58 sig_type=std_logic lab=ln}
N 1620 640 1600 640 {lab=lp}
C {lab_pin.sym} 1600 640 0 0 {name=l59 sig_type=std_logic lab=lp}
N 1660 640 1680 640 {lab=vdd}
C {lab_pin.sym} 1680 640 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {pmos latch, L = 0.5 for 1 mV input share} 1600 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MRLP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1920 610 1920 590 {lab=vdd}
C {lab_pin.sym} 1920 590 3 1 {name=l61 sig_type=std_logic lab=vdd}
N 1920 670 1920 690 {lab=lp}
C {lab_pin.sym} 1920 690 1 0 {name=l62 sig_type=std_logic lab=lp}
N 1880 640 1860 640 {lab=ck}
C {lab_pin.sym} 1860 640 0 0 {name=l63 sig_type=std_logic lab=ck}
N 1920 640 1940 640 {lab=vdd}
C {lab_pin.sym} 1940 640 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {precharge, resets in a few ns} 1860 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 880 0 0 {name=MRLN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 100 850 100 830 {lab=vdd}
C {lab_pin.sym} 100 830 3 1 {name=l65 sig_type=std_logic lab=vdd}
N 100 910 100 930 {lab=ln}
C {lab_pin.sym} 100 930 1 0 {name=l66 sig_type=std_logic lab=ln}
N 60 880 40 880 {lab=ck}
C {lab_pin.sym} 40 880 0 0 {name=l67 sig_type=std_logic lab=ck}
N 100 880 120 880 {lab=vdd}
C {lab_pin.sym} 120 880 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {precharge, resets in a few ns} 40 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 880 0 0 {name=MRDP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 850 360 830 {lab=vdd}
C {lab_pin.sym} 360 830 3 1 {name=l69 sig_type=std_logic lab=vdd}
N 360 910 360 930 {lab=dp}
C {lab_pin.sym} 360 930 1 0 {name=l70 sig_type=std_logic lab=dp}
N 320 880 300 880 {lab=ck}
C {lab_pin.sym} 300 880 0 0 {name=l71 sig_type=std_logic lab=ck}
N 360 880 380 880 {lab=vdd}
C {lab_pin.sym} 380 880 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {precharge, clears last decision} 300 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=MRDN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 850 620 830 {lab=vdd}
C {lab_pin.sym} 620 830 3 1 {name=l73 sig_type=std_logic lab=vdd}
N 620 910 620 930 {lab=dn}
C {lab_pin.sym} 620 930 1 0 {name=l74 sig_type=std_logic lab=dn}
N 580 880 560 880 {lab=ck}
C {lab_pin.sym} 560 880 0 0 {name=l75 sig_type=std_logic lab=ck}
N 620 880 640 880 {lab=vdd}
C {lab_pin.sym} 640 880 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {precharge, clears last decision} 560 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 880 0 0 {name=MPTL
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 850 880 830 {lab=vdd}
C {lab_pin.sym} 880 830 3 1 {name=l77 sig_type=std_logic lab=vdd}
N 880 910 880 930 {lab=tail}
C {lab_pin.sym} 880 930 1 0 {name=l78 sig_type=std_logic lab=tail}
N 840 880 820 880 {lab=pdb}
C {lab_pin.sym} 820 880 0 0 {name=l79 sig_type=std_logic lab=pdb}
N 880 880 900 880 {lab=vdd}
C {lab_pin.sym} 900 880 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {pd holds tail at vdd, no pair current} 820 955 0 0 0.15 0.15 {}
T {Output buffers and SR latch
----------------------------} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1520 0 0 {name=MNBP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 100 1490 100 1470 {lab=set}
C {lab_pin.sym} 100 1470 3 1 {name=l81 sig_type=std_logic lab=set}
N 100 1550 100 1570 {lab=vss}
C {lab_pin.sym} 100 1570 1 0 {name=l82 sig_type=std_logic lab=vss}
N 60 1520 40 1520 {lab=lp}
C {lab_pin.sym} 40 1520 0 0 {name=l83 sig_type=std_logic lab=lp}
N 100 1520 120 1520 {lab=vss}
C {lab_pin.sym} 120 1520 2 0 {name=l84 sig_type=std_logic lab=vss}
T {set buffer, low trip point} 40 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1520 0 0 {name=MPBP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 1490 360 1470 {lab=vdd}
C {lab_pin.sym} 360 1470 3 1 {name=l85 sig_type=std_logic lab=vdd}
N 360 1550 360 1570 {lab=set}
C {lab_pin.sym} 360 1570 1 0 {name=l86 sig_type=std_logic lab=set}
N 320 1520 300 1520 {lab=lp}
C {lab_pin.sym} 300 1520 0 0 {name=l87 sig_type=std_logic lab=lp}
N 360 1520 380 1520 {lab=vdd}
C {lab_pin.sym} 380 1520 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {set buffer, weak and long, low leakage} 300 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=MNBN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 1490 620 1470 {lab=rst}
C {lab_pin.sym} 620 1470 3 1 {name=l89 sig_type=std_logic lab=rst}
N 620 1550 620 1570 {lab=vss}
C {lab_pin.sym} 620 1570 1 0 {name=l90 sig_type=std_logic lab=vss}
N 580 1520 560 1520 {lab=ln}
C {lab_pin.sym} 560 1520 0 0 {name=l91 sig_type=std_logic lab=ln}
N 620 1520 640 1520 {lab=vss}
C {lab_pin.sym} 640 1520 2 0 {name=l92 sig_type=std_logic lab=vss}
T {reset buffer, same load as set} 560 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1520 0 0 {name=MPBN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 1490 880 1470 {lab=vdd}
C {lab_pin.sym} 880 1470 3 1 {name=l93 sig_type=std_logic lab=vdd}
N 880 1550 880 1570 {lab=rst}
C {lab_pin.sym} 880 1570 1 0 {name=l94 sig_type=std_logic lab=rst}
N 840 1520 820 1520 {lab=ln}
C {lab_pin.sym} 820 1520 0 0 {name=l95 sig_type=std_logic lab=ln}
N 880 1520 900 1520 {lab=vdd}
C {lab_pin.sym} 900 1520 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {reset buffer, same load as set} 820 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1520 0 0 {name=MNQ1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1140 1490 1140 1470 {lab=q}
C {lab_pin.sym} 1140 1470 3 1 {name=l97 sig_type=std_logic lab=q}
N 1140 1550 1140 1570 {lab=vss}
C {lab_pin.sym} 1140 1570 1 0 {name=l98 sig_type=std_logic lab=vss}
N 1100 1520 1080 1520 {lab=pd}
C {lab_pin.sym} 1080 1520 0 0 {name=l99 sig_type=std_logic lab=pd}
N 1140 1520 1160 1520 {lab=vss}
C {lab_pin.sym} 1160 1520 2 0 {name=l100 sig_type=std_logic lab=vss}
T {pd clears q} 1080 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1520 0 0 {name=MNQ2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 1490 1400 1470 {lab=q}
C {lab_pin.sym} 1400 1470 3 1 {name=l101 sig_type=std_logic lab=q}
N 1400 1550 1400 1570 {lab=vss}
C {lab_pin.sym} 1400 1570 1 0 {name=l102 sig_type=std_logic lab=vss}
N 1360 1520 1340 1520 {lab=rst}
C {lab_pin.sym} 1340 1520 0 0 {name=l103 sig_type=std_logic lab=rst}
N 1400 1520 1420 1520 {lab=vss}
C {lab_pin.sym} 1420 1520 2 0 {name=l104 sig_type=std_logic lab=vss}
T {NOR3 pull-down} 1340 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1520 0 0 {name=MNQ3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1660 1490 1660 1470 {lab=q}
C {lab_pin.sym} 1660 1470 3 1 {name=l105 sig_type=std_logic lab=q}
N 1660 1550 1660 1570 {lab=vss}
C {lab_pin.sym} 1660 1570 1 0 {name=l106 sig_type=std_logic lab=vss}
N 1620 1520 1600 1520 {lab=qb}
C {lab_pin.sym} 1600 1520 0 0 {name=l107 sig_type=std_logic lab=qb}
N 1660 1520 1680 1520 {lab=vss}
C {lab_pin.sym} 1680 1520 2 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR3 pull-down} 1600 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1520 0 0 {name=MPQ1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1920 1490 1920 1470 {lab=vdd}
C {lab_pin.sym} 1920 1470 3 1 {name=l109 sig_type=std_logic lab=vdd}
N 1920 1550 1920 1570 {lab=q1}
C {lab_pin.sym} 1920 1570 1 0 {name=l110 sig_type=std_logic lab=q1}
N 1880 1520 1860 1520 {lab=pd}
C {lab_pin.sym} 1860 1520 0 0 {name=l111 sig_type=std_logic lab=pd}
N 1920 1520 1940 1520 {lab=vdd}
C {lab_pin.sym} 1940 1520 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {NOR3 pull-up, stack of three} 1860 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1760 0 0 {name=MPQ2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 100 1730 100 1710 {lab=q1}
C {lab_pin.sym} 100 1710 3 1 {name=l113 sig_type=std_logic lab=q1}
N 100 1790 100 1810 {lab=q2}
C {lab_pin.sym} 100 1810 1 0 {name=l114 sig_type=std_logic lab=q2}
N 60 1760 40 1760 {lab=rst}
C {lab_pin.sym} 40 1760 0 0 {name=l115 sig_type=std_logic lab=rst}
N 100 1760 120 1760 {lab=vdd}
C {lab_pin.sym} 120 1760 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {NOR3 pull-up, stack of three} 40 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1760 0 0 {name=MPQ3
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 1730 360 1710 {lab=q2}
C {lab_pin.sym} 360 1710 3 1 {name=l117 sig_type=std_logic lab=q2}
N 360 1790 360 1810 {lab=q}
C {lab_pin.sym} 360 1810 1 0 {name=l118 sig_type=std_logic lab=q}
N 320 1760 300 1760 {lab=qb}
C {lab_pin.sym} 300 1760 0 0 {name=l119 sig_type=std_logic lab=qb}
N 360 1760 380 1760 {lab=vdd}
C {lab_pin.sym} 380 1760 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {NOR3 pull-up, stack of three} 300 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=MNQB1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 1730 620 1710 {lab=qb}
C {lab_pin.sym} 620 1710 3 1 {name=l121 sig_type=std_logic lab=qb}
N 620 1790 620 1810 {lab=vss}
C {lab_pin.sym} 620 1810 1 0 {name=l122 sig_type=std_logic lab=vss}
N 580 1760 560 1760 {lab=set}
C {lab_pin.sym} 560 1760 0 0 {name=l123 sig_type=std_logic lab=set}
N 620 1760 640 1760 {lab=vss}
C {lab_pin.sym} 640 1760 2 0 {name=l124 sig_type=std_logic lab=vss}
T {NOR2 pull-down} 560 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1760 0 0 {name=MNQB2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 1730 880 1710 {lab=qb}
C {lab_pin.sym} 880 1710 3 1 {name=l125 sig_type=std_logic lab=qb}
N 880 1790 880 1810 {lab=vss}
C {lab_pin.sym} 880 1810 1 0 {name=l126 sig_type=std_logic lab=vss}
N 840 1760 820 1760 {lab=q}
C {lab_pin.sym} 820 1760 0 0 {name=l127 sig_type=std_logic lab=q}
N 880 1760 900 1760 {lab=vss}
C {lab_pin.sym} 900 1760 2 0 {name=l128 sig_type=std_logic lab=vss}
T {NOR2 pull-down} 820 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1760 0 0 {name=MPQB1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1140 1730 1140 1710 {lab=vdd}
C {lab_pin.sym} 1140 1710 3 1 {name=l129 sig_type=std_logic lab=vdd}
N 1140 1790 1140 1810 {lab=qb1}
C {lab_pin.sym} 1140 1810 1 0 {name=l130 sig_type=std_logic lab=qb1}
N 1100 1760 1080 1760 {lab=q}
C {lab_pin.sym} 1080 1760 0 0 {name=l131 sig_type=std_logic lab=q}
N 1140 1760 1160 1760 {lab=vdd}
C {lab_pin.sym} 1160 1760 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {NOR2 pull-up, stack of two} 1080 1835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1760 0 0 {name=MPQB2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 1730 1400 1710 {lab=qb1}
C {lab_pin.sym} 1400 1710 3 1 {name=l133 sig_type=std_logic lab=qb1}
N 1400 1790 1400 1810 {lab=qb}
C {lab_pin.sym} 1400 1810 1 0 {name=l134 sig_type=std_logic lab=qb}
N 1360 1760 1340 1760 {lab=set}
C {lab_pin.sym} 1340 1760 0 0 {name=l135 sig_type=std_logic lab=set}
N 1400 1760 1420 1760 {lab=vdd}
C {lab_pin.sym} 1420 1760 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {NOR2 pull-up, stack of two} 1340 1835 0 0 0.15 0.15 {}
T {Wire load estimates
----------------------------} 0 2200 0 0 0.4 0.4 {}
C {capa.sym} 80 2400 0 0 {name=cwire_tail
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 80 2370 80 2350 {lab=tail}
C {lab_pin.sym} 80 2350 3 1 {name=l137 sig_type=std_logic lab=tail}
N 80 2430 80 2450 {lab=vss}
C {lab_pin.sym} 80 2450 1 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate} 40 2475 0 0 0.15 0.15 {}
C {capa.sym} 340 2400 0 0 {name=cwire_dp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 340 2370 340 2350 {lab=dp}
C {lab_pin.sym} 340 2350 3 1 {name=l139 sig_type=std_logic lab=dp}
N 340 2430 340 2450 {lab=vss}
C {lab_pin.sym} 340 2450 1 0 {name=l140 sig_type=std_logic lab=vss}
T {wire load estimate} 300 2475 0 0 0.15 0.15 {}
C {capa.sym} 600 2400 0 0 {name=cwire_dn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 600 2370 600 2350 {lab=dn}
C {lab_pin.sym} 600 2350 3 1 {name=l141 sig_type=std_logic lab=dn}
N 600 2430 600 2450 {lab=vss}
C {lab_pin.sym} 600 2450 1 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 560 2475 0 0 0.15 0.15 {}
C {capa.sym} 860 2400 0 0 {name=cwire_lp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 860 2370 860 2350 {lab=lp}
C {lab_pin.sym} 860 2350 3 1 {name=l143 sig_type=std_logic lab=lp}
N 860 2430 860 2450 {lab=vss}
C {lab_pin.sym} 860 2450 1 0 {name=l144 sig_type=std_logic lab=vss}
T {wire load estimate} 820 2475 0 0 0.15 0.15 {}
C {capa.sym} 1120 2400 0 0 {name=cwire_ln
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 1120 2370 1120 2350 {lab=ln}
C {lab_pin.sym} 1120 2350 3 1 {name=l145 sig_type=std_logic lab=ln}
N 1120 2430 1120 2450 {lab=vss}
C {lab_pin.sym} 1120 2450 1 0 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate} 1080 2475 0 0 0.15 0.15 {}
C {capa.sym} 1380 2400 0 0 {name=cwire_ck
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1380 2370 1380 2350 {lab=ck}
C {lab_pin.sym} 1380 2350 3 1 {name=l147 sig_type=std_logic lab=ck}
N 1380 2430 1380 2450 {lab=vss}
C {lab_pin.sym} 1380 2450 1 0 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 1340 2475 0 0 0.15 0.15 {}
C {capa.sym} 1640 2400 0 0 {name=cwire_set
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1640 2370 1640 2350 {lab=set}
C {lab_pin.sym} 1640 2350 3 1 {name=l149 sig_type=std_logic lab=set}
N 1640 2430 1640 2450 {lab=vss}
C {lab_pin.sym} 1640 2450 1 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load estimate} 1600 2475 0 0 0.15 0.15 {}
C {capa.sym} 1900 2400 0 0 {name=cwire_rst
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1900 2370 1900 2350 {lab=rst}
C {lab_pin.sym} 1900 2350 3 1 {name=l151 sig_type=std_logic lab=rst}
N 1900 2430 1900 2450 {lab=vss}
C {lab_pin.sym} 1900 2450 1 0 {name=l152 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 2475 0 0 0.15 0.15 {}
C {capa.sym} 80 2640 0 0 {name=cwire_q
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 80 2610 80 2590 {lab=q}
C {lab_pin.sym} 80 2590 3 1 {name=l153 sig_type=std_logic lab=q}
N 80 2670 80 2690 {lab=vss}
C {lab_pin.sym} 80 2690 1 0 {name=l154 sig_type=std_logic lab=vss}
T {wire load estimate} 40 2715 0 0 0.15 0.15 {}
C {capa.sym} 340 2640 0 0 {name=cwire_qb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 340 2610 340 2590 {lab=qb}
C {lab_pin.sym} 340 2590 3 1 {name=l155 sig_type=std_logic lab=qb}
N 340 2670 340 2690 {lab=vss}
C {lab_pin.sym} 340 2690 1 0 {name=l156 sig_type=std_logic lab=vss}
T {wire load estimate} 300 2715 0 0 0.15 0.15 {}
