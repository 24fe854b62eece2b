* stab_gm.spice  gm local and CMFB loop gains with the amp as load
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include gm_probe.spice
.include amp.spice

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14

* ------------------------------------------------------------------------------
* Supplies, bias and inputs
* ------------------------------------------------------------------------------
vsup   vdd  0 {vdd}
vss    vss  0 0
vlow   low  0 0
vsel1  sel1 0 {vdd}
vsel0  sel0 0 0
xbpd   low  vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbg1   sel1 vss vss vdd vdd g1 sky130_fd_sc_hd__buf_2
xbg0   sel0 vss vss vdd vdd g0 sky130_fd_sc_hd__buf_2
ibgm   ib_gm  0 1u
ibam   ib_amp 0 1u

vs     s_src 0 0.70
rs     s_src sens 1meg
cs     sens 0 5p
va     a_src 0 0.70
ra     a_src vam 1k

* ------------------------------------------------------------------------------
* Probe copy of gm with the amp, gain set by sel1 and sel0
* ------------------------------------------------------------------------------
* Each break has a 0 V source from the driving net to the moved gates and a
* current source into the driving net, for Middlebrook's double injection.
xgm    vdd vss sens vam iop ion ib_gm vcm pd xp xpb xn xnb vgp vgpb gm_probe
xamp   vdd vss iop ion outp outn g1 g0 ib_amp vcm pd amp
xcp    vss outp vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
xcn    vss outn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
cwp    outp vss 100f
cwn    outn vss 100f

vlp    xpb  xp  dc 0 ac 0
ilp    0    xp  dc 0 ac 0
vln    xnb  xn  dc 0 ac 0
iln    0    xn  dc 0 ac 0
vlc    vgpb vgp dc 0 ac 0
ilc    0    vgp dc 0 ac 0

* The amp has a second operating point with iop and ion near 0.2 V at gain 8,
* so the solver is started from the intended levels.
.nodeset v(iop)={vdd / 2} v(ion)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}

* ------------------------------------------------------------------------------
* Loop gains at gains 8, 32 and 128
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let vsup = v(vdd)
set vsupply = "$&vsup"

* gain 8, stepped from gain 32 because a cold start lands on the amp's
* second operating point
alter vsel1 dc = 0
alter vsel0 dc = $vsupply
op
alter vsel0 dc = 0
op

* local loop, p side
alter @vlp[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xp) / v(xpb)
alter @vlp[acmag] = 0
alter @ilp[acmag] = 1
ac dec 40 10 1g
set pp8 = $curplot
let ix = -i(vlp)
let ti = (1 - ix) / ix
alter @ilp[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* local loop, n side
alter @vln[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xn) / v(xnb)
alter @vln[acmag] = 0
alter @iln[acmag] = 1
ac dec 40 10 1g
set pn8 = $curplot
let ix = -i(vln)
let ti = (1 - ix) / ix
alter @iln[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* CMFB loop
alter @vlc[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(vgp) / v(vgpb)
alter @vlc[acmag] = 0
alter @ilc[acmag] = 1
ac dec 40 10 1g
set pc8 = $curplot
let ix = -i(vlc)
let ti = (1 - ix) / ix
alter @ilc[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

let figure = {$pp8}.pm
echo "pm_local_p_g8 = $&figure"
let figure = {$pn8}.pm
echo "pm_local_n_g8 = $&figure"
let figure = {$pp8}.tdc_db
echo "tdc_local_db_g8 = $&figure"
let figure = {$pc8}.pm
echo "pm_cmgm_deg_g8 = $&figure"
let figure = {$pc8}.tdc_db
echo "tdc_cmgm_db_g8 = $&figure"
let figure = {$pc8}.fc_khz
echo "fc_cmgm_khz_g8 = $&figure"
wrdata loop_local_g8 {$pp8}.tloop
wrdata loop_cmgm_g8 {$pc8}.tloop

* gain 32
alter vsel1 dc = 0
alter vsel0 dc = $vsupply
op

* local loop, p side
alter @vlp[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xp) / v(xpb)
alter @vlp[acmag] = 0
alter @ilp[acmag] = 1
ac dec 40 10 1g
set pp32 = $curplot
let ix = -i(vlp)
let ti = (1 - ix) / ix
alter @ilp[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* local loop, n side
alter @vln[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xn) / v(xnb)
alter @vln[acmag] = 0
alter @iln[acmag] = 1
ac dec 40 10 1g
set pn32 = $curplot
let ix = -i(vln)
let ti = (1 - ix) / ix
alter @iln[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* CMFB loop
alter @vlc[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(vgp) / v(vgpb)
alter @vlc[acmag] = 0
alter @ilc[acmag] = 1
ac dec 40 10 1g
set pc32 = $curplot
let ix = -i(vlc)
let ti = (1 - ix) / ix
alter @ilc[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

let figure = {$pp32}.pm
echo "pm_local_p_g32 = $&figure"
let figure = {$pn32}.pm
echo "pm_local_n_g32 = $&figure"
let figure = {$pp32}.tdc_db
echo "tdc_local_db_g32 = $&figure"
let figure = {$pc32}.pm
echo "pm_cmgm_deg_g32 = $&figure"
let figure = {$pc32}.tdc_db
echo "tdc_cmgm_db_g32 = $&figure"
let figure = {$pc32}.fc_khz
echo "fc_cmgm_khz_g32 = $&figure"
wrdata loop_local_g32 {$pp32}.tloop
wrdata loop_cmgm_g32 {$pc32}.tloop

* gain 128
alter vsel1 dc = $vsupply
alter vsel0 dc = 0
op

* local loop, p side
alter @vlp[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xp) / v(xpb)
alter @vlp[acmag] = 0
alter @ilp[acmag] = 1
ac dec 40 10 1g
set pp128 = $curplot
let ix = -i(vlp)
let ti = (1 - ix) / ix
alter @ilp[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* local loop, n side
alter @vln[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(xn) / v(xnb)
alter @vln[acmag] = 0
alter @iln[acmag] = 1
ac dec 40 10 1g
set pn128 = $curplot
let ix = -i(vln)
let ti = (1 - ix) / ix
alter @iln[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

* CMFB loop
alter @vlc[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv_loop = -v(vgp) / v(vgpb)
alter @vlc[acmag] = 0
alter @ilc[acmag] = 1
ac dec 40 10 1g
set pc128 = $curplot
let ix = -i(vlc)
let ti = (1 - ix) / ix
alter @ilc[acmag] = 0
let tloop = ({$pv}.tv_loop * ti - 1) / ({$pv}.tv_loop + ti + 2)
* phase margin at the first unity crossing of tloop in the current plot,
* 180 when |T| stays below 1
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

let figure = {$pp128}.pm
echo "pm_local_p_g128 = $&figure"
let figure = {$pn128}.pm
echo "pm_local_n_g128 = $&figure"
let figure = {$pp128}.tdc_db
echo "tdc_local_db_g128 = $&figure"
let figure = {$pc128}.pm
echo "pm_cmgm_deg_g128 = $&figure"
let figure = {$pc128}.tdc_db
echo "tdc_cmgm_db_g128 = $&figure"
let figure = {$pc128}.fc_khz
echo "fc_cmgm_khz_g128 = $&figure"
wrdata loop_local_g128 {$pp128}.tloop
wrdata loop_cmgm_g128 {$pc128}.tloop

quit
.endc

.end
