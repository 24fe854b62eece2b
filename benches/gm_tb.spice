* gm_tb.spice  gm with the amp as load: Gm, linearity, current, noise
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/gm.spice
.include ../build/amp.spice

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vsens   = 0.70
.param vam0    = 0.65
.param vfs8    = 0.125
.param vfs128  = 5m
.param tpd     = 30u
.param tseg    = 40u
.param t1      = {tpd + tseg}
.param t2      = {tpd + 2 * tseg}
.param t3      = {tpd + 3 * tseg}
.param t4      = {tpd + 4 * tseg}

* ------------------------------------------------------------------------------
* Supplies, bias and digital pins
* ------------------------------------------------------------------------------
vsup   vdd   0 {vdd}
vss    vss   0 0
vgm8   vdd   vdd_gm8   0
vgm128 vdd   vdd_gm128 0

vpd    pd_in 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
xbpd   pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
vlow   low   0 0
vhigh  high  0 {vdd}
xbg81  low  vss vss vdd vdd g8_1   sky130_fd_sc_hd__buf_2
xbg80  low  vss vss vdd vdd g8_0   sky130_fd_sc_hd__buf_2
xbg71  high vss vss vdd vdd g128_1 sky130_fd_sc_hd__buf_2
xbg70  low  vss vss vdd vdd g128_0 sky130_fd_sc_hd__buf_2

* expbias sinks, off in power-down
ibgm8   ib_gm8   0 PWL(0 0 {tpd} 0 {tpd + 100n} 1u)
ibam8   ib_amp8  0 PWL(0 0 {tpd} 0 {tpd + 100n} 1u)
ibgm128 ib_gm128 0 PWL(0 0 {tpd} 0 {tpd + 100n} 1u)
ibam128 ib_amp128 0 PWL(0 0 {tpd} 0 {tpd + 100n} 1u)

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* sensor node through 1 MOhm and 5 pF, kept silent in .noise so that the
* figure holds the gm and amp only
vs8    s8_src 0 {vsens}
rs8    s8_src sens8 1meg noisy=0
cs8    sens8 0 5p
vs128  s128_src 0 {vsens} ac 1
rs128  s128_src sens128 1meg noisy=0
cs128  sens128 0 5p

* vam from 0.65 V, then 0, +full scale and -full scale differential input
va8    a8_src 0 PWL(0 {vam0} {tpd + tseg / 2} {vam0} {tpd + tseg / 2 + 1u} {vsens}
+                   {t1} {vsens} {t1 + 1u} {vsens - vfs8} {t2} {vsens - vfs8}
+                   {t2 + 1u} {vsens + vfs8} {t3} {vsens + vfs8} {t3 + 1u} {vam0})
ra8    a8_src vam8 1k
va128  a128_src 0 PWL(0 {vam0} {tpd + tseg / 2} {vam0} {tpd + tseg / 2 + 1u} {vsens}
+                   {t1} {vsens} {t1 + 1u} {vsens - vfs128} {t2} {vsens - vfs128}
+                   {t2 + 1u} {vsens + vfs128} {t3} {vsens + vfs128} {t3 + 1u} {vam0})
ra128  a128_src vam128 1k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xgm8    vdd_gm8 vss sens8 vam8 giop8 gion8 ib_gm8 vcm8 pd gm
vmp8    giop8 iop8 0
vmn8    gion8 ion8 0
xamp8   vdd vss iop8 ion8 outp8 outn8 g8_1 g8_0 ib_amp8 vcm8 pd amp

xgm128  vdd_gm128 vss sens128 vam128 iop128 ion128 ib_gm128 vcm128 pd gm
xamp128 vdd vss iop128 ion128 outp128 outn128 g128_1 g128_0 ib_amp128 vcm128 pd amp

* comparator input gates and wiring on the outputs
xcp8   vss outp8 vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
xcn8   vss outn8 vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
cwp8   outp8 vss 100f
cwn8   outn8 vss 100f
xcp128 vss outp128 vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
xcn128 vss outn128 vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
cwp128 outp128 vss 100f
cwn128 outn128 vss 100f

* Rs replica, two units at the level of the pair sources
vra    ra 0 1.25
vrb    rb 0 1.15
xra    ra rc vss sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrb    rc rb vss sky130_fd_pr__res_high_po_0p35 l=25 mult=1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp8) v(outn8) v(outp128) v(outn128) i(vmp8) i(vmn8) i(vgm8) i(vgm128)
+    v(iop8) v(ion8) v(vcm8) i(vra)
tran 50n 190u 0 100n

* power-down and idle current of gm alone
meas tran ipd_avg   avg i(vgm8) from=20u to=30u
meas tran idd_avg   avg i(vgm8) from=50u to=70u
let ipd_ua = ipd_avg * 1e6
let idd_ua = idd_avg * 1e6
echo "ipd_ua = $&ipd_ua"
echo "idd_ua = $&idd_ua"

* settled values at the end of each segment
let out8   = v(outp8) - v(outn8)
let out128 = v(outp128) - v(outn128)
meas tran vo0   find out8   at=69u
meas tran vop   find out8   at=109u
meas tran von   find out8   at=149u
meas tran io0   find i(vmp8)            at=69u
meas tran iop   find i(vmp8)            at=109u
meas tran ion   find i(vmp8)            at=149u
meas tran jo0   find i(vmn8)            at=69u
meas tran jop   find i(vmn8)            at=109u
meas tran jon   find i(vmn8)            at=149u
meas tran w0    find out128 at=69u
meas tran wp    find out128 at=109u
meas tran wn    find out128 at=149u
meas tran irs   find i(vra)             at=69u
meas tran rip8   pp out8      from=60u to=69u
meas tran rip128 pp out128    from=60u to=69u
meas tran ripcm  pp v(iop8)   from=60u to=69u
meas tran vcm_iop find v(iop8)          at=69u
meas tran vcm_ref find v(vcm8)          at=69u

let rs       = -0.1 / irs
let gm_rs    = ((iop - jop) - (ion - jon)) / 0.25 * rs
let err_pos  = ((vop - vo0) / 0.125 / 8 - 1) * 100
let err_neg  = ((vo0 - von) / 0.125 / 8 - 1) * 100
let err128   = ((wp - wn) / 10m / 128 - 1) * 100
let cm_mv    = (vcm_iop - vcm_ref) * 1000
let rs_kohm  = rs / 1000
echo "rs_kohm = $&rs_kohm"
echo "gm_rs = $&gm_rs"
echo "err_pos_pct = $&err_pos"
echo "err_neg_pct = $&err_neg"
echo "err128_pct = $&err128"
echo "iop_cm_mv = $&cm_mv"
let ripple8_mv   = rip8 * 1000
let ripple128_mv = rip128 * 1000
let ripple_cm_mv = ripcm * 1000
echo "ripple8_mv = $&ripple8_mv"
echo "ripple128_mv = $&ripple128_mv"
echo "ripple_cm_mv = $&ripple_cm_mv"

* noise at gain 128 with zero differential input
delete all
alter @vpd[pwl]     = [ 0 0 1 0 ]
alter @ibgm128[pwl] = [ 0 1u 1 1u ]
alter @ibam128[pwl] = [ 0 1u 1 1u ]
alter @va128[pwl]   = [ 0 0.70 1 0.70 ]
op
noise v(outp128,outn128) vs128 dec 20 1 100
setplot noise2
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
quit
.endc

.end
