model_gain: gm and amp gain and offset at each setting, settling and swing
* ============================================================================
* model_gain.spice    Model parameters of gm and amp between their neighbours
* ============================================================================
* Filled by scripts/model_bench.py, which puts the corner's models and the
* cells ahead of these lines.

.param gain         = 8
.param baseline     = 0.67
.param rb           = 1meg
.param csens        = 1p
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 1
.param pd_release   = 5u

* Bias index nearest below the baseline at rb, and the DAC code at it
.param index_start  = {max(0, min(59, floor(ln(baseline / (rb * 60n)) / ln(1.121))))}
.param code_start   = {max(0, min(255, floor((baseline - 0.55) / 0.2 * 256 + 0.5)))}
.include $ROOT/benches/chain.spice

bvdiff    vdiff    0        v = v(outp) - v(outn)
bvin      vin      0        v = v(sens) - v(vam)
cloadp    outp     0        200f
cloadn    outn     0        200f
vrbcopy   rbval    0        {rb}

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let rb_bench = 0
let vdd_level = 0
let ir = 0
let vos = 0
let rb_set = 0
let code_set = 0
let d128 = 0
let d32 = 0
let d8 = 0
let up = 0
let down = 0

save v(vdiff) v(vin) v(vam) v(vdd) v(index) v(code) i(vsensor) v(rbval)

* ---------------------------------------------------------------------------
* Sensor current and input offset at the code, gain 8
* ---------------------------------------------------------------------------
* The index lies at most one step below the baseline, so at gain 8 the
* output stays in range and gives the offset, which Rb then nulls. The
* sensor has 1 pF, so that each segment below settles within 15 us.
tran 50n 80u 0 500n
meas tran ir_found find i(vsensor) at=79u
meas tran vam_found find v(vam) at=79u
meas tran vdd_found find v(vdd) at=79u
meas tran out_found find v(vdiff) at=79u
meas tran in_found find v(vin) at=79u
let rb_bench = v(rbval)[0]
let code_set = v(code)[0]
let vdd_level = vdd_found
let ir = ir_found
let vos = out_found / 8 - in_found
let rb_set = (vam_found - vos) / ir_found
let index_v = v(index)[0]
echo "bias_index = $&index_v"
echo "dac_code = $&code_set"
destroy all

* ---------------------------------------------------------------------------
* Gains 128, 32 and 8, then a code step, then both rails
* ---------------------------------------------------------------------------
* 15 us segments from 80 us: at each gain +s, -s and the baseline, where
* s is 0.25 V at the output (0.25 V / 8 at gain 8). At 215 us the code steps
* by +2, at 235 us it falls to 0 and at 250 us it rises to 255.
alter rsensor = rb_set
let d128 = 0.25 / 128 / (ir * rb_bench) * 1e6
let d32 = 0.25 / 32 / (ir * rb_bench) * 1e6
let d8 = 0.25 / 8 / (ir * rb_bench) * 1e6
let down = -code_set
let up = 255 - code_set
alter @vgain1[pwl] = [ 0 $&vdd_level 110u $&vdd_level 110.01u 0 200u 0 200.01u $&vdd_level ]
alter @vgain0[pwl] = [ 0 0 110u 0 110.01u $&vdd_level 155u $&vdd_level 155.01u 0 ]
alter @vdr[pwl] = [ 0 0 80u 0 80.01u $&d128 95u $&d128 95.01u -$&d128 110u -$&d128 110.01u 0 125u 0 125.01u $&d32 140u $&d32 140.01u -$&d32 155u -$&d32 155.01u 0 170u 0 170.01u $&d8 185u $&d8 185.01u -$&d8 200u -$&d8 200.01u 0 ]
alter @vcodestep[pwl] = [ 0 0 215u 0 215.01u 2 235u 2 235.01u $&down 250u $&down 250.01u $&up ]
save v(vdiff) v(vin) v(vcm) v(vdd) v(outp) v(outn)
tran 50n 265u 0 200n

let lower_out = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let upper_out = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let headroom = v(vdd) - upper_out
let vcm_error = abs(v(vcm) - v(vdd) / 2)

meas tran out_pd avg v(vdiff) from=1u to=4u

meas tran in_b128 avg v(vin) from=78u to=80u
meas tran out_b128 avg v(vdiff) from=78u to=80u
meas tran in_h128 avg v(vin) from=93u to=95u
meas tran out_h128 avg v(vdiff) from=93u to=95u
meas tran in_l128 avg v(vin) from=108u to=110u
meas tran out_l128 avg v(vdiff) from=108u to=110u
meas tran in_b32 avg v(vin) from=123u to=125u
meas tran out_b32 avg v(vdiff) from=123u to=125u
meas tran in_h32 avg v(vin) from=138u to=140u
meas tran out_h32 avg v(vdiff) from=138u to=140u
meas tran in_l32 avg v(vin) from=153u to=155u
meas tran out_l32 avg v(vdiff) from=153u to=155u
meas tran in_b8 avg v(vin) from=168u to=170u
meas tran out_b8 avg v(vdiff) from=168u to=170u
meas tran in_h8 avg v(vin) from=183u to=185u
meas tran out_h8 avg v(vdiff) from=183u to=185u
meas tran in_l8 avg v(vin) from=198u to=200u
meas tran out_l8 avg v(vdiff) from=198u to=200u

* Settling from values 2 us earlier, as a check of the segment length
meas tran out_h128_early avg v(vdiff) from=91u to=93u
meas tran out_l128_early avg v(vdiff) from=106u to=108u
let drift_mv = abs(out_h128 - out_h128_early) * 1e3
if abs(out_l128 - out_l128_early) * 1e3 gt drift_mv
  let drift_mv = abs(out_l128 - out_l128_early) * 1e3
end

* Code step: time to 63 % of the move
meas tran out_s0 avg v(vdiff) from=213u to=215u
meas tran out_s1 avg v(vdiff) from=233u to=235u
let level63 = out_s0 + 0.632 * (out_s1 - out_s0)
meas tran t63 when v(vdiff)=$&level63 cross=1 from=215u to=235u
let tau_us = (t63 - 215u) * 1e6

* Swing with the code at 0 and at 255
meas tran swing_high max v(vdiff) from=240u to=250u
meas tran swing_low min v(vdiff) from=255u to=265u

* State over the gain segments
meas tran vcm_worst max vcm_error from=70u to=200u
meas tran margin_low min lower_out from=70u to=200u
meas tran margin_high min headroom from=70u to=200u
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

echo "state_ok = $&state_ok"
echo "vout_pd_v = $&out_pd"
echo "segment 128 $&in_b128 $&out_b128 $&in_h128 $&out_h128 $&in_l128 $&out_l128"
echo "segment 32 $&in_b32 $&out_b32 $&in_h32 $&out_h32 $&in_l32 $&out_l32"
echo "segment 8 $&in_b8 $&out_b8 $&in_h8 $&out_h8 $&in_l8 $&out_l8"
echo "drift_mv = $&drift_mv"
echo "tau_us = $&tau_us"
echo "swing_high_v = $&swing_high"
echo "swing_low_v = $&swing_low"
quit
.endc

.end
