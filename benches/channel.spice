channel: whole channel wakes, calibrates, steps the gain and reads a dR step
* ============================================================================
* channel.spice       Whole-channel transient at one Rb
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice
.include $ROOT/benches/calib_cosim.spice
.include $ROOT/spice/channel.spice

.param vdd    = 1.8
.param rb     = 1meg
.param csens  = 5p
.param wait   = 2
.param tread  = 530u
.param tend   = {tread + 190u}
.include $ROOT/benches/sensor.spice

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
vsupply   vdd      0        {vdd}
vbench    vddb     0        {vdd}
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
rref      refin    vref     100

* ---------------------------------------------------------------------------
* Digital pins through kit buffers
* ---------------------------------------------------------------------------
* pd falls between clock edges. From tread, after calibration, the gain pins
* go 128, 32, 8 and back to 128, and then dR/Rb steps by 1000 ppm.
* The clock stops low 10 us before tread, because its edges cost most of the
* run and none after calibration decides anything. A calibration that ends
* later prints no wake-up time. The edges in power-down stay: without them
* the logic in d_cosim finished one clock later.
vclkin    clkin    0        pulse(0 {vdd} 5u 2n 2n 4.998u 10u {floor((tread - 20u) / 10u) + 1})
vpdin     pdin     0        pwl(0 {vdd} 23u {vdd} 23.002u 0)
vgain1    gain1in  0        pwl(0 {vdd} {tread + 20u} {vdd} {tread + 20.002u} 0
+                           {tread + 110u} 0 {tread + 110.002u} {vdd})
vgain0    gain0in  0        pwl(0 0 {tread + 20u} 0 {tread + 20.002u} {vdd}
+                           {tread + 70u} {vdd} {tread + 70.002u} 0)
vdrstep   sensor_dr 0       pwl(0 0 {tread + 150u} 0 {tread + 151u} 1000)
vtread    treadlevel 0      {tread}
xbufclk   clkin    0 0 vddb vddb clk      sky130_fd_sc_hd__buf_2
xbufpd    pdin     0 0 vddb vddb pd       sky130_fd_sc_hd__buf_2
xbufg1    gain1in  0 0 vddb vddb gain1    sky130_fd_sc_hd__buf_2
xbufg0    gain0in  0 0 vddb vddb gain0    sky130_fd_sc_hd__buf_2
vwait4    wait4in  0        {vdd * (floor(wait / 16) - 2 * floor(wait / 32))}
vwait3    wait3in  0        {vdd * (floor(wait / 8) - 2 * floor(wait / 16))}
vwait2    wait2in  0        {vdd * (floor(wait / 4) - 2 * floor(wait / 8))}
vwait1    wait1in  0        {vdd * (floor(wait / 2) - 2 * floor(wait / 4))}
vwait0    wait0in  0        {vdd * (wait - 2 * floor(wait / 2))}
xbufw4    wait4in  0 0 vddb vddb wait4    sky130_fd_sc_hd__buf_2
xbufw3    wait3in  0 0 vddb vddb wait3    sky130_fd_sc_hd__buf_2
xbufw2    wait2in  0 0 vddb vddb wait2    sky130_fd_sc_hd__buf_2
xbufw1    wait1in  0 0 vddb vddb wait1    sky130_fd_sc_hd__buf_2
xbufw0    wait0in  0 0 vddb vddb wait0    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Channel, outputs into a pad-like load
* ---------------------------------------------------------------------------
xchannel  vdd 0 ibias vref clk pd wait4 wait3 wait2 wait1 wait0 gain1 gain0
+         sens outp outn done err
+         bias6 bias5 bias4 bias3 bias2 bias1 bias0
+         dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 channel
cloadp    outp     0        200f
cloadn    outn     0        200f
cloaddone done     0        20f
cloaderr  err      0        20f

* Logic levels as a share of vdd, for the measures
bpdlevel   pdlevel   0  v = v(pd) / v(vdd)
bdonelevel donelevel 0  v = v(done) / v(vdd)
boutput    output    0  v = v(outp) - v(outn)

* reltol = 1e-3 moved the gain-8 residual by 0.08 mV against 1e-4. A largest
* step of 200 ns left every figure as it was at 50 ns and takes a quarter
* less time, because the steps crowd at the clock edges anyway.
.option method=gear reltol=1e-4
.tran 200n {tend}

.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices
* are present. The logic in d_cosim stands in for kit cells, which would keep
* the default of every other bench, so xtrtol restores it.
set xtrtol=7
save v(treadlevel) v(output) v(sens) v(pdlevel) v(donelevel) v(err) i(vsupply)
+    v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
+    v(bias6) v(bias5) v(bias4) v(bias3) v(bias2) v(bias1) v(bias0)
run
let t0 = v(treadlevel)[0]
let t1 = t0 + 20u
let t2 = t0 + 55u
let t3 = t0 + 70u
let t4 = t0 + 95u
let t5 = t0 + 110u
let t6 = t0 + 135u
let t7 = t0 + 150u
let t8 = t0 + 175u
let t9 = t0 + 190u

* Wake-up
meas tran tpd   when v(pdlevel)=0.5 fall=1
meas tran tdone when v(donelevel)=0.5 rise=1
let wake_us = (tdone - tpd) * 1e6

* Residual at each gain, input-referred
meas tran out128 avg v(output) from=$&t0 to=$&t1
meas tran out32  avg v(output) from=$&t2 to=$&t3
meas tran out8   avg v(output) from=$&t4 to=$&t5
let residual_mv = abs(out128) / 128 * 1e3
if abs(out32) / 32 * 1e3 gt residual_mv
  let residual_mv = abs(out32) / 32 * 1e3
end
if abs(out8) / 8 * 1e3 gt residual_mv
  let residual_mv = abs(out8) / 8 * 1e3
end

* dR step at gain 128
meas tran before avg v(output) from=$&t6 to=$&t7
meas tran after  avg v(output) from=$&t8 to=$&t9
meas tran vsens  avg v(sens)      from=$&t6 to=$&t7
let read_ppm = (after - before) / (128 * vsens) * 1e6

* Supply current after calibration, over two clocks. The logic runs as RTL
* here, so scripts/logic_current.py adds its current as kit cells.
meas tran isupply avg i(vsupply) from=$&t0 to=$&t1
let ianalog_ua = -isupply * 1e6

* Codes and flags at the end
let last = length(time) - 1
let dac_code = 0
let bias_code = 0
let dac_code = (v(dac7)[last] gt 0.9) * 128 + (v(dac6)[last] gt 0.9) * 64 + (v(dac5)[last] gt 0.9) * 32 + (v(dac4)[last] gt 0.9) * 16 + (v(dac3)[last] gt 0.9) * 8 + (v(dac2)[last] gt 0.9) * 4 + (v(dac1)[last] gt 0.9) * 2 + (v(dac0)[last] gt 0.9)
let bias_code = (v(bias6)[last] gt 0.9) * 64 + (v(bias5)[last] gt 0.9) * 32 + (v(bias4)[last] gt 0.9) * 16 + (v(bias3)[last] gt 0.9) * 8 + (v(bias2)[last] gt 0.9) * 4 + (v(bias1)[last] gt 0.9) * 2 + (v(bias0)[last] gt 0.9)
let err_flag = v(err)[last] gt 0.9

* Readings taken before done rose would not be calibrated ones, so they are
* left out and their rows fail as not measured
echo "wake_us = $&wake_us"
if tdone lt t0 - 10u
  echo "residual_mv = $&residual_mv"
  echo "read_ppm = $&read_ppm"
  echo "ianalog_ua = $&ianalog_ua"
end
echo "dac_code = $&dac_code"
echo "bias_code = $&bias_code"
echo "err_flag = $&err_flag"

* Trace for the datasheet, on the 200 ns grid of the tran line (about
* 460 kB). linearize makes its own plot current, so it comes after every
* measure, and the codes are decoded after it to keep them whole numbers.
linearize v(sens) v(output) v(pdlevel) v(donelevel)
+         v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
+         v(bias6) v(bias5) v(bias4) v(bias3) v(bias2) v(bias1) v(bias0)
let sens_trace = v(sens)
let output_trace = v(output)
let pd_trace = v(pdlevel)
let done_trace = v(donelevel)
let dac_trace = (v(dac7) gt 0.9) * 128 + (v(dac6) gt 0.9) * 64 + (v(dac5) gt 0.9) * 32 + (v(dac4) gt 0.9) * 16 + (v(dac3) gt 0.9) * 8 + (v(dac2) gt 0.9) * 4 + (v(dac1) gt 0.9) * 2 + (v(dac0) gt 0.9)
let bias_trace = (v(bias6) gt 0.9) * 64 + (v(bias5) gt 0.9) * 32 + (v(bias4) gt 0.9) * 16 + (v(bias3) gt 0.9) * 8 + (v(bias2) gt 0.9) * 4 + (v(bias1) gt 0.9) * 2 + (v(bias0) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata channel_trace.data sens_trace output_trace pd_trace done_trace dac_trace bias_trace
quit
.endc

.end
