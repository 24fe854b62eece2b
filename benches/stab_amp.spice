stab_amp: amp signal and CMFB loop gains with gm and the comparator as neighbours
* ============================================================================
* stab_amp.spice      amp signal and CMFB loop gains
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include amp_probe.spice
.include gm.spice
.include cmp.spice

.param vdd  = 1.8
.param gain = 128
.csparam gain = {gain}

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14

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
ibgm   ib_gm  0 1u
ibamp  ib_amp 0 1u

* gm inputs balanced, sensor on sens
vsens  s_src 0 0.65
rsens  s_src sens 1meg
csens  sens  0 5p
vvam   a_src 0 0.65
rvam   a_src vam 1k

* ----------------------------------------------------------------------------
* gm, probe copy of the amp, comparator and output wiring
* ----------------------------------------------------------------------------
xgm    vdd vss sens vam iop ion ib_gm vcm pd gm
xamp   vdd vss iop ion outp outn g1 g0 ib_amp vcm pd probe_p probe_n
+      cm_gate cm_gate cm_sense cm_sense amp_probe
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

.nodeset v(iop)={vdd / 2} v(ion)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}

* ----------------------------------------------------------------------------
* Loop gains at gains 8, 32 and 128
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let vsupply = v(vdd)
let pm_signal = 180
let pm_cmamp = 180

foreach setting 8 32 128
  if $setting = 8
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $setting = 32
    alter vsel1 dc = 0
    alter vsel0 dc = vsupply
  end
  if $setting = 128
    alter vsel1 dc = vsupply
    alter vsel0 dc = 0
  end
  op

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
    let pm_signal = pm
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
    let pm_cmamp = pm
    wrdata loop_cmamp tloop
  end
end

echo "pm_signal_deg = $&pm_signal"
echo "pm_cmamp_deg = $&pm_cmamp"
.endc

.end
