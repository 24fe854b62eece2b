biaswin: expbias sensor current at both window edges, every index from pd release
* ============================================================================
* biaswin.spice       Bias-window sweep of expbias in one transient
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
* pd release, then every index in turn
* ---------------------------------------------------------------------------
* pd falls at 5 us and index 0 holds until 150 us. Indices 1 to 13 hold
* 100 us each, because the long x1 mirror settles slowest, and the others
* 50 us. sens sits 60 % of each index at one window edge and the rest at the
* other, alternating, so that each index starts at the edge where the last
* one ended. From 3750 us the top index of each group is held again with
* sens at 0.83 V, to show that its mirror stays saturated there.
vpdin     pdin    0       pwl(0 {vdd} 5u {vdd} 5.002u 0)
vindex    index   0       pwl(0 0 150u 0 150.002u 1 250u 1 250.002u 2 350u 2
+ 350.002u 3 450u 3 450.002u 4 550u 4 550.002u 5 650u 5 650.002u 6 750u 6
+ 750.002u 7 850u 7 850.002u 8 950u 8 950.002u 9 1050u 9 1050.002u 10
+ 1150u 10 1150.002u 11 1250u 11 1250.002u 12 1350u 12 1350.002u 13 1450u 13
+ 1450.002u 14 1500u 14 1500.002u 15 1550u 15 1550.002u 16 1600u 16
+ 1600.002u 17 1650u 17 1650.002u 18 1700u 18 1700.002u 19 1750u 19
+ 1750.002u 20 1800u 20 1800.002u 21 1850u 21 1850.002u 22 1900u 22
+ 1900.002u 23 1950u 23 1950.002u 24 2000u 24 2000.002u 25 2050u 25
+ 2050.002u 26 2100u 26 2100.002u 27 2150u 27 2150.002u 28 2200u 28
+ 2200.002u 29 2250u 29 2250.002u 30 2300u 30 2300.002u 31 2350u 31
+ 2350.002u 32 2400u 32 2400.002u 33 2450u 33 2450.002u 34 2500u 34
+ 2500.002u 35 2550u 35 2550.002u 36 2600u 36 2600.002u 37 2650u 37
+ 2650.002u 38 2700u 38 2700.002u 39 2750u 39 2750.002u 40 2800u 40
+ 2800.002u 41 2850u 41 2850.002u 42 2900u 42 2900.002u 43 2950u 43
+ 2950.002u 44 3000u 44 3000.002u 45 3050u 45 3050.002u 46 3100u 46
+ 3100.002u 47 3150u 47 3150.002u 48 3200u 48 3200.002u 49 3250u 49
+ 3250.002u 50 3300u 50 3300.002u 51 3350u 51 3350.002u 52 3400u 52
+ 3400.002u 53 3450u 53 3450.002u 54 3500u 54 3500.002u 55 3550u 55
+ 3550.002u 56 3600u 56 3600.002u 57 3650u 57 3650.002u 58 3700u 58
+ 3700.002u 59 3750u 59 3750.002u 13 3850u 13 3850.002u 27 3910u 27
+ 3910.002u 43 3970u 43 3970.002u 59 4030u 59)
vsens     sens    0       pwl(0 0.58 100u 0.58 100.002u 0.72 210u 0.72
+ 210.002u 0.58 310u 0.58 310.002u 0.72 410u 0.72 410.002u 0.58 510u 0.58
+ 510.002u 0.72 610u 0.72 610.002u 0.58 710u 0.58 710.002u 0.72 810u 0.72
+ 810.002u 0.58 910u 0.58 910.002u 0.72 1010u 0.72 1010.002u 0.58 1110u 0.58
+ 1110.002u 0.72 1210u 0.72 1210.002u 0.58 1310u 0.58 1310.002u 0.72
+ 1410u 0.72 1410.002u 0.58 1480u 0.58 1480.002u 0.72 1530u 0.72
+ 1530.002u 0.58 1580u 0.58 1580.002u 0.72 1630u 0.72 1630.002u 0.58
+ 1680u 0.58 1680.002u 0.72 1730u 0.72 1730.002u 0.58 1780u 0.58
+ 1780.002u 0.72 1830u 0.72 1830.002u 0.58 1880u 0.58 1880.002u 0.72
+ 1930u 0.72 1930.002u 0.58 1980u 0.58 1980.002u 0.72 2030u 0.72
+ 2030.002u 0.58 2080u 0.58 2080.002u 0.72 2130u 0.72 2130.002u 0.58
+ 2180u 0.58 2180.002u 0.72 2230u 0.72 2230.002u 0.58 2280u 0.58
+ 2280.002u 0.72 2330u 0.72 2330.002u 0.58 2380u 0.58 2380.002u 0.72
+ 2430u 0.72 2430.002u 0.58 2480u 0.58 2480.002u 0.72 2530u 0.72
+ 2530.002u 0.58 2580u 0.58 2580.002u 0.72 2630u 0.72 2630.002u 0.58
+ 2680u 0.58 2680.002u 0.72 2730u 0.72 2730.002u 0.58 2780u 0.58
+ 2780.002u 0.72 2830u 0.72 2830.002u 0.58 2880u 0.58 2880.002u 0.72
+ 2930u 0.72 2930.002u 0.58 2980u 0.58 2980.002u 0.72 3030u 0.72
+ 3030.002u 0.58 3080u 0.58 3080.002u 0.72 3130u 0.72 3130.002u 0.58
+ 3180u 0.58 3180.002u 0.72 3230u 0.72 3230.002u 0.58 3280u 0.58
+ 3280.002u 0.72 3330u 0.72 3330.002u 0.58 3380u 0.58 3380.002u 0.72
+ 3430u 0.72 3430.002u 0.58 3480u 0.58 3480.002u 0.72 3530u 0.72
+ 3530.002u 0.58 3580u 0.58 3580.002u 0.72 3630u 0.72 3630.002u 0.58
+ 3680u 0.58 3680.002u 0.72 3730u 0.72 3730.002u 0.58 3750u 0.58
+ 3750.002u 0.83)

* ---------------------------------------------------------------------------
* Index to code, through kit buffers
* ---------------------------------------------------------------------------
* The linear index L gives c = min(L div 14, 2) and f = L - 14c.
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
* expbias with sens forced, bias sinks into receiving diodes
* ---------------------------------------------------------------------------
xdut      vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+         ib_dac ib_gm ib_amp expbias
xloaddac  ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadgm   ib_gm  ib_gm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadamp  ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option reltol=1e-5 abstol=1e-14 method=gear

.control
set num_threads=1
save i(vsens) v(sens) v(index)
tran 0.5u 4030u
linearize i(vsens) v(sens) v(index)

* Two samples 5 us apart at the end of each edge, on the 0.5 us grid of
* linearize. The script refuses any pair that has not settled.
echo "* index vsens early final" > biaswin_samples.data
let k = 0
let start = 0
while k lt 60
  let length = 50
  if k lt 14
    let length = 100
  end
  if k eq 0
    let length = 150
  end
  let ends = vector(2)
  let ends[0] = start + 0.6 * length
  if k eq 0
    let ends[0] = 100
  end
  let ends[1] = start + length
  let edge = 0
  while edge lt 2
    let last = 2 * ends[edge] - 1
    let first = last - 10
    let vindex = v(index)[last]
    let vedge = v(sens)[last]
    let early = i(vsens)[first]
    let final = i(vsens)[last]
    echo "$&vindex $&vedge $&early $&final" >> biaswin_samples.data
    let edge = edge + 1
  end
  let start = start + length
  let k = k + 1
end

* Top index of each group at 0.83 V
let k = 0
while k lt 4
  let length = 60
  if k eq 0
    let length = 100
  end
  let last = 2 * (start + length) - 1
  let first = last - 10
  let vindex = v(index)[last]
  let vedge = v(sens)[last]
  let early = i(vsens)[first]
  let final = i(vsens)[last]
  echo "$&vindex $&vedge $&early $&final" >> biaswin_samples.data
  let start = start + length
  let k = k + 1
end
quit
.endc

.end
