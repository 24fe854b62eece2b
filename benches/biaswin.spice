biaswin: expbias bias window over Rb at every code
* ------------------------------------------------------------
* biaswin.spice
* Bias window margin of expbias over Rb
* ------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/expbias.spice
.temp 27
.param vsup = 1.8
.param rb   = 1meg

* ------------------------------------------------------------
* Supply, base current, code
* ------------------------------------------------------------
vdd     vdd     0       {vsup}
* The 10 GOhm beside the base current adds about 1 nA. A 100 MOhm from
* vdd would add 13 nA and push index 0 out of the window at 10 MOhm.
iib     vdd     ibias   60n
rib     vdd     ibias   10g

* Linear index L on vcode, decoded to c = min(L div 14, 2) and f = L - 14c
vcode   lcode   0       0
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
vpd     dpd     0       0
rpd     dpd     pd      1k

* ------------------------------------------------------------
* Device under test, sens forced
* ------------------------------------------------------------
vsens   sens    0       0.65
xdut    vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+       ib_dac ib_gm ib_amp expbias

* Receiving diodes on the bias sinks
xldac   ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm    ib_gm  ib_gm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp   ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Cross-check copy with a real sensor
* ------------------------------------------------------------
xchk    vdd 0 ibias2 pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens2
+       ck_dac ck_gm ck_amp expbias
iib2    vdd     ibias2  60n
rib2    vdd     ibias2  10g
rsens2  sens2   0       {rb}
csens2  sens2   0       5p
xckdac  ck_dac ck_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckgm   ck_gm  ck_gm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckamp  ck_amp ck_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option gmin=1e-15 reltol=1e-4 abstol=1e-13
.save i(vsens) v(sens2) v(lcode)

.control
set num_threads=1
dc vsens 0.58 0.72 0.14 vcode 0 59 1

* Current per index at both window edges
let ntot = 60
let ilo = vector(ntot)
let ihi = vector(ntot)
let vck = vector(ntot)
let k = 0
while k < ntot
  let ilo[k] = i(vsens)[2 * k]
  let ihi[k] = i(vsens)[2 * k + 1]
  let vck[k] = v(sens2)[2 * k]
  let k = k + 1
end

* Step ratio at the window centre
let imid = (ilo + ihi) / 2
let ratio = vector(ntot - 1)
let k = 0
while k < ntot - 1
  let ratio[k] = imid[k + 1] / imid[k]
  let k = k + 1
end
let step_min = vecmin(ratio)
let step_max = vecmax(ratio)

* Sensor line per code, I(V) = ilo + slope * (V - 0.58)
let slope = (ihi - ilo) / 0.14
let ioff = ilo - slope * 0.58

* Worst Rb of the best code on a log grid
let npts = 121
let margin = 1
let rb_worst = 0
let j = 0
while j < npts
  let rbj = 60e3 * (10e6 / 60e3) ^ (j / (npts - 1))
  let vs = ioff * rbj / (1 - slope * rbj)
  let dlo = vs - 0.58
  let dhi = 0.72 - vs
  let dist = (dlo + dhi) / 2 - abs(dlo - dhi) / 2
  let best = vecmax(dist)
  if best < margin
    let margin = best
    let rb_worst = rbj
  end
  let j = j + 1
end
let margin_mv = margin * 1000
let rbw_kohm = rb_worst / 1000

* Cross-check at the sensor copy, index 21
let rbchk = 1e6
let vpred = ioff[21] * rbchk / (1 - slope[21] * rbchk)
let check_mv = (vck[21] - vpred) * 1000

let ir0_ua  = imid[0] * 1e6
let ir14_ua = imid[14] * 1e6
let ir28_ua = imid[28] * 1e6
let ir45_ua = imid[45] * 1e6
let ir59_ua = imid[59] * 1e6
echo "margin_mv = $&margin_mv"
echo "rb_worst_kohm = $&rbw_kohm"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "check_mv = $&check_mv"
echo "ir0_ua = $&ir0_ua"
echo "ir14_ua = $&ir14_ua"
echo "ir28_ua = $&ir28_ua"
echo "ir45_ua = $&ir45_ua"
echo "ir59_ua = $&ir59_ua"

* Per-index table
let k = 0
while k < ntot
  let iua = imid[k] * 1e6
  let rk = 0
  if k > 0
    let rk = ratio[k - 1]
  end
  echo "index $&k ir_ua $&iua step $&rk"
  let k = k + 1
end
quit
.endc

.end
