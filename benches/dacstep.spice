dacstep: dac step at every code, half low
* ------------------------------------------------------------
* dacstep.spice
* DC sweep of all 256 dac codes through kit buffers
* ------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/dac.spice
.param vdd = 1.8

* ------------------------------------------------------------
* Supplies, reference and bias sink
* ------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  vddb    0       {vdd}
vrefs   vrefs   0       0.55
rref    vrefs   vref    100
iref    vddb    bref    1u
xbref   bref bref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsink  ib_dac bref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Code bits from the swept code, through kit buffers
* ------------------------------------------------------------
vcode   code    0       0
b7      s7      0       v = (floor(v(code) / 128) - 2 * floor(v(code) / 256)) > 0.5 ? {vdd} : 0
b6      s6      0       v = (floor(v(code) / 64)  - 2 * floor(v(code) / 128)) > 0.5 ? {vdd} : 0
b5      s5      0       v = (floor(v(code) / 32)  - 2 * floor(v(code) / 64))  > 0.5 ? {vdd} : 0
b4      s4      0       v = (floor(v(code) / 16)  - 2 * floor(v(code) / 32))  > 0.5 ? {vdd} : 0
b3      s3      0       v = (floor(v(code) / 8)   - 2 * floor(v(code) / 16))  > 0.5 ? {vdd} : 0
b2      s2      0       v = (floor(v(code) / 4)   - 2 * floor(v(code) / 8))   > 0.5 ? {vdd} : 0
b1      s1      0       v = (floor(v(code) / 2)   - 2 * floor(v(code) / 4))   > 0.5 ? {vdd} : 0
b0      s0      0       v = (v(code) - 2 * floor(v(code) / 2))                > 0.5 ? {vdd} : 0
vhalf   shalf   0       0
vpd     spd     0       0

xbuf7   s7    0 0 vddb vddb d7 sky130_fd_sc_hd__buf_2
xbuf6   s6    0 0 vddb vddb d6 sky130_fd_sc_hd__buf_2
xbuf5   s5    0 0 vddb vddb d5 sky130_fd_sc_hd__buf_2
xbuf4   s4    0 0 vddb vddb d4 sky130_fd_sc_hd__buf_2
xbuf3   s3    0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2
xbuf2   s2    0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
xbuf1   s1    0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
xbuf0   s0    0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
xbufh   shalf 0 0 vddb vddb dh sky130_fd_sc_hd__buf_2
xbufp   spd   0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* Device under test and gm input gate
* ------------------------------------------------------------
xdut    vdd 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 dh vam dac

vgms    gms     0       1.2
vgmd    gmd     0       0.4
xgate   gmd vam gms gms sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload   vam     0       50f

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
save v(vam)
dc vcode 0 255 1

* ------------------------------------------------------------
* Steps over k = 0 .. 254, half low
* ------------------------------------------------------------
let step = (v(vam)[1,255] - v(vam)[0,254]) * 1e3
let max_step_mv = vecmax(step)
let min_step_mv = vecmin(step)
let span_mv = (v(vam)[255] - v(vam)[0]) * 1e3
let lsb_mv = span_mv / 255
let dnl = abs(step / lsb_mv - 1)
let dnl_max_lsb = vecmax(dnl)

echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"
echo "span_mv = $&span_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
quit
.endc

.end
