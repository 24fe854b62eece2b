noise: input noise of the channel at 10 MOhm and gain 128, codes from a search
* ============================================================================
* noise.spice         Channel noise referred to the sensor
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
.param rb          = 10meg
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
let residual_mv = 0
let trial = 0
save v(sens) v(vam) v(outp) v(outn)

* Bias index as the calibration finds it: largest below VAM(192)
alter vcode dc = 192
let index = 0
let step = 32
while step ge 1
  let trial = index + step
  if trial le 59
    alter vindex dc = trial
    op
    if v(outp) lt v(outn)
      let index = trial
    end
    destroy all
  end
  let step = step / 2
end
alter vindex dc = index

* DAC code by successive approximation, then half raised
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
alter vhalfsel dc = 1

op
wrdata noise_vsens.data v(sens)
let residual_mv = (v(outp) - v(outn)) / 128 * 1e3
destroy all

* ngspice gives inoise_spectrum in V/sqrt(Hz), referred to vsensor. The
* save list of the searches would suppress the noise vectors.
save all
noise v(outp, outn) vsensor dec 20 1 100
setplot noise1
wrdata noise_input.data inoise_spectrum
setplot noise2
let inoise_uv = inoise_total * 1e6

echo "bias_index = $&index"
echo "dac_code = $&code"
echo "residual_op_mv = $&residual_mv"
echo "inoise_ngspice_uv = $&inoise_uv"
quit
.endc

.end
