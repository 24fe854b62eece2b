model_cmp: comparator offset, decision time and power-down level, fed by the real chain
* ============================================================================
* model_cmp.spice     Model parameters of the comparator between its neighbours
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
let ramp = 0
let edge = 0
let probe = 0
let half_level = 0

save v(vdiff) v(vin) v(vam) v(vdd) i(vsensor) v(rbval)

* ---------------------------------------------------------------------------
* Offset nulled by Rb at gain 8
* ---------------------------------------------------------------------------
tran 50n 80u 0 500n
meas tran ir_found find i(vsensor) at=79u
meas tran vam_found find v(vam) at=79u
meas tran vdd_found find v(vdd) at=79u
meas tran out_found find v(vdiff) at=79u
meas tran in_found find v(vin) at=79u
let rb_bench = v(rbval)[0]
let vdd_level = vdd_found
let ir = ir_found
let vos = out_found / 8 - in_found
let rb_set = (vam_found - vos) / ir_found
destroy all

* ---------------------------------------------------------------------------
* Clocked decisions at gain 128 on a slow ramp
* ---------------------------------------------------------------------------
* The comparator's clock rises at 5 us and every 10 us after. From 90 us to
* 450 us dR/Rb ramps so that the output moves from -36 mV to +36 mV, 2 mV
* for each decision. The ramp is that wide because the null at gain 8 leaves
* up to 0.2 mV at the input while the bias current still settles.
alter rsensor = rb_set
alter @vgain1[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
let ramp = 0.036 / 128 / (ir * rb_bench) * 1e6
alter @vdr[pwl] = [ 0 -$&ramp 90u -$&ramp 450u $&ramp ]
alter @vclkin[pulse] = [ 0 $&vdd_level 5u 2n 2n 4.998u 10u ]
save v(vdiff) v(q) v(vdd)
tran 20n 460u 0 200n

meas tran q_pd avg v(q) from=1u to=4u
let q_pd_level = q_pd / vdd_level
echo "q_pd_level = $&q_pd_level"

* Output just before each edge, and q 2 us after it
let edge = 95u
while edge lt 450u
  let probe = edge - 5n
  meas tran level find v(vdiff) at=$&probe
  let probe = edge + 2u
  meas tran q_after find v(q) at=$&probe
  let q_bit = q_after gt vdd_level / 2
  echo "decision $&edge $&level $&q_bit"
  let edge = edge + 10u
end

* Decision time at the first rising q of the ramp
let half_level = vdd_level / 2
meas tran q_rise when v(q)=$&half_level rise=1 from=90u
let rise_edge = floor((q_rise - 5u) / 10u) * 10u + 5u
let tdec_ns = (q_rise - rise_edge) * 1e9
echo "tdec_ns = $&tdec_ns"
quit
.endc

.end
