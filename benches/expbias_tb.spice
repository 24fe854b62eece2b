expbias_tb: expbias start-up, sensor current, bias sinks and power-down current
* ------------------------------------------------------------
* expbias_tb.spice
* Transient bench of expbias with its loads
* ------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/expbias.spice
.temp 27
.param vsup = 1.8

* ------------------------------------------------------------
* Supplies and base current
* ------------------------------------------------------------
vdd     vdd     0       {vsup}
vload   vddl    0       {vsup}
vbench  vddb    0       {vsup}
iib     vddb    ibias   60n
rib     vddb    ibias   10g

* ------------------------------------------------------------
* pd and code through 1 kOhm
* ------------------------------------------------------------
vpd     dpd     0       pwl(0 {vsup} 10u {vsup} 10.001u 0)
rpd     dpd     pd      1k

vcode   lcode   0       21
bf      fcode   0       v = floor(v(lcode) + 0.5) - 14 * min(floor((floor(v(lcode) + 0.5)) / 14), 2)
bc      ccode   0       v = min(floor((floor(v(lcode) + 0.5)) / 14), 2)
b6      d6      0       v = v(ccode) > 1.5 ? {vsup} : 0
b5      d5      0       v = (v(ccode) > 0.5 && v(ccode) < 1.5) ? {vsup} : 0
b4      d4      0       v = (floor(v(fcode) / 16) - 2 * floor(v(fcode) / 32)) > 0.5 ? {vsup} : 0
b3      d3      0       v = (floor(v(fcode) / 8)  - 2 * floor(v(fcode) / 16)) > 0.5 ? {vsup} : 0
b2      d2      0       v = (floor(v(fcode) / 4)  - 2 * floor(v(fcode) / 8))  > 0.5 ? {vsup} : 0
b1      d1      0       v = (floor(v(fcode) / 2)  - 2 * floor(v(fcode) / 4))  > 0.5 ? {vsup} : 0
b0      d0      0       v = (v(fcode) - 2 * floor(v(fcode) / 2)) > 0.5 ? {vsup} : 0
r6      d6      bias6   1k
r5      d5      bias5   1k
r4      d4      bias4   1k
r3      d3      bias3   1k
r2      d2      bias2   1k
r1      d1      bias1   1k
r0      d0      bias0   1k

* ------------------------------------------------------------
* Device under test
* ------------------------------------------------------------
xdut    vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+       ib_dac ib_gm ib_amp expbias

* ------------------------------------------------------------
* Sensor and gm input gate
* ------------------------------------------------------------
vir     sens    sensor  0
rsens   sensor  0       1meg
csens   sensor  0       5p
xgate   vddl sensor vddl vddl sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Receiving diodes on the bias sinks
vmdac   ld_dac  ib_dac  0
vmgm    ld_gm   ib_gm   0
vmamp   ld_amp  ib_amp  0
xldac   ld_dac ld_dac vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm    ld_gm  ld_gm  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp   ld_amp ld_amp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option reltol=1e-4 abstol=1e-13 method=gear
.save i(vdd) i(vir) v(sensor) i(vmdac) i(vmgm) i(vmamp)

.control
set num_threads=1

* ------------------------------------------------------------
* Index 21 at 1 MOhm
* ------------------------------------------------------------
tran 20n 100u
meas tran ipd avg i(vdd) from=5u to=10u
meas tran iact avg i(vdd) from=90u to=100u
meas tran irf avg i(vir) from=90u to=100u
meas tran vsf avg v(sensor) from=95u to=100u
meas tran idac avg i(vmdac) from=90u to=100u
meas tran igm avg i(vmgm) from=90u to=100u
meas tran iamp avg i(vmamp) from=90u to=100u
let vserr = abs(v(sensor) / vsf - 1)
meas tran tvs when vserr=0.01 fall=last
let irerr = abs(i(vir) / irf - 1)
meas tran tir when irerr=0.01 fall=last
let ipd_ua = -ipd * 1e6
let iactive_ua = -iact * 1e6
let ir_ua = irf * 1e6
let vsens_v = vsf
let ib_dac_ua = idac * 1e6
let ib_gm_ua = igm * 1e6
let ib_amp_ua = iamp * 1e6
let settle_us = (tvs - 10u) * 1e6
let settle_ir_us = (tir - 10u) * 1e6

* ------------------------------------------------------------
* Index 0 at 10 MOhm, slowest bias lines
* ------------------------------------------------------------
alter vcode dc = 0
alter rsens = 10meg
tran 20n 100u
meas tran irf0 avg i(vir) from=90u to=100u
let irerr = abs(i(vir) / irf0 - 1)
meas tran tir0 when irerr=0.01 fall=last
let ir0_ua = irf0 * 1e6
let settle_ir0_us = (tir0 - 10u) * 1e6

* ------------------------------------------------------------
* Index 45 at 60 kOhm
* ------------------------------------------------------------
alter vcode dc = 45
alter rsens = 60k
tran 20n 60u
meas tran irf45 avg i(vir) from=50u to=60u
meas tran vsf45 avg v(sensor) from=50u to=60u
let ir45_ua = irf45 * 1e6
let vsens45_v = vsf45

echo "ir_ua = $&ir_ua"
echo "vsens_v = $&vsens_v"
echo "settle_us = $&settle_us"
echo "settle_ir_us = $&settle_ir_us"
echo "ir0_ua = $&ir0_ua"
echo "settle_ir0_us = $&settle_ir0_us"
echo "ir45_ua = $&ir45_ua"
echo "vsens45_v = $&vsens45_v"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "iactive_ua = $&iactive_ua"
echo "ipd_ua = $&ipd_ua"
quit
.endc

.end
