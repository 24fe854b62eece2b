v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 80 0 0 {name=p_sens lab=sens}
C {ipin.sym} -300 120 0 0 {name=p_vam lab=vam}
C {iopin.sym} -300 160 0 0 {name=p_iop lab=iop}
C {iopin.sym} -300 200 0 0 {name=p_ion lab=ion}
C {iopin.sym} -300 240 0 0 {name=p_ib_gm lab=ib_gm}
C {ipin.sym} -300 280 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -300 320 0 0 {name=p_pd lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBD
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 30 40 30 {lab=ib_gm}
C {lab_pin.sym} 40 30 0 1 {name=l_MBD_D sig_type=std_logic lab=ib_gm}
N -20 0 -40 0 {lab=ib_gm}
C {lab_pin.sym} -40 0 0 0 {name=l_MBD_G sig_type=std_logic lab=ib_gm}
N 20 -30 40 -30 {lab=vdd}
C {lab_pin.sym} 40 -30 0 1 {name=l_MBD_S sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l_MBD_B sig_type=std_logic lab=vdd}
T {bias diode, unit of every pmos mirror} -40 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MBF
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 280 30 300 30 {lab=vbn}
C {lab_pin.sym} 300 30 0 1 {name=l_MBF_D sig_type=std_logic lab=vbn}
N 240 0 220 0 {lab=ib_gm}
C {lab_pin.sym} 220 0 0 0 {name=l_MBF_G sig_type=std_logic lab=ib_gm}
N 280 -30 300 -30 {lab=vdd}
C {lab_pin.sym} 300 -30 0 1 {name=l_MBF_S sig_type=std_logic lab=vdd}
N 280 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l_MBF_B sig_type=std_logic lab=vdd}
T {1 uA feed to nmos diode} 220 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MBN
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 -30 560 -30 {lab=vbn}
C {lab_pin.sym} 560 -30 0 1 {name=l_MBN_D sig_type=std_logic lab=vbn}
N 500 0 480 0 {lab=vbn}
C {lab_pin.sym} 480 0 0 0 {name=l_MBN_G sig_type=std_logic lab=vbn}
N 540 30 560 30 {lab=vss}
C {lab_pin.sym} 560 30 0 1 {name=l_MBN_S sig_type=std_logic lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l_MBN_B sig_type=std_logic lab=vss}
T {nmos bias diode, unit of sinks} 480 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MTP
W=4
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 800 30 820 30 {lab=sp}
C {lab_pin.sym} 820 30 0 1 {name=l_MTP_D sig_type=std_logic lab=sp}
N 760 0 740 0 {lab=ib_gm}
C {lab_pin.sym} 740 0 0 0 {name=l_MTP_G sig_type=std_logic lab=ib_gm}
N 800 -30 820 -30 {lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l_MTP_S sig_type=std_logic lab=vdd}
N 800 0 820 0 {lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l_MTP_B sig_type=std_logic lab=vdd}
T {tail, It*Rs sets linear range} 740 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MTN
W=4
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1060 30 1080 30 {lab=sn}
C {lab_pin.sym} 1080 30 0 1 {name=l_MTN_D sig_type=std_logic lab=sn}
N 1020 0 1000 0 {lab=ib_gm}
C {lab_pin.sym} 1000 0 0 0 {name=l_MTN_G sig_type=std_logic lab=ib_gm}
N 1060 -30 1080 -30 {lab=vdd}
C {lab_pin.sym} 1080 -30 0 1 {name=l_MTN_S sig_type=std_logic lab=vdd}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_MTN_B sig_type=std_logic lab=vdd}
T {tail, It*Rs sets linear range} 1000 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M1P
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1320 30 1340 30 {lab=xp}
C {lab_pin.sym} 1340 30 0 1 {name=l_M1P_D sig_type=std_logic lab=xp}
N 1280 0 1260 0 {lab=sens}
C {lab_pin.sym} 1260 0 0 0 {name=l_M1P_G sig_type=std_logic lab=sens}
N 1320 -30 1340 -30 {lab=sp}
C {lab_pin.sym} 1340 -30 0 1 {name=l_M1P_S sig_type=std_logic lab=sp}
N 1320 0 1340 0 {lab=sp}
C {lab_pin.sym} 1340 0 0 1 {name=l_M1P_B sig_type=std_logic lab=sp}
T {lvt pair, body at source} 1260 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M1N
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1580 30 1600 30 {lab=xn}
C {lab_pin.sym} 1600 30 0 1 {name=l_M1N_D sig_type=std_logic lab=xn}
N 1540 0 1520 0 {lab=vam}
C {lab_pin.sym} 1520 0 0 0 {name=l_M1N_G sig_type=std_logic lab=vam}
N 1580 -30 1600 -30 {lab=sn}
C {lab_pin.sym} 1600 -30 0 1 {name=l_M1N_S sig_type=std_logic lab=sn}
N 1580 0 1600 0 {lab=sn}
C {lab_pin.sym} 1600 0 0 1 {name=l_M1N_B sig_type=std_logic lab=sn}
T {lvt pair, body at source} 1520 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 0 0 0 {name=XR1
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1820 -30 1820 -50 {lab=sp}
C {lab_pin.sym} 1820 -50 3 0 {name=l_XR1_P sig_type=std_logic lab=sp}
N 1820 30 1820 50 {lab=rm}
C {lab_pin.sym} 1820 50 1 0 {name=l_XR1_M sig_type=std_logic lab=rm}
N 1800 0 1780 0 {lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l_XR1_B sig_type=std_logic lab=vss}
T {Rs unit 1 of 2} 1780 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=XR2
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 190 0 170 {lab=rm}
C {lab_pin.sym} 0 170 3 0 {name=l_XR2_P sig_type=std_logic lab=rm}
N 0 250 0 270 {lab=sn}
C {lab_pin.sym} 0 270 1 0 {name=l_XR2_M sig_type=std_logic lab=sn}
N -20 220 -40 220 {lab=vss}
C {lab_pin.sym} -40 220 0 0 {name=l_XR2_B sig_type=std_logic lab=vss}
T {Rs unit 2 of 2} -40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MXP
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 280 190 300 190 {lab=xp}
C {lab_pin.sym} 300 190 0 1 {name=l_MXP_D sig_type=std_logic lab=xp}
N 240 220 220 220 {lab=vbn}
C {lab_pin.sym} 220 220 0 0 {name=l_MXP_G sig_type=std_logic lab=vbn}
N 280 250 300 250 {lab=vss}
C {lab_pin.sym} 300 250 0 1 {name=l_MXP_S sig_type=std_logic lab=vss}
N 280 220 300 220 {lab=vss}
C {lab_pin.sym} 300 220 0 1 {name=l_MXP_B sig_type=std_logic lab=vss}
T {pair current sink, 1 uA} 220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MXN
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 190 560 190 {lab=xn}
C {lab_pin.sym} 560 190 0 1 {name=l_MXN_D sig_type=std_logic lab=xn}
N 500 220 480 220 {lab=vbn}
C {lab_pin.sym} 480 220 0 0 {name=l_MXN_G sig_type=std_logic lab=vbn}
N 540 250 560 250 {lab=vss}
C {lab_pin.sym} 560 250 0 1 {name=l_MXN_S sig_type=std_logic lab=vss}
N 540 220 560 220 {lab=vss}
C {lab_pin.sym} 560 220 0 1 {name=l_MXN_B sig_type=std_logic lab=vss}
T {pair current sink, 1 uA} 480 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=M2P
W=4
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 800 190 820 190 {lab=sp}
C {lab_pin.sym} 820 190 0 1 {name=l_M2P_D sig_type=std_logic lab=sp}
N 760 220 740 220 {lab=xp}
C {lab_pin.sym} 740 220 0 0 {name=l_M2P_G sig_type=std_logic lab=xp}
N 800 250 820 250 {lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l_M2P_S sig_type=std_logic lab=vss}
N 800 220 820 220 {lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l_M2P_B sig_type=std_logic lab=vss}
T {FVF shunt, 2 units} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M2N
W=4
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1060 190 1080 190 {lab=sn}
C {lab_pin.sym} 1080 190 0 1 {name=l_M2N_D sig_type=std_logic lab=sn}
N 1020 220 1000 220 {lab=xn}
C {lab_pin.sym} 1000 220 0 0 {name=l_M2N_G sig_type=std_logic lab=xn}
N 1060 250 1080 250 {lab=vss}
C {lab_pin.sym} 1080 250 0 1 {name=l_M2N_S sig_type=std_logic lab=vss}
N 1060 220 1080 220 {lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l_M2N_B sig_type=std_logic lab=vss}
T {FVF shunt, 2 units} 1000 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=M3P
W=4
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
spiceprefix=X}
N 1320 190 1340 190 {lab=iop}
C {lab_pin.sym} 1340 190 0 1 {name=l_M3P_D sig_type=std_logic lab=iop}
N 1280 220 1260 220 {lab=xp}
C {lab_pin.sym} 1260 220 0 0 {name=l_M3P_G sig_type=std_logic lab=xp}
N 1320 250 1340 250 {lab=vss}
C {lab_pin.sym} 1340 250 0 1 {name=l_M3P_S sig_type=std_logic lab=vss}
N 1320 220 1340 220 {lab=vss}
C {lab_pin.sym} 1340 220 0 1 {name=l_M3P_B sig_type=std_logic lab=vss}
T {output copy, half of shunt} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M3N
W=4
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
spiceprefix=X}
N 1580 190 1600 190 {lab=ion}
C {lab_pin.sym} 1600 190 0 1 {name=l_M3N_D sig_type=std_logic lab=ion}
N 1540 220 1520 220 {lab=xn}
C {lab_pin.sym} 1520 220 0 0 {name=l_M3N_G sig_type=std_logic lab=xn}
N 1580 250 1600 250 {lab=vss}
C {lab_pin.sym} 1600 250 0 1 {name=l_M3N_S sig_type=std_logic lab=vss}
N 1580 220 1600 220 {lab=vss}
C {lab_pin.sym} 1600 220 0 1 {name=l_M3N_B sig_type=std_logic lab=vss}
T {output copy, half of shunt} 1520 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MOP
W=4
L=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1840 250 1860 250 {lab=iop}
C {lab_pin.sym} 1860 250 0 1 {name=l_MOP_D sig_type=std_logic lab=iop}
N 1800 220 1780 220 {lab=vgp}
C {lab_pin.sym} 1780 220 0 0 {name=l_MOP_G sig_type=std_logic lab=vgp}
N 1840 190 1860 190 {lab=vdd}
C {lab_pin.sym} 1860 190 0 1 {name=l_MOP_S sig_type=std_logic lab=vdd}
N 1840 220 1860 220 {lab=vdd}
C {lab_pin.sym} 1860 220 0 1 {name=l_MOP_B sig_type=std_logic lab=vdd}
T {output source, CMFB mirror} 1780 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MON
W=4
L=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 470 40 470 {lab=ion}
C {lab_pin.sym} 40 470 0 1 {name=l_MON_D sig_type=std_logic lab=ion}
N -20 440 -40 440 {lab=vgp}
C {lab_pin.sym} -40 440 0 0 {name=l_MON_G sig_type=std_logic lab=vgp}
N 20 410 40 410 {lab=vdd}
C {lab_pin.sym} 40 410 0 1 {name=l_MON_S sig_type=std_logic lab=vdd}
N 20 440 40 440 {lab=vdd}
C {lab_pin.sym} 40 440 0 1 {name=l_MON_B sig_type=std_logic lab=vdd}
T {output source, CMFB mirror} -40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MCA1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 280 410 300 410 {lab=da}
C {lab_pin.sym} 300 410 0 1 {name=l_MCA1_D sig_type=std_logic lab=da}
N 240 440 220 440 {lab=iop}
C {lab_pin.sym} 220 440 0 0 {name=l_MCA1_G sig_type=std_logic lab=iop}
N 280 470 300 470 {lab=tc}
C {lab_pin.sym} 300 470 0 1 {name=l_MCA1_S sig_type=std_logic lab=tc}
N 280 440 300 440 {lab=vss}
C {lab_pin.sym} 300 440 0 1 {name=l_MCA1_B sig_type=std_logic lab=vss}
T {CM sense, half A} 220 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MCA2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 410 560 410 {lab=da}
C {lab_pin.sym} 560 410 0 1 {name=l_MCA2_D sig_type=std_logic lab=da}
N 500 440 480 440 {lab=ion}
C {lab_pin.sym} 480 440 0 0 {name=l_MCA2_G sig_type=std_logic lab=ion}
N 540 470 560 470 {lab=tc}
C {lab_pin.sym} 560 470 0 1 {name=l_MCA2_S sig_type=std_logic lab=tc}
N 540 440 560 440 {lab=vss}
C {lab_pin.sym} 560 440 0 1 {name=l_MCA2_B sig_type=std_logic lab=vss}
T {CM sense, half A} 480 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MCB1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 800 410 820 410 {lab=vgp}
C {lab_pin.sym} 820 410 0 1 {name=l_MCB1_D sig_type=std_logic lab=vgp}
N 760 440 740 440 {lab=vcm}
C {lab_pin.sym} 740 440 0 0 {name=l_MCB1_G sig_type=std_logic lab=vcm}
N 800 470 820 470 {lab=tc}
C {lab_pin.sym} 820 470 0 1 {name=l_MCB1_S sig_type=std_logic lab=tc}
N 800 440 820 440 {lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=l_MCB1_B sig_type=std_logic lab=vss}
T {CM reference, half B} 740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MCB2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1060 410 1080 410 {lab=vgp}
C {lab_pin.sym} 1080 410 0 1 {name=l_MCB2_D sig_type=std_logic lab=vgp}
N 1020 440 1000 440 {lab=vcm}
C {lab_pin.sym} 1000 440 0 0 {name=l_MCB2_G sig_type=std_logic lab=vcm}
N 1060 470 1080 470 {lab=tc}
C {lab_pin.sym} 1080 470 0 1 {name=l_MCB2_S sig_type=std_logic lab=tc}
N 1060 440 1080 440 {lab=vss}
C {lab_pin.sym} 1080 440 0 1 {name=l_MCB2_B sig_type=std_logic lab=vss}
T {CM reference, half B} 1000 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MCT
W=2
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 410 1340 410 {lab=tc}
C {lab_pin.sym} 1340 410 0 1 {name=l_MCT_D sig_type=std_logic lab=tc}
N 1280 440 1260 440 {lab=vbn}
C {lab_pin.sym} 1260 440 0 0 {name=l_MCT_G sig_type=std_logic lab=vbn}
N 1320 470 1340 470 {lab=vss}
C {lab_pin.sym} 1340 470 0 1 {name=l_MCT_S sig_type=std_logic lab=vss}
N 1320 440 1340 440 {lab=vss}
C {lab_pin.sym} 1340 440 0 1 {name=l_MCT_B sig_type=std_logic lab=vss}
T {CMFB tail} 1260 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MDA
W=4
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1580 470 1600 470 {lab=da}
C {lab_pin.sym} 1600 470 0 1 {name=l_MDA_D sig_type=std_logic lab=da}
N 1540 440 1520 440 {lab=da}
C {lab_pin.sym} 1520 440 0 0 {name=l_MDA_G sig_type=std_logic lab=da}
N 1580 410 1600 410 {lab=vdd}
C {lab_pin.sym} 1600 410 0 1 {name=l_MDA_S sig_type=std_logic lab=vdd}
N 1580 440 1600 440 {lab=vdd}
C {lab_pin.sym} 1600 440 0 1 {name=l_MDA_B sig_type=std_logic lab=vdd}
T {CMFB diode load A} 1520 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=MDB
W=4
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1840 470 1860 470 {lab=vgp}
C {lab_pin.sym} 1860 470 0 1 {name=l_MDB_D sig_type=std_logic lab=vgp}
N 1800 440 1780 440 {lab=vgp}
C {lab_pin.sym} 1780 440 0 0 {name=l_MDB_G sig_type=std_logic lab=vgp}
N 1840 410 1860 410 {lab=vdd}
C {lab_pin.sym} 1860 410 0 1 {name=l_MDB_S sig_type=std_logic lab=vdd}
N 1840 440 1860 440 {lab=vdd}
C {lab_pin.sym} 1860 440 0 1 {name=l_MDB_B sig_type=std_logic lab=vdd}
T {CMFB diode load B} 1780 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MIP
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
spiceprefix=X}
N 20 690 40 690 {lab=pd_b}
C {lab_pin.sym} 40 690 0 1 {name=l_MIP_D sig_type=std_logic lab=pd_b}
N -20 660 -40 660 {lab=pd}
C {lab_pin.sym} -40 660 0 0 {name=l_MIP_G sig_type=std_logic lab=pd}
N 20 630 40 630 {lab=vdd}
C {lab_pin.sym} 40 630 0 1 {name=l_MIP_S sig_type=std_logic lab=vdd}
N 20 660 40 660 {lab=vdd}
C {lab_pin.sym} 40 660 0 1 {name=l_MIP_B sig_type=std_logic lab=vdd}
T {pd inverter} -40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MIN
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
spiceprefix=X}
N 280 630 300 630 {lab=pd_b}
C {lab_pin.sym} 300 630 0 1 {name=l_MIN_D sig_type=std_logic lab=pd_b}
N 240 660 220 660 {lab=pd}
C {lab_pin.sym} 220 660 0 0 {name=l_MIN_G sig_type=std_logic lab=pd}
N 280 690 300 690 {lab=vss}
C {lab_pin.sym} 300 690 0 1 {name=l_MIN_S sig_type=std_logic lab=vss}
N 280 660 300 660 {lab=vss}
C {lab_pin.sym} 300 660 0 1 {name=l_MIN_B sig_type=std_logic lab=vss}
T {pd inverter} 220 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MSB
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
spiceprefix=X}
N 540 690 560 690 {lab=ib_gm}
C {lab_pin.sym} 560 690 0 1 {name=l_MSB_D sig_type=std_logic lab=ib_gm}
N 500 660 480 660 {lab=pd_b}
C {lab_pin.sym} 480 660 0 0 {name=l_MSB_G sig_type=std_logic lab=pd_b}
N 540 630 560 630 {lab=vdd}
C {lab_pin.sym} 560 630 0 1 {name=l_MSB_S sig_type=std_logic lab=vdd}
N 540 660 560 660 {lab=vdd}
C {lab_pin.sym} 560 660 0 1 {name=l_MSB_B sig_type=std_logic lab=vdd}
T {pd pulls pmos bias to vdd} 480 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=MSG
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
spiceprefix=X}
N 800 690 820 690 {lab=vgp}
C {lab_pin.sym} 820 690 0 1 {name=l_MSG_D sig_type=std_logic lab=vgp}
N 760 660 740 660 {lab=pd_b}
C {lab_pin.sym} 740 660 0 0 {name=l_MSG_G sig_type=std_logic lab=pd_b}
N 800 630 820 630 {lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l_MSG_S sig_type=std_logic lab=vdd}
N 800 660 820 660 {lab=vdd}
C {lab_pin.sym} 820 660 0 1 {name=l_MSG_B sig_type=std_logic lab=vdd}
T {pd pulls output sources off} 740 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MSN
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
spiceprefix=X}
N 1060 630 1080 630 {lab=vbn}
C {lab_pin.sym} 1080 630 0 1 {name=l_MSN_D sig_type=std_logic lab=vbn}
N 1020 660 1000 660 {lab=pd}
C {lab_pin.sym} 1000 660 0 0 {name=l_MSN_G sig_type=std_logic lab=pd}
N 1060 690 1080 690 {lab=vss}
C {lab_pin.sym} 1080 690 0 1 {name=l_MSN_S sig_type=std_logic lab=vss}
N 1060 660 1080 660 {lab=vss}
C {lab_pin.sym} 1080 660 0 1 {name=l_MSN_B sig_type=std_logic lab=vss}
T {pd pulls nmos bias to vss} 1000 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MSXP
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
spiceprefix=X}
N 1320 630 1340 630 {lab=xp}
C {lab_pin.sym} 1340 630 0 1 {name=l_MSXP_D sig_type=std_logic lab=xp}
N 1280 660 1260 660 {lab=pd}
C {lab_pin.sym} 1260 660 0 0 {name=l_MSXP_G sig_type=std_logic lab=pd}
N 1320 690 1340 690 {lab=vss}
C {lab_pin.sym} 1340 690 0 1 {name=l_MSXP_S sig_type=std_logic lab=vss}
N 1320 660 1340 660 {lab=vss}
C {lab_pin.sym} 1340 660 0 1 {name=l_MSXP_B sig_type=std_logic lab=vss}
T {pd turns shunt and copy off} 1260 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MSXN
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
spiceprefix=X}
N 1580 630 1600 630 {lab=xn}
C {lab_pin.sym} 1600 630 0 1 {name=l_MSXN_D sig_type=std_logic lab=xn}
N 1540 660 1520 660 {lab=pd}
C {lab_pin.sym} 1520 660 0 0 {name=l_MSXN_G sig_type=std_logic lab=pd}
N 1580 690 1600 690 {lab=vss}
C {lab_pin.sym} 1600 690 0 1 {name=l_MSXN_S sig_type=std_logic lab=vss}
N 1580 660 1600 660 {lab=vss}
C {lab_pin.sym} 1600 660 0 1 {name=l_MSXN_B sig_type=std_logic lab=vss}
T {pd turns shunt and copy off} 1520 730 0 0 0.15 0.15 {}
C {capa.sym} 1820 660 0 0 {name=cwire_sens
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1820 630 1820 610 {lab=sens}
C {lab_pin.sym} 1820 610 3 0 {name=l_cwire_sens_p sig_type=std_logic lab=sens}
N 1820 690 1820 710 {lab=vss}
C {lab_pin.sym} 1820 710 1 0 {name=l_cwire_sens_m sig_type=std_logic lab=vss}
T {wire load estimate} 1780 730 0 0 0.15 0.15 {}
C {capa.sym} 0 880 0 0 {name=cwire_vam
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 0 850 0 830 {lab=vam}
C {lab_pin.sym} 0 830 3 0 {name=l_cwire_vam_p sig_type=std_logic lab=vam}
N 0 910 0 930 {lab=vss}
C {lab_pin.sym} 0 930 1 0 {name=l_cwire_vam_m sig_type=std_logic lab=vss}
T {wire load estimate} -40 950 0 0 0.15 0.15 {}
C {capa.sym} 260 880 0 0 {name=cwire_iop
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 260 850 260 830 {lab=iop}
C {lab_pin.sym} 260 830 3 0 {name=l_cwire_iop_p sig_type=std_logic lab=iop}
N 260 910 260 930 {lab=vss}
C {lab_pin.sym} 260 930 1 0 {name=l_cwire_iop_m sig_type=std_logic lab=vss}
T {wire load estimate} 220 950 0 0 0.15 0.15 {}
C {capa.sym} 520 880 0 0 {name=cwire_ion
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 520 850 520 830 {lab=ion}
C {lab_pin.sym} 520 830 3 0 {name=l_cwire_ion_p sig_type=std_logic lab=ion}
N 520 910 520 930 {lab=vss}
C {lab_pin.sym} 520 930 1 0 {name=l_cwire_ion_m sig_type=std_logic lab=vss}
T {wire load estimate} 480 950 0 0 0.15 0.15 {}
C {capa.sym} 780 880 0 0 {name=cwire_vgp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 780 850 780 830 {lab=vgp}
C {lab_pin.sym} 780 830 3 0 {name=l_cwire_vgp_p sig_type=std_logic lab=vgp}
N 780 910 780 930 {lab=vss}
C {lab_pin.sym} 780 930 1 0 {name=l_cwire_vgp_m sig_type=std_logic lab=vss}
T {wire load estimate} 740 950 0 0 0.15 0.15 {}
C {capa.sym} 1040 880 0 0 {name=cwire_ib_gm
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1040 850 1040 830 {lab=ib_gm}
C {lab_pin.sym} 1040 830 3 0 {name=l_cwire_ib_gm_p sig_type=std_logic lab=ib_gm}
N 1040 910 1040 930 {lab=vss}
C {lab_pin.sym} 1040 930 1 0 {name=l_cwire_ib_gm_m sig_type=std_logic lab=vss}
T {wire load estimate} 1000 950 0 0 0.15 0.15 {}
C {capa.sym} 1300 880 0 0 {name=cwire_vcm
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1300 850 1300 830 {lab=vcm}
C {lab_pin.sym} 1300 830 3 0 {name=l_cwire_vcm_p sig_type=std_logic lab=vcm}
N 1300 910 1300 930 {lab=vss}
C {lab_pin.sym} 1300 930 1 0 {name=l_cwire_vcm_m sig_type=std_logic lab=vss}
T {wire load estimate} 1260 950 0 0 0.15 0.15 {}
C {capa.sym} 1560 880 0 0 {name=cwire_vbn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1560 850 1560 830 {lab=vbn}
C {lab_pin.sym} 1560 830 3 0 {name=l_cwire_vbn_p sig_type=std_logic lab=vbn}
N 1560 910 1560 930 {lab=vss}
C {lab_pin.sym} 1560 930 1 0 {name=l_cwire_vbn_m sig_type=std_logic lab=vss}
T {wire load estimate} 1520 950 0 0 0.15 0.15 {}
