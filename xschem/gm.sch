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
W=32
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
N 20 -30 40 -30 {lab=sbd}
C {lab_pin.sym} 40 -30 0 1 {name=l_MBD_S sig_type=std_logic lab=sbd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l_MBD_B sig_type=std_logic lab=vdd}
T {bias diode, wide for low Vsd at ss} -40 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RBD
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 260 -30 260 -50 {lab=vdd}
C {lab_pin.sym} 260 -50 3 0 {name=l_RBD_P sig_type=std_logic lab=vdd}
N 260 30 260 50 {lab=sbd}
C {lab_pin.sym} 260 50 1 0 {name=l_RBD_M sig_type=std_logic lab=sbd}
N 240 0 220 0 {lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_RBD_B sig_type=std_logic lab=vss}
T {degeneration unit, 80 mV, cuts tail flicker} 220 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBF
W=32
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
N 540 30 560 30 {lab=vbn}
C {lab_pin.sym} 560 30 0 1 {name=l_MBF_D sig_type=std_logic lab=vbn}
N 500 0 480 0 {lab=ib_gm}
C {lab_pin.sym} 480 0 0 0 {name=l_MBF_G sig_type=std_logic lab=ib_gm}
N 540 -30 560 -30 {lab=sbf}
C {lab_pin.sym} 560 -30 0 1 {name=l_MBF_S sig_type=std_logic lab=sbf}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l_MBF_B sig_type=std_logic lab=vdd}
T {1 uA feed to nmos diode} 480 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=RBF
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 780 -30 780 -50 {lab=vdd}
C {lab_pin.sym} 780 -50 3 0 {name=l_RBF_P sig_type=std_logic lab=vdd}
N 780 30 780 50 {lab=sbf}
C {lab_pin.sym} 780 50 1 0 {name=l_RBF_M sig_type=std_logic lab=sbf}
N 760 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_RBF_B sig_type=std_logic lab=vss}
T {degeneration unit} 740 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MBG
W=32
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
N 1060 30 1080 30 {lab=vbt}
C {lab_pin.sym} 1080 30 0 1 {name=l_MBG_D sig_type=std_logic lab=vbt}
N 1020 0 1000 0 {lab=ib_gm}
C {lab_pin.sym} 1000 0 0 0 {name=l_MBG_G sig_type=std_logic lab=ib_gm}
N 1060 -30 1080 -30 {lab=sbg}
C {lab_pin.sym} 1080 -30 0 1 {name=l_MBG_S sig_type=std_logic lab=sbg}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_MBG_B sig_type=std_logic lab=vdd}
T {1 uA feed to plain nmos diode} 1000 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RBG
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1300 -30 1300 -50 {lab=vdd}
C {lab_pin.sym} 1300 -50 3 0 {name=l_RBG_P sig_type=std_logic lab=vdd}
N 1300 30 1300 50 {lab=sbg}
C {lab_pin.sym} 1300 50 1 0 {name=l_RBG_M sig_type=std_logic lab=sbg}
N 1280 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l_RBG_B sig_type=std_logic lab=vss}
T {degeneration unit} 1260 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MBC
W=32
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
N 1580 30 1600 30 {lab=vbc}
C {lab_pin.sym} 1600 30 0 1 {name=l_MBC_D sig_type=std_logic lab=vbc}
N 1540 0 1520 0 {lab=ib_gm}
C {lab_pin.sym} 1520 0 0 0 {name=l_MBC_G sig_type=std_logic lab=ib_gm}
N 1580 -30 1600 -30 {lab=sbc}
C {lab_pin.sym} 1600 -30 0 1 {name=l_MBC_S sig_type=std_logic lab=sbc}
N 1580 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 1 {name=l_MBC_B sig_type=std_logic lab=vdd}
T {1 uA feed to cascode bias} 1520 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 0 0 0 {name=RBC
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 3 0 {name=l_RBC_P sig_type=std_logic lab=vdd}
N 1820 30 1820 50 {lab=sbc}
C {lab_pin.sym} 1820 50 1 0 {name=l_RBC_M sig_type=std_logic lab=sbc}
N 1800 0 1780 0 {lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l_RBC_B sig_type=std_logic lab=vss}
T {degeneration unit} 1780 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MTP
W=32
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
N 20 250 40 250 {lab=sp}
C {lab_pin.sym} 40 250 0 1 {name=l_MTP_D sig_type=std_logic lab=sp}
N -20 220 -40 220 {lab=ib_gm}
C {lab_pin.sym} -40 220 0 0 {name=l_MTP_G sig_type=std_logic lab=ib_gm}
N 20 190 40 190 {lab=stp}
C {lab_pin.sym} 40 190 0 1 {name=l_MTP_S sig_type=std_logic lab=stp}
N 20 220 40 220 {lab=vdd}
C {lab_pin.sym} 40 220 0 1 {name=l_MTP_B sig_type=std_logic lab=vdd}
T {tail 6 uA, W/L 48 keeps Vdsat low at ss} -40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 220 0 0 {name=RTP
L=11.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 260 190 260 170 {lab=vdd}
C {lab_pin.sym} 260 170 3 0 {name=l_RTP_P sig_type=std_logic lab=vdd}
N 260 250 260 270 {lab=stp}
C {lab_pin.sym} 260 270 1 0 {name=l_RTP_M sig_type=std_logic lab=stp}
N 240 220 220 220 {lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l_RTP_B sig_type=std_logic lab=vss}
T {six units, same drop as the diode} 220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MTN
W=32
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
N 540 250 560 250 {lab=sn}
C {lab_pin.sym} 560 250 0 1 {name=l_MTN_D sig_type=std_logic lab=sn}
N 500 220 480 220 {lab=ib_gm}
C {lab_pin.sym} 480 220 0 0 {name=l_MTN_G sig_type=std_logic lab=ib_gm}
N 540 190 560 190 {lab=stn}
C {lab_pin.sym} 560 190 0 1 {name=l_MTN_S sig_type=std_logic lab=stn}
N 540 220 560 220 {lab=vdd}
C {lab_pin.sym} 560 220 0 1 {name=l_MTN_B sig_type=std_logic lab=vdd}
T {tail 6 uA, W/L 48 keeps Vdsat low at ss} 480 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 220 0 0 {name=RTN
L=11.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 780 190 780 170 {lab=vdd}
C {lab_pin.sym} 780 170 3 0 {name=l_RTN_P sig_type=std_logic lab=vdd}
N 780 250 780 270 {lab=stn}
C {lab_pin.sym} 780 270 1 0 {name=l_RTN_M sig_type=std_logic lab=stn}
N 760 220 740 220 {lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l_RTN_B sig_type=std_logic lab=vss}
T {six units, same drop as the diode} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MBN
W=2
L=16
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
N 1060 190 1080 190 {lab=vbn}
C {lab_pin.sym} 1080 190 0 1 {name=l_MBN_D sig_type=std_logic lab=vbn}
N 1020 220 1000 220 {lab=vbn}
C {lab_pin.sym} 1000 220 0 0 {name=l_MBN_G sig_type=std_logic lab=vbn}
N 1060 250 1080 250 {lab=sbn}
C {lab_pin.sym} 1080 250 0 1 {name=l_MBN_S sig_type=std_logic lab=sbn}
N 1060 220 1080 220 {lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l_MBN_B sig_type=std_logic lab=vss}
T {nmos diode, long L for low sink noise} 1000 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 220 0 0 {name=RBN
L=250
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1300 190 1300 170 {lab=sbn}
C {lab_pin.sym} 1300 170 3 0 {name=l_RBN_P sig_type=std_logic lab=sbn}
N 1300 250 1300 270 {lab=vss}
C {lab_pin.sym} 1300 270 1 0 {name=l_RBN_M sig_type=std_logic lab=vss}
N 1280 220 1260 220 {lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l_RBN_B sig_type=std_logic lab=vss}
T {degeneration, 0.25 V cuts sink flicker} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MBT
W=2
L=16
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
N 1580 190 1600 190 {lab=vbt}
C {lab_pin.sym} 1600 190 0 1 {name=l_MBT_D sig_type=std_logic lab=vbt}
N 1540 220 1520 220 {lab=vbt}
C {lab_pin.sym} 1520 220 0 0 {name=l_MBT_G sig_type=std_logic lab=vbt}
N 1580 250 1600 250 {lab=vss}
C {lab_pin.sym} 1600 250 0 1 {name=l_MBT_S sig_type=std_logic lab=vss}
N 1580 220 1600 220 {lab=vss}
C {lab_pin.sym} 1600 220 0 1 {name=l_MBT_B sig_type=std_logic lab=vss}
T {plain diode for CMFB tail and source bias} 1520 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 220 0 0 {name=M1P
W=80
L=8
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
N 1840 250 1860 250 {lab=xp}
C {lab_pin.sym} 1860 250 0 1 {name=l_M1P_D sig_type=std_logic lab=xp}
N 1800 220 1780 220 {lab=sens}
C {lab_pin.sym} 1780 220 0 0 {name=l_M1P_G sig_type=std_logic lab=sens}
N 1840 190 1860 190 {lab=sp}
C {lab_pin.sym} 1860 190 0 1 {name=l_M1P_S sig_type=std_logic lab=sp}
N 1840 220 1860 220 {lab=sp}
C {lab_pin.sym} 1860 220 0 1 {name=l_M1P_B sig_type=std_logic lab=sp}
T {lvt pair, L=8 for gm*ro and flicker} 1780 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M1N
W=80
L=8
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
N 20 470 40 470 {lab=xn}
C {lab_pin.sym} 40 470 0 1 {name=l_M1N_D sig_type=std_logic lab=xn}
N -20 440 -40 440 {lab=vam}
C {lab_pin.sym} -40 440 0 0 {name=l_M1N_G sig_type=std_logic lab=vam}
N 20 410 40 410 {lab=sn}
C {lab_pin.sym} 40 410 0 1 {name=l_M1N_S sig_type=std_logic lab=sn}
N 20 440 40 440 {lab=sn}
C {lab_pin.sym} 40 440 0 1 {name=l_M1N_B sig_type=std_logic lab=sn}
T {lvt pair, L=8 for gm*ro and flicker} -40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 440 0 0 {name=XR1
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 260 410 260 390 {lab=sp}
C {lab_pin.sym} 260 390 3 0 {name=l_XR1_P sig_type=std_logic lab=sp}
N 260 470 260 490 {lab=rm}
C {lab_pin.sym} 260 490 1 0 {name=l_XR1_M sig_type=std_logic lab=rm}
N 240 440 220 440 {lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l_XR1_B sig_type=std_logic lab=vss}
T {Rs unit 1 of 2} 220 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 440 0 0 {name=XR2
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 520 410 520 390 {lab=rm}
C {lab_pin.sym} 520 390 3 0 {name=l_XR2_P sig_type=std_logic lab=rm}
N 520 470 520 490 {lab=sn}
C {lab_pin.sym} 520 490 1 0 {name=l_XR2_M sig_type=std_logic lab=sn}
N 500 440 480 440 {lab=vss}
C {lab_pin.sym} 480 440 0 0 {name=l_XR2_B sig_type=std_logic lab=vss}
T {Rs unit 2 of 2} 480 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MXP
W=2
L=16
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
N 800 410 820 410 {lab=xp}
C {lab_pin.sym} 820 410 0 1 {name=l_MXP_D sig_type=std_logic lab=xp}
N 760 440 740 440 {lab=vbn}
C {lab_pin.sym} 740 440 0 0 {name=l_MXP_G sig_type=std_logic lab=vbn}
N 800 470 820 470 {lab=sxp}
C {lab_pin.sym} 820 470 0 1 {name=l_MXP_S sig_type=std_logic lab=sxp}
N 800 440 820 440 {lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=l_MXP_B sig_type=std_logic lab=vss}
T {pair sink 1 uA, copy of MBN} 740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 440 0 0 {name=RXP
L=250
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1040 410 1040 390 {lab=sxp}
C {lab_pin.sym} 1040 390 3 0 {name=l_RXP_P sig_type=std_logic lab=sxp}
N 1040 470 1040 490 {lab=vss}
C {lab_pin.sym} 1040 490 1 0 {name=l_RXP_M sig_type=std_logic lab=vss}
N 1020 440 1000 440 {lab=vss}
C {lab_pin.sym} 1000 440 0 0 {name=l_RXP_B sig_type=std_logic lab=vss}
T {sink degeneration, as RBN} 1000 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MXN
W=2
L=16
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
N 1320 410 1340 410 {lab=xn}
C {lab_pin.sym} 1340 410 0 1 {name=l_MXN_D sig_type=std_logic lab=xn}
N 1280 440 1260 440 {lab=vbn}
C {lab_pin.sym} 1260 440 0 0 {name=l_MXN_G sig_type=std_logic lab=vbn}
N 1320 470 1340 470 {lab=sxn}
C {lab_pin.sym} 1340 470 0 1 {name=l_MXN_S sig_type=std_logic lab=sxn}
N 1320 440 1340 440 {lab=vss}
C {lab_pin.sym} 1340 440 0 1 {name=l_MXN_B sig_type=std_logic lab=vss}
T {pair sink 1 uA, copy of MBN} 1260 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 440 0 0 {name=RXN
L=250
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1560 410 1560 390 {lab=sxn}
C {lab_pin.sym} 1560 390 3 0 {name=l_RXN_P sig_type=std_logic lab=sxn}
N 1560 470 1560 490 {lab=vss}
C {lab_pin.sym} 1560 490 1 0 {name=l_RXN_M sig_type=std_logic lab=vss}
N 1540 440 1520 440 {lab=vss}
C {lab_pin.sym} 1520 440 0 0 {name=l_RXN_B sig_type=std_logic lab=vss}
T {sink degeneration, as RBN} 1520 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M2P
W=32
L=16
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
N 1840 410 1860 410 {lab=cp}
C {lab_pin.sym} 1860 410 0 1 {name=l_M2P_D sig_type=std_logic lab=cp}
N 1800 440 1780 440 {lab=xp}
C {lab_pin.sym} 1780 440 0 0 {name=l_M2P_G sig_type=std_logic lab=xp}
N 1840 470 1860 470 {lab=vss}
C {lab_pin.sym} 1860 470 0 1 {name=l_M2P_S sig_type=std_logic lab=vss}
N 1840 440 1860 440 {lab=vss}
C {lab_pin.sym} 1860 440 0 1 {name=l_M2P_B sig_type=std_logic lab=vss}
T {FVF shunt, 2 units, long L for flicker} 1780 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M2N
W=32
L=16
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
N 20 630 40 630 {lab=cn}
C {lab_pin.sym} 40 630 0 1 {name=l_M2N_D sig_type=std_logic lab=cn}
N -20 660 -40 660 {lab=xn}
C {lab_pin.sym} -40 660 0 0 {name=l_M2N_G sig_type=std_logic lab=xn}
N 20 690 40 690 {lab=vss}
C {lab_pin.sym} 40 690 0 1 {name=l_M2N_S sig_type=std_logic lab=vss}
N 20 660 40 660 {lab=vss}
C {lab_pin.sym} 40 660 0 1 {name=l_M2N_B sig_type=std_logic lab=vss}
T {FVF shunt, 2 units, long L for flicker} -40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M3P
W=32
L=16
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
N 280 630 300 630 {lab=cq}
C {lab_pin.sym} 300 630 0 1 {name=l_M3P_D sig_type=std_logic lab=cq}
N 240 660 220 660 {lab=xp}
C {lab_pin.sym} 220 660 0 0 {name=l_M3P_G sig_type=std_logic lab=xp}
N 280 690 300 690 {lab=vss}
C {lab_pin.sym} 300 690 0 1 {name=l_M3P_S sig_type=std_logic lab=vss}
N 280 660 300 660 {lab=vss}
C {lab_pin.sym} 300 660 0 1 {name=l_M3P_B sig_type=std_logic lab=vss}
T {output copy, half of shunt} 220 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M3N
W=32
L=16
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
N 540 630 560 630 {lab=cr}
C {lab_pin.sym} 560 630 0 1 {name=l_M3N_D sig_type=std_logic lab=cr}
N 500 660 480 660 {lab=xn}
C {lab_pin.sym} 480 660 0 0 {name=l_M3N_G sig_type=std_logic lab=xn}
N 540 690 560 690 {lab=vss}
C {lab_pin.sym} 560 690 0 1 {name=l_M3N_S sig_type=std_logic lab=vss}
N 540 660 560 660 {lab=vss}
C {lab_pin.sym} 560 660 0 1 {name=l_M3N_B sig_type=std_logic lab=vss}
T {output copy, half of shunt} 480 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MC2P
W=8
L=1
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
N 800 630 820 630 {lab=sp}
C {lab_pin.sym} 820 630 0 1 {name=l_MC2P_D sig_type=std_logic lab=sp}
N 760 660 740 660 {lab=vbc}
C {lab_pin.sym} 740 660 0 0 {name=l_MC2P_G sig_type=std_logic lab=vbc}
N 800 690 820 690 {lab=cp}
C {lab_pin.sym} 820 690 0 1 {name=l_MC2P_S sig_type=std_logic lab=cp}
N 800 660 820 660 {lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l_MC2P_B sig_type=std_logic lab=vss}
T {shunt cascode, sets M2 Vds equal to M3} 740 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MC2N
W=8
L=1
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
N 1060 630 1080 630 {lab=sn}
C {lab_pin.sym} 1080 630 0 1 {name=l_MC2N_D sig_type=std_logic lab=sn}
N 1020 660 1000 660 {lab=vbc}
C {lab_pin.sym} 1000 660 0 0 {name=l_MC2N_G sig_type=std_logic lab=vbc}
N 1060 690 1080 690 {lab=cn}
C {lab_pin.sym} 1080 690 0 1 {name=l_MC2N_S sig_type=std_logic lab=cn}
N 1060 660 1080 660 {lab=vss}
C {lab_pin.sym} 1080 660 0 1 {name=l_MC2N_B sig_type=std_logic lab=vss}
T {shunt cascode, sets M2 Vds equal to M3} 1000 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MC3P
W=8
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
N 1320 630 1340 630 {lab=iop}
C {lab_pin.sym} 1340 630 0 1 {name=l_MC3P_D sig_type=std_logic lab=iop}
N 1280 660 1260 660 {lab=vbc}
C {lab_pin.sym} 1260 660 0 0 {name=l_MC3P_G sig_type=std_logic lab=vbc}
N 1320 690 1340 690 {lab=cq}
C {lab_pin.sym} 1340 690 0 1 {name=l_MC3P_S sig_type=std_logic lab=cq}
N 1320 660 1340 660 {lab=vss}
C {lab_pin.sym} 1340 660 0 1 {name=l_MC3P_B sig_type=std_logic lab=vss}
T {output cascode} 1260 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MC3N
W=8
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
N 1580 630 1600 630 {lab=ion}
C {lab_pin.sym} 1600 630 0 1 {name=l_MC3N_D sig_type=std_logic lab=ion}
N 1540 660 1520 660 {lab=vbc}
C {lab_pin.sym} 1520 660 0 0 {name=l_MC3N_G sig_type=std_logic lab=vbc}
N 1580 690 1600 690 {lab=cr}
C {lab_pin.sym} 1600 690 0 1 {name=l_MC3N_S sig_type=std_logic lab=cr}
N 1580 660 1600 660 {lab=vss}
C {lab_pin.sym} 1600 660 0 1 {name=l_MC3N_B sig_type=std_logic lab=vss}
T {output cascode} 1520 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MBCD
W=1
L=8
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
N 1840 630 1860 630 {lab=vbc}
C {lab_pin.sym} 1860 630 0 1 {name=l_MBCD_D sig_type=std_logic lab=vbc}
N 1800 660 1780 660 {lab=vbc}
C {lab_pin.sym} 1780 660 0 0 {name=l_MBCD_G sig_type=std_logic lab=vbc}
N 1840 690 1860 690 {lab=vss}
C {lab_pin.sym} 1860 690 0 1 {name=l_MBCD_S sig_type=std_logic lab=vss}
N 1840 660 1860 660 {lab=vss}
C {lab_pin.sym} 1860 660 0 1 {name=l_MBCD_B sig_type=std_logic lab=vss}
T {cascode bias diode, W/L 1/8} 1780 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MBS
W=2
L=16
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
N 20 850 40 850 {lab=vbp}
C {lab_pin.sym} 40 850 0 1 {name=l_MBS_D sig_type=std_logic lab=vbp}
N -20 880 -40 880 {lab=vbt}
C {lab_pin.sym} -40 880 0 0 {name=l_MBS_G sig_type=std_logic lab=vbt}
N 20 910 40 910 {lab=vss}
C {lab_pin.sym} 40 910 0 1 {name=l_MBS_S sig_type=std_logic lab=vss}
N 20 880 40 880 {lab=vss}
C {lab_pin.sym} 40 880 0 1 {name=l_MBS_B sig_type=std_logic lab=vss}
T {1 uA into the source bias diode} -40 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=MBP
W=4
L=16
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
N 280 910 300 910 {lab=vbp}
C {lab_pin.sym} 300 910 0 1 {name=l_MBP_D sig_type=std_logic lab=vbp}
N 240 880 220 880 {lab=vbp}
C {lab_pin.sym} 220 880 0 0 {name=l_MBP_G sig_type=std_logic lab=vbp}
N 280 850 300 850 {lab=vdd}
C {lab_pin.sym} 300 850 0 1 {name=l_MBP_S sig_type=std_logic lab=vdd}
N 280 880 300 880 {lab=vdd}
C {lab_pin.sym} 300 880 0 1 {name=l_MBP_B sig_type=std_logic lab=vdd}
T {source bias diode, unit of MOP} 220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MOP
W=4
L=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 540 910 560 910 {lab=iop}
C {lab_pin.sym} 560 910 0 1 {name=l_MOP_D sig_type=std_logic lab=iop}
N 500 880 480 880 {lab=vbp}
C {lab_pin.sym} 480 880 0 0 {name=l_MOP_G sig_type=std_logic lab=vbp}
N 540 850 560 850 {lab=vdd}
C {lab_pin.sym} 560 850 0 1 {name=l_MOP_S sig_type=std_logic lab=vdd}
N 540 880 560 880 {lab=vdd}
C {lab_pin.sym} 560 880 0 1 {name=l_MOP_B sig_type=std_logic lab=vdd}
T {fixed source 2 uA, long L for noise} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 880 0 0 {name=MON
W=4
L=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 800 910 820 910 {lab=ion}
C {lab_pin.sym} 820 910 0 1 {name=l_MON_D sig_type=std_logic lab=ion}
N 760 880 740 880 {lab=vbp}
C {lab_pin.sym} 740 880 0 0 {name=l_MON_G sig_type=std_logic lab=vbp}
N 800 850 820 850 {lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l_MON_S sig_type=std_logic lab=vdd}
N 800 880 820 880 {lab=vdd}
C {lab_pin.sym} 820 880 0 1 {name=l_MON_B sig_type=std_logic lab=vdd}
T {fixed source 2 uA, long L for noise} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 880 0 0 {name=MKP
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1060 910 1080 910 {lab=iop}
C {lab_pin.sym} 1080 910 0 1 {name=l_MKP_D sig_type=std_logic lab=iop}
N 1020 880 1000 880 {lab=vgp}
C {lab_pin.sym} 1000 880 0 0 {name=l_MKP_G sig_type=std_logic lab=vgp}
N 1060 850 1080 850 {lab=skp}
C {lab_pin.sym} 1080 850 0 1 {name=l_MKP_S sig_type=std_logic lab=skp}
N 1060 880 1080 880 {lab=vdd}
C {lab_pin.sym} 1080 880 0 1 {name=l_MKP_B sig_type=std_logic lab=vdd}
T {CM trim source 0.5 uA, lvt for vgp headroom at ss} 1000 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 880 0 0 {name=RKP
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1300 850 1300 830 {lab=vdd}
C {lab_pin.sym} 1300 830 3 0 {name=l_RKP_P sig_type=std_logic lab=vdd}
N 1300 910 1300 930 {lab=skp}
C {lab_pin.sym} 1300 930 1 0 {name=l_RKP_M sig_type=std_logic lab=skp}
N 1280 880 1260 880 {lab=vss}
C {lab_pin.sym} 1260 880 0 0 {name=l_RKP_B sig_type=std_logic lab=vss}
T {trim degeneration, flicker and loop gain} 1260 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 880 0 0 {name=MKN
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1580 910 1600 910 {lab=ion}
C {lab_pin.sym} 1600 910 0 1 {name=l_MKN_D sig_type=std_logic lab=ion}
N 1540 880 1520 880 {lab=vgp}
C {lab_pin.sym} 1520 880 0 0 {name=l_MKN_G sig_type=std_logic lab=vgp}
N 1580 850 1600 850 {lab=skn}
C {lab_pin.sym} 1600 850 0 1 {name=l_MKN_S sig_type=std_logic lab=skn}
N 1580 880 1600 880 {lab=vdd}
C {lab_pin.sym} 1600 880 0 1 {name=l_MKN_B sig_type=std_logic lab=vdd}
T {CM trim source 0.5 uA, lvt for vgp headroom at ss} 1520 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 880 0 0 {name=RKN
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1820 850 1820 830 {lab=vdd}
C {lab_pin.sym} 1820 830 3 0 {name=l_RKN_P sig_type=std_logic lab=vdd}
N 1820 910 1820 930 {lab=skn}
C {lab_pin.sym} 1820 930 1 0 {name=l_RKN_M sig_type=std_logic lab=skn}
N 1800 880 1780 880 {lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l_RKN_B sig_type=std_logic lab=vss}
T {trim degeneration, flicker and loop gain} 1780 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MCA1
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
N 20 1070 40 1070 {lab=da}
C {lab_pin.sym} 40 1070 0 1 {name=l_MCA1_D sig_type=std_logic lab=da}
N -20 1100 -40 1100 {lab=iop}
C {lab_pin.sym} -40 1100 0 0 {name=l_MCA1_G sig_type=std_logic lab=iop}
N 20 1130 40 1130 {lab=tc}
C {lab_pin.sym} 40 1130 0 1 {name=l_MCA1_S sig_type=std_logic lab=tc}
N 20 1100 40 1100 {lab=vss}
C {lab_pin.sym} 40 1100 0 1 {name=l_MCA1_B sig_type=std_logic lab=vss}
T {CM sense, half A} -40 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MCA2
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
N 280 1070 300 1070 {lab=da}
C {lab_pin.sym} 300 1070 0 1 {name=l_MCA2_D sig_type=std_logic lab=da}
N 240 1100 220 1100 {lab=ion}
C {lab_pin.sym} 220 1100 0 0 {name=l_MCA2_G sig_type=std_logic lab=ion}
N 280 1130 300 1130 {lab=tc}
C {lab_pin.sym} 300 1130 0 1 {name=l_MCA2_S sig_type=std_logic lab=tc}
N 280 1100 300 1100 {lab=vss}
C {lab_pin.sym} 300 1100 0 1 {name=l_MCA2_B sig_type=std_logic lab=vss}
T {CM sense, half A} 220 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MCB1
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
N 540 1070 560 1070 {lab=vgp}
C {lab_pin.sym} 560 1070 0 1 {name=l_MCB1_D sig_type=std_logic lab=vgp}
N 500 1100 480 1100 {lab=vcm}
C {lab_pin.sym} 480 1100 0 0 {name=l_MCB1_G sig_type=std_logic lab=vcm}
N 540 1130 560 1130 {lab=tc}
C {lab_pin.sym} 560 1130 0 1 {name=l_MCB1_S sig_type=std_logic lab=tc}
N 540 1100 560 1100 {lab=vss}
C {lab_pin.sym} 560 1100 0 1 {name=l_MCB1_B sig_type=std_logic lab=vss}
T {CM reference, half B} 480 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MCB2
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
N 800 1070 820 1070 {lab=vgp}
C {lab_pin.sym} 820 1070 0 1 {name=l_MCB2_D sig_type=std_logic lab=vgp}
N 760 1100 740 1100 {lab=vcm}
C {lab_pin.sym} 740 1100 0 0 {name=l_MCB2_G sig_type=std_logic lab=vcm}
N 800 1130 820 1130 {lab=tc}
C {lab_pin.sym} 820 1130 0 1 {name=l_MCB2_S sig_type=std_logic lab=tc}
N 800 1100 820 1100 {lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l_MCB2_B sig_type=std_logic lab=vss}
T {CM reference, half B} 740 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MCT
W=2
L=16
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
N 1060 1070 1080 1070 {lab=tc}
C {lab_pin.sym} 1080 1070 0 1 {name=l_MCT_D sig_type=std_logic lab=tc}
N 1020 1100 1000 1100 {lab=vbt}
C {lab_pin.sym} 1000 1100 0 0 {name=l_MCT_G sig_type=std_logic lab=vbt}
N 1060 1130 1080 1130 {lab=vss}
C {lab_pin.sym} 1080 1130 0 1 {name=l_MCT_S sig_type=std_logic lab=vss}
N 1060 1100 1080 1100 {lab=vss}
C {lab_pin.sym} 1080 1100 0 1 {name=l_MCT_B sig_type=std_logic lab=vss}
T {CMFB tail 1 uA} 1000 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1100 0 0 {name=MDA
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1320 1130 1340 1130 {lab=da}
C {lab_pin.sym} 1340 1130 0 1 {name=l_MDA_D sig_type=std_logic lab=da}
N 1280 1100 1260 1100 {lab=da}
C {lab_pin.sym} 1260 1100 0 0 {name=l_MDA_G sig_type=std_logic lab=da}
N 1320 1070 1340 1070 {lab=sda}
C {lab_pin.sym} 1340 1070 0 1 {name=l_MDA_S sig_type=std_logic lab=sda}
N 1320 1100 1340 1100 {lab=vdd}
C {lab_pin.sym} 1340 1100 0 1 {name=l_MDA_B sig_type=std_logic lab=vdd}
T {CMFB diode load A, as MDB} 1260 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1100 0 0 {name=RDA
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1560 1070 1560 1050 {lab=vdd}
C {lab_pin.sym} 1560 1050 3 0 {name=l_RDA_P sig_type=std_logic lab=vdd}
N 1560 1130 1560 1150 {lab=sda}
C {lab_pin.sym} 1560 1150 1 0 {name=l_RDA_M sig_type=std_logic lab=sda}
N 1540 1100 1520 1100 {lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l_RDA_B sig_type=std_logic lab=vss}
T {as RDB} 1520 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1100 0 0 {name=MDB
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1840 1130 1860 1130 {lab=vgp}
C {lab_pin.sym} 1860 1130 0 1 {name=l_MDB_D sig_type=std_logic lab=vgp}
N 1800 1100 1780 1100 {lab=vgp}
C {lab_pin.sym} 1780 1100 0 0 {name=l_MDB_G sig_type=std_logic lab=vgp}
N 1840 1070 1860 1070 {lab=sdb}
C {lab_pin.sym} 1860 1070 0 1 {name=l_MDB_S sig_type=std_logic lab=sdb}
N 1840 1100 1860 1100 {lab=vdd}
C {lab_pin.sym} 1860 1100 0 1 {name=l_MDB_B sig_type=std_logic lab=vdd}
T {CMFB diode load B, 1:1 to trim sources} 1780 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1320 0 0 {name=RDB
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 1290 0 1270 {lab=vdd}
C {lab_pin.sym} 0 1270 3 0 {name=l_RDB_P sig_type=std_logic lab=vdd}
N 0 1350 0 1370 {lab=sdb}
C {lab_pin.sym} 0 1370 1 0 {name=l_RDB_M sig_type=std_logic lab=sdb}
N -20 1320 -40 1320 {lab=vss}
C {lab_pin.sym} -40 1320 0 0 {name=l_RDB_B sig_type=std_logic lab=vss}
T {as the trim degeneration} -40 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=MIP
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
N 280 1350 300 1350 {lab=pd_b}
C {lab_pin.sym} 300 1350 0 1 {name=l_MIP_D sig_type=std_logic lab=pd_b}
N 240 1320 220 1320 {lab=pd}
C {lab_pin.sym} 220 1320 0 0 {name=l_MIP_G sig_type=std_logic lab=pd}
N 280 1290 300 1290 {lab=vdd}
C {lab_pin.sym} 300 1290 0 1 {name=l_MIP_S sig_type=std_logic lab=vdd}
N 280 1320 300 1320 {lab=vdd}
C {lab_pin.sym} 300 1320 0 1 {name=l_MIP_B sig_type=std_logic lab=vdd}
T {pd inverter} 220 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MIN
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
N 540 1290 560 1290 {lab=pd_b}
C {lab_pin.sym} 560 1290 0 1 {name=l_MIN_D sig_type=std_logic lab=pd_b}
N 500 1320 480 1320 {lab=pd}
C {lab_pin.sym} 480 1320 0 0 {name=l_MIN_G sig_type=std_logic lab=pd}
N 540 1350 560 1350 {lab=vss}
C {lab_pin.sym} 560 1350 0 1 {name=l_MIN_S sig_type=std_logic lab=vss}
N 540 1320 560 1320 {lab=vss}
C {lab_pin.sym} 560 1320 0 1 {name=l_MIN_B sig_type=std_logic lab=vss}
T {pd inverter} 480 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1320 0 0 {name=MSB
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
N 800 1350 820 1350 {lab=ib_gm}
C {lab_pin.sym} 820 1350 0 1 {name=l_MSB_D sig_type=std_logic lab=ib_gm}
N 760 1320 740 1320 {lab=pd_b}
C {lab_pin.sym} 740 1320 0 0 {name=l_MSB_G sig_type=std_logic lab=pd_b}
N 800 1290 820 1290 {lab=vdd}
C {lab_pin.sym} 820 1290 0 1 {name=l_MSB_S sig_type=std_logic lab=vdd}
N 800 1320 820 1320 {lab=vdd}
C {lab_pin.sym} 820 1320 0 1 {name=l_MSB_B sig_type=std_logic lab=vdd}
T {pd pulls pmos bias to vdd} 740 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MSG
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
N 1060 1350 1080 1350 {lab=vgp}
C {lab_pin.sym} 1080 1350 0 1 {name=l_MSG_D sig_type=std_logic lab=vgp}
N 1020 1320 1000 1320 {lab=pd_b}
C {lab_pin.sym} 1000 1320 0 0 {name=l_MSG_G sig_type=std_logic lab=pd_b}
N 1060 1290 1080 1290 {lab=vdd}
C {lab_pin.sym} 1080 1290 0 1 {name=l_MSG_S sig_type=std_logic lab=vdd}
N 1060 1320 1080 1320 {lab=vdd}
C {lab_pin.sym} 1080 1320 0 1 {name=l_MSG_B sig_type=std_logic lab=vdd}
T {pd pulls trim sources off} 1000 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=MSP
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
N 1320 1350 1340 1350 {lab=vbp}
C {lab_pin.sym} 1340 1350 0 1 {name=l_MSP_D sig_type=std_logic lab=vbp}
N 1280 1320 1260 1320 {lab=pd_b}
C {lab_pin.sym} 1260 1320 0 0 {name=l_MSP_G sig_type=std_logic lab=pd_b}
N 1320 1290 1340 1290 {lab=vdd}
C {lab_pin.sym} 1340 1290 0 1 {name=l_MSP_S sig_type=std_logic lab=vdd}
N 1320 1320 1340 1320 {lab=vdd}
C {lab_pin.sym} 1340 1320 0 1 {name=l_MSP_B sig_type=std_logic lab=vdd}
T {pd pulls fixed sources off} 1260 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MSN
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
N 1580 1290 1600 1290 {lab=vbn}
C {lab_pin.sym} 1600 1290 0 1 {name=l_MSN_D sig_type=std_logic lab=vbn}
N 1540 1320 1520 1320 {lab=pd}
C {lab_pin.sym} 1520 1320 0 0 {name=l_MSN_G sig_type=std_logic lab=pd}
N 1580 1350 1600 1350 {lab=vss}
C {lab_pin.sym} 1600 1350 0 1 {name=l_MSN_S sig_type=std_logic lab=vss}
N 1580 1320 1600 1320 {lab=vss}
C {lab_pin.sym} 1600 1320 0 1 {name=l_MSN_B sig_type=std_logic lab=vss}
T {pd pulls nmos bias to vss} 1520 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1320 0 0 {name=MST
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
N 1840 1290 1860 1290 {lab=vbt}
C {lab_pin.sym} 1860 1290 0 1 {name=l_MST_D sig_type=std_logic lab=vbt}
N 1800 1320 1780 1320 {lab=pd}
C {lab_pin.sym} 1780 1320 0 0 {name=l_MST_G sig_type=std_logic lab=pd}
N 1840 1350 1860 1350 {lab=vss}
C {lab_pin.sym} 1860 1350 0 1 {name=l_MST_S sig_type=std_logic lab=vss}
N 1840 1320 1860 1320 {lab=vss}
C {lab_pin.sym} 1860 1320 0 1 {name=l_MST_B sig_type=std_logic lab=vss}
T {pd pulls tail bias to vss} 1780 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MSXP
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
N 20 1510 40 1510 {lab=xp}
C {lab_pin.sym} 40 1510 0 1 {name=l_MSXP_D sig_type=std_logic lab=xp}
N -20 1540 -40 1540 {lab=pd}
C {lab_pin.sym} -40 1540 0 0 {name=l_MSXP_G sig_type=std_logic lab=pd}
N 20 1570 40 1570 {lab=vss}
C {lab_pin.sym} 40 1570 0 1 {name=l_MSXP_S sig_type=std_logic lab=vss}
N 20 1540 40 1540 {lab=vss}
C {lab_pin.sym} 40 1540 0 1 {name=l_MSXP_B sig_type=std_logic lab=vss}
T {pd turns shunt and copy off} -40 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=MSXN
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
N 280 1510 300 1510 {lab=xn}
C {lab_pin.sym} 300 1510 0 1 {name=l_MSXN_D sig_type=std_logic lab=xn}
N 240 1540 220 1540 {lab=pd}
C {lab_pin.sym} 220 1540 0 0 {name=l_MSXN_G sig_type=std_logic lab=pd}
N 280 1570 300 1570 {lab=vss}
C {lab_pin.sym} 300 1570 0 1 {name=l_MSXN_S sig_type=std_logic lab=vss}
N 280 1540 300 1540 {lab=vss}
C {lab_pin.sym} 300 1540 0 1 {name=l_MSXN_B sig_type=std_logic lab=vss}
T {pd turns shunt and copy off} 220 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=MSC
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
N 540 1510 560 1510 {lab=vbc}
C {lab_pin.sym} 560 1510 0 1 {name=l_MSC_D sig_type=std_logic lab=vbc}
N 500 1540 480 1540 {lab=pd}
C {lab_pin.sym} 480 1540 0 0 {name=l_MSC_G sig_type=std_logic lab=pd}
N 540 1570 560 1570 {lab=vss}
C {lab_pin.sym} 560 1570 0 1 {name=l_MSC_S sig_type=std_logic lab=vss}
N 540 1540 560 1540 {lab=vss}
C {lab_pin.sym} 560 1540 0 1 {name=l_MSC_B sig_type=std_logic lab=vss}
T {pd pulls cascode bias to vss} 480 1610 0 0 0.15 0.15 {}
C {capa.sym} 780 1540 0 0 {name=cwire_sens
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 780 1510 780 1490 {lab=sens}
C {lab_pin.sym} 780 1490 3 0 {name=l_cwire_sens_p sig_type=std_logic lab=sens}
N 780 1570 780 1590 {lab=vss}
C {lab_pin.sym} 780 1590 1 0 {name=l_cwire_sens_m sig_type=std_logic lab=vss}
T {wire load estimate} 740 1610 0 0 0.15 0.15 {}
C {capa.sym} 1040 1540 0 0 {name=cwire_vam
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1040 1510 1040 1490 {lab=vam}
C {lab_pin.sym} 1040 1490 3 0 {name=l_cwire_vam_p sig_type=std_logic lab=vam}
N 1040 1570 1040 1590 {lab=vss}
C {lab_pin.sym} 1040 1590 1 0 {name=l_cwire_vam_m sig_type=std_logic lab=vss}
T {wire load estimate} 1000 1610 0 0 0.15 0.15 {}
C {capa.sym} 1300 1540 0 0 {name=cwire_iop
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1300 1510 1300 1490 {lab=iop}
C {lab_pin.sym} 1300 1490 3 0 {name=l_cwire_iop_p sig_type=std_logic lab=iop}
N 1300 1570 1300 1590 {lab=vss}
C {lab_pin.sym} 1300 1590 1 0 {name=l_cwire_iop_m sig_type=std_logic lab=vss}
T {wire load estimate} 1260 1610 0 0 0.15 0.15 {}
C {capa.sym} 1560 1540 0 0 {name=cwire_ion
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1560 1510 1560 1490 {lab=ion}
C {lab_pin.sym} 1560 1490 3 0 {name=l_cwire_ion_p sig_type=std_logic lab=ion}
N 1560 1570 1560 1590 {lab=vss}
C {lab_pin.sym} 1560 1590 1 0 {name=l_cwire_ion_m sig_type=std_logic lab=vss}
T {wire load estimate} 1520 1610 0 0 0.15 0.15 {}
C {capa.sym} 1820 1540 0 0 {name=cwire_vgp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1820 1510 1820 1490 {lab=vgp}
C {lab_pin.sym} 1820 1490 3 0 {name=l_cwire_vgp_p sig_type=std_logic lab=vgp}
N 1820 1570 1820 1590 {lab=vss}
C {lab_pin.sym} 1820 1590 1 0 {name=l_cwire_vgp_m sig_type=std_logic lab=vss}
T {wire load estimate} 1780 1610 0 0 0.15 0.15 {}
C {capa.sym} 0 1760 0 0 {name=cwire_ib_gm
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 0 1730 0 1710 {lab=ib_gm}
C {lab_pin.sym} 0 1710 3 0 {name=l_cwire_ib_gm_p sig_type=std_logic lab=ib_gm}
N 0 1790 0 1810 {lab=vss}
C {lab_pin.sym} 0 1810 1 0 {name=l_cwire_ib_gm_m sig_type=std_logic lab=vss}
T {wire load estimate} -40 1830 0 0 0.15 0.15 {}
C {capa.sym} 260 1760 0 0 {name=cwire_vcm
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 260 1730 260 1710 {lab=vcm}
C {lab_pin.sym} 260 1710 3 0 {name=l_cwire_vcm_p sig_type=std_logic lab=vcm}
N 260 1790 260 1810 {lab=vss}
C {lab_pin.sym} 260 1810 1 0 {name=l_cwire_vcm_m sig_type=std_logic lab=vss}
T {wire load estimate} 220 1830 0 0 0.15 0.15 {}
C {capa.sym} 520 1760 0 0 {name=cwire_vbn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 520 1730 520 1710 {lab=vbn}
C {lab_pin.sym} 520 1710 3 0 {name=l_cwire_vbn_p sig_type=std_logic lab=vbn}
N 520 1790 520 1810 {lab=vss}
C {lab_pin.sym} 520 1810 1 0 {name=l_cwire_vbn_m sig_type=std_logic lab=vss}
T {wire load estimate} 480 1830 0 0 0.15 0.15 {}
C {capa.sym} 780 1760 0 0 {name=cwire_vbt
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 780 1730 780 1710 {lab=vbt}
C {lab_pin.sym} 780 1710 3 0 {name=l_cwire_vbt_p sig_type=std_logic lab=vbt}
N 780 1790 780 1810 {lab=vss}
C {lab_pin.sym} 780 1810 1 0 {name=l_cwire_vbt_m sig_type=std_logic lab=vss}
T {wire load estimate} 740 1830 0 0 0.15 0.15 {}
C {capa.sym} 1040 1760 0 0 {name=cwire_vbp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1040 1730 1040 1710 {lab=vbp}
C {lab_pin.sym} 1040 1710 3 0 {name=l_cwire_vbp_p sig_type=std_logic lab=vbp}
N 1040 1790 1040 1810 {lab=vss}
C {lab_pin.sym} 1040 1810 1 0 {name=l_cwire_vbp_m sig_type=std_logic lab=vss}
T {wire load estimate} 1000 1830 0 0 0.15 0.15 {}
C {capa.sym} 1300 1760 0 0 {name=cwire_vbc
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1300 1730 1300 1710 {lab=vbc}
C {lab_pin.sym} 1300 1710 3 0 {name=l_cwire_vbc_p sig_type=std_logic lab=vbc}
N 1300 1790 1300 1810 {lab=vss}
C {lab_pin.sym} 1300 1810 1 0 {name=l_cwire_vbc_m sig_type=std_logic lab=vss}
T {wire load estimate} 1260 1830 0 0 0.15 0.15 {}
C {capa.sym} 1560 1760 0 0 {name=cwire_xp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1560 1730 1560 1710 {lab=xp}
C {lab_pin.sym} 1560 1710 3 0 {name=l_cwire_xp_p sig_type=std_logic lab=xp}
N 1560 1790 1560 1810 {lab=vss}
C {lab_pin.sym} 1560 1810 1 0 {name=l_cwire_xp_m sig_type=std_logic lab=vss}
T {wire load estimate} 1520 1830 0 0 0.15 0.15 {}
C {capa.sym} 1820 1760 0 0 {name=cwire_xn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1820 1730 1820 1710 {lab=xn}
C {lab_pin.sym} 1820 1710 3 0 {name=l_cwire_xn_p sig_type=std_logic lab=xn}
N 1820 1790 1820 1810 {lab=vss}
C {lab_pin.sym} 1820 1810 1 0 {name=l_cwire_xn_m sig_type=std_logic lab=vss}
T {wire load estimate} 1780 1830 0 0 0.15 0.15 {}
