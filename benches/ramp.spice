ramp: whole channel with its logic as kit cells, supply ramp with pd held low
* ============================================================================
* ramp.spice          Supply ramp with pd low, against the pin rule
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice
.include $ROOT/build/calib.spice
.include $ROOT/spice/channel.spice

.param vdd   = 1.8
.param rb    = 1meg
.param csens = 5p
.include $ROOT/benches/sensor.spice

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
vsupply   vdd      0        pwl(0 0 10u {vdd})
vbench    vddb     0        pwl(0 0 10u {vdd})
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
rref      refin    vref     100
vdr       sensor_dr 0       0

* ---------------------------------------------------------------------------
* Digital pins through kit buffers, pd low from the start
* ---------------------------------------------------------------------------
vclkin    clkin    0        pulse(0 {vdd} 15u 2n 2n 4.998u 10u)
xbufclk   clkin    0 0 vddb vddb clk      sky130_fd_sc_hd__buf_2
xbufpd    0        0 0 vddb vddb pd       sky130_fd_sc_hd__buf_2
xbufg1    vddb     0 0 vddb vddb gain1    sky130_fd_sc_hd__buf_2
xbufg0    0        0 0 vddb vddb gain0    sky130_fd_sc_hd__buf_2
xbufw4    0        0 0 vddb vddb wait4    sky130_fd_sc_hd__buf_2
xbufw3    0        0 0 vddb vddb wait3    sky130_fd_sc_hd__buf_2
xbufw2    0        0 0 vddb vddb wait2    sky130_fd_sc_hd__buf_2
xbufw1    vddb     0 0 vddb vddb wait1    sky130_fd_sc_hd__buf_2
xbufw0    0        0 0 vddb vddb wait0    sky130_fd_sc_hd__buf_2

xchannel  vdd 0 ibias vref clk pd wait4 wait3 wait2 wait1 wait0 gain1 gain0
+         sens outp outn done err
+         bias6 bias5 bias4 bias3 bias2 bias1 bias0
+         dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 channel
cloadp    outp     0        200f
cloadn    outn     0        200f

.option method=gear

.control
set num_threads=1
save v(done) v(err) v(bias6) v(bias5) v(bias4) v(bias3) v(bias2) v(bias1) v(bias0)
+    v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(sens)
tran 50n 40u

* Levels after the ramp and after two clocks
meas tran done_ramp find v(done) at=14u
meas tran err_ramp find v(err) at=14u
meas tran done_v find v(done) at=39u
meas tran err_v find v(err) at=39u
meas tran sens_v find v(sens) at=39u
let last = length(time) - 1
let dac_code = (v(dac7)[last] gt 0.9) * 128 + (v(dac6)[last] gt 0.9) * 64 + (v(dac5)[last] gt 0.9) * 32 + (v(dac4)[last] gt 0.9) * 16 + (v(dac3)[last] gt 0.9) * 8 + (v(dac2)[last] gt 0.9) * 4 + (v(dac1)[last] gt 0.9) * 2 + (v(dac0)[last] gt 0.9)
let bias_code = (v(bias6)[last] gt 0.9) * 64 + (v(bias5)[last] gt 0.9) * 32 + (v(bias4)[last] gt 0.9) * 16 + (v(bias3)[last] gt 0.9) * 8 + (v(bias2)[last] gt 0.9) * 4 + (v(bias1)[last] gt 0.9) * 2 + (v(bias0)[last] gt 0.9)
echo "dac_code = $&dac_code"
echo "bias_code = $&bias_code"
quit
.endc

.end
