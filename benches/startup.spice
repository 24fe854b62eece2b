startup: supply ramp with pd high, then pd release, until bias and loops settle
* ============================================================================
* startup.spice       Start-up of the analog blocks after a supply ramp
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice

* Codes as calibration leaves them at 1 MOhm
.param vdd          = 1.8
.param gain         = 128
.param rb           = 1meg
.param csens        = 5p
.param index_start  = 21
.param code_start   = 150
.param supply_start = 0
.param ramp_time    = 10u
.param pd_start     = 1
.param pd_release   = 30u
.include $ROOT/benches/chain.spice

* gm output common mode against vcm
bcmgm     cmgm     0        v = (v(iop) + v(ion)) / 2 - v(vcm)

.option method=gear

.control
set num_threads=1
save i(vsensor) v(vcm) v(cmgm) v(vam) v(vdd)
tran 20n 130u

* Last time each quantity lies outside its band around the final value
let last = length(time) - 1
let settle = vector(4)
let quantity = i(vsensor)
let tolerance = 0.01 * abs(quantity[last])
let k = last
while k gt 0
  if abs(quantity[k] - quantity[last]) gt tolerance
    break
  end
  let k = k - 1
end
let settle[0] = time[k]

let quantity = v(vcm)
let k = last
while k gt 0
  if abs(quantity[k] - quantity[last]) gt 5m
    break
  end
  let k = k - 1
end
let settle[1] = time[k]

let quantity = v(cmgm)
let k = last
while k gt 0
  if abs(quantity[k] - quantity[last]) gt 5m
    break
  end
  let k = k - 1
end
let settle[2] = time[k]

let quantity = v(vam)
let k = last
while k gt 0
  if abs(quantity[k] - quantity[last]) gt 0.39m
    break
  end
  let k = k - 1
end
let settle[3] = time[k]

* A quantity already inside its band at release counts as settled at once
let release = 30u
let settle_us = (vecmax(settle) - release) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let bias_us = (settle[0] - release) * 1e6
let cmamp_us = (settle[1] - release) * 1e6
let cmgm_us = (settle[2] - release) * 1e6
let dac_us = (settle[3] - release) * 1e6
let vcm_v = v(vcm)[last]

echo "settle_us = $&settle_us"
echo "bias_us = $&bias_us"
echo "cmamp_us = $&cmamp_us"
echo "cmgm_us = $&cmgm_us"
echo "dac_us = $&dac_us"
echo "vcm_v = $&vcm_v"
quit
.endc

.end
