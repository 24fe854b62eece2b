amp_tb: second stage fed by the real transconductor, bias and dac
* ============================================================================
* amp_tb.spice        Second stage: current, recovery, offset, power-down
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice

.param vdd          = 1.8
.param gain         = 128
.param rb           = 1meg
.param csens        = 5p
.param index_start  = 0
.param code_start   = 192
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 0
.param pd_release   = 1u
.include $ROOT/benches/chain.spice

bvdiff    vdiff    0        v = v(outp) - v(outn)
cloadp    outp     0        200f
cloadn    outn     0        200f

.option method=gear reltol=1e-4

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let trial = 0
let index = 0
let vsens = 0
let vam192 = 0
let code = 0
let correction = 0
let high = 0
let output_v = 0
save v(sens) v(vam) v(outp) v(outn) v(vdd) i(vsensor) v(gainvalue) v(rbvalue)

* Bias index from the sensor current at index 0. Each op costs a gmin
* stepping, so the codes are computed rather than searched bit by bit.
alter vindex dc = 0
alter vcode dc = 192
op
let index = floor(ln(0.68 / (i(vsensor) * v(rbvalue))) / ln(1.121))
let high = v(vdd)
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

* Transient from power-down. The code falls to 0 and rises to 255, each for
* 20 us, to drive the output into either rail as the bias search does, and
* returns to the calibrated code. The gain pins then go 8 and 32, and pd
* rises at 220 us.
let down = -code
let up = 255 - code
alter @vpdsel[pwl] = [ 0 1 5u 1 5.002u 0 220u 0 220.002u 1 ]
alter @vcodestep[pwl] = [ 0 0 60u 0 60.01u $&down 80u $&down 80.01u 0 120u 0 120.01u $&up 140u $&up 140.01u 0 ]
alter @vgain1[pwl] = [ 0 $&high 180u $&high 180.01u 0 ]
alter @vgain0[pwl] = [ 0 0 200u 0 200.01u $&high ]
alter @vclkin[pulse] = [ 0 $&high 5u 2n 2n 4.998u 10u ]
save v(vdiff) v(outp) v(outn) v(vcm) i(vsupamp)
tran 20n 260u

* Idle current at gain 128
meas tran iamp_avg avg i(vsupamp) from=50u to=60u
let iamp_ua = iamp_avg * 1e6

* Recovery from either rail, read 15 us after the return, as the successive
* approximation's first decision reads it
meas tran out_match find v(vdiff) at=59.9u
meas tran out_high max v(vdiff) from=70u to=80u
meas tran rec_pos find v(vdiff) at=95u
meas tran set_pos find v(vdiff) at=119.9u
meas tran out_low min v(vdiff) from=130u to=140u
meas tran rec_neg find v(vdiff) at=155u
meas tran set_neg find v(vdiff) at=179.9u
let recovery_pos_mv = (rec_pos - set_pos) * 1e3
let recovery_neg_mv = (rec_neg - set_neg) * 1e3
let recovery_pos_uv_in = recovery_pos_mv / 128 * 1e3
let recovery_neg_uv_in = recovery_neg_mv / 128 * 1e3

* Comparator kick on the output at the decision at 105 us
meas tran kick_before find v(vdiff) at=104.99u
meas tran kick_max max v(vdiff) from=105u to=105.2u
meas tran kick_min min v(vdiff) from=105u to=105.2u
let kick_diff_mv = abs(kick_max - kick_before) * 1e3
if abs(kick_min - kick_before) * 1e3 gt kick_diff_mv
  let kick_diff_mv = abs(kick_min - kick_before) * 1e3
end

* Offset moved by the gain change, referred to the input
meas tran out8 avg v(vdiff) from=195u to=199.9u
meas tran out32 avg v(vdiff) from=215u to=219.9u
let vos_shift_uv = abs(out8 / 8 - set_neg / 128) * 1e6
let vos_shift32_uv = abs(out32 / 32 - set_neg / 128) * 1e6

* Power-down
meas tran ipd_avg avg i(vsupamp) from=240u to=260u
meas tran outp_pd find v(outp) at=259u
meas tran outn_pd find v(outn) at=259u
let ipd_na = ipd_avg * 1e9

echo "bias_index = $&index"
echo "dac_code = $&code"
echo "output_match_v = $&out_match"
echo "output_high_v = $&out_high"
echo "output_low_v = $&out_low"
echo "iamp_ua = $&iamp_ua"
echo "recovery_pos_mv = $&recovery_pos_mv"
echo "recovery_neg_mv = $&recovery_neg_mv"
echo "recovery_pos_uv_in = $&recovery_pos_uv_in"
echo "recovery_neg_uv_in = $&recovery_neg_uv_in"
echo "kick_diff_mv = $&kick_diff_mv"
echo "vos_shift_uv = $&vos_shift_uv"
echo "vos_shift32_uv = $&vos_shift32_uv"
echo "ipd_na = $&ipd_na"
echo "outp_pd_v = $&outp_pd"
echo "outn_pd_v = $&outn_pd"
quit
.endc

.end
