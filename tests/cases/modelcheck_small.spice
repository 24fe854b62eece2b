* Leaf netlist for the size-check tests
.subckt small vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=80 nf=4 ad=1 as=1 pd=1 ps=1 mult=2 m=2
XM3 out in vss vss sky130_fd_pr__nfet_01v8
+ L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XR1 out mid vss sky130_fd_pr__res_high_po_0p35 L=25 mult=1 m=1
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=10 L=12 MF=1 m=1
XINV in vss vss vdd vdd inb sky130_fd_sc_hd__inv_1
xown in out other_cell
cwire_out out vss 5f m=1
.ends
