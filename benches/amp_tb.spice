amp_tb: amp gain, recovery, offset, kickback and currents with gm's output and the comparator
* ============================================================================
* amp_tb.spice        amp transient bench
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/amp.spice
.include ../build/cmp.spice

.param vdd   = 1.8
.param tclk  = 10u
.param tstep = 10n

* A 1 TOhm shunt on every node lets the operating point converge without the
* transient fallback.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14 rshunt=1e12

* ----------------------------------------------------------------------------
* gm output stage and CMFB
* ----------------------------------------------------------------------------
* The output devices, cascodes and CMFB of gm at their own sizes and
* currents, with the input stage replaced by fixed bias.
.subckt gm_output vdd vss iop ion vcm
ibx    vdd vx  2.5u
ibc    vdd vbc 1u
ibn    vdd vbn 1u
xdx    vx  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xdc    vbc vbc vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1 m=1
xdn    vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1 m=1

xmop   iop vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=5 m=5
xmon   ion vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=5 m=5
xm3p   cq  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xm3n   cr  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xmc3p  iop vbc cq  vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1 m=1
xmc3n  ion vbc cr  vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1 m=1

xmca1  da  iop tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmca2  da  ion tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmcb1  vgp vcm tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmcb2  vgp vcm tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmct   tc  vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2
xmda   da  da  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=2 m=2
xmdb   vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=2 m=2
cwp    iop vss 10f
cwn    ion vss 10f
.ends

* ----------------------------------------------------------------------------
* Supplies and digital pins
* ----------------------------------------------------------------------------
* The amp has its own supply, so i(vamp) is the amp alone.
vamp   vdd_amp 0 {vdd}
vsup   vdd     0 {vdd}
vss    vss     0 0

* gain 128 for recovery and kickback, then 8, 32 and 128 for gain and offset,
* then power-down
vsel1  sel1_src 0 PWL(0 {vdd} 120u {vdd} {120u+tstep} 0 200u 0 {200u+tstep} {vdd})
vsel0  sel0_src 0 PWL(0 0 160u 0 {160u+tstep} {vdd} 200u {vdd} {200u+tstep} 0)
vpd    pd_src   0 PWL(0 0 240u 0 {240u+tstep} {vdd})
vclk   clk_src  0 PULSE(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
xbg1   sel1_src vss vss vdd vdd g1  sky130_fd_sc_hd__buf_2
xbg0   sel0_src vss vss vdd vdd g0  sky130_fd_sc_hd__buf_2
xbpd   pd_src   vss vss vdd vdd pd  sky130_fd_sc_hd__buf_2
xbclk  clk_src  vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* expbias stops sinking ib_amp in power-down
ibamp  ib_amp 0 PWL(0 1u 240u 1u {240u+tstep} 0)

* ----------------------------------------------------------------------------
* Input current
* ----------------------------------------------------------------------------
* vin is the voltage at gm's input, and the current into the virtual grounds
* is vin/Rs with Rs as two kit units at the bench temperature. Steps come
* 15 us before a comparator decision, as in the successive approximation.
.param vfs = 125m
vrs    rs_top 0 1
xrs1   rs_top rs_mid vss sky130_fd_pr__res_high_po_0p35 L=25 mult=1 m=1
xrs2   rs_mid 0      vss sky130_fd_pr__res_high_po_0p35 L=25 mult=1 m=1
vin    vin 0 PWL(0 0
+  40u 0      {40u+tstep}  50m      60u  50m      {60u+tstep}  -0.39m
+  80u -0.39m {80u+tstep}  -50m     100u -50m     {100u+tstep} 0.39m
+  120u 0.39m {120u+tstep} {vfs}    135u {vfs}    {135u+tstep} {-vfs}
+  150u {-vfs} {150u+tstep} 0
+  160u 0     {160u+tstep} {vfs/4}  175u {vfs/4}  {175u+tstep} {-vfs/4}
+  190u {-vfs/4} {190u+tstep} 0
+  200u 0     {200u+tstep} {vfs/16} 215u {vfs/16} {215u+tstep} {-vfs/16}
+  230u {-vfs/16} {230u+tstep} 0)
binp   0 iop I = {0.5} * v(vin) * (-i(vrs))
binn   0 ion I = {-0.5} * v(vin) * (-i(vrs))

* ----------------------------------------------------------------------------
* Amp, gm output, comparator and output wiring
* ----------------------------------------------------------------------------
xamp   vdd_amp vss iop ion outp outn g1 g0 ib_amp vcm pd amp
xgm    vdd vss iop ion vcm gm_output
xcmp   vdd vss outp outn clk q pd cmp
cloadp outp 0 200f
cloadn outn 0 200f

.nodeset v(iop)={vdd / 2} v(ion)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}
.nodeset v(xamp.drive_p)={vdd / 2} v(xamp.drive_n)={vdd / 2}
.nodeset v(xamp.stage_p)={vdd - 0.45} v(xamp.stage_n)={vdd - 0.45}
.nodeset v(xamp.tail)=0.37 v(xamp.cmfb)={vdd - 0.65} v(vcm)={vdd / 2}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vin) v(q) v(iop) v(ion) i(vamp) i(vrs)
tran 5n 260u 0 20n

let vdiff = v(outp) - v(outn)

* idle supply current
meas tran iamp_avg avg i(vamp) from=30u to=39u
let iamp_ua = -iamp_avg * 1e6
echo "iamp_ua = $&iamp_ua"

* recovery after 50 mV of overdrive at gain 128, read 15 us after the step
meas tran rec_neg find vdiff at=74.99u
meas tran rec_pos find vdiff at=114.99u
meas tran q_neg find v(q) at=76u
meas tran q_pos find v(q) at=116u
let rec_neg_mv = rec_neg * 1e3
let rec_pos_mv = rec_pos * 1e3
echo "recovery_neg_mv = $&rec_neg_mv"
echo "recovery_pos_mv = $&rec_pos_mv"
echo "recovery_q_neg = $&q_neg"
echo "recovery_q_pos = $&q_pos"

* kickback: the differential output at a decision against just before it
meas tran kick_before find vdiff at=114.99u
meas tran kick_max max vdiff from=115u to=115.1u
meas tran kick_min min vdiff from=115u to=115.1u
let kick_mv = max(abs(kick_max - kick_before), abs(kick_min - kick_before)) * 1e3
echo "kick_diff_mv = $&kick_mv"
meas tran kick_cm_max max v(outp) from=115u to=115.1u
meas tran kick_cm_before find v(outp) at=114.99u
let kick_cm_mv = (kick_cm_max - kick_cm_before) * 1e3
echo "kick_outp_mv = $&kick_cm_mv"

* gain and offset at 8, 32 and 128
meas tran p8 find vdiff at=134u
meas tran n8 find vdiff at=149u
meas tran z8 find vdiff at=159u
meas tran p32 find vdiff at=174u
meas tran n32 find vdiff at=189u
meas tran z32 find vdiff at=199u
meas tran p128 find vdiff at=214u
meas tran n128 find vdiff at=229u
meas tran z128 find vdiff at=239u
meas tran vin8 find v(vin) at=134u
let err8_pct = ((p8 - n8) / (2 * vin8) / 8 - 1) * 100
let err32_pct = ((p32 - n32) / (vin8 / 2) / 32 - 1) * 100
let err128_pct = ((p128 - n128) / (vin8 / 8) / 128 - 1) * 100
let lin8_pct = ((p8 - z8) / (z8 - n8) - 1) * 100
let lin128_pct = ((p128 - z128) / (z128 - n128) - 1) * 100
echo "err_pct_g8 = $&err8_pct"
echo "err_pct_g32 = $&err32_pct"
echo "err_pct_g128 = $&err128_pct"
echo "swing_asym_pct_g8 = $&lin8_pct"
echo "swing_asym_pct_g128 = $&lin128_pct"
let vout_fs_mv = p8 * 1e3
echo "vout_fs_g8_mv = $&vout_fs_mv"
let vos8_uv = z8 / 8 * 1e6
let vos32_uv = z32 / 32 * 1e6
let vos128_uv = z128 / 128 * 1e6
let vos_shift_uv = abs(z8 / 8 - z128 / 128) * 1e6
echo "vos_in_uv_g8 = $&vos8_uv"
echo "vos_in_uv_g32 = $&vos32_uv"
echo "vos_in_uv_g128 = $&vos128_uv"
echo "vos_shift_uv = $&vos_shift_uv"

* power-down
meas tran ipd_avg avg i(vamp) from=250u to=260u
let ipd_na = -ipd_avg * 1e9
echo "ipd_na = $&ipd_na"
meas tran outp_pd find v(outp) at=259u
meas tran outn_pd find v(outn) at=259u
meas tran vcm_pd find v(vcm) at=259u
echo "outp_pd_v = $&outp_pd"
echo "outn_pd_v = $&outn_pd"
echo "vcm_pd_v = $&vcm_pd"
.endc

.end
