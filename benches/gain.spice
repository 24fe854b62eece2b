gain: gm and amp gain at one setting, with the dac and sensor as sources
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

.param vdd         = 1.8
.param gain        = 128
.param rb          = 1meg
.param csens       = 5p
.param index_start = 0
.param code_start  = 192
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 0
.param pd_release   = 1u
.include $ROOT/benches/chain.spice

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let gain_nominal = 0
let vsens0 = 0
let in0 = 0
let out0 = 0
let span = 0
let dr_ppm = 0
let in_high = 0
let out_high = 0
let in_low = 0
let out_low = 0
let trial = 0
let rb_baseline = 0
save v(sens) v(vam) v(outp) v(outn) v(gainvalue) i(vsensor)
op
let gain_nominal = v(gainvalue)
destroy all

* Bias index: largest one whose sensor voltage lies below 0.70 V
let index = 0
let step = 32
while step ge 1
  let trial = index + step
  if trial le 59
    alter vindex dc = trial
    op
    if v(sens) lt 0.70
      let index = trial
    end
    destroy all
  end
  let step = step / 2
end
alter vindex dc = index

* Rb moved so that the baseline sits at 0.70 V, the top of the calibrated range
op
let rb_baseline = 0.70 / i(vsensor)
destroy all
alter rsensor = rb_baseline

* DAC code by successive approximation on the output sign
let code = 0
let step = 128
while step ge 1
  alter vcode dc = code + step
  op
  if v(outp) gt v(outn)
    let code = code + step
  end
  destroy all
  let step = step / 2
end
alter vcode dc = code

* Baseline and both ends of the range; gain 8 spans +/-125 mV
op
let vsens0 = v(sens)
let in0 = v(sens) - v(vam)
let out0 = v(outp) - v(outn)
destroy all
let span = 0.9 / gain_nominal
if gain_nominal lt 10
  let span = 0.125
end
let dr_ppm = span / vsens0 * 1e6

alter vdr dc = dr_ppm
op
let in_high = v(sens) - v(vam)
let out_high = v(outp) - v(outn)
destroy all
alter vdr dc = -dr_ppm
op
let in_low = v(sens) - v(vam)
let out_low = v(outp) - v(outn)

let gain_high = (out_high - out0) / (in_high - in0)
let gain_low = (out_low - out0) / (in_low - in0)
let err_high = abs(gain_high / gain_nominal - 1) * 100
let err_low = abs(gain_low / gain_nominal - 1) * 100
let err_pct = err_high
if err_low gt err_high
  let err_pct = err_low
end
let sens_high = vsens0 + span

echo "err_pct = $&err_pct"
echo "err_high_pct = $&err_high"
echo "err_low_pct = $&err_low"
echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "bias_index = $&index"
echo "dac_code = $&code"
echo "vsens_v = $&vsens0"
quit
.endc

.end
