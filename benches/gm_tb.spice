gm_tb: gm fed by expbias and dac, loaded by amp and cmp: Gm against 1/Rs, currents, noise
* ============================================================================
* gm_tb.spice         Transconductor between its real neighbours
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd      = 1.8
.param baseline = 0.70
.param rb       = 1meg
.param csens    = 5p
.param span     = 0.125
.param tpd      = 20u
.param tsettle  = 120u
.param tseg     = 30u
.param t0       = {tpd + tsettle}

* Bias index nearest below the baseline at rb, and the DAC code at it
.param index  = {max(0, min(59, floor(ln(baseline / (rb * 60n)) / ln(1.121))))}
.param coarse = {min(floor(index / 14), 2)}
.param fine   = {index - 14 * coarse}
.param code   = {max(0, min(255, floor((baseline - 0.55) / 0.2 * 256 + 0.5)))}

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
vsupply   vdd      0        {vdd}
vgmsup    vdd      vdd_gm   0
vbench    vddb     0        {vdd}
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
rref      refin    vref     100

* ---------------------------------------------------------------------------
* Pins through kit buffers
* ---------------------------------------------------------------------------
vsb6      sb6      0        {coarse > 1.5 ? vdd : 0}
vsb5      sb5      0        {(coarse > 0.5 && coarse < 1.5) ? vdd : 0}
vsb4      sb4      0        {(floor(fine / 16) - 2 * floor(fine / 32)) > 0.5 ? vdd : 0}
vsb3      sb3      0        {(floor(fine / 8) - 2 * floor(fine / 16)) > 0.5 ? vdd : 0}
vsb2      sb2      0        {(floor(fine / 4) - 2 * floor(fine / 8)) > 0.5 ? vdd : 0}
vsb1      sb1      0        {(floor(fine / 2) - 2 * floor(fine / 4)) > 0.5 ? vdd : 0}
vsb0      sb0      0        {(fine - 2 * floor(fine / 2)) > 0.5 ? vdd : 0}
vsd7      sd7      0        {(floor(code / 128) - 2 * floor(code / 256)) > 0.5 ? vdd : 0}
vsd6      sd6      0        {(floor(code / 64) - 2 * floor(code / 128)) > 0.5 ? vdd : 0}
vsd5      sd5      0        {(floor(code / 32) - 2 * floor(code / 64)) > 0.5 ? vdd : 0}
vsd4      sd4      0        {(floor(code / 16) - 2 * floor(code / 32)) > 0.5 ? vdd : 0}
vsd3      sd3      0        {(floor(code / 8) - 2 * floor(code / 16)) > 0.5 ? vdd : 0}
vsd2      sd2      0        {(floor(code / 4) - 2 * floor(code / 8)) > 0.5 ? vdd : 0}
vsd1      sd1      0        {(floor(code / 2) - 2 * floor(code / 4)) > 0.5 ? vdd : 0}
vsd0      sd0      0        {(code - 2 * floor(code / 2)) > 0.5 ? vdd : 0}
vshalf    shalf    0        0
vspd      spd      0        pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
vsg1      sg1      0        0
vsg0      sg0      0        0
vsclk     sclk     0        0

xbufb6    sb6   0 0 vddb vddb b6     sky130_fd_sc_hd__buf_2
xbufb5    sb5   0 0 vddb vddb b5     sky130_fd_sc_hd__buf_2
xbufb4    sb4   0 0 vddb vddb b4     sky130_fd_sc_hd__buf_2
xbufb3    sb3   0 0 vddb vddb b3     sky130_fd_sc_hd__buf_2
xbufb2    sb2   0 0 vddb vddb b2     sky130_fd_sc_hd__buf_2
xbufb1    sb1   0 0 vddb vddb b1     sky130_fd_sc_hd__buf_2
xbufb0    sb0   0 0 vddb vddb b0     sky130_fd_sc_hd__buf_2
xbufd7    sd7   0 0 vddb vddb d7     sky130_fd_sc_hd__buf_2
xbufd6    sd6   0 0 vddb vddb d6     sky130_fd_sc_hd__buf_2
xbufd5    sd5   0 0 vddb vddb d5     sky130_fd_sc_hd__buf_2
xbufd4    sd4   0 0 vddb vddb d4     sky130_fd_sc_hd__buf_2
xbufd3    sd3   0 0 vddb vddb d3     sky130_fd_sc_hd__buf_2
xbufd2    sd2   0 0 vddb vddb d2     sky130_fd_sc_hd__buf_2
xbufd1    sd1   0 0 vddb vddb d1     sky130_fd_sc_hd__buf_2
xbufd0    sd0   0 0 vddb vddb d0     sky130_fd_sc_hd__buf_2
xbufhalf  shalf 0 0 vddb vddb half   sky130_fd_sc_hd__buf_2
xbufpd    spd   0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2
xbufg1    sg1   0 0 vddb vddb g1     sky130_fd_sc_hd__buf_2
xbufg0    sg0   0 0 vddb vddb g0     sky130_fd_sc_hd__buf_2
xbufclk   sclk  0 0 vddb vddb clkc   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------
* The input steps are a voltage in series with Rb, so sens moves by exactly
* the step while IR stays at its code. vsensor is the noise input.
vsensor   sens     sensor_rb dc 0 ac 1
rsensor   sensor_rb sensor_step {rb}
vstep     sensor_step 0     pwl(0 0 {t0} 0 {t0 + 1u} {span}
+                               {t0 + tseg} {span} {t0 + tseg + 1u} {-span}
+                               {t0 + 2 * tseg} {-span} {t0 + 2 * tseg + 1u} {span / 2}
+                               {t0 + 3 * tseg} {span / 2} {t0 + 3 * tseg + 1u} {-span / 2})
csensor   sens     0        {csens}

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
* vprobep and vproben carry gm's output currents into the second stage.
xexpbias  vdd 0 ibias pd b6 b5 b4 b3 b2 b1 b0 sens ib_dac ib_gm ib_amp expbias
xdac      vdd 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 half vam        dac
xgm       vdd_gm 0 sens vam gm_iop gm_ion ib_gm vcm pd                 gm
vprobep   gm_iop   iop      0
vproben   gm_ion   ion      0
xamp      vdd 0 iop ion outp outn g1 g0 ib_amp vcm pd                  amp
xcmp      vdd 0 outp outn clkc q pd                                    cmp
xqload    q     0 0 vdd vdd qbar                                       sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Rs replica
* ---------------------------------------------------------------------------
* Rs is measured on a replica of gm's array (4 strings of 8 kit units) at the
* pair-source level, 0.1 V across. It shares the corner and temperature of
* gm, so Gm·Rs holds gm's own error and that of a drawn Rs against the
* schematic. Under mismatch the replica draws its own units.
vrstop    rstop    0        1.25
vrsbot    rsbot    0        1.15
xrsa1     rsa_1 rstop 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa2     rsa_2 rsa_1 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa3     rsa_3 rsa_2 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa4     rsa_4 rsa_3 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa5     rsa_5 rsa_4 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa6     rsa_6 rsa_5 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa7     rsa_7 rsa_6 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsa8     rsbot rsa_7 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb1     rsb_1 rstop 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb2     rsb_2 rsb_1 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb3     rsb_3 rsb_2 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb4     rsb_4 rsb_3 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb5     rsb_5 rsb_4 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb6     rsb_6 rsb_5 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb7     rsb_7 rsb_6 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsb8     rsbot rsb_7 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc1     rsc_1 rstop 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc2     rsc_2 rsc_1 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc3     rsc_3 rsc_2 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc4     rsc_4 rsc_3 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc5     rsc_5 rsc_4 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc6     rsc_6 rsc_5 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc7     rsc_7 rsc_6 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsc8     rsbot rsc_7 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd1     rsd_1 rstop 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd2     rsd_2 rsd_1 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd3     rsd_3 rsd_2 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd4     rsd_4 rsd_3 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd5     rsd_5 rsd_4 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd6     rsd_6 rsd_5 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd7     rsd_7 rsd_6 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1
xrsd8     rsbot rsd_7 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1

* Copies of the parameters that the control block reads
vtimes    t0val    0        {t0}
vsegment  tsegval  0        {tseg}
vtpdval   tpdval   0        {tpd}
vbaseline baselineval 0     {baseline}

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let rb_set = 0
let t_zero = 0
let t_seg = 0
let t_pd = 0
let t_end = 0
let vdd_level = 0
let t_release = 0
let baseline_v = 0

* ---------------------------------------------------------------------------
* Rb set so that sens sits at vam
* ---------------------------------------------------------------------------
alter @vspd[pwl] = [ 0 0 1 0 ]
save i(vsensor) v(vam) v(vdd) v(t0val) v(tsegval) v(tpdval) v(baselineval)
op
let rb_set = v(vam) / i(vsensor)
let t_zero = v(t0val)
let t_seg = v(tsegval)
let t_pd = v(tpdval)
let t_end = t_zero + 4 * t_seg
let vdd_level = v(vdd)
let baseline_v = v(baselineval)
let t_release = t_pd + 2n
alter rsensor = rb_set
destroy all
alter @vspd[pwl] = [ 0 $&vdd_level $&t_pd $&vdd_level $&t_release 0 ]

* ---------------------------------------------------------------------------
* Release from power-down, then +span, -span, +span/2, -span/2
* ---------------------------------------------------------------------------
save v(sens) v(vam) v(vcm) v(vdd) v(iop) v(ion) v(outp) v(outn) v(xamp.tail)
+    i(vprobep) i(vproben) i(vgmsup) i(vrstop)
tran 50n $&t_end 0 100n

let vin = v(sens) - v(vam)
let iout = i(vprobep) - i(vproben)
let out_low = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let out_high = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let out_margin = out_low
let headroom = v(vdd) - out_high
let vcm_error = abs(v(vcm) - v(vdd) / 2)
let amp_pair_vgs = (v(iop) + v(ion) - abs(v(iop) - v(ion))) / 2 - v(xamp.tail)
let iop_cm = (v(iop) + v(ion)) / 2 - v(vcm)

* Power-down and idle current of gm alone
let t_a = t_pd / 2
meas tran ipd_avg avg i(vgmsup) from=$&t_a to=$&t_pd
let t_a = t_zero - 20u
let t_b = t_zero - 1u
meas tran idd_avg avg i(vgmsup) from=$&t_a to=$&t_b

* Settled levels at the end of each segment
let t_b = t_zero - 1u
meas tran vin0 find vin at=$&t_b
meas tran iout0 find iout at=$&t_b
meas tran irs find i(vrstop) at=$&t_b
meas tran cm0 find iop_cm at=$&t_b
let t_b = t_zero + t_seg - 1u
meas tran vin1 find vin at=$&t_b
meas tran iout1 find iout at=$&t_b
let t_b = t_zero + 2 * t_seg - 1u
meas tran vin2 find vin at=$&t_b
meas tran iout2 find iout at=$&t_b
let t_b = t_zero + 3 * t_seg - 1u
meas tran vin3 find vin at=$&t_b
meas tran iout3 find iout at=$&t_b
let t_b = t_zero + 4 * t_seg - 1u
meas tran vin4 find vin at=$&t_b
meas tran iout4 find iout at=$&t_b

* State over the measured window
let t_a = t_zero - 20u
meas tran vcm_worst max vcm_error from=$&t_a to=$&t_b
meas tran margin_low min out_margin from=$&t_a to=$&t_b
meas tran margin_high min headroom from=$&t_a to=$&t_b
meas tran vgs_worst min amp_pair_vgs from=$&t_a to=$&t_b
meas tran tail_worst min v(xamp.tail) from=$&t_a to=$&t_b

* Gm·Rs from the baseline to each point; the worst is err_pct
let rs = -0.1 / irs
let gmrs1 = (iout1 - iout0) / (vin1 - vin0) * rs
let gmrs2 = (iout2 - iout0) / (vin2 - vin0) * rs
let gmrs3 = (iout3 - iout0) / (vin3 - vin0) * rs
let gmrs4 = (iout4 - iout0) / (vin4 - vin0) * rs
let gm_rs = (iout1 - iout2) / (vin1 - vin2) * rs
let err_pct = abs(gmrs1 - 1)
if abs(gmrs2 - 1) gt err_pct
  let err_pct = abs(gmrs2 - 1)
end
if abs(gmrs3 - 1) gt err_pct
  let err_pct = abs(gmrs3 - 1)
end
if abs(gmrs4 - 1) gt err_pct
  let err_pct = abs(gmrs4 - 1)
end
let err_pct = err_pct * 100

* The sweep holds only around the baseline, with vcm at vdd/2, the outputs
* off the rails and the second stage's input pair conducting
let state_ok = 1
if vcm_worst gt 20m
  let state_ok = 0
end
if margin_low lt 0.15
  let state_ok = 0
end
if margin_high lt 0.15
  let state_ok = 0
end
if vgs_worst lt 0.2
  let state_ok = 0
end
if tail_worst lt 0.05
  let state_ok = 0
end
if abs(vin0) gt 5m
  let state_ok = 0
end

let ipd_ua = ipd_avg * 1e6
let idd_ua = idd_avg * 1e6
let rs_kohm = rs / 1000
let input_mv = vin0 * 1000
let iop_cm_mv = cm0 * 1000
let vcm_error_mv = vcm_worst * 1000
let out_margin_v = margin_low
if margin_high lt out_margin_v
  let out_margin_v = margin_high
end
echo "state_ok = $&state_ok"
echo "baseline_v = $&baseline_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "out_margin_v = $&out_margin_v"
echo "amp_pair_vgs_v = $&vgs_worst"
echo "input_at_baseline_mv = $&input_mv"
echo "ipd_ua = $&ipd_ua"
echo "idd_ua = $&idd_ua"
echo "rs_kohm = $&rs_kohm"
echo "iop_cm_mv = $&iop_cm_mv"
if state_ok gt 0
  echo "gm_rs = $&gm_rs"
  echo "gm_rs_high = $&gmrs1"
  echo "gm_rs_low = $&gmrs2"
  echo "gm_rs_half_high = $&gmrs3"
  echo "gm_rs_half_low = $&gmrs4"
  echo "err_pct = $&err_pct"
end
destroy all

* ---------------------------------------------------------------------------
* Input noise at gain 128
* ---------------------------------------------------------------------------
* Each device's share goes to gm_tb_noise.txt, and scripts/noise_share.py
* sums those of gm and amp. The neighbours' noise is left out of that sum.
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vspd[pwl] = [ 0 0 1 0 ]
alter vsg1 dc = vdd_level
save all
op
let state_noise = 1
if abs(v(vcm) - v(vdd) / 2) gt 20m
  let state_noise = 0
end
if v(outp) lt 0.15
  let state_noise = 0
end
if v(outn) lt 0.15
  let state_noise = 0
end
if v(outp) gt v(vdd) - 0.15
  let state_noise = 0
end
if v(outn) gt v(vdd) - 0.15
  let state_noise = 0
end
if v(xamp.tail) lt 0.05
  let state_noise = 0
end
set noise_state = $&state_noise
noise v(outp, outn) vsensor dec 20 1 100 1
setplot noise2
echo "state_ok = $noise_state" > gm_tb_noise.txt
print all >> gm_tb_noise.txt
quit
.endc

.end
