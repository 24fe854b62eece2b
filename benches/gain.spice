gain: gm and amp gain at one setting and baseline, with the dac and sensor as sources
* ============================================================================
* gain.spice          Large-signal gain at both ends of the input range
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice

* Every run starts in power-down and releases pd at 5 us, as the channel
* does, so that no figure rests on a DC solution of the whole chain.
.param vdd          = 1.8
.param gain         = 128
.param baseline     = 0.70
.param rb           = 1meg
.param csens        = 5p
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 1
.param pd_release   = 5u

* Bias index nearest below the baseline at rb, and the DAC code at it
.param index_start  = {max(0, min(59, floor(ln(baseline / (rb * 60n)) / ln(1.121))))}
.param code_start   = {max(0, min(255, floor((baseline - 0.55) / 0.2 * 256 + 0.5)))}
.include $ROOT/benches/chain.spice

* Copies of the parameters that the control block reads
vbaseline baselineval 0 {baseline}
vrbcopy   rbval       0 {rb}

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let gain_nominal = 0
let target = 0
let rb_bench = 0
let vdd_level = 0
let index = 0
let code = 0
let ir = 0
let rb_set = 0
let vos = 0
let span = 0
let dr_ppm = 0
let t_base = 120u
let t_seg = 40u
let t_end = 0
let t_a = 0
let t_b = 0
let t_c = 0
let t_d = 0

save v(sens) v(vam) v(outp) v(outn) v(vcm) v(vdd) v(iop) v(ion) v(xamp.tail)
+    v(gainvalue) v(baselineval) v(rbval) v(index) v(code) i(vsensor)

* ---------------------------------------------------------------------------
* Sensor current and input offset at the code, gain 8
* ---------------------------------------------------------------------------
* The index lies at most one step below the baseline, so at gain 8 the
* output stays in range and gives the input offset of gm and amp.
alter @vgain1[pwl] = [ 0 0 1 0 ]
alter @vgain0[pwl] = [ 0 0 1 0 ]
tran 50n $&t_base 0 500n
let t_b = t_base - 1u
let vout = v(outp) - v(outn)
let vin = v(sens) - v(vam)
meas tran ir_found find i(vsensor) at=$&t_b
meas tran vam_found find v(vam) at=$&t_b
meas tran vdd_found find v(vdd) at=$&t_b
meas tran out_found find vout at=$&t_b
meas tran in_found find vin at=$&t_b
let gain_nominal = v(gainvalue)[0]
let target = v(baselineval)[0]
let rb_bench = v(rbval)[0]
let index = v(index)[0]
let code = v(code)[0]
let vdd_level = vdd_found
let ir = ir_found
let vos = out_found / 8 - in_found
let rb_set = (vam_found - vos) / ir_found
destroy all

* ---------------------------------------------------------------------------
* Offset nulled by Rb, then the baseline and both ends of the range at the
* set gain; gain 8 spans +/-125 mV
* ---------------------------------------------------------------------------
alter rsensor = rb_set
if gain_nominal gt 100
  alter @vgain1[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
end
if gain_nominal gt 16
  if gain_nominal lt 100
    alter @vgain0[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
  end
end
let span = 0.9 / gain_nominal
if gain_nominal lt 10
  let span = 0.125
end
let dr_ppm = span / (ir * rb_bench) * 1e6
let t_a = t_base
let t_b = t_base + 1u
let t_c = t_base + t_seg
let t_d = t_base + t_seg + 1u
let t_end = t_base + 2 * t_seg
alter @vdr[pwl] = [ 0 0 $&t_a 0 $&t_b $&dr_ppm $&t_c $&dr_ppm $&t_d -$&dr_ppm ]
tran 50n $&t_end 0 500n

let vout = v(outp) - v(outn)
let vin = v(sens) - v(vam)
let lower_out = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let upper_out = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let headroom = v(vdd) - upper_out
let vcm_error = abs(v(vcm) - v(vdd) / 2)
let amp_pair_vgs = (v(iop) + v(ion) - abs(v(iop) - v(ion))) / 2 - v(xamp.tail)
let iop_cm = (v(iop) + v(ion)) / 2 - v(vcm)

let t_b = t_base - 1u
meas tran in0 find vin at=$&t_b
meas tran out0 find vout at=$&t_b
meas tran sens0 find v(sens) at=$&t_b
let t_b = t_base + t_seg - 1u
meas tran in_high find vin at=$&t_b
meas tran out_high find vout at=$&t_b
let t_b = t_end - 1u
meas tran in_low find vin at=$&t_b
meas tran out_low find vout at=$&t_b

* State over the measured window: vcm at vdd/2, the outputs off the rails,
* the second stage's input pair conducting, gm's outputs at vcm, and sens
* at the baseline with the output nulled
let t_a = t_base - 20u
meas tran vcm_worst max vcm_error from=$&t_a to=$&t_end
meas tran margin_low min lower_out from=$&t_a to=$&t_end
meas tran margin_high min headroom from=$&t_a to=$&t_end
meas tran vgs_worst min amp_pair_vgs from=$&t_a to=$&t_end
meas tran tail_worst min v(xamp.tail) from=$&t_a to=$&t_end
meas tran cm_worst max iop_cm from=$&t_a to=$&t_end
meas tran cm_least min iop_cm from=$&t_a to=$&t_end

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
if abs(cm_worst) gt 50m
  let state_ok = 0
end
if abs(cm_least) gt 50m
  let state_ok = 0
end
if abs(sens0 - target) gt 10m
  let state_ok = 0
end
if abs(out0) gt 0.25
  let state_ok = 0
end

let gain_high = (out_high - out0) / (in_high - in0)
let gain_low = (out_low - out0) / (in_low - in0)
let err_high = abs(gain_high / gain_nominal - 1) * 100
let err_low = abs(gain_low / gain_nominal - 1) * 100
let err_pct = err_high
if err_low gt err_high
  let err_pct = err_low
end

let vcm_error_mv = vcm_worst * 1000
let out_margin_v = margin_low
if margin_high lt out_margin_v
  let out_margin_v = margin_high
end
let input_offset_mv = vos * 1000
let out0_mv = out0 * 1000
echo "state_ok = $&state_ok"
echo "vcm_error_mv = $&vcm_error_mv"
echo "out_margin_v = $&out_margin_v"
echo "amp_pair_vgs_v = $&vgs_worst"
echo "input_offset_mv = $&input_offset_mv"
echo "out_baseline_mv = $&out0_mv"
if state_ok gt 0
  echo "err_pct = $&err_pct"
  echo "err_high_pct = $&err_high"
  echo "err_low_pct = $&err_low"
end
echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "baseline_v = $&target"
echo "bias_index = $&index"
echo "dac_code = $&code"
echo "vsens_v = $&sens0"
quit
.endc

.end
