cmp_tb: comparator fed by the real second stage, transconductor, bias and dac
* ============================================================================
* cmp_tb.spice        Comparator: start-up, decisions, current, power-down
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
let wrong_decisions = 0
let decisions = 0
let smallest_mv = 10
let edge = 0
let before = 0
let after = 0
let half_level = 0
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

* Transient from a supply ramp with pd high. After pd falls at 30 us the
* gain is 8, and the code steps through -3 to +3 around the calibrated one,
* 30 us each, so that the output passes zero in steps of about 6 mV. pd
* rises again at 300 us.
alter @vsupply[pwl] = [ 0 0 10u $&high ]
alter @vbench[pwl] = [ 0 0 10u $&high ]
alter @vpdsel[pwl] = [ 0 1 30u 1 30.002u 0 300u 0 300.002u 1 ]
alter @vgain1[pwl] = [ 0 0 1 0 ]
alter @vgain0[pwl] = [ 0 0 1 0 ]
alter @vcodestep[pwl] = [ 0 -3 90u -3 90.01u -2 120u -2 120.01u -1 150u -1 150.01u 0 180u 0 180.01u 1 210u 1 210.01u 2 240u 2 240.01u 3 ]
alter @vclkin[pulse] = [ 0 $&high 5u 2n 2n 4.998u 10u ]
save v(vdiff) v(q) v(clkc) i(vsupcmp)
tran 20n 320u

* q before pd is released
meas tran q_startup_v find v(q) at=25u

* Each decision: the output just before the clock rises against q 2 us later
let edge = 65u
while edge lt 300u
  meas tran before find v(vdiff) at=$&edge
  let after = edge + 2u
  meas tran q_after find v(q) at=$&after
  let decisions = decisions + 1
  if abs(before) gt 5m
    if (before gt 0) ne (q_after gt high / 2)
      let wrong_decisions = wrong_decisions + 1
    end
  end
  if abs(before) * 1e3 lt smallest_mv & (before gt 0) eq (q_after gt high / 2)
    let smallest_mv = abs(before) * 1e3
  end
  let edge = edge + 10u
end

* Decision time at the first rising and falling q after release
let half_level = high / 2
meas tran q_rise when v(q)=$&half_level rise=1 from=31u
meas tran q_fall when v(q)=$&half_level fall=1 from=31u
let rise_edge = floor((q_rise - 5u) / 10u) * 10u + 5u
let fall_edge = floor((q_fall - 5u) / 10u) * 10u + 5u
let tdec_rise_ns = (q_rise - rise_edge) * 1e9
let tdec_fall_ns = (q_fall - fall_edge) * 1e9

* Currents while clocked and in power-down
meas tran icmp_avg avg i(vsupcmp) from=100u to=300u
meas tran ipd_avg avg i(vsupcmp) from=305u to=320u
meas tran q_pd_v find v(q) at=319u
let icmp_ua = icmp_avg * 1e6
let ipd_na = ipd_avg * 1e9

echo "bias_index = $&index"
echo "dac_code = $&code"
echo "q_startup_v = $&q_startup_v"
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong_decisions"
echo "smallest_right_mv = $&smallest_mv"
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "icmp_ua = $&icmp_ua"
echo "ipd_na = $&ipd_na"
echo "q_pd_v = $&q_pd_v"
quit
.endc

.end
