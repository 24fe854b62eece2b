* amp_tb.spice  amp transimpedance, loop and recovery bench
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../build/amp.spice
.include ../build/amp_probe.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vsup    = 1.8
.param gain    = 128
.param runit   = 28.2k
.param g1      = {gain > 100 ? 1 : 0}
.param g0      = {(gain > 16) && (gain < 100) ? 1 : 0}
.param ifs     = {0.8 / (2 * gain * runit)}
.param iover   = {50m / (2 * runit)}
.param ismall  = {0.5m / (2 * runit)}

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-14

* ------------------------------------------------------------------------------
* Bench blocks
* ------------------------------------------------------------------------------
* gm output: 10 MOhm and 0.3 pF per side, ideal CM hold standing in for the gm CMFB
.subckt gm_model iop ion vcm vss
rop   iop vss 10meg
ron   ion vss 10meg
cop   iop vss 0.3p
con   ion vss 0.3p
gcmp  vss iop cur='10u * (v(vcm) - (v(iop) + v(ion)) / 2)'
gcmn  vss ion cur='10u * (v(vcm) - (v(iop) + v(ion)) / 2)'
.ends

* comparator input gate and 100 fF of wiring per output
.subckt cmp_load outp outn vss
xgp   vss outp vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
xgn   vss outn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.6 L=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8 nrd=0.06 nrs=0.06 mult=1
cwp   outp vss 100f
cwn   outn vss 100f
.ends

* ------------------------------------------------------------------------------
* Supplies and digital pins
* ------------------------------------------------------------------------------
vdd    vdd  0 {vsup}
vss    vss  0 0
vdda   vdda 0 {vsup}

vpd    pd_src 0 PWL(0 {vsup} 5u {vsup} 5.001u 0)
rpd    pd_src pd 1k
vg1    g1_src 0 PWL(0 0 1n {vsup * g1})
rg1    g1_src g1 1k
vg0    g0_src 0 PWL(0 0 1n {vsup * g0})
rg0    g0_src g0 1k

* expbias output
iib    ib 0 1u
rib    ib 0 100meg

* ------------------------------------------------------------------------------
* Transimpedance and recovery
* ------------------------------------------------------------------------------
xdut   vdd vss iop ion outp outn g1 g0 ib vcm pd amp
xgm    iop ion vcm vss gm_model
xload  outp outn vss cmp_load

* differential gm current: +full scale, -full scale, zero, overdrive, small step
.param t1 = 30u
.param t2 = 50u
.param t3 = 70u
.param t4 = 90u
.param t5 = 140u
iinp   vss iop PWL(0 {ifs/2} {t1} {ifs/2} {t1+10n} {-ifs/2} {t2} {-ifs/2} {t2+10n} 0
+                  {t3} 0 {t3+10n} {iover/2} {t4} {iover/2} {t4+10n} {ismall/2})
iinn   vss ion PWL(0 {-ifs/2} {t1} {-ifs/2} {t1+10n} {ifs/2} {t2} {ifs/2} {t2+10n} 0
+                  {t3} 0 {t3+10n} {-iover/2} {t4} {-iover/2} {t4+10n} {-ismall/2})

* unit resistor at the same temperature, for the ideal Rd
vru    ru 0 1
xru    ru 0 0 sky130_fd_pr__res_high_po_0p35 l=25 mult=1

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Same environment around the probe copy. Differential Tian probe at the input
* pair gates and a single-ended one at the CMFB sense gate.
vpdl   pdl 0 0
xloop  vdda vss liop lion loutp loutn g1 g0 lib lvcm pdl lgp lgn lgc amp_probe
xgml   liop lion lvcm vss gm_model
xloadl loutp loutn vss cmp_load
iibl   lib 0 1u
ribl   lib 0 100meg

vtp    lgp liop dc 0 ac 0
vtn    lgn lion dc 0 ac 0
itp    0 lgp dc 0 ac 0
itn    0 lgn dc 0 ac 0
vtc    lgc lcms dc 0 ac 0
itc    0 lgc dc 0 ac 0
* the CMFB sense node is internal, so rebuild it outside from the probe copy
* outputs with the same string, and keep the copy's own sense node unused
xrcp   ldp lcms vss sky130_fd_pr__res_high_po_0p35 l=1800 mult=1
xrcn   ldn lcms vss sky130_fd_pr__res_high_po_0p35 l=1800 mult=1

.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(iop) v(ion) v(vcm) i(vdd) i(vru)
tran 20n 140u 0 50n uic
* not uic
quit
.endc

.end
