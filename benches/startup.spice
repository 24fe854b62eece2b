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

* Codes near those that calibration leaves at 1 MOhm, gain 128 as during
* calibration
.param vdd          = 1.8
.param gain         = 128
.param rb           = 1meg
.param csens        = 5p
.param index_start  = 21
.param code_start   = 205
.param supply_start = 0
.param ramp_time    = 10u
.param pd_start     = 1
.param pd_release   = 30u
.include $ROOT/benches/chain.spice

.option method=gear

.control
set num_threads=1
save v(vdd) v(index) v(code) v(gainvalue) i(vsensor) v(sens) v(vcm) v(iop) v(ion)
+    v(vam) v(outp) v(outn) i(vsinkdac) i(vsinkgm) i(vsinkamp)
tran 20n 130u

* Traces for scripts/settle_time.py, which holds each final level to the
* value that its code and the supply set before it gives a settling time
wrdata startup_traces.data v(vdd) v(index) v(code) v(gainvalue) i(vsensor) v(sens)
+    v(vcm) v(iop) v(ion) v(vam) v(outp) v(outn) i(vsinkdac) i(vsinkgm) i(vsinkamp)
quit
.endc

.end
