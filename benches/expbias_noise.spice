expbias_noise: sensor current noise at index 0 and Rb = 10 MOhm
* ============================================================================
* expbias_noise.spice  IR noise times Rb, 1 to 100 Hz
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/expbias.spice
.param vdd = 1.8

* ---------------------------------------------------------------------------
* Supplies and base current
* ---------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vbench    vddb    0       {vdd}
ibase     vddb    ibias   60n
rbase     vddb    ibias   10g

* ---------------------------------------------------------------------------
* Index 0 and pd low, through kit buffers
* ---------------------------------------------------------------------------
vlow      low     0       0
xbuf6     low     0 0 vddb vddb bias6  sky130_fd_sc_hd__buf_2
xbuf5     low     0 0 vddb vddb bias5  sky130_fd_sc_hd__buf_2
xbuf4     low     0 0 vddb vddb bias4  sky130_fd_sc_hd__buf_2
xbuf3     low     0 0 vddb vddb bias3  sky130_fd_sc_hd__buf_2
xbuf2     low     0 0 vddb vddb bias2  sky130_fd_sc_hd__buf_2
xbuf1     low     0 0 vddb vddb bias1  sky130_fd_sc_hd__buf_2
xbuf0     low     0 0 vddb vddb bias0  sky130_fd_sc_hd__buf_2
xbufpd    low     0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* expbias, sensor and receiving diodes
* ---------------------------------------------------------------------------
xdut      vdd 0 ibias pd bias6 bias5 bias4 bias3 bias2 bias1 bias0 sens
+         ib_dac ib_gm ib_amp expbias

* The sensor resistor is noiseless, so the output holds only IR noise times Rb.
vir       sens    sensor  dc 0 ac 1
rsens     sensor  0       10meg noise=0
csens     sensor  0       5p
xloaddac  ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadgm   ib_gm  ib_gm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadamp  ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save all

* State of the point: IR at index 0 near the base current, and sens at IR·Rb
op
let ir0_na = i(vir) * 1e9
let vsens_v = v(sens)
let ohm_error_mv = (v(sens) - i(vir) * 1e7) * 1e3
let state_ok = 1
if ir0_na lt 50 or ir0_na gt 75
  let state_ok = 0
end
if abs(ohm_error_mv) gt 1
  let state_ok = 0
end
echo "state_ok $&state_ok" > expbias_noise_state.data
echo "ir0_na $&ir0_na" >> expbias_noise_state.data
echo "vsens_v $&vsens_v" >> expbias_noise_state.data

* IR noise times Rb, each device's share in the parts file
noise v(sens) vir dec 20 1 100 1
setplot noise2
let ir_noise_uv = onoise_total * 1e6
print all > expbias_noise_parts.txt
echo "ir_noise_uv $&ir_noise_uv" >> expbias_noise_state.data
quit
.endc

.end
