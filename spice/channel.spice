* ============================================================================
* channel.spice       Chemiresistor readout channel, top level
* ============================================================================

.subckt channel vdd vss ibias vref clk pd
+ wait[4] wait[3] wait[2] wait[1] wait[0] gain[1] gain[0]
+ sens outp outn done err
+ bias[6] bias[5] bias[4] bias[3] bias[2] bias[1] bias[0]
+ dac[7] dac[6] dac[5] dac[4] dac[3] dac[2] dac[1] dac[0]

* ---------------------------------------------------------------------------
* Power-down and comparator clock
* ---------------------------------------------------------------------------
* The analog blocks take pd through one buffer so that the pin sees a single
* gate. The comparator evaluates while clk is low and its latch holds q
* through the logic's rising edge. done stops the comparator, so that its
* kick stays off the outputs while they are read.
xpdbuf    pd vss vss vdd vdd pd_analog       sky130_fd_sc_hd__buf_2
xclkgate  clk done vss vss vdd vdd clk_compare sky130_fd_sc_hd__nor2_2

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
xexpbias  vdd vss ibias pd_analog
+         bias[6] bias[5] bias[4] bias[3] bias[2] bias[1] bias[0]
+         sens ib_dac ib_gm ib_amp                             expbias

xdac      vdd vss vref ib_dac pd_analog
+         dac[7] dac[6] dac[5] dac[4] dac[3] dac[2] dac[1] dac[0]
+         half vam                                             dac

xgm       vdd vss sens vam iop ion ib_gm vcm pd_analog         gm

xamp      vdd vss iop ion outp outn amp_gain[1] amp_gain[0]
+         ib_amp vcm pd_analog                                 amp

xcmp      vdd vss outp outn clk_compare q pd_analog            cmp

* ---------------------------------------------------------------------------
* Calibration logic
* ---------------------------------------------------------------------------
xcalib    vdd vss clk pd
+         wait[4] wait[3] wait[2] wait[1] wait[0] gain[1] gain[0] q
+         bias[6] bias[5] bias[4] bias[3] bias[2] bias[1] bias[0]
+         dac[7] dac[6] dac[5] dac[4] dac[3] dac[2] dac[1] dac[0]
+         half amp_gain[1] amp_gain[0] done err                calib

.ends channel
