noise: input noise of the channel at 10 MOhm and gain 128, codes from a search
* ============================================================================
* noise.spice         Channel noise referred to the sensor
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/expbias.spice
.include $ROOT/build/dac.spice
.include $ROOT/build/gm.spice
.include $ROOT/build/amp.spice
.include $ROOT/build/cmp.spice

.param vdd         = 1.8
.param gain        = 128
.param rb          = 10meg
.param csens       = 5p
.param index_start = 0
.param code_start  = 192
.param supply_start = 1
.param ramp_time    = 1u
.param pd_start     = 0
.param pd_release   = 1u
.include $ROOT/benches/chain.spice

* ---------------------------------------------------------------------------
* Copy of the bias and sensor for the index search
* ---------------------------------------------------------------------------
* A trial above the window drives sens beyond the transconductor's input
* range, and the operating point of the whole channel then fails to converge
* at some corners. The index is therefore searched on a copy of expbias with
* its own sensor, base current and pd pin, against the channel's VAM(192)
* taken first, while the channel waits in power-down.
ibaserep  vddb     ibiasrep 60n
rbaserep  vddb     ibiasrep 10g
vindexrep indexrep 0        0
bfinerep  finerep  0        v = floor(v(indexrep) + 0.5) - 14 * min(floor(floor(v(indexrep) + 0.5) / 14), 2)
bcoarsrep coarsrep 0        v = min(floor(floor(v(indexrep) + 0.5) / 14), 2)
brep6     sr6      0        v = v(coarsrep) > 1.5 ? {vdd} : 0
brep5     sr5      0        v = (v(coarsrep) > 0.5 && v(coarsrep) < 1.5) ? {vdd} : 0
brep4     sr4      0        v = (floor(v(finerep) / 16) - 2 * floor(v(finerep) / 32)) > 0.5 ? {vdd} : 0
brep3     sr3      0        v = (floor(v(finerep) / 8)  - 2 * floor(v(finerep) / 16)) > 0.5 ? {vdd} : 0
brep2     sr2      0        v = (floor(v(finerep) / 4)  - 2 * floor(v(finerep) / 8))  > 0.5 ? {vdd} : 0
brep1     sr1      0        v = (floor(v(finerep) / 2)  - 2 * floor(v(finerep) / 4))  > 0.5 ? {vdd} : 0
brep0     sr0      0        v = (v(finerep) - 2 * floor(v(finerep) / 2)) > 0.5 ? {vdd} : 0
xbufr6    sr6   0 0 vddb vddb r6     sky130_fd_sc_hd__buf_2
xbufr5    sr5   0 0 vddb vddb r5     sky130_fd_sc_hd__buf_2
xbufr4    sr4   0 0 vddb vddb r4     sky130_fd_sc_hd__buf_2
xbufr3    sr3   0 0 vddb vddb r3     sky130_fd_sc_hd__buf_2
xbufr2    sr2   0 0 vddb vddb r2     sky130_fd_sc_hd__buf_2
xbufr1    sr1   0 0 vddb vddb r1     sky130_fd_sc_hd__buf_2
xbufr0    sr0   0 0 vddb vddb r0     sky130_fd_sc_hd__buf_2
xbufrpd   0     0 0 vddb vddb pdrep  sky130_fd_sc_hd__buf_2
xbiasrep  vdd 0 ibiasrep pdrep r6 r5 r4 r3 r2 r1 r0 sensrep repdac repgm repamp expbias
xloadrdac repdac repdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadrgm  repgm  repgm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadramp repamp repamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rsensrep  sensrep  0        {rb}
csensrep  sensrep  0        {csens}

* The second stage has a second operating point with its input pair off, so
* the solver starts from the intended levels.
.nodeset v(iop)={vdd / 2} v(ion)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}
.nodeset v(xamp.drive_p)={vdd / 2} v(xamp.drive_n)={vdd / 2} v(xamp.tail)=0.37
.nodeset v(xamp.stage_p)={vdd - 0.45} v(xamp.stage_n)={vdd - 0.45} v(xamp.cmfb)={vdd - 0.65}
.nodeset v(vcm)={vdd / 2}

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1

* Vectors made before the first analysis outlive destroy all
let residual_mv = 0
let trial = 0
let vam192 = 0
save v(sens) v(vam) v(outp) v(outn) v(vcm) v(vdd) v(sensrep)

* Bias index as the calibration finds it, the largest whose sensor voltage
* reads below VAM(192). The index rises from 0 and stops at the first trial
* that reads above.
alter vcode dc = 192
op
let vam192 = v(vam)
destroy all
alter vpdsel pwl = [ 0 1 1 1 ]
let index = 0
let trial = 1
while trial le 59
  alter vindexrep dc = trial
  op
  if v(sensrep) gt vam192
    destroy all
    break
  end
  destroy all
  let index = trial
  let trial = trial + 1
end
alter vpdsel pwl = [ 0 0 1 0 ]
alter vindex dc = index
alter vindexrep dc = 0

* DAC code by successive approximation, then half raised
let code = 0
let step = 128
while step ge 1
  alter vcode dc = code + step
  op
  if v(outp) gt v(outn)
    let code = code + step
  end
  destroy all
  let step = step / 2
end
alter vcode dc = code
alter vhalfsel dc = 1

op
wrdata noise_vsens.data v(sens)
let residual_mv = (v(outp) - v(outn)) / 128 * 1e3

* State of the final point: vcm near vdd/2, both outputs inside the rails,
* the second stage's input pair on and the search settled within 0.6 mV
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1e3
let outp_v = v(outp)
let outn_v = v(outn)
let pair_p_ua = @m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let pair_n_ua = @m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let state_ok = 1
if abs(vcm_error_mv) gt 15
  let state_ok = 0
end
let rail = v(vdd) - 0.1
if outp_v lt 0.1 or outp_v gt rail or outn_v lt 0.1 or outn_v gt rail
  let state_ok = 0
end
if pair_p_ua lt 0.5 or pair_n_ua lt 0.5
  let state_ok = 0
end
if abs(residual_mv) gt 0.6
  let state_ok = 0
end
echo "state_ok $&state_ok" > noise_state.data
echo "vcm_error_mv $&vcm_error_mv" >> noise_state.data
echo "outp_v $&outp_v" >> noise_state.data
echo "outn_v $&outn_v" >> noise_state.data
echo "pair_p_ua $&pair_p_ua" >> noise_state.data
echo "pair_n_ua $&pair_n_ua" >> noise_state.data
echo "residual_op_mv $&residual_mv" >> noise_state.data
destroy all

* ngspice gives inoise_spectrum in V/sqrt(Hz), referred to vsensor, and with
* a summary argument each device's rms over the band in noise2. The save
* list of the searches would suppress the noise vectors.
save all
noise v(outp, outn) vsensor dec 20 1 100 1
setplot noise1
wrdata noise_input.data inoise_spectrum
setplot noise2
print all > noise_parts.data
let inoise_uv = inoise_total * 1e6

echo "bias_index = $&index"
echo "dac_code = $&code"
echo "inoise_ngspice_uv = $&inoise_uv"
quit
.endc

.end
