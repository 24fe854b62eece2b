model_dac: dac offset, bit weights, half step and power-down level
* ============================================================================
* model_dac.spice     Model parameters of the dac with its neighbours
* ============================================================================
* Filled by scripts/model_bench.py, which puts the corner's models and the
* cells ahead of these lines.

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* pd falls at 5 us. From 60 us the code takes 0, 1, 2, 4 ... 128 and 255
* with half low, then 0 with half high, 16 us each. pd rises at 236 us.
.param tpd    = 5u
.param tcodes = 60u
.param dwell  = 16u
.param tpdoff = {tcodes + 11 * dwell}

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
* expbias at index 21 with a 1 MOhm sensor, receiving diodes on its other sinks
* ---------------------------------------------------------------------------
xbufhigh  vddb  0 0 vddb vddb high   sky130_fd_sc_hd__buf_2
xbuflow   0     0 0 vddb vddb low    sky130_fd_sc_hd__buf_2
xbias     vddx 0 ibias pd low high low low high high high sens
+         ib_dac_x ib_gm ib_amp expbias
rsens     sens    0       1meg
csens     sens    0       5p
vmdac     ib_dac  ib_dac_x 0
xlgm      ib_gm  ib_gm  vddx vddx sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp     ib_amp ib_amp vddx vddx sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Codes, half and pd through kit buffers
* ---------------------------------------------------------------------------
bslot     slot    0       v = time < tcodes ? 0 : floor((time - tcodes) / dwell)
bcode     code    0       v = v(slot) < 0.5 ? 0 : v(slot) < 8.5 ? pow(2, floor(v(slot) + 0.5) - 1) : v(slot) < 9.5 ? 255 : 0
b7        s7      0       v = (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6)) > 0.5 ? {vdd} : 0
b6        s6      0       v = (floor(v(code) / 64 + 1e-6)  - 2 * floor(v(code) / 128 + 1e-6)) > 0.5 ? {vdd} : 0
b5        s5      0       v = (floor(v(code) / 32 + 1e-6)  - 2 * floor(v(code) / 64 + 1e-6))  > 0.5 ? {vdd} : 0
b4        s4      0       v = (floor(v(code) / 16 + 1e-6)  - 2 * floor(v(code) / 32 + 1e-6))  > 0.5 ? {vdd} : 0
b3        s3      0       v = (floor(v(code) / 8 + 1e-6)   - 2 * floor(v(code) / 16 + 1e-6))  > 0.5 ? {vdd} : 0
b2        s2      0       v = (floor(v(code) / 4 + 1e-6)   - 2 * floor(v(code) / 8 + 1e-6))   > 0.5 ? {vdd} : 0
b1        s1      0       v = (floor(v(code) / 2 + 1e-6)   - 2 * floor(v(code) / 4 + 1e-6))   > 0.5 ? {vdd} : 0
b0        s0      0       v = (floor(v(code) + 1e-6)       - 2 * floor(v(code) / 2 + 1e-6))   > 0.5 ? {vdd} : 0
bhalf     shalf   0       v = (v(slot) > 9.5 && v(slot) < 10.5) ? {vdd} : 0
vpd       spd     0       pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0 {tpdoff} 0 {tpdoff + 2n} {vdd})

xbuf7     s7    0 0 vddb vddb d7     sky130_fd_sc_hd__buf_2
xbuf6     s6    0 0 vddb vddb d6     sky130_fd_sc_hd__buf_2
xbuf5     s5    0 0 vddb vddb d5     sky130_fd_sc_hd__buf_2
xbuf4     s4    0 0 vddb vddb d4     sky130_fd_sc_hd__buf_2
xbuf3     s3    0 0 vddb vddb d3     sky130_fd_sc_hd__buf_2
xbuf2     s2    0 0 vddb vddb d2     sky130_fd_sc_hd__buf_2
xbuf1     s1    0 0 vddb vddb d1     sky130_fd_sc_hd__buf_2
xbuf0     s0    0 0 vddb vddb d0     sky130_fd_sc_hd__buf_2
xbufh     shalf 0 0 vddb vddb dh     sky130_fd_sc_hd__buf_2
xbufp     spd   0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test and gm input gate
* ---------------------------------------------------------------------------
xdut      vdd 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 dh vam dac

vgms      gms     0       1.2
vgmd      gmd     0       0.4
xgate     gmd vam gms gms sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload     vam     0       50f

* Copies of the parameters that the control block reads
vtcodes   tcodesval 0     {tcodes}
vdwell    dwellval  0     {dwell}
vtpdoff   tpdoffval 0     {tpdoff}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vam) v(vref) i(vmdac) v(tcodesval) v(dwellval) v(tpdoffval)
tran 50n 256u
let t_codes = v(tcodesval)[0]
let t_dwell = v(dwellval)[0]
let t_off = v(tpdoffval)[0]

* Bias current from expbias and the reference at the pin
let t_a = t_codes - 4u
meas tran idac avg i(vmdac) from=$&t_a to=$&t_codes
meas tran vr avg v(vref) from=$&t_a to=$&t_codes
let ib_dac_ua = idac * 1e6
echo "ib_dac_ua = $&ib_dac_ua"
echo "vref_v = $&vr"

* Level above vref over the last 2 us of each slot. meas keeps seven digits,
* so the difference is averaged rather than VAM itself.
let above_ref = v(vam) - v(vref)
let slot = 0
while slot lt 11
  let t_b = t_codes + (slot + 1) * t_dwell
  let t_a = t_b - 2u
  meas tran level avg above_ref from=$&t_a to=$&t_b
  echo "vam_slot $&slot $&level"
  let slot = slot + 1
end

let t_a = t_off + 10u
let t_b = t_off + 20u
meas tran vpd avg v(vam) from=$&t_a to=$&t_b
echo "vam_pd_v = $&vpd"
quit
.endc

.end
