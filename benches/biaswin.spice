biaswin: expbias sensor current at the window edges for every index
* ============================================================================
* biaswin.spice       Bias-window sweep of expbias
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/expbias.spice
.param vdd = 1.8

* ---------------------------------------------------------------------------
* Supplies and base current
* ---------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vbench    vddb    0       {vdd}
ibase     vddb    ibias   60n
rbase     vddb    ibias   10g

* ---------------------------------------------------------------------------
* Index to code, through kit buffers
* ---------------------------------------------------------------------------
* The linear index L on vindex gives c = min(L div 14, 2) and f = L - 14c.
vindex    index   0       0
bfine     fine    0       v = floor(v(index) + 0.5) - 14 * min(floor(floor(v(index) + 0.5) / 14), 2)
bcoarse   coarse  0       v = min(floor(floor(v(index) + 0.5) / 14), 2)
bcode6    code6   0       v = v(coarse) > 1.5 ? {vdd} : 0
bcode5    code5   0       v = (v(coarse) > 0.5 && v(coarse) < 1.5) ? {vdd} : 0
bcode4    code4   0       v = (floor(v(fine) / 16) - 2 * floor(v(fine) / 32)) > 0.5 ? {vdd} : 0
bcode3    code3   0       v = (floor(v(fine) / 8)  - 2 * floor(v(fine) / 16)) > 0.5 ? {vdd} : 0
bcode2    code2   0       v = (floor(v(fine) / 4)  - 2 * floor(v(fine) / 8))  > 0.5 ? {vdd} : 0
bcode1    code1   0       v = (floor(v(fine) / 2)  - 2 * floor(v(fine) / 4))  > 0.5 ? {vdd} : 0
bcode0    code0   0       v = (v(fine) - 2 * floor(v(fine) / 2)) > 0.5 ? {vdd} : 0
xbuf6     code6   0 0 vddb vddb bias6  sky130_fd_sc_hd__buf_2
xbuf5     code5   0 0 vddb vddb bias5  sky130_fd_sc_hd__buf_2
xbuf4     code4   0 0 vddb vddb bias4  sky130_fd_sc_hd__buf_2
xbuf3     code3   0 0 vddb vddb bias3  sky130_fd_sc_hd__buf_2
xbuf2     code2   0 0 vddb vddb bias2  sky130_fd_sc_hd__buf_2
xbuf1     code1   0 0 vddb vddb bias1  sky130_fd_sc_hd__buf_2
xbuf0     code0   0 0 vddb vddb bias0  sky130_fd_sc_hd__buf_2
vpdpin    pdin    0       0
xbufpd    pdin    0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* expbias with sens forced, bias sinks into receiving diodes
* ---------------------------------------------------------------------------
vsens     sens    0       0.65
xdut      vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+         ib_dac ib_gm ib_amp expbias
xloaddac  ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadgm   ib_gm  ib_gm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadamp  ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option gmin=1e-15 reltol=1e-5 abstol=1e-14

.control
set num_threads=1
save i(vsens) v(index)
dc vsens 0.58 0.72 0.14 vindex 0 59 1
wrdata biaswin_sweep.data i(vsens) v(index)
quit
.endc

.end
