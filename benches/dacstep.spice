dacstep: dac step at every code, half low
* ============================================================================
* dacstep.spice       DC sweep of every dac code, biased by expbias
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/expbias.spice
.param vdd = 1.8

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vbias     vddx    0       {vdd}
vbench    vddb    0       {vdd}
ibase     vddb    ibias   60n
rbase     vddb    ibias   10g
vrefs     vrefs   0       0.55
rref      vrefs   vref    100

* ---------------------------------------------------------------------------
* Code bits from the swept code, and the fixed pins (half and pd low, bias
* index 21) through kit buffers
* ---------------------------------------------------------------------------
vcode     code    0       0
b7        s7      0       v = (floor(v(code) / 128) - 2 * floor(v(code) / 256)) > 0.5 ? {vdd} : 0
b6        s6      0       v = (floor(v(code) / 64)  - 2 * floor(v(code) / 128)) > 0.5 ? {vdd} : 0
b5        s5      0       v = (floor(v(code) / 32)  - 2 * floor(v(code) / 64))  > 0.5 ? {vdd} : 0
b4        s4      0       v = (floor(v(code) / 16)  - 2 * floor(v(code) / 32))  > 0.5 ? {vdd} : 0
b3        s3      0       v = (floor(v(code) / 8)   - 2 * floor(v(code) / 16))  > 0.5 ? {vdd} : 0
b2        s2      0       v = (floor(v(code) / 4)   - 2 * floor(v(code) / 8))   > 0.5 ? {vdd} : 0
b1        s1      0       v = (floor(v(code) / 2)   - 2 * floor(v(code) / 4))   > 0.5 ? {vdd} : 0
b0        s0      0       v = (v(code) - 2 * floor(v(code) / 2))                > 0.5 ? {vdd} : 0

xbuf7     s7    0 0 vddb vddb d7     sky130_fd_sc_hd__buf_2
xbuf6     s6    0 0 vddb vddb d6     sky130_fd_sc_hd__buf_2
xbuf5     s5    0 0 vddb vddb d5     sky130_fd_sc_hd__buf_2
xbuf4     s4    0 0 vddb vddb d4     sky130_fd_sc_hd__buf_2
xbuf3     s3    0 0 vddb vddb d3     sky130_fd_sc_hd__buf_2
xbuf2     s2    0 0 vddb vddb d2     sky130_fd_sc_hd__buf_2
xbuf1     s1    0 0 vddb vddb d1     sky130_fd_sc_hd__buf_2
xbuf0     s0    0 0 vddb vddb d0     sky130_fd_sc_hd__buf_2
xbuflow   0     0 0 vddb vddb low    sky130_fd_sc_hd__buf_2
xbufhigh  vddb  0 0 vddb vddb high   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* expbias with a 1 MOhm sensor and receiving diodes on its other sinks
* ---------------------------------------------------------------------------
xbias     vddx 0 ibias low low high low low high high high sens
+         ib_dac_x ib_gm ib_amp expbias
rsens     sens    0       1meg
csens     sens    0       5p
vmdac     ib_dac  ib_dac_x 0
xlgm      ib_gm  ib_gm  vddx vddx sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp     ib_amp ib_amp vddx vddx sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Device under test and gm input gate
* ---------------------------------------------------------------------------
xdut      vdd 0 vref ib_dac low d7 d6 d5 d4 d3 d2 d1 d0 low vam dac

vgms      gms     0       1.2
vgmd      gmd     0       0.4
xgate     gmd vam gms gms sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload     vam     0       50f

* ngspice in HSPICE mode solves each point of a DC sweep from scratch. Going
* straight to gmin stepping saves the Newton attempt that fails at most codes.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 noopiter

.control
set num_threads=1
save v(vam) v(xdut.sum) v(vref) i(vmdac)
dc vcode 0 255 1

* VAM at every code for the datasheet
wrdata dacstep_vam.data v(vam)

* ---------------------------------------------------------------------------
* State: bias current from expbias, summing node held at vref
* ---------------------------------------------------------------------------
let ib_dac_ua = vecmin(i(vmdac)) * 1e6
let hold_mv = vecmax(abs(v(xdut.sum) - v(vref))) * 1e3
echo "ib_dac_ua = $&ib_dac_ua"
echo "hold_mv = $&hold_mv"

* ---------------------------------------------------------------------------
* Steps over k = 0 .. 254, half low
* ---------------------------------------------------------------------------
let step = (v(vam)[1,255] - v(vam)[0,254]) * 1e3
let max_step_mv = vecmax(step)
let min_step_mv = vecmin(step)
let span_mv = (v(vam)[255] - v(vam)[0]) * 1e3
let lsb_mv = span_mv / 255
let dnl = abs(step / lsb_mv - 1)
let dnl_max_lsb = vecmax(dnl)

* A sweep whose bias or loop is off prints no step figures, so that its rows
* fail as not measured
let state_ok = (ib_dac_ua gt 0.6) & (ib_dac_ua lt 1.6) & (hold_mv lt 5)
if state_ok
  echo "max_step_mv = $&max_step_mv"
  echo "min_step_mv = $&min_step_mv"
  echo "span_mv = $&span_mv"
  echo "dnl_max_lsb = $&dnl_max_lsb"
else
  echo "state_error = 1"
end
quit
.endc

.end
