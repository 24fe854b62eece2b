dac_tb: dac transfer, settling, supply and power-down current, noise
* ============================================================================
* dac_tb.spice        Transient and noise bench of the dac with its neighbours
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/expbias.spice
.param vdd = 1.8
.param lsb = '0.2 / 256'

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
* The dac alone is on vsupply, so that iactive and ipd are its own currents.
vsupply   vdd     0       {vdd}
vbias     vddx    0       {vdd}
vbench    vddb    0       {vdd}
ibase     vddb    ibias   60n
rbase     vddb    ibias   10g
vrefs     vrefs   0       0.55 ac 1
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
* Code schedule, every 20 us from 40 us
* ---------------------------------------------------------------------------
* 0 us 192, then 0 1 127 128 192 255 with half low and again
* with half high, 280 us 0, 300 us 128, 320 us 0, 340 us 127,
* 360 us 128, 380 us pd high
vdac7   sdac7   0       pwl(0 {vdd} 40u {vdd} 40.002u 0 100u 0
+ 100.002u {vdd} 160u {vdd} 160.002u 0 220u 0
+ 220.002u {vdd} 280u {vdd} 280.002u 0 300u 0
+ 300.002u {vdd} 320u {vdd} 320.002u 0 360u 0
+ 360.002u {vdd})
vdac6   sdac6   0       pwl(0 {vdd} 40u {vdd} 40.002u 0 80u 0
+ 80.002u {vdd} 100u {vdd} 100.002u 0 120u 0
+ 120.002u {vdd} 160u {vdd} 160.002u 0 200u 0
+ 200.002u {vdd} 220u {vdd} 220.002u 0 240u 0
+ 240.002u {vdd} 280u {vdd} 280.002u 0 340u 0
+ 340.002u {vdd} 360u {vdd} 360.002u 0)
vdac5   sdac5   0       pwl(0 0 80u 0 80.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 200u 0 200.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vdac4   sdac4   0       pwl(0 0 80u 0 80.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 200u 0 200.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vdac3   sdac3   0       pwl(0 0 80u 0 80.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 200u 0 200.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vdac2   sdac2   0       pwl(0 0 80u 0 80.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 200u 0 200.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vdac1   sdac1   0       pwl(0 0 80u 0 80.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 200u 0 200.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vdac0   sdac0   0       pwl(0 0 60u 0 60.002u {vdd} 100u {vdd}
+ 100.002u 0 140u 0 140.002u {vdd} 160u {vdd}
+ 160.002u 0 180u 0 180.002u {vdd} 220u {vdd}
+ 220.002u 0 260u 0 260.002u {vdd} 280u {vdd}
+ 280.002u 0 340u 0 340.002u {vdd} 360u {vdd}
+ 360.002u 0)
vhalf   shalf   0       pwl(0 0 160u 0 160.002u {vdd} 280u {vdd}
+ 280.002u 0)
vpd     spd     0       pwl(0 0 380u 0 380.002u {vdd})

xbuf7   sdac7 0 0 vddb vddb d7   sky130_fd_sc_hd__buf_2
xbuf6   sdac6 0 0 vddb vddb d6   sky130_fd_sc_hd__buf_2
xbuf5   sdac5 0 0 vddb vddb d5   sky130_fd_sc_hd__buf_2
xbuf4   sdac4 0 0 vddb vddb d4   sky130_fd_sc_hd__buf_2
xbuf3   sdac3 0 0 vddb vddb d3   sky130_fd_sc_hd__buf_2
xbuf2   sdac2 0 0 vddb vddb d2   sky130_fd_sc_hd__buf_2
xbuf1   sdac1 0 0 vddb vddb d1   sky130_fd_sc_hd__buf_2
xbuf0   sdac0 0 0 vddb vddb d0   sky130_fd_sc_hd__buf_2
xbufh   shalf 0 0 vddb vddb dh   sky130_fd_sc_hd__buf_2
xbufp   spd   0 0 vddb vddb pd   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test and gm input gate
* ---------------------------------------------------------------------------
xdut    vdd 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 dh vam dac

vgms    gms     0       1.2
vgmd    gmd     0       0.4
xgate   gmd vam gms gms sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload   vam     0       50f

.option method=gear reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point at code 192, then noise from 1 Hz to 100 Hz
* ---------------------------------------------------------------------------
* The noise figure is left out when the point that .noise linearises about
* has the wrong bias current or an open loop.
op
let op_ib_dac_ua = i(vmdac) * 1e6
let op_hold_mv = abs(v(xdut.sum) - v(vref)) * 1e3
echo "op_ib_dac_ua = $&op_ib_dac_ua"
echo "op_hold_mv = $&op_hold_mv"
set state_ok = 0
if (op_ib_dac_ua gt 0.6) & (op_ib_dac_ua lt 1.6) & (op_hold_mv lt 5)
  set state_ok = 1
end

noise v(vam) vrefs dec 20 1 100
setplot noise2
let noise_uv = onoise_total * 1e6
if $state_ok = 1
  echo "noise_uv = $&noise_uv"
else
  echo "state_error = 1"
end

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------
save v(vam) i(vsupply) v(vref) i(vmdac)
tran 10n 400u
meas tran iact avg i(vsupply) from=30u to=40u
meas tran idac avg i(vmdac) from=30u to=40u
meas tran v0 avg v(vam) from=58u to=60u
meas tran v1 avg v(vam) from=78u to=80u
meas tran v127 avg v(vam) from=98u to=100u
meas tran v128 avg v(vam) from=118u to=120u
meas tran v192 avg v(vam) from=138u to=140u
meas tran v255 avg v(vam) from=158u to=160u
meas tran h0 avg v(vam) from=178u to=180u
meas tran h1 avg v(vam) from=198u to=200u
meas tran h127 avg v(vam) from=218u to=220u
meas tran h128 avg v(vam) from=238u to=240u
meas tran h192 avg v(vam) from=258u to=260u
meas tran h255 avg v(vam) from=278u to=280u
meas tran vup avg v(vam) from=318u to=320u
meas tran vdown avg v(vam) from=338u to=340u
meas tran vcarry avg v(vam) from=378u to=380u
meas tran ipd avg i(vsupply) from=390u to=400u
meas tran vpd avg v(vam) from=390u to=400u
meas tran vr avg v(vref) from=58u to=60u

* Settling after 0 to 128, 128 to 0 and 127 to 128
let lsb = 0.2 / 256
let errup = abs(v(vam) - vup) / lsb
let errdown = abs(v(vam) - vdown) / lsb
let errcarry = abs(v(vam) - vcarry) / lsb
meas tran eup max errup from=308u to=320u
meas tran edown max errdown from=328u to=340u
meas tran ecarry max errcarry from=368u to=380u
meas tran tup when errup=0.1 fall=last from=300u to=320u
meas tran tdown when errdown=0.1 fall=last from=320u to=340u

let offset_mv = (v0 - vr) * 1e3
let lsb_mv = (v255 - v0) / 255 * 1e3
let span_mv = (v255 - v0) * 1e3
let code1_lsb = (v1 - v0) / lsb
let code127_lsb = (v127 - v0) / lsb
let code128_lsb = (v128 - v0) / lsb
let code192_lsb = (v192 - v0) / lsb
let code255_lsb = (v255 - v0) / lsb
let carry_step_mv = (v128 - v127) * 1e3
let half0_lsb = (h0 - v0) / lsb
let half1_lsb = (h1 - v1) / lsb
let half127_lsb = (h127 - v127) / lsb
let half128_lsb = (h128 - v128) / lsb
let half192_lsb = (h192 - v192) / lsb
let half255_lsb = (h255 - v255) / lsb
let vam0_v = v0
let vam192_v = v192
let vam255_v = v255
let settle_up_us = (tup - 300u) * 1e6
let settle_down_us = (tdown - 320u) * 1e6
let err8_up_lsb = eup
let err8_down_lsb = edown
let err8_carry_lsb = ecarry
let iactive_ua = -iact * 1e6
let ipd_ua = -ipd * 1e6
let vam_pd_v = vpd
let ib_dac_ua = idac * 1e6

echo "ib_dac_ua = $&ib_dac_ua"
echo "vam0_v = $&vam0_v"
echo "vam192_v = $&vam192_v"
echo "vam255_v = $&vam255_v"
echo "offset_mv = $&offset_mv"
echo "lsb_mv = $&lsb_mv"
echo "span_mv = $&span_mv"
echo "code1_lsb = $&code1_lsb"
echo "code127_lsb = $&code127_lsb"
echo "code128_lsb = $&code128_lsb"
echo "code192_lsb = $&code192_lsb"
echo "code255_lsb = $&code255_lsb"
echo "carry_step_mv = $&carry_step_mv"
echo "half0_lsb = $&half0_lsb"
echo "half1_lsb = $&half1_lsb"
echo "half127_lsb = $&half127_lsb"
echo "half128_lsb = $&half128_lsb"
echo "half192_lsb = $&half192_lsb"
echo "half255_lsb = $&half255_lsb"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "err8_up_lsb = $&err8_up_lsb"
echo "err8_down_lsb = $&err8_down_lsb"
echo "err8_carry_lsb = $&err8_carry_lsb"
echo "iactive_ua = $&iactive_ua"
echo "ipd_ua = $&ipd_ua"
echo "vam_pd_v = $&vam_pd_v"
quit
.endc

.end
