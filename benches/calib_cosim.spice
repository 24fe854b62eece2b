* ============================================================================
* calib_cosim.spice   calib as RTL in d_cosim, with kit-cell pin drivers
* ============================================================================
* Stands in for the synthesised calib in the long channel transients. Pins
* are read by threshold bridges, and every output leaves through a kit buffer
* on the channel's own supply, so the analog blocks see real edges and drive.
* The bridges have one threshold at vdd/2, because an unknown level between
* two thresholds makes Verilog see two rising clock edges per cycle.

.model calib_threshold adc_bridge (in_low = {0.5 * vdd} in_high = {0.5 * vdd})
.model calib_level     dac_bridge (out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
.model calib_rtl       d_cosim    simulation = "ivlng" sim_args = ["$ROOT/build/calib_cosim.vvp"]

* Port names carry no brackets, which XSPICE vectors cannot hold.
.subckt calib vdd vss clk pd wait4 wait3 wait2 wait1 wait0 gain1 gain0 q
+ bias6 bias5 bias4 bias3 bias2 bias1 bias0
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ half amp_gain1 amp_gain0 done err

* The comparator sees a kit gate on q, as with the synthesised logic
xqload q      vss vss vdd vdd q_load      sky130_fd_sc_hd__inv_1

ain   [clk pd wait4 wait3 wait2 wait1 wait0 gain1 gain0 q]
+     [d_clk d_pd d_w4 d_w3 d_w2 d_w1 d_w0 d_g1 d_g0 d_q]  calib_threshold

acore [d_clk d_pd d_w4 d_w3 d_w2 d_w1 d_w0 d_g1 d_g0 d_q]
+     [d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+      d_half d_a1 d_a0 d_done d_err]                       calib_rtl

aout  [d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+      d_half d_a1 d_a0 d_done d_err]
+     [l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0
+      l_half l_a1 l_a0 l_done l_err]                       calib_level

xb6    l_b6   vss vss vdd vdd bias6     sky130_fd_sc_hd__buf_1
xb5    l_b5   vss vss vdd vdd bias5     sky130_fd_sc_hd__buf_1
xb4    l_b4   vss vss vdd vdd bias4     sky130_fd_sc_hd__buf_1
xb3    l_b3   vss vss vdd vdd bias3     sky130_fd_sc_hd__buf_1
xb2    l_b2   vss vss vdd vdd bias2     sky130_fd_sc_hd__buf_1
xb1    l_b1   vss vss vdd vdd bias1     sky130_fd_sc_hd__buf_1
xb0    l_b0   vss vss vdd vdd bias0     sky130_fd_sc_hd__buf_1
xd7    l_d7   vss vss vdd vdd dac7      sky130_fd_sc_hd__buf_1
xd6    l_d6   vss vss vdd vdd dac6      sky130_fd_sc_hd__buf_1
xd5    l_d5   vss vss vdd vdd dac5      sky130_fd_sc_hd__buf_1
xd4    l_d4   vss vss vdd vdd dac4      sky130_fd_sc_hd__buf_1
xd3    l_d3   vss vss vdd vdd dac3      sky130_fd_sc_hd__buf_1
xd2    l_d2   vss vss vdd vdd dac2      sky130_fd_sc_hd__buf_1
xd1    l_d1   vss vss vdd vdd dac1      sky130_fd_sc_hd__buf_1
xd0    l_d0   vss vss vdd vdd dac0      sky130_fd_sc_hd__buf_1
xhalf  l_half vss vss vdd vdd half        sky130_fd_sc_hd__buf_1
xa1    l_a1   vss vss vdd vdd amp_gain1 sky130_fd_sc_hd__buf_1
xa0    l_a0   vss vss vdd vdd amp_gain0 sky130_fd_sc_hd__buf_1
xdone  l_done vss vss vdd vdd done        sky130_fd_sc_hd__buf_2
xerr   l_err  vss vss vdd vdd err         sky130_fd_sc_hd__buf_2

.ends calib
