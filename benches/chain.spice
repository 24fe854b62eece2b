* ============================================================================
* chain.spice         Analog blocks with codes from kit buffers
* ============================================================================
* Needs vdd, rb, csens, index_start, code_start, gain, supply_start,
* ramp_time, pd_start and pd_release in the deck. vindex, vcode, vhalfsel,
* vdr and the gain sources are DC levels that a search moves with alter.
* vsinkdac, vsinkgm and vsinkamp read the bias sink currents, and vsupNAME
* the supply current of each block. vcodestep adds steps to the code, the
* gain sources are PWL levels that a bench can step, and vclkin is a clock
* of zero height, its first corner past any run, until a bench alters its
* pulse. Each corner of a pulse cuts the time step, even at zero height.
* The supply ramps from supply_start·vdd over ramp_time, and pd follows the
* supply from pd_start until pd_release.

.include $ROOT/benches/sensor.spice

* ---------------------------------------------------------------------------
* Supplies, base current and reference
* ---------------------------------------------------------------------------
vsupply   vdd      0        pwl(0 {vdd * supply_start} {ramp_time} {vdd})
vbench    vddb     0        pwl(0 {vdd * supply_start} {ramp_time} {vdd})
ibase     vddb     ibias    60n
rbase     vddb     ibias    10g
vrefin    refin    0        0.55
vdr       sensor_dr 0       0
rref      refin    vref     100

* ---------------------------------------------------------------------------
* Codes to pins
* ---------------------------------------------------------------------------
vindex    index    0        {index_start}
bfine     fine     0        v = floor(v(index) + 0.5) - 14 * min(floor(floor(v(index) + 0.5) / 14), 2)
bcoarse   coarse   0        v = min(floor(floor(v(index) + 0.5) / 14), 2)
bbias6    sb6      0        v = v(coarse) > 1.5 ? {vdd} : 0
bbias5    sb5      0        v = (v(coarse) > 0.5 && v(coarse) < 1.5) ? {vdd} : 0
bbias4    sb4      0        v = (floor(v(fine) / 16) - 2 * floor(v(fine) / 32)) > 0.5 ? {vdd} : 0
bbias3    sb3      0        v = (floor(v(fine) / 8)  - 2 * floor(v(fine) / 16)) > 0.5 ? {vdd} : 0
bbias2    sb2      0        v = (floor(v(fine) / 4)  - 2 * floor(v(fine) / 8))  > 0.5 ? {vdd} : 0
bbias1    sb1      0        v = (floor(v(fine) / 2)  - 2 * floor(v(fine) / 4))  > 0.5 ? {vdd} : 0
bbias0    sb0      0        v = (v(fine) - 2 * floor(v(fine) / 2)) > 0.5 ? {vdd} : 0

vcode     code_base 0       {code_start}
vcodestep code_step 0       pwl(0 0 1 0)
bcode     code     0        v = v(code_base) + v(code_step)
bdac7     sd7      0        v = (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6)) > 0.5 ? {vdd} : 0
bdac6     sd6      0        v = (floor(v(code) / 64 + 1e-6)  - 2 * floor(v(code) / 128 + 1e-6)) > 0.5 ? {vdd} : 0
bdac5     sd5      0        v = (floor(v(code) / 32 + 1e-6)  - 2 * floor(v(code) / 64 + 1e-6))  > 0.5 ? {vdd} : 0
bdac4     sd4      0        v = (floor(v(code) / 16 + 1e-6)  - 2 * floor(v(code) / 32 + 1e-6))  > 0.5 ? {vdd} : 0
bdac3     sd3      0        v = (floor(v(code) / 8 + 1e-6)   - 2 * floor(v(code) / 16 + 1e-6))  > 0.5 ? {vdd} : 0
bdac2     sd2      0        v = (floor(v(code) / 4 + 1e-6)   - 2 * floor(v(code) / 8 + 1e-6))   > 0.5 ? {vdd} : 0
bdac1     sd1      0        v = (floor(v(code) / 2 + 1e-6)   - 2 * floor(v(code) / 4 + 1e-6))   > 0.5 ? {vdd} : 0
bdac0     sd0      0        v = (floor(v(code) + 1e-6)       - 2 * floor(v(code) / 2 + 1e-6))   > 0.5 ? {vdd} : 0
vhalfsel  halfsel  0        0
bhalf     shalf    0        v = v(halfsel) > 0.5 ? {vdd} : 0
vpdsel    pdsel    0        pwl(0 {pd_start} {pd_release} {pd_start} {pd_release + 2n} 0)
bpd       spd      0        v = v(pdsel) > 0.5 ? v(vddb) : 0
vgain1    sg1      0        pwl(0 {gain > 100 ? vdd : 0} 1 {gain > 100 ? vdd : 0})
vgain0    sg0      0        pwl(0 {(gain > 16 && gain < 100) ? vdd : 0} 1 {(gain > 16 && gain < 100) ? vdd : 0})
vclkin    sclk     0        pulse(0 0 1 1n 1n 1 2)
vgainvalue gainvalue 0      {gain}
vrbvalue  rbvalue  0        {rb}

xbufb6    sb6   0 0 vddb vddb b6     sky130_fd_sc_hd__buf_2
xbufb5    sb5   0 0 vddb vddb b5     sky130_fd_sc_hd__buf_2
xbufb4    sb4   0 0 vddb vddb b4     sky130_fd_sc_hd__buf_2
xbufb3    sb3   0 0 vddb vddb b3     sky130_fd_sc_hd__buf_2
xbufb2    sb2   0 0 vddb vddb b2     sky130_fd_sc_hd__buf_2
xbufb1    sb1   0 0 vddb vddb b1     sky130_fd_sc_hd__buf_2
xbufb0    sb0   0 0 vddb vddb b0     sky130_fd_sc_hd__buf_2
xbufd7    sd7   0 0 vddb vddb d7     sky130_fd_sc_hd__buf_2
xbufd6    sd6   0 0 vddb vddb d6     sky130_fd_sc_hd__buf_2
xbufd5    sd5   0 0 vddb vddb d5     sky130_fd_sc_hd__buf_2
xbufd4    sd4   0 0 vddb vddb d4     sky130_fd_sc_hd__buf_2
xbufd3    sd3   0 0 vddb vddb d3     sky130_fd_sc_hd__buf_2
xbufd2    sd2   0 0 vddb vddb d2     sky130_fd_sc_hd__buf_2
xbufd1    sd1   0 0 vddb vddb d1     sky130_fd_sc_hd__buf_2
xbufd0    sd0   0 0 vddb vddb d0     sky130_fd_sc_hd__buf_2
xbufhalf  shalf 0 0 vddb vddb half   sky130_fd_sc_hd__buf_2
xbufpd    spd   0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2
xbufg1    sg1   0 0 vddb vddb g1     sky130_fd_sc_hd__buf_2
xbufg0    sg0   0 0 vddb vddb g0     sky130_fd_sc_hd__buf_2
xbufclk   sclk  0 0 vddb vddb clkc   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xexpbias  vdd_expbias 0 ibias pd b6 b5 b4 b3 b2 b1 b0 sens sink_dac sink_gm sink_amp expbias
vsinkdac  ib_dac   sink_dac 0
vsinkgm   ib_gm    sink_gm  0
vsinkamp  ib_amp   sink_amp 0
xdac      vdd_dac 0 vref ib_dac pd d7 d6 d5 d4 d3 d2 d1 d0 half vam    dac
xgm       vdd_gm 0 sens vam iop ion ib_gm vcm pd                       gm
xamp      vdd_amp 0 iop ion outp outn g1 g0 ib_amp vcm pd              amp
xcmp      vdd_cmp 0 outp outn clkc q pd                                cmp
xqload    q     0 0 vdd vdd qbar                                       sky130_fd_sc_hd__inv_1

* Supply current of each block
vsupexpbias vdd    vdd_expbias 0
vsupdac   vdd      vdd_dac  0
vsupgm    vdd      vdd_gm   0
vsupamp   vdd      vdd_amp  0
vsupcmp   vdd      vdd_cmp  0
