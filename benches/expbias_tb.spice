expbias_tb: expbias start-up, index step, bias sinks and power-down current
* ============================================================================
* expbias_tb.spice    Transient bench of expbias with its loads
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/expbias.spice
.param vdd = 1.8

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
* pd falls at 10 us.  The index steps by one at 150 us.
vpdin     pdin    0       pwl(0 {vdd} 10u {vdd} 10.002u 0)
vindex    index   0       pwl(0 21 150u 21 150.002u 22)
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
xbufpd    pdin    0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut      vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+         ib_dac ib_gm ib_amp expbias

* ---------------------------------------------------------------------------
* Sensor, gm input gate and receiving diodes
* ---------------------------------------------------------------------------
vir       sens    sensor  0
rsens     sensor  0       1meg
csens     sensor  0       5p
xgate     vddl sensor vddl vddl sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmdac     ld_dac  ib_dac  0
vmgm      ld_gm   ib_gm   0
vmamp     ld_amp  ib_amp  0
xldac     ld_dac ld_dac vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm      ld_gm  ld_gm  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp     ld_amp ld_amp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option reltol=1e-4 abstol=1e-13 method=gear

.control
set num_threads=1
save i(vsupply) i(vir) v(sensor) i(vmdac) i(vmgm) i(vmamp)

* ---------------------------------------------------------------------------
* Index 21 at 1 MOhm, then one step up
* ---------------------------------------------------------------------------
tran 20n 200u
meas tran ipd avg i(vsupply) from=5u to=10u
meas tran iact avg i(vsupply) from=140u to=150u
meas tran ir21 avg i(vir) from=140u to=150u
meas tran ir22 avg i(vir) from=190u to=200u
meas tran idac avg i(vmdac) from=140u to=150u
meas tran igm avg i(vmgm) from=140u to=150u
meas tran iamp avg i(vmamp) from=140u to=150u

* Last time each current lies more than 1 % from its settled value
let irerr = abs(i(vir) / ir21 - 1)
meas tran tpd21 when irerr=0.01 fall=last from=10u to=150u
let daccerr = abs(i(vmdac) / idac - 1)
meas tran tdac when daccerr=0.01 fall=last from=10u to=150u
let gmerr = abs(i(vmgm) / igm - 1)
meas tran tgm when gmerr=0.01 fall=last from=10u to=150u
let amperr = abs(i(vmamp) / iamp - 1)
meas tran tamp when amperr=0.01 fall=last from=10u to=150u
let steperr = abs(i(vir) / ir22 - 1)
meas tran tstep when steperr=0.01 fall=last from=150u to=200u

let ipd_ua = -ipd * 1e6
let iactive_ua = -iact * 1e6
let ir21_ua = ir21 * 1e6
let step_ratio = ir22 / ir21
let ib_dac_ua = idac * 1e6
let ib_gm_ua = igm * 1e6
let ib_amp_ua = iamp * 1e6
let settle21_us = (tpd21 - 10u) * 1e6
let sinks = vector(3)
let sinks[0] = tdac
let sinks[1] = tgm
let sinks[2] = tamp
let settle_sinks_us = (vecmax(sinks) - 10u) * 1e6
let settle_step_us = (tstep - 150u) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "iactive_ua = $&iactive_ua"
echo "ir21_ua = $&ir21_ua"
echo "step_ratio = $&step_ratio"
echo "settle21_us = $&settle21_us"
echo "settle_sinks_us = $&settle_sinks_us"
echo "settle_step_us = $&settle_step_us"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_amp_ua = $&ib_amp_ua"

* ---------------------------------------------------------------------------
* Index 0 at 10 MOhm
* ---------------------------------------------------------------------------
alter vindex pwl = [ 0 0 1 0 ]
alter rsens = 10meg
tran 20n 150u
meas tran ir0 avg i(vir) from=140u to=150u
let irerr = abs(i(vir) / ir0 - 1)
meas tran tpd0 when irerr=0.01 fall=last from=10u to=150u
let ir0_na = ir0 * 1e9
let settle0_us = (tpd0 - 10u) * 1e6
echo "ir0_na = $&ir0_na"
echo "settle0_us = $&settle0_us"

* ---------------------------------------------------------------------------
* Index 45 at 60 kOhm
* ---------------------------------------------------------------------------
alter vindex pwl = [ 0 45 1 45 ]
alter rsens = 60k
tran 20n 150u
meas tran ir45 avg i(vir) from=140u to=150u
let irerr = abs(i(vir) / ir45 - 1)
meas tran tpd45 when irerr=0.01 fall=last from=10u to=150u
let ir45_ua = ir45 * 1e6
let settle45_us = (tpd45 - 10u) * 1e6
echo "ir45_ua = $&ir45_ua"
echo "settle45_us = $&settle45_us"
quit
.endc

.end
