stab_amp: amp signal and CMFB loop gains with gm's output and the comparator
* ============================================================================
* stab_amp.spice      amp signal and CMFB loop gains
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include amp_probe.spice
.include cmp.spice

.param vdd  = 1.8
.param gain = 128
.csparam gain = {gain}

* A 1 TOhm shunt on every node lets the operating point converge without the
* transient fallback, which otherwise leaves gm and the amp in a false state.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14 rshunt=1e12

* ----------------------------------------------------------------------------
* gm output stage and CMFB
* ----------------------------------------------------------------------------
* The output devices, cascodes and CMFB of gm at their own sizes and
* currents, with the input stage replaced by fixed bias, so that iop and ion
* see gm's real impedance and capacitance without its internal states.
.subckt gm_output vdd vss iop ion vcm
ibx    vdd vx  2.5u
ibc    vdd vbc 1u
ibn    vdd vbn 1u
xdx    vx  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xdc    vbc vbc vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1 m=1
xdn    vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1 m=1

xmop   iop vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=5 m=5
xmon   ion vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=5 m=5
xm3p   cq  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xm3n   cr  vx  vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1 m=1
xmc3p  iop vbc cq  vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1 m=1
xmc3n  ion vbc cr  vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1 m=1

xmca1  da  iop tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmca2  da  ion tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmcb1  vgp vcm tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmcb2  vgp vcm tc  vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmct   tc  vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2
xmda   da  da  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=2 m=2
xmdb   vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=2 m=2
cwp    iop vss 10f
cwn    ion vss 10f
.ends

* ----------------------------------------------------------------------------
* Supplies, bias and digital pins
* ----------------------------------------------------------------------------
vsup   vdd   0 {vdd}
vss    vss   0 0
vlow   low   0 0
vsel1  sel1  0 {vdd}
vsel0  sel0  0 0
xbpd   low   vss vss vdd vdd pd  sky130_fd_sc_hd__buf_2
xbg1   sel1  vss vss vdd vdd g1  sky130_fd_sc_hd__buf_2
xbg0   sel0  vss vss vdd vdd g0  sky130_fd_sc_hd__buf_2
xbclk  low   vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
ibamp  ib_amp 0 1u

* ----------------------------------------------------------------------------
* gm output, probe copy of the amp, comparator and output wiring
* ----------------------------------------------------------------------------
xgm    vdd vss iop ion vcm gm_output
xamp   vdd vss iop ion outp outn g1 g0 ib_amp vcm pd probe_p probe_n cm_gate cm_sense
+      amp_probe
xcmp   vdd vss outp outn clk q pd cmp
cloadp outp 0 200f
cloadn outn 0 200f

* Each break has a 0 V source from the driving net to the moved gates and a
* current source into the driving net. The signal loop is driven in
* antiphase on both sides, so it sees the differential half circuit.
vbp    probe_p  iop      dc 0 ac 0
vbn    probe_n  ion      dc 0 ac 0
ibp    0        iop      dc 0 ac 0
ibn    0        ion      dc 0 ac 0
vbc    cm_gate  cm_sense dc 0 ac 0
ibc    0        cm_sense dc 0 ac 0

* The solver is started from the balanced levels.
.nodeset v(iop)={vdd / 2} v(ion)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}
.nodeset v(xamp.drive_p)={vdd / 2} v(xamp.drive_n)={vdd / 2}
.nodeset v(xamp.stage_p)={vdd - 0.45} v(xamp.stage_n)={vdd - 0.45}
.nodeset v(xamp.tail)=0.37 v(xamp.cmfb)={vdd - 0.65} v(vcm)={vdd / 2}

* ----------------------------------------------------------------------------
* Loop gains at gains 8, 32 and 128
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let vsup = v(vdd)
set vsupply = "$&vsup"
set pm_signal = 180
set pm_cmamp = 180

foreach setting 8 32 128
  if $setting = 8
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $setting = 32
    alter vsel1 dc = 0
    alter vsel0 dc = $vsupply
  end
  if $setting = 128
    alter vsel1 dc = $vsupply
    alter vsel0 dc = 0
  end
  op
  let vdiff_mv = (v(outp) - v(outn)) * 1e3
  let vcmout_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  echo "vout_diff_mv_g$setting = $&vdiff_mv"
  echo "vout_cm_error_mv_g$setting = $&vcmout_mv"

  * signal loop, voltage then current injection
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vbn[acphase] = 180
  ac dec 40 1 1g
  set pv = $curplot
  let tv_loop = -(v(iop) - v(ion)) / (v(probe_p) - v(probe_n))
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @ibp[acmag] = 0.5
  alter @ibn[acmag] = 0.5
  alter @ibn[acphase] = 180
  ac dec 40 1 1g
  let ix = i(vbn) - i(vbp)
  let ti = (1 - ix) / ix
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
  let mag = abs(tloop)
  let ph = cph(tloop) * 180 / pi
  let npts = length(mag)
  let k = 0
  let pm = 180
  let fc_khz = 0
  let found = 0
  let tdc_db = 20 * log10(mag[0])
  while k < npts - 1
    if (mag[k] ge 1) & (mag[k + 1] lt 1) & (found = 0)
      let pm = 180 + ph[k]
      let fc_khz = frequency[k] / 1e3
      let found = 1
    end
    let k = k + 1
  end
  wrdata loop_signal$setting tloop
  echo "pm_signal_deg_g$setting = $&pm"
  echo "fc_signal_khz_g$setting = $&fc_khz"
  echo "tdc_signal_db_g$setting = $&tdc_db"
  if $setting = $&gain
    set pm_signal = "$&pm"
  end

  * CMFB loop
  alter @vbc[acmag] = 1
  ac dec 40 1 1g
  set pv = $curplot
  let tv_loop = -v(cm_sense) / v(cm_gate)
  alter @vbc[acmag] = 0
  alter @ibc[acmag] = 1
  ac dec 40 1 1g
  let ix = -i(vbc)
  let ti = (1 - ix) / ix
  alter @ibc[acmag] = 0
  let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
  let mag = abs(tloop)
  let ph = cph(tloop) * 180 / pi
  let npts = length(mag)
  let k = 0
  let pm = 180
  let fc_khz = 0
  let found = 0
  let tdc_db = 20 * log10(mag[0])
  while k < npts - 1
    if (mag[k] ge 1) & (mag[k + 1] lt 1) & (found = 0)
      let pm = 180 + ph[k]
      let fc_khz = frequency[k] / 1e3
      let found = 1
    end
    let k = k + 1
  end
  echo "pm_cmamp_deg_g$setting = $&pm"
  echo "fc_cmamp_khz_g$setting = $&fc_khz"
  echo "tdc_cmamp_db_g$setting = $&tdc_db"
  if $setting = $&gain
    set pm_cmamp = "$&pm"
    wrdata loop_cmamp tloop
  end
end

echo "pm_signal_deg = $pm_signal"
echo "pm_cmamp_deg = $pm_cmamp"
.endc

.end
