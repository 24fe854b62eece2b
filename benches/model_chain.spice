model_chain: analog blocks at the model's codes, dR step at gain 128
* ============================================================================
* model_chain.spice   dR step on transistors at the codes the model chose
* ============================================================================
* Filled by scripts/model_bench.py, which puts the corner's models and the
* cells ahead of these lines and fills in the codes.

.param gain         = 128
.param rb           = 1meg
.param csens        = 5p
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 1
.param pd_release   = 5u
.param index_start  = @INDEX@
.param code_start   = @CODE@
.include $ROOT/benches/chain.spice

bvdiff    vdiff    0        v = v(outp) - v(outn)
cloadp    outp     0        200f
cloadn    outn     0        200f

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* pd falls at 5 us and dR/Rb steps by 1000 ppm at 150 us. The windows are
* those of the channel bench, 15 us before the step and 25 to 40 us after.
alter vhalfsel dc = @HALF@
alter @vdr[pwl] = [ 0 0 150u 0 151u 1000 ]
save v(vdiff) v(sens) v(vcm) v(vdd) v(outp) v(outn) v(index) v(code) v(halfsel)
tran 50n 190u 0 200n

meas tran level_before avg v(vdiff) from=135u to=150u
meas tran level_after avg v(vdiff) from=175u to=190u
meas tran vsens avg v(sens) from=135u to=150u

let vcm_error = abs(v(vcm) - v(vdd) / 2)
let lower_out = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let upper_out = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let headroom = v(vdd) - upper_out
meas tran vcm_worst max vcm_error from=130u to=190u
meas tran margin_low min lower_out from=130u to=190u
meas tran margin_high min headroom from=130u to=190u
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

let index_applied = v(index)[0]
let code_applied = v(code)[0]
let half_applied = v(halfsel)[0]
echo "state_ok = $&state_ok"
echo "index_applied = $&index_applied"
echo "code_applied = $&code_applied"
echo "half_applied = $&half_applied"
echo "before_v = $&level_before"
echo "after_v = $&level_after"
echo "vsens_v = $&vsens"
quit
.endc

.end
