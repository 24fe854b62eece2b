stab: loop gains of every feedback loop of the channel at one gain
* ============================================================================
* stab.spice          Loop gains by double injection
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice
.include $ROOT/build/gm_probe.spice
.include $ROOT/build/amp_probe.spice
.include $ROOT/build/dac_probe.spice
.include $ROOT/build/expbias_probe.spice

.param vdd   = 1.8
.param gain  = 128
.param rb    = 1meg
.param csens = 5p

* ---------------------------------------------------------------------------
* Supplies, base current, reference and sensor
* ---------------------------------------------------------------------------
vsupply   vdd      0        {vdd}
vbench    vddb     0        {vdd}
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
rref      refin    vref     100
vdr       sensor_dr 0       0
.include $ROOT/benches/sensor.spice

* ---------------------------------------------------------------------------
* Codes to pins through kit buffers
* ---------------------------------------------------------------------------
vindex    index    0        0
bfine     fine     0        v = floor(v(index) + 0.5) - 14 * min(floor(floor(v(index) + 0.5) / 14), 2)
bcoarse   coarse   0        v = min(floor(floor(v(index) + 0.5) / 14), 2)
bbias6    sb6      0        v = v(coarse) > 1.5 ? {vdd} : 0
bbias5    sb5      0        v = (v(coarse) > 0.5 && v(coarse) < 1.5) ? {vdd} : 0
bbias4    sb4      0        v = (floor(v(fine) / 16) - 2 * floor(v(fine) / 32)) > 0.5 ? {vdd} : 0
bbias3    sb3      0        v = (floor(v(fine) / 8)  - 2 * floor(v(fine) / 16)) > 0.5 ? {vdd} : 0
bbias2    sb2      0        v = (floor(v(fine) / 4)  - 2 * floor(v(fine) / 8))  > 0.5 ? {vdd} : 0
bbias1    sb1      0        v = (floor(v(fine) / 2)  - 2 * floor(v(fine) / 4))  > 0.5 ? {vdd} : 0
bbias0    sb0      0        v = (v(fine) - 2 * floor(v(fine) / 2)) > 0.5 ? {vdd} : 0
vcode     code     0        192
bdac7     sd7      0        v = (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6)) > 0.5 ? {vdd} : 0
bdac6     sd6      0        v = (floor(v(code) / 64 + 1e-6)  - 2 * floor(v(code) / 128 + 1e-6)) > 0.5 ? {vdd} : 0
bdac5     sd5      0        v = (floor(v(code) / 32 + 1e-6)  - 2 * floor(v(code) / 64 + 1e-6))  > 0.5 ? {vdd} : 0
bdac4     sd4      0        v = (floor(v(code) / 16 + 1e-6)  - 2 * floor(v(code) / 32 + 1e-6))  > 0.5 ? {vdd} : 0
bdac3     sd3      0        v = (floor(v(code) / 8 + 1e-6)   - 2 * floor(v(code) / 16 + 1e-6))  > 0.5 ? {vdd} : 0
bdac2     sd2      0        v = (floor(v(code) / 4 + 1e-6)   - 2 * floor(v(code) / 8 + 1e-6))   > 0.5 ? {vdd} : 0
bdac1     sd1      0        v = (floor(v(code) / 2 + 1e-6)   - 2 * floor(v(code) / 4 + 1e-6))   > 0.5 ? {vdd} : 0
bdac0     sd0      0        v = (floor(v(code) + 1e-6)       - 2 * floor(v(code) / 2 + 1e-6))   > 0.5 ? {vdd} : 0
vgain1    sg1      0        {gain > 100 ? vdd : 0}
vgain0    sg0      0        {(gain > 16 && gain < 100) ? vdd : 0}
vgainvalue gainvalue 0      {gain}
vrbvalue  rbvalue  0        {rb}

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
xbufhalf  0     0 0 vddb vddb half   sky130_fd_sc_hd__buf_2
xbufpd    0     0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2
xbufg1    sg1   0 0 vddb vddb g1     sky130_fd_sc_hd__buf_2
xbufg0    sg0   0 0 vddb vddb g0     sky130_fd_sc_hd__buf_2
xbufclk   0     0 0 vddb vddb clkc   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Blocks, with probe copies where loops are broken
* ---------------------------------------------------------------------------
* Each break has a 0 V source from the driving net to the moved gates and a
* current source into the driving net, for the two injections. Breaks that
* are not being measured stay closed.
xexpbias  vdd 0 ibias pd b6 b5 b4 b3 b2 b1 b0 sens ib_dac ib_gm ib_amp
+         gref gref_gate                                               expbias_probe
xdac      vdd 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 half vam
+         sum sum_gate                                                 dac_probe
xgm       vdd 0 sens vam iop ion ib_gm vcm pd xp xn vgp
+         xp_gate xn_gate vgp_gate                                     gm_probe
xamp      vdd 0 iop ion outp outn g1 g0 ib_amp vcm pd
+         iop_gate ion_gate cm_gate cm_string                          amp_probe
xcmp      vdd 0 outp outn clkc q pd                                    cmp
xqload    q     0 0 vdd vdd qbar                                       sky130_fd_sc_hd__inv_1

vlocalp   xp_gate  xp       dc 0 ac 0
ilocalp   0        xp       dc 0 ac 0
vlocaln   xn_gate  xn       dc 0 ac 0
ilocaln   0        xn       dc 0 ac 0
vcmgm     vgp_gate vgp      dc 0 ac 0
icmgm     0        vgp      dc 0 ac 0
vsignalp  iop_gate iop      dc 0 ac 0
isignalp  0        iop      dc 0 ac 0
vsignaln  ion_gate ion      dc 0 ac 0
isignaln  0        ion      dc 0 ac 0
vcmamp    cm_gate  cm_string dc 0 ac 0
icmamp    0        cm_string dc 0 ac 0
vdacloop  sum_gate sum      dc 0 ac 0
idacloop  0        sum      dc 0 ac 0
vbiasloop gref_gate gref    dc 0 ac 0
ibiasloop 0        gref     dc 0 ac 0

* State of the operating point
bcmgm     cmgm     0        v = (v(iop) + v(ion)) / 2 - v(vcm)
bcmout    cmout    0        v = (v(outp) + v(outn)) / 2 - v(vcm)

.option reltol=1e-4

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let trial = 0
let index = 0
let vsens = 0
let vam192 = 0
let code = 0
let correction = 0
let state_ok = 0
let vcm_error_mv = 0
let cmgm_mv = 0
let cmout_mv = 0
let output_v = 0
save v(sens) v(vam) v(outp) v(outn) v(vcm) v(vdd) v(cmgm) v(cmout) i(vsensor)
+    v(gainvalue) v(rbvalue)

* Bias index from the sensor current at index 0. Each op costs a gmin
* stepping, so the codes are computed rather than searched bit by bit.
alter vindex dc = 0
alter vcode dc = 192
op
let index = floor(ln(0.68 / (i(vsensor) * v(rbvalue))) / ln(1.121))
destroy all
let index = index * (index gt 0)
let index = index - (index - 59) * (index gt 59)

* Moved until the sensor voltage lies inside the DAC span
let trial = 0
while trial lt 4
  alter vindex dc = index
  op
  let vsens = v(sens)
  let vam192 = v(vam)
  destroy all
  let trial = trial + 1
  if vsens gt 0.72
    let index = index - 1
  else
    if vsens lt 0.6
      let index = index + 1
    else
      let trial = 4
    end
  end
end

* DAC code from the span, then one correction from the output
let code = 192 + floor((vsens - vam192) / (0.2 / 256) + 0.5)
let code = code * (code gt 0)
let code = code - (code - 255) * (code gt 255)
alter vcode dc = code
op
let correction = floor((v(outp) - v(outn)) / (v(gainvalue) * 0.2 / 256) + 0.5)
destroy all
let code = code + correction
let code = code * (code gt 0)
let code = code - (code - 255) * (code gt 255)
alter vcode dc = code

* The loops are taken only from the intended state: vcm at vdd/2, the
* transconductor's outputs and the second stage's outputs at vcm, and the
* output inside its linear range
op
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1e3
let cmgm_mv = v(cmgm) * 1e3
let cmout_mv = v(cmout) * 1e3
let output_v = v(outp) - v(outn)
if abs(vcm_error_mv) lt 20 & abs(cmgm_mv) lt 30 & abs(cmout_mv) lt 50 & abs(output_v) lt 0.9
  let state_ok = 1
end
echo "bias_index = $&index"
echo "dac_code = $&code"
echo "vcm_error_mv = $&vcm_error_mv"
echo "cmgm_mv = $&cmgm_mv"
echo "cmout_mv = $&cmout_mv"
echo "output_v = $&output_v"
echo "state_ok = $&state_ok"
if state_ok lt 1
  quit
end
destroy all
save v(xp) v(xp_gate) v(xn) v(xn_gate) v(vgp) v(vgp_gate) v(iop) v(ion)
+    v(iop_gate) v(ion_gate) v(cm_string) v(cm_gate) i(vlocalp) i(vlocaln)
+    i(vcmgm) i(vsignalp) i(vsignaln) i(vcmamp) v(sum) v(sum_gate) i(vdacloop)
+    v(gref) v(gref_gate) i(vbiasloop)

* Loop gain T = (Tv·Ti - 1) / (Tv + Ti + 2) from a voltage and a current
* injection at the same break, written for scripts/phase_margin.py. The
* sensor's noise input carries an AC source of its own, which is off here.
alter @vsensor[acmag] = 0

* Local loop, p side
alter @vlocalp[acmag] = 1
ac dec 40 10 1g
let tv = -v(xp) / v(xp_gate)
set voltage_plot = $curplot
alter @vlocalp[acmag] = 0
alter @ilocalp[acmag] = 1
ac dec 40 10 1g
let ix = -i(vlocalp)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_local_p tloop
alter @ilocalp[acmag] = 0

* Local loop, n side
alter @vlocaln[acmag] = 1
ac dec 40 10 1g
let tv = -v(xn) / v(xn_gate)
set voltage_plot = $curplot
alter @vlocaln[acmag] = 0
alter @ilocaln[acmag] = 1
ac dec 40 10 1g
let ix = -i(vlocaln)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_local_n tloop
alter @ilocaln[acmag] = 0

* Transconductor common-mode loop
alter @vcmgm[acmag] = 1
ac dec 40 10 1g
let tv = -v(vgp) / v(vgp_gate)
set voltage_plot = $curplot
alter @vcmgm[acmag] = 0
alter @icmgm[acmag] = 1
ac dec 40 10 1g
let ix = -i(vcmgm)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmgm tloop
alter @icmgm[acmag] = 0

* Signal loop, differential injection at both input gates
alter @vsignalp[acmag] = 0.5
alter @vsignaln[acmag] = 0.5
alter @vsignaln[acphase] = 180
ac dec 40 10 1g
let tv = -(v(iop) - v(ion)) / (v(iop_gate) - v(ion_gate))
set voltage_plot = $curplot
alter @vsignalp[acmag] = 0
alter @vsignaln[acmag] = 0
alter @isignalp[acmag] = 0.5
alter @isignaln[acmag] = 0.5
alter @isignaln[acphase] = 180
ac dec 40 10 1g
let ix = -(i(vsignalp) - i(vsignaln))
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_signal tloop
alter @isignalp[acmag] = 0
alter @isignaln[acmag] = 0

* Second-stage common-mode loop
alter @vcmamp[acmag] = 1
ac dec 40 10 1g
let tv = -v(cm_string) / v(cm_gate)
set voltage_plot = $curplot
alter @vcmamp[acmag] = 0
alter @icmamp[acmag] = 1
ac dec 40 10 1g
let ix = -i(vcmamp)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmamp tloop
alter @icmamp[acmag] = 0

* DAC output amplifier
alter @vdacloop[acmag] = 1
ac dec 40 10 1g
let tv = -v(sum) / v(sum_gate)
set voltage_plot = $curplot
alter @vdacloop[acmag] = 0
alter @idacloop[acmag] = 1
ac dec 40 10 1g
let ix = -i(vdacloop)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_dac tloop
alter @idacloop[acmag] = 0

* Bias reference loop, broken at every gate on its gate line
alter @vbiasloop[acmag] = 1
ac dec 40 10 1g
let tv = -v(gref) / v(gref_gate)
set voltage_plot = $curplot
alter @vbiasloop[acmag] = 0
alter @ibiasloop[acmag] = 1
ac dec 40 10 1g
let ix = -i(vbiasloop)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_bias tloop
quit
.endc

.end
