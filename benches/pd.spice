pd: whole channel with its logic as kit cells, held in power-down
* ============================================================================
* pd.spice            Power-down supply current of the whole channel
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
* The base current keeps flowing in power-down, into its diode to vss.
vsupply   vdd      0        {vdd}
vbench    vddb     0        {vdd}
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
rref      refin    vref     100
vdr       sensor_dr 0       0

* ---------------------------------------------------------------------------
* Digital pins through kit buffers, clock running
* ---------------------------------------------------------------------------
vclkin    clkin    0        pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
xbufclk   clkin    0 0 vddb vddb clk      sky130_fd_sc_hd__buf_2
xbufpd    vddb     0 0 vddb vddb pd       sky130_fd_sc_hd__buf_2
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
save i(vsupply) v(outp) v(outn) v(sens) v(done) v(err)
tran 50n 100u

* Average over five clocks once the start of the run has died away
meas tran isupply avg i(vsupply) from=50u to=100u
meas tran outp_v avg v(outp) from=50u to=100u
meas tran outn_v avg v(outn) from=50u to=100u
meas tran sens_v avg v(sens) from=50u to=100u
meas tran done_v avg v(done) from=50u to=100u
let ipd_ua = -isupply * 1e6
echo "ipd_ua = $&ipd_ua"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "sens_v = $&sens_v"
echo "done_v = $&done_v"
quit
.endc

.end
