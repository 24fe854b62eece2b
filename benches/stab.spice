stab: loop gains of the transconductor and the second stage at one gain
* ============================================================================
* stab.spice          Loop gains by double injection
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/gm.spice
.include ../build/amp.spice
.include ../build/cmp.spice
.include $ROOT/build/gm_probe.spice
.include $ROOT/build/amp_probe.spice

.param vdd  = 1.8
.param gain = 128

* ---------------------------------------------------------------------------
* Supplies, bias sinks and pins
* ---------------------------------------------------------------------------
vsupply   vdd      0        {vdd}
vbench    vddb     0        {vdd}
vgain1    sg1      0        {gain > 100 ? vdd : 0}
vgain0    sg0      0        {(gain > 16 && gain < 100) ? vdd : 0}
xbufpd    0     0 0 vddb vddb pd     sky130_fd_sc_hd__buf_2
xbufg1    sg1   0 0 vddb vddb g1     sky130_fd_sc_hd__buf_2
xbufg0    sg0   0 0 vddb vddb g0     sky130_fd_sc_hd__buf_2
xbufclk   0     0 0 vddb vddb clkc   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Transconductor loops, probe copy of gm into the second stage
* ---------------------------------------------------------------------------
* Each break has a 0 V source from the driving net to the moved gates and a
* current source into the driving net, for the two injections.
ibgma     ib_gm_a  0        1u
ibampa    ib_amp_a 0        1u
vsensa    senssrc  0        0.70
rsensa    senssrc  sens_a   1meg
csensa    sens_a   0        5p
vama      vam_a    0        0.70
xgma      vdd 0 sens_a vam_a iop_a ion_a ib_gm_a vcm_a pd xp xn vgp
+         xp_gate xn_gate vgp_gate gm_probe
xampa     vdd 0 iop_a ion_a outp_a outn_a g1 g0 ib_amp_a vcm_a pd amp
xcmpa     vdd 0 outp_a outn_a clkc q_a pd cmp
cloadpa   outp_a   0        200f
cloadna   outn_a   0        200f

vlocalp   xp_gate  xp       dc 0 ac 0
ilocalp   0        xp       dc 0 ac 0
vlocaln   xn_gate  xn       dc 0 ac 0
ilocaln   0        xn       dc 0 ac 0
vcmgm     vgp_gate vgp      dc 0 ac 0
icmgm     0        vgp      dc 0 ac 0

* ---------------------------------------------------------------------------
* Second-stage loops, gm into the probe copy of the amp
* ---------------------------------------------------------------------------
ibgmb     ib_gm_b  0        1u
ibampb    ib_amp_b 0        1u
vsensb    senssrcb 0        0.70
rsensb    senssrcb sens_b   1meg
csensb    sens_b   0        5p
vamb      vam_b    0        0.70
xgmb      vdd 0 sens_b vam_b iop_b ion_b ib_gm_b vcm_b pd gm
xampb     vdd 0 iop_b ion_b outp_b outn_b g1 g0 ib_amp_b vcm_b pd
+         iop_gate ion_gate cm_gate cm_string amp_probe
xcmpb     vdd 0 outp_b outn_b clkc q_b pd cmp
cloadpb   outp_b   0        200f
cloadnb   outn_b   0        200f

vsignalp  iop_gate iop_b    dc 0 ac 0
isignalp  0        iop_b    dc 0 ac 0
vsignaln  ion_gate ion_b    dc 0 ac 0
isignaln  0        ion_b    dc 0 ac 0
vcmamp    cm_gate  cm_string dc 0 ac 0
icmamp    0        cm_string dc 0 ac 0

* The second stage has a second operating point with its input pair off, so
* the solver starts from the intended levels.
.nodeset v(iop_a)={vdd / 2} v(ion_a)={vdd / 2} v(outp_a)={vdd / 2} v(outn_a)={vdd / 2}
.nodeset v(xampa.drive_p)={vdd / 2} v(xampa.drive_n)={vdd / 2} v(xampa.tail)=0.37
.nodeset v(xampa.stage_p)={vdd - 0.45} v(xampa.stage_n)={vdd - 0.45} v(xampa.cmfb)={vdd - 0.65}
.nodeset v(iop_b)={vdd / 2} v(ion_b)={vdd / 2} v(outp_b)={vdd / 2} v(outn_b)={vdd / 2}
.nodeset v(xampb.drive_p)={vdd / 2} v(xampb.drive_n)={vdd / 2} v(xampb.tail)=0.37
.nodeset v(xampb.stage_p)={vdd - 0.45} v(xampb.stage_n)={vdd - 0.45} v(xampb.cmfb)={vdd - 0.65}
.nodeset v(vcm_a)={vdd / 2} v(vcm_b)={vdd / 2}

.option reltol=1e-4

.control
set num_threads=1
op

* Loop gain T = (Tv·Ti - 1) / (Tv + Ti + 2) from a voltage and a current
* injection at the same break, written for scripts/phase_margin.py

* Local loop, p side
alter @vlocalp[acmag] = 1
ac dec 40 10 1g
let tv = -v(xp) / v(xp_gate)
set voltage_plot = $curplot
alter @vlocalp[acmag] = 0
alter @ilocalp[acmag] = 1
ac dec 40 10 1g
let ix = -i(vlocalp)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_local_p tloop
alter @ilocalp[acmag] = 0

* Local loop, n side
alter @vlocaln[acmag] = 1
ac dec 40 10 1g
let tv = -v(xn) / v(xn_gate)
set voltage_plot = $curplot
alter @vlocaln[acmag] = 0
alter @ilocaln[acmag] = 1
ac dec 40 10 1g
let ix = -i(vlocaln)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_local_n tloop
alter @ilocaln[acmag] = 0

* Transconductor common-mode loop
alter @vcmgm[acmag] = 1
ac dec 40 10 1g
let tv = -v(vgp) / v(vgp_gate)
set voltage_plot = $curplot
alter @vcmgm[acmag] = 0
alter @icmgm[acmag] = 1
ac dec 40 10 1g
let ix = -i(vcmgm)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmgm tloop
alter @icmgm[acmag] = 0

* Signal loop, differential injection at both input gates
alter @vsignalp[acmag] = 0.5
alter @vsignaln[acmag] = 0.5
alter @vsignaln[acphase] = 180
ac dec 40 10 1g
let tv = -(v(iop_b) - v(ion_b)) / (v(iop_gate) - v(ion_gate))
set voltage_plot = $curplot
alter @vsignalp[acmag] = 0
alter @vsignaln[acmag] = 0
alter @isignalp[acmag] = 0.5
alter @isignaln[acmag] = 0.5
alter @isignaln[acphase] = 180
ac dec 40 10 1g
let ix = -(i(vsignalp) - i(vsignaln))
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_signal tloop
alter @isignalp[acmag] = 0
alter @isignaln[acmag] = 0

* Second-stage common-mode loop
alter @vcmamp[acmag] = 1
ac dec 40 10 1g
let tv = -v(cm_string) / v(cm_gate)
set voltage_plot = $curplot
alter @vcmamp[acmag] = 0
alter @icmamp[acmag] = 1
ac dec 40 10 1g
let ix = -i(vcmamp)
let ti = (1 - ix) / ix
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_cmamp tloop
quit
.endc

.end
