model_expbias: sensor current at every index, wake-up and open-sensor level
* ============================================================================
* model_expbias.spice Model parameters of expbias with its loads
* ============================================================================
* Filled by scripts/model_bench.py, which puts the corner's models and the
* cells ahead of these lines.

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* pd falls at 10 us with index 21. From 70 us each index from 0 to 59 gets
* 50 us, the first 2 us of them in power-down, and from 3070 us the sensor
* is open at index 59. A DC sweep of the index needed ngspice's transient
* fallback at some points at ss, and without the power-down between indices
* the low range had not settled to 1 % after 20 us.
.param tpd    = 10u
.param tscan  = 70u
.param dwell  = 50u
.param tpulse = 2u
.param topen  = {tscan + 60 * dwell}
.param vwin   = 0.65

* ---------------------------------------------------------------------------
* Supplies and base current
* ---------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vload     vddl    0       {vdd}
vbench    vddb    0       {vdd}
ibase     vddb    ibias   60n
rbase     vddb    ibias   10g

* ---------------------------------------------------------------------------
* pd and index through kit buffers
* ---------------------------------------------------------------------------
bpdin     pdin    0       v = (time < tpd || (time > tscan && time < topen && time - tscan - dwell * floor((time - tscan) / dwell) < tpulse)) ? {vdd} : 0
bsweep    sweep   0       v = time < tscan ? 21 : (time < topen ? floor((time - tscan) / dwell) : 60)
bindex    index   0       v = min(59, floor(v(sweep) + 0.5))
bfine     fine    0       v = v(index) - 14 * min(floor(v(index) / 14), 2)
bcoarse   coarse  0       v = min(floor(v(index) / 14), 2)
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
xbufpd    pdin    0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut      vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+         ib_dac ib_gm ib_amp expbias

* ---------------------------------------------------------------------------
* Sensor, gm input gate and receiving diodes
* ---------------------------------------------------------------------------
* The sensor's resistance follows the index so that sens stays near vwin,
* where the calibrated channel holds it, and 1 pF lets it settle within each
* index.
vir       sens    sensor  0
bsensor   sensor  0       i = v(sweep) < 59.5 ? v(sensor) * 60n * pow(5, v(coarse)) * pow(1.121, v(fine)) / vwin : v(sensor) * 1e-12
csens     sensor  0       1p
xgate     vddl sensor vddl vddl sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmdac     ld_dac  ib_dac  0
vmgm      ld_gm   ib_gm   0
vmamp     ld_amp  ib_amp  0
xldac     ld_dac ld_dac vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm      ld_gm  ld_gm  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp     ld_amp ld_amp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copies of the parameters that the control block reads
vtpd      tpdval   0      {tpd}
vtscan    tscanval 0      {tscan}
vdwell    dwellval 0      {dwell}
vtopen    topenval 0      {topen}

.option reltol=1e-4 abstol=1e-13 method=gear

.control
set num_threads=1
save i(vir) v(sensor) i(vmgm) i(vmamp) v(tpdval) v(tscanval) v(dwellval) v(topenval)
tran 100n 3090u
let t_pd = v(tpdval)[0]
let t_scan = v(tscanval)[0]
let t_dwell = v(dwellval)[0]
let t_open = v(topenval)[0]

* ---------------------------------------------------------------------------
* Wake-up at index 21
* ---------------------------------------------------------------------------
* Last time each current lies 1 % from its settled value
let t_a = t_scan - 5u
meas tran ir21 avg i(vir) from=$&t_a to=$&t_scan
meas tran igm avg i(vmgm) from=$&t_a to=$&t_scan
meas tran iamp avg i(vmamp) from=$&t_a to=$&t_scan
let irerr = abs(i(vir) / ir21 - 1)
meas tran tbias when irerr=0.01 fall=last from=$&t_pd to=$&t_scan
let gmerr = abs(i(vmgm) / igm - 1)
meas tran tgm when gmerr=0.01 fall=last from=$&t_pd to=$&t_scan
let amperr = abs(i(vmamp) / iamp - 1)
meas tran tamp when amperr=0.01 fall=last from=$&t_pd to=$&t_scan
let bias_settle_us = (tbias - t_pd) * 1e6
let sink_settle_us = (tgm - t_pd) * 1e6
if tamp gt tgm
  let sink_settle_us = (tamp - t_pd) * 1e6
end
echo "bias_settle_us = $&bias_settle_us"
echo "sink_settle_us = $&sink_settle_us"

* ---------------------------------------------------------------------------
* Sensor current over the last 3 us of each index, then the open sensor
* ---------------------------------------------------------------------------
let index = 0
while index lt 60
  let t_b = t_scan + (index + 1) * t_dwell
  let t_a = t_b - 3u
  meas tran current avg i(vir) from=$&t_a to=$&t_b
  meas tran level avg v(sensor) from=$&t_a to=$&t_b
  echo "ir_index $&index $&current $&level"
  let index = index + 1
end
let t_a = t_open + 15u
let t_b = t_open + 20u
meas tran vopen avg v(sensor) from=$&t_a to=$&t_b
echo "open_v = $&vopen"
quit
.endc

.end
