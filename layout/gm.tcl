# ============================================================================
# gm.tcl              Magic layout of the transconductor gm
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm.tcl

set out [expr {[info exists env(GM_OUT)] ? $env(GM_OUT) : "build/gm"}]
file mkdir $out
drc off
units internal
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers (um, on the 5 nm grid)
# ----------------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc fill {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Orthogonal path of one width through a list of points
proc path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        fill $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc m1 {args} { path m1 0.23 {*}$args }
proc m2 {args} { path m2 0.3 {*}$args }
proc m3 {args} { path m3 0.3 {*}$args }

# Vias from the kit's drawing procedures, centred on a point
proc via {n x y} {
    set h [expr {[dict get {1 0.26 2 0.28 3 0.32} $n] / 2.0}]
    box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via${n}_draw
}
proc v1 {x y} { via 1 $x $y }
proc v2 {x y} { via 2 $x $y }
proc v12 {x y} { via 1 $x $y; via 2 $x $y }

# Metal 1 terminal at (x, y1) up or down metal 3 to a metal 2 track at y2
proc drop {x y1 y2} { v12 $x $y1; m3 $x $y1 $x $y2; v2 $x $y2 }

# Metal 3 between two metal 2 points
proc spine {x y1 y2} { v2 $x $y1; m3 $x $y1 $x $y2; v2 $x $y2 }

# Tap ring on a centre-line rectangle, with metal 1 over it all round
proc ring {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::guard_ring_draw $contact $diffusion
    foreach x [list $x1 $x2] {
        fill mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    }
    foreach y [list $y1 $y2] {
        fill mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
    m1 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1
}

# Substrate tap line on local interconnect only, so metal 1 crosses it freely
proc tapline {x1 x2 y} {
    fill psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    fill li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    fill psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# Metal 1 over a resistor head (snakes draw none), ready for a via at its centre
proc head {x ya yb} {
    fill mcon [expr {$x - 0.095}] [expr {$ya + 0.085}] [expr {$x + 0.095}] [expr {$yb - 0.085}]
    fill m1 [expr {$x - 0.18}] [expr {$ya + 0.025}] [expr {$x + 0.18}] [expr {$yb - 0.03}]
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------
# MOS cells have their gate contacts on one side only, so that the other
# ends of the source and drain strips stay free. Each type: w l nf polarity,
# the side of the gate contacts and the PDK device.
set types {
    pbias   {16   4    2 p top    sky130_fd_pr__pfet_01v8}
    pout    {4    16   1 p top    sky130_fd_pr__pfet_01v8}
    pswitch {0.42 0.15 1 p top    sky130_fd_pr__pfet_01v8}
    pinput  {20   8    2 p bottom sky130_fd_pr__pfet_01v8_lvt}
    pcmfb   {4    4    1 p top    sky130_fd_pr__pfet_01v8_lvt}
    nsink   {2    16   1 n top    sky130_fd_pr__nfet_01v8}
    nshunt  {16   16   7 n top    sky130_fd_pr__nfet_01v8}
    ncap    {16   16   3 n top    sky130_fd_pr__nfet_01v8}
    ncasc   {8    1    1 n top    sky130_fd_pr__nfet_01v8}
    ncbias  {1    8    1 n top    sky130_fd_pr__nfet_01v8}
    ncmfb   {4    1    1 n top    sky130_fd_pr__nfet_01v8}
    nswitch {0.42 0.15 1 n top    sky130_fd_pr__nfet_01v8}
}

proc generate {cell kind params} {
    load $cell -silent
    box 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params {guard 0}]
}

foreach {type spec} $types {
    lassign $spec w l nf polarity side kind
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    generate gm_$type $kind [dict merge [list w $w l $l nf $nf] $contacts]
}

# Snakes are sized so that Magic extracts the schematic's length
set rhpo sky130_fd_pr__res_high_po_0p35
generate gm_rs $rhpo {l 25 nx 1}
generate gm_rt $rhpo {l 11.7 nx 1}
generate gm_rb $rhpo {l 26.3 nx 3 snake 1}
generate gm_rn $rhpo {l 22.99 nx 11 snake 1}
generate gm_rk $rhpo {l 26.82 nx 15 snake 1}

# Geometry of a placed MOS cell: strip k, finger i, gate contact row
proc spec {type} { return [dict get $::types $type] }
proc col {type x k {flip 1}} {
    lassign [spec $type] w l nf
    return [expr {$x + $flip * ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc finger {type x i {flip 1}} {
    lassign [spec $type] w l nf
    return [expr {$x + $flip * ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}
proc middle {type y} {
    lassign [spec $type] w l nf polarity side
    set shift [expr {$polarity eq "n" ? 0.155 : 0.18}]
    return [expr {$side eq "top" ? $y - $shift : $y + $shift}]
}
proc gate {type y} {
    lassign [spec $type] w l nf polarity side
    set reach [expr {$w / 2.0 + ($polarity eq "n" ? 0.12 : 0.14)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}
proc lower {type y} { lassign [spec $type] w; return [expr {[middle $type $y] - $w / 2.0}] }
proc upper {type y} { lassign [spec $type] w; return [expr {[middle $type $y] + $w / 2.0}] }

# Gate contacts of fingers i1 to i2 joined on metal 1
proc gatebar {type x y i1 i2 {flip 1}} {
    lassign [spec $type] w l
    set a [finger $type $x $i1 $flip]
    set b [finger $type $x $i2 $flip]
    set h [expr {max($l / 2.0 - 0.1, 0.1)}]
    set g [gate $type $y]
    fill m1 [expr {min($a, $b) - $h}] [expr {$g - 0.115}] [expr {max($a, $b) + $h}] [expr {$g + 0.115}]
}

# Drain strip tied to its own gate contact (diode-connected device)
proc diode {type x y k} {
    set c [col $type $x $k]
    fill m1 [expr {$c - 0.115}] [expr {[upper $type $y] - 0.1}] [expr {$c + 0.115}] [gate $type $y]
    set f [finger $type $x [expr {$k - 1}]]
    fill m1 [expr {min($c, $f) - 0.115}] [expr {[gate $type $y] - 0.115}] \
        [expr {max($c, $f) + 0.115}] [expr {[gate $type $y] + 0.115}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
load gm -silent
box 0 0 0 0

proc put {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

set width  254.0
set height 172.0
set axis   128.9

# Rows, bottom to top
set yB  9.0
set yNA 34.5
set yR  63.5
set yP  98.0
set yA  123.7
set yT  151.5
set yO  99.5
set yC1 53.6
set yC2 71.6

# Routing tracks on metal 2
set t(vbc)  14.2
set t(vbn)  15.0
set t(vbt)  15.8
set t(xpb)  16.6
set t(xnb)  17.4
set t(cp)   18.2
set t(spb)  19.0
set t(sbn)  19.8
set t(sxp)  20.6
set t(iopb) 21.4
set t(ionb) 22.2
set t(vbp)  23.0
set t(xp)   83.0
set t(xn)   83.8
set t(vam)  84.6
set t(sens) 85.4
set t(iop)  88.0
set t(ion)  89.0
set t(sn)   111.0
set t(sp)   111.9
set t(pdb)  114.1
set t(vgp)  128.2
set t(stn)  134.5
set t(stp)  135.4

# Bias and tail row: 32/4 units, the tails ABAB about the axis
proc slot {k} { return [expr {26.0 + 9.8 * $k}] }
set row_a {dummy MBD MBF MBG MBC MTP MTN MTP MTN MTP MTN MTN MTP MTN MTP MTN MTP dummy}
for {set k 0} {$k < 18} {incr k} { put gm_pbias [slot $k] $yA }

# CMFB loads and their pull-up switches right of the row, pd inverter left
foreach x {203.0 210.0 217.0 224.0} { put gm_pcmfb $x $yA }
foreach x {8.0 14.0 235.0 241.0} { put gm_pswitch $x $yA }

# Output sources, turned so that their sources face the vdd ring
set row_o {MOP MON MOP MON MBP MBP MON MOP MON MOP}
proc out_x {k} { return [expr {194.5 + 5.6 * $k}] }
for {set k 0} {$k < 10} {incr k} { put gm_pout [out_x $k] $yO 90 }

# Input pair: dummy A | B B | A dummy in wells on sp, sn and sp
set pair {dummy M1P M1N M1N M1P dummy}
proc pair_x {k} { return [expr {$::axis + (int($k / 2) - 1) * 40.5 + ($k % 2 ? 8.8 : -8.8)}] }
for {set k 0} {$k < 6} {incr k} { put gm_pinput [pair_x $k] $yP }

# Rs: 32 strips and a dummy at each end, centred on the axis
proc rs_x {p} { return [expr {$::axis + ($p - 15.5) * 0.83}] }
for {set p -1} {$p <= 32} {incr p} { put gm_rs [rs_x $p] $yR }

# Degeneration: sinks left of Rs, CMFB and bias above the rows
set rn {75.0 88.0 101.0}
set rk {202.0 215.5 229.0 242.5}
foreach x $rn { put gm_rn $x $yR }
foreach x $rk { put gm_rk $x $yT }
foreach k {1 2 3 4} { put gm_rb [slot $k] $yT }
put gm_rt [expr {$axis - 3.0}] $yT
put gm_rt [expr {$axis + 3.0}] $yT

# Shunts and copies, M2 M3 M2 per side with a dummy finger at each outer end
set na_p [expr {$axis - 58.16}]
set na_n [expr {$axis + 58.16}]
put gm_nshunt $na_p $yNA
put gm_nshunt $na_n $yNA h

# Local-loop capacitors: two rows of three fingers per side, in the Rs band
set cap_p [expr {$axis - 95.0}]
set cap_n [expr {$axis + 95.0}]
foreach x [list $cap_p $cap_n] {
    put gm_ncap $x $yC1
    put gm_ncap $x $yC2
}

# Cascodes sit under the shunt drains they serve
foreach {side k} {p 2 p 4 p 6 n 2 n 4 n 6} {
    set flip [expr {$side eq "p" ? 1 : -1}]
    set c [col nshunt [set na_$side] $k $flip]
    set casc($side$k) [expr {$c + 0.645}]
    put gm_ncasc $casc($side$k) $yB
}

set row_b {
    MIN  nswitch 7.0   MSN  nswitch 8.5   MST  nswitch 10.0  MSC nswitch 11.5
    MSXP nswitch 13.0  MSXN nswitch 14.5  MBN  nsink   30.0  MXP nsink   57.0
    MBT  nsink   89.5  MBCD ncbias  104.0 MBS  nsink   122.5 MXN nsink   157.0
    MCT  nsink   190.0 MCA1 ncmfb   218.0 MCA2 ncmfb   221.5 MCB1 ncmfb 225.0
    MCB2 ncmfb   228.5
}
foreach {name type x} $row_b {
    put gm_$type $x $yB
    set at($name) $x
}

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------
ring p 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
ring p 2.5 3.0 251.5 44.5
ring p 2.5 44.5 251.5 82.0
ring p 2.5 136.8 251.5 166.5
tapline 2.5 251.5 24.2
tapline 2.5 [expr {$axis - 70.0}] 62.6
tapline [expr {$axis + 70.0}] 251.5 62.6

ring n 2.5 113.2 251.5 133.5
ring n 191.0 86.0 251.5 113.2
fill nwell 2.1 112.8 251.9 133.9
fill nwell 190.6 85.6 251.9 113.6
for {set g 0} {$g < 3} {incr g} {
    set x [expr {$axis + ($g - 1) * 40.5}]
    ring n [expr {$x - 18.74}] 86.2 [expr {$x + 18.74}] 109.7
    fill nwell [expr {$x - 19.14}] 85.8 [expr {$x + 19.14}] 110.1
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# vss: metal 3 strap over the two bottom ring sides; the other p rings tie
# to the outer one at both sides
fill m3 2.0 0.2 252.0 3.3
for {set x 10.0} {$x < 250.0} {set x [expr {$x + 30.0}]} {
    v12 $x 0.5
    v12 $x 3.0
}
foreach y {24.2 63.5 151.5} {
    m1 0.5 $y 2.5 $y
    m1 251.5 $y 253.5 $y
}
fill mcon 2.415 24.115 2.585 24.285
fill mcon 251.415 24.115 251.585 24.285

# vdd: metal 3 strap along the top, fed to the n ring at both ends
fill m3 2.0 167.2 252.0 170.2
foreach x {10.0 249.0} {
    v12 $x 133.5
    m3 $x 133.5 $x 168.7
    v2 $x 168.7
}

# Resistor heads that go to vdd
proc to_vdd {x y} { v1 $x $y; m2 $x $y $x 168.7; v2 $x 168.7 }
foreach k {1 2 3 4} {
    set x [expr {[slot $k] + 0.83}]
    head $x [expr {$yT + 10.99}] [expr {$yT + 13.15}]
    to_vdd $x [expr {$yT + 12.07}]
}
foreach x $rk {
    head [expr {$x + 5.81}] [expr {$yT + 11.25}] [expr {$yT + 13.41}]
    to_vdd [expr {$x + 5.81}] [expr {$yT + 12.33}]
}
foreach dx {-3.0 3.0} {
    set x [expr {$axis + $dx}]
    fill m1 [expr {$x - 0.18}] [expr {$yT + 6.6}] [expr {$x + 0.18}] [expr {$yT + 7.1}]
    to_vdd $x [expr {$yT + 6.85}]
}

# ----------------------------------------------------------------------------
# Bias and tail row
# ----------------------------------------------------------------------------
set ys [expr {$yA + 4.5}]
set yd [expr {$yA - 4.5}]
set yg [gate pbias $yA]
for {set k 0} {$k < 18} {incr k} {
    set x [slot $k]
    set name [lindex $row_a $k]
    set s0 [col pbias $x 0]
    set s1 [col pbias $x 2]
    m2 $s0 $ys $s1 $ys
    v1 $s0 $ys
    v1 $s1 $ys
    if {$name eq "dummy"} {
        # Every terminal on vdd
        v1 $x $ys
        gatebar pbias $x $yA 0 1
        m1 $x $yg $x 133.5
        m2 [expr {$x + 1.0}] $ys [expr {$x + 1.0}] $yg
        v1 [expr {$x + 1.0}] $yg
    }
}

# ib_gm: one gate line over units 1 to 16, MBD's drain on it
gatebar pbias [slot 1] $yA 0 1
fill m1 [expr {[finger pbias [slot 1] 0] - 2.9}] [expr {$yg - 0.115}] \
    [expr {[finger pbias [slot 16] 1] + 1.9}] [expr {$yg + 0.115}]
diode pbias [slot 1] $yA 1

# MB sources up to their snakes, MB drains down to the bias tracks
foreach k {1 2 3 4} {
    set x [expr {[slot $k] - 0.83}]
    head $x [expr {$yT - 13.15}] [expr {$yT - 10.99}]
    m2 $x $ys $x [expr {$yT - 12.07}]
    v1 $x [expr {$yT - 12.07}]
}
drop [slot 2] $yd $t(vbn)
drop [slot 3] $yd $t(vbt)
v1 [slot 4] $yd
m2 [slot 4] $yd 66.3 $yd
spine 66.3 $yd $t(vbc)

# Tails: sources to stp or stn, drains to sp or sn
for {set k 5} {$k <= 16} {incr k} {
    set x [slot $k]
    if {[lindex $row_a $k] eq "MTP"} {
        set source stp; set drain sp
    } else {
        set source stn; set drain sn
    }
    spine [expr {$x - 2.1}] $ys $t($source)
    drop $x $yd $t($drain)
}
m2 [expr {[slot 5] - 2.4}] $t(stp) [expr {[slot 16] + 0.3}] $t(stp)
m2 [expr {[slot 6] - 2.4}] $t(stn) [expr {[slot 15] + 0.3}] $t(stn)

# RTP and RTN bottom heads
set rtp [expr {$axis - 3.0}]
set rtn [expr {$axis + 3.0}]
set yrt [expr {$yT - 6.85}]
foreach x [list $rtp $rtn] {
    fill m1 [expr {$x - 0.18}] [expr {$yrt - 0.25}] [expr {$x + 0.18}] [expr {$yrt + 0.25}]
}
v1 $rtp $yrt
m2 $rtp $yrt $rtp $t(stp)
drop $rtn $yrt $t(stn)

# ----------------------------------------------------------------------------
# CMFB loads, switches and ports on the left
# ----------------------------------------------------------------------------
set ysw [middle pswitch $yA]
set ygsw [gate pswitch $yA]
set yc [middle pcmfb $yA]
set ygc [gate pcmfb $yA]

# vgp: MKP, MDB and MKN gates, MDB drain, MSG drain
m2 203.0 $t(vgp) 235.22 $t(vgp)
foreach x {203.0 217.0 224.0} {
    v1 $x $ygc
    m2 $x $ygc $x $t(vgp)
}
v1 [col pcmfb 217.0 1] $yc
m2 [col pcmfb 217.0 1] $yc [col pcmfb 217.0 1] $t(vgp)
drop 235.22 $ysw $t(vgp)

# MDA drain and gate (da)
diode pcmfb 210.0 $yA 1

# Sources up to the CMFB snakes, each on its own jog
foreach x {203.0 210.0 217.0 224.0} r $rk jog {134.4 134.4 135.4 134.4} {
    set s [col pcmfb $x 0]
    set h [expr {$r - 5.81}]
    head $h [expr {$yT - 13.41}] [expr {$yT - 11.25}]
    drop $s $yc $jog
    m2 $s $jog $h $jog $h [expr {$yT - 12.33}]
    v1 $h [expr {$yT - 12.33}]
}

# Switch sources straight down to the vdd ring
foreach x {8.0 14.0 235.0 241.0} {
    set s [col pswitch $x 0]
    fill m1 [expr {$s - 0.115}] 113.2 [expr {$s + 0.115}] [expr {$ysw + 0.1}]
}

# Switch gates on a stub left of the device
proc gate_stub {x y} {
    m1 $x $y [expr {$x - 1.2}] $y
    v12 [expr {$x - 1.2}] $y
}

# pd_b: MIP and MIN drains, MSB, MSG and MSP gates
set pdb_x 6.0
set pd_x  4.5
m2 $pdb_x $t(pdb) [expr {241.0 - 1.2}] $t(pdb)
foreach x {14.0 235.0 241.0} {
    gate_stub $x $ygsw
    m3 [expr {$x - 1.2}] $ygsw [expr {$x - 1.2}] $t(pdb)
    v2 [expr {$x - 1.2}] $t(pdb)
}
v1 8.22 $ysw
m2 8.22 $ysw $pdb_x $ysw
v2 $pdb_x $ysw
v2 $pdb_x $t(pdb)

# pd: MIP gate, out to the left edge
v1 8.0 $ygsw
m2 8.0 $ygsw $pd_x $ygsw
v2 $pd_x $ygsw

# ib_gm: MSB drain and the gate line, out to the left edge
set yib 132.8
set xib [expr {[finger pbias [slot 1] 0] - 2.4}]
v1 $xib $yg
m2 $xib $yg $xib $yib 0.2 $yib
v1 14.22 $ysw
m2 14.22 $ysw 14.22 $yib

# MSP drain down to vbp
drop 241.22 $ysw $yO

# ----------------------------------------------------------------------------
# Output sources
# ----------------------------------------------------------------------------
# Turned by 90 degrees: sources at the top, drains at the bottom, gates on
# the right
set yos [expr {$yO + 8.145}]
set yod [expr {$yO - 8.145}]
m2 189.0 $yO [expr {[out_x 9] + 2.14}] $yO
for {set k 0} {$k < 10} {incr k} {
    set x [out_x $k]
    fill m1 [expr {$x - 0.5}] $yos [expr {$x + 0.1}] 113.2
    v1 [expr {$x + 2.14}] $yO
    switch [lindex $row_o $k] {
        MOP { drop $x $yod $t(iop) }
        MON { drop $x $yod $t(ion) }
        MBP { v1 $x $yod; m2 $x $yod $x $yO }
    }
}
m2 [out_x 0] $t(iop) 253.8 $t(iop)
m2 [out_x 1] $t(ion) 253.8 $t(ion)

# iop and ion: from MKP and MKN drains down to the bottom row
foreach {x spine net} {205.145 203.9 iop 226.145 225.3 ion} {
    v1 $x $yc
    m2 $x $yc $spine $yc
    v2 $spine $yc
    m3 $spine $yc $spine $t(${net}b)
    v2 $spine $t($net)
    v2 $spine $t(${net}b)
}

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
set yps [expr {$yP + 6.0}]
set ypd [expr {$yP - 5.0}]
set ypg [gate pinput $yP]
for {set k 0} {$k < 6} {incr k} {
    set x [pair_x $k]
    set name [lindex $pair $k]
    set s0 [col pinput $x 0]
    set s1 [col pinput $x 2]
    set f0 [finger pinput $x 0]
    set net [expr {$name eq "M1N" ? "sn" : "sp"}]
    m2 $s0 $yps $s1 $yps
    v1 $s1 $yps
    drop $s0 $yps $t($net)
    v12 $s0 109.7
    gatebar pinput $x $yP 0 1
    if {$name eq "dummy"} {
        v1 $x $yps
        v1 $f0 $ypg
        m2 $f0 $ypg $f0 $yps
    } elseif {$name eq "M1P"} {
        drop $x $ypd $t(xp)
        drop $f0 $ypg $t(sens)
    } else {
        drop $x $ypd $t(xn)
        drop $f0 $ypg $t(vam)
    }
}
m2 [col pinput [pair_x 0] 0] $t(sp) [slot 16] $t(sp)
m2 [slot 6] $t(sn) [slot 15] $t(sn)
m2 68.0 $t(xp) [pair_x 4] $t(xp)
m2 [pair_x 2] $t(xn) [pair_x 3] $t(xn)
m2 0.2 $t(vam) [finger pinput [pair_x 3] 0] $t(vam)
m2 0.2 $t(sens) [finger pinput [pair_x 4] 0] $t(sens)

# ----------------------------------------------------------------------------
# Rs array
# ----------------------------------------------------------------------------
# Strings ABCDDCBA in four groups. The string ends (sp left, sn right) and
# the jumpers between groups are at the top, the jumpers inside a group at
# the bottom; each nest of jumpers is drawn on metal 1 at stepped levels.
set rs_top [expr {$yR + 14.55}]
set rs_bot [expr {$yR - 14.55}]
proc jumper {a b level side} {
    set y [expr {$side > 0 ? $::rs_top + 0.425 + 0.5 * $level : $::rs_bot - 0.425 - 0.5 * $level}]
    set e [expr {$side > 0 ? $::rs_top - 0.1 : $::rs_bot + 0.1}]
    path m1 0.25 [rs_x $a] $e [rs_x $a] $y [rs_x $b] $y [rs_x $b] $e
}
for {set g 0} {$g < 4} {incr g} {
    for {set j 0} {$j < 4} {incr j} {
        jumper [expr {8 * $g + $j}] [expr {8 * $g + 7 - $j}] [expr {3 - $j}] -1
    }
}
for {set b 1} {$b < 4} {incr b} {
    for {set j 0} {$j < 4} {incr j} {
        jumper [expr {8 * $b - 1 - $j}] [expr {8 * $b + $j}] $j 1
    }
}
jumper 0 3 0 1
jumper 1 2 0 1
jumper 28 31 0 1
jumper 29 30 0 1
foreach p {-1 32} {
    path m1 0.25 [rs_x $p] [expr {$rs_top - 0.1}] [rs_x $p] 82.0
    path m1 0.25 [rs_x $p] [expr {$rs_bot + 0.1}] [rs_x $p] 44.5
}

# sp and sn spines from the tail tracks through Rs down to the cascodes
set ybus [expr {$rs_top + 0.425}]
set sp_x [expr {([rs_x 1] + [rs_x 2]) / 2.0}]
set sn_x [expr {([rs_x 29] + [rs_x 30]) / 2.0}]
foreach {x up down} [list $sp_x $t(sp) $t(spb) $sn_x $t(sn) $t(spb)] {
    fill m1 [expr {$x - 0.54}] [expr {$rs_top - 0.1}] [expr {$x + 0.54}] [expr {$ybus + 0.125}]
    v12 $x $ybus
    m3 $x $up $x $down
    v2 $x $up
    v2 $x $down
}

# ----------------------------------------------------------------------------
# Sink degeneration
# ----------------------------------------------------------------------------
foreach x $rn net {sbn sxp sbn} {
    set top [expr {$x + 4.15}]
    set bottom [expr {$x - 4.15}]
    head $top [expr {$yR + 9.335}] [expr {$yR + 11.495}]
    fill m1 [expr {$top - 0.18}] [expr {$yR + 11.0}] [expr {$top + 0.18}] 82.0
    head $bottom [expr {$yR - 11.495}] [expr {$yR - 9.335}]
    drop $bottom [expr {$yR - 10.415}] $t($net)
}

# ----------------------------------------------------------------------------
# Shunts and copies
# ----------------------------------------------------------------------------
set yns [expr {$yNA + 4.0}]
set yng [gate nshunt $yNA]
foreach side {p n} {
    set x [set na_$side]
    set flip [expr {$side eq "p" ? 1 : -1}]
    set edge [expr {$side eq "p" ? 2.5 : 251.5}]

    # Sources and the outer dummy finger on vss
    m2 $edge $yns [col nshunt $x 7 $flip] $yns
    v1 $edge $yns
    foreach k {0 1 3 5 7} { v1 [col nshunt $x $k $flip] $yns }
    gatebar nshunt $x $yNA 0 0 $flip
    v1 [finger nshunt $x 0 $flip] $yng
    m2 [finger nshunt $x 0 $flip] $yng [finger nshunt $x 0 $flip] $yns

    # Gates of fingers 1 to 6
    gatebar nshunt $x $yNA 1 6 $flip

    # Drains down on metal 1, hooked into the cascode sources from outside
    foreach k {2 4 6} {
        set c [col nshunt $x $k $flip]
        set hook [expr {$c - 0.555}]
        m1 $c [expr {[lower nshunt $yNA] + 0.2}] $c 25.5 $hook 25.5 $hook $yB $c $yB
    }
}

# cp and cn join the two M2 drains of each side
foreach side {p n} {
    set flip [expr {$side eq "p" ? 1 : -1}]
    set a [expr {[col nshunt [set na_$side] 2 $flip] - 0.555}]
    set b [expr {[col nshunt [set na_$side] 6 $flip] - 0.555}]
    m2 $a $t(cp) $b $t(cp)
    v1 $a $t(cp)
    v1 $b $t(cp)
}

# xp and xn onto the gate lines and on to the bottom row
foreach {x up down} [list 68.0 $t(xp) $t(xpb) 133.0 $t(xn) $t(xnb)] {
    v2 $x $up
    m3 $x $up $x $down
    v12 $x $yng
    v2 $x $down
}

# ----------------------------------------------------------------------------
# Local-loop capacitors
# ----------------------------------------------------------------------------
# Every strip is on vss: the lower row drops to the band's ring, the upper
# row to the tap line between the rows. The gates of both rows join on a
# metal-1 riser beside the spine of xp or xn.
foreach {side spine} [list p 68.0 n 197.5] {
    set x [set cap_$side]
    foreach y [list $yC1 $yC2] {
        gatebar ncap $x $y 0 2
        set g [gate ncap $y]
        m1 $spine $g [expr {$side eq "p" ? [finger ncap $x 2] : [finger ncap $x 0]}] $g
    }
    m1 $spine [gate ncap $yC1] $spine [gate ncap $yC2]
    v12 $spine [gate ncap $yC1]
    for {set k 0} {$k <= 3} {incr k} {
        set c [col ncap $x $k]
        fill m1 [expr {$c - 0.115}] 44.5 [expr {$c + 0.115}] [expr {[lower ncap $yC1] + 0.1}]
        fill m1 [expr {$c - 0.115}] 62.455 [expr {$c + 0.115}] [expr {[lower ncap $yC2] + 0.1}]
        fill mcon [expr {$c - 0.085}] 62.515 [expr {$c + 0.085}] 62.685
    }
}

# xn reaches its capacitor along its bottom track
m2 [col nsink $at(MXN) 1] $t(xnb) 197.5 $t(xnb)
v2 197.5 $t(xnb)
m3 197.5 $t(xnb) 197.5 [gate ncap $yC1]

# ----------------------------------------------------------------------------
# Cascodes, sinks, CMFB pair and switches
# ----------------------------------------------------------------------------
# Cascode gates on vbc, drains to sp, sn, iop and ion
foreach {key net} {p2 spb p4 iopb p6 spb n2 spb n4 ionb n6 spb} {
    set x $casc($key)
    v1 $x [gate ncasc $yB]
    m2 $x [gate ncasc $yB] $x $t(vbc)
    drop [col ncasc $x 1] [middle ncasc $yB] $t($net)
}

# Sources of the grounded devices straight down to the vss ring
foreach name {MIN MSN MST MSC MSXP MSXN MBT MBCD MBS MCT} {
    set type [lindex $row_b [expr {[lsearch $row_b $name] + 1}]]
    set s [col $type $at($name) 0]
    fill m1 [expr {$s - 0.115}] 3.0 [expr {$s + 0.115}] [expr {[lower $type $yB] + 0.1}]
}

# pd: switch gates on one line, out to the left spine
set ypd_b [gate nswitch $yB]
fill m1 [expr {$pd_x - 0.18}] [expr {$ypd_b - 0.115}] [expr {$at(MSXN) + 0.145}] [expr {$ypd_b + 0.115}]
v12 $pd_x $ypd_b
m3 $pd_x $ypd_b $pd_x $ygsw
v2 $pd_x 60.0
m2 0.2 60.0 $pd_x 60.0

# Switch drains
set ysn [middle nswitch $yB]
v1 [col nswitch $at(MIN) 1] $ysn
m2 [col nswitch $at(MIN) 1] $ysn $pdb_x $ysn
v2 $pdb_x $ysn
m3 $pdb_x $ysn $pdb_x $ysw
foreach {name net} {MSN vbn MST vbt MSC vbc MSXP xpb MSXN xnb} {
    drop [col nswitch $at($name) 1] $ysn $t($net)
}

# Sinks
set yk [middle nsink $yB]
set ygk [gate nsink $yB]
foreach {name source drain gate} {
    MBN sbn vbn vbn  MXP sxp xpb vbn  MBT - vbt vbt
    MBS - vbp vbt    MXN sbn xnb vbn  MCT - tc  vbt
} {
    set x $at($name)
    if {$source ne "-"} { drop [col nsink $x 0] $yk $t($source) }
    if {$drain eq $gate} {
        diode nsink $x $yB 1
    } elseif {$drain ne "tc"} {
        drop [col nsink $x 1] $yk $t($drain)
    }
    drop $x $ygk $t($gate)
}

# MBCD on vbc
diode ncbias $at(MBCD) $yB 1
v1 $at(MBCD) [gate ncbias $yB]
m2 $at(MBCD) [gate ncbias $yB] $at(MBCD) $t(vbc)

# CMFB pair: tc under the row, da and vgp joined on metal 2, vcm to the right
set ym [middle ncmfb $yB]
set ygm [gate ncmfb $yB]
foreach name {MCA1 MCA2 MCB1 MCB2} {
    set s [col ncmfb $at($name) 0]
    fill m1 [expr {$s - 0.115}] 5.385 [expr {$s + 0.115}] [expr {[lower ncmfb $yB] + 0.1}]
    v1 [col ncmfb $at($name) 1] $ym
}
m1 216.5 5.5 [col ncmfb $at(MCB2) 0] 5.5
v1 216.5 5.5
v1 [col nsink $at(MCT) 1] $yk
m2 [col nsink $at(MCT) 1] $yk [col nsink $at(MCT) 1] 4.5 216.5 4.5 216.5 5.5
m2 [col ncmfb $at(MCA1) 1] $ym [col ncmfb $at(MCA2) 1] $ym
m2 [col ncmfb $at(MCB1) 1] $ym [col ncmfb $at(MCB2) 1] $ym
drop $at(MCA1) $ygm $t(iopb)
drop $at(MCA2) $ygm $t(ionb)
gatebar ncmfb $at(MCB1) $yB 0 0
fill m1 $at(MCB1) [expr {$ygm - 0.115}] $at(MCB2) [expr {$ygm + 0.115}]
v1 $at(MCB2) $ygm
m2 $at(MCB2) $ygm 253.8 $ygm

# da and vgp up to the CMFB loads
v2 219.8 $ym
m3 219.8 $ym 219.8 120.0
v2 219.8 120.0
m2 219.8 120.0 [col pcmfb 210.0 1] 120.0 [col pcmfb 210.0 1] $yc
v1 [col pcmfb 210.0 1] $yc
v2 227.0 $ym
m3 227.0 $ym 227.0 $t(vgp)
v2 227.0 $t(vgp)

# vbp from MBS up to the output source gates
v2 189.0 $t(vbp)
m3 189.0 $t(vbp) 189.0 $yO
v2 189.0 $yO

# Bottom-row tracks
m2 [col nswitch $at(MSC) 1] $t(vbc) $casc(n2) $t(vbc)
m2 [col nswitch $at(MSN) 1] $t(vbn) $at(MXN) $t(vbn)
m2 [col nswitch $at(MST) 1] $t(vbt) $at(MCT) $t(vbt)
m2 [col nswitch $at(MSXP) 1] $t(xpb) 68.0 $t(xpb)
m2 [col nswitch $at(MSXN) 1] $t(xnb) [col nsink $at(MXN) 1] $t(xnb)
m2 [col ncasc $casc(p2) 1] $t(spb) $sp_x $t(spb)
m2 $sn_x $t(spb) [col ncasc $casc(n2) 1] $t(spb)
m2 [col nsink $at(MBN) 0] $t(sbn) [expr {[lindex $rn 0] - 4.15}] $t(sbn)
m2 [expr {[lindex $rn 2] - 4.15}] $t(sbn) [col nsink $at(MXN) 0] $t(sbn)
m2 [col nsink $at(MXP) 0] $t(sxp) [expr {[lindex $rn 1] - 4.15}] $t(sxp)
m2 [col ncasc $casc(p4) 1] $t(iopb) $at(MCA1) $t(iopb)
m2 [col ncasc $casc(n4) 1] $t(ionb) 225.3 $t(ionb)
m2 [col nsink $at(MBS) 1] $t(vbp) 189.0 $t(vbp)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
port vdd  metal3 127.0 168.7
port vss  metal3 127.0 1.75
port sens metal2 0.6 $t(sens)
port vam  metal2 0.6 $t(vam)
port ib_gm metal2 0.6 $yib
port pd   metal2 0.6 60.0
port iop  metal2 253.4 $t(iop)
port ion  metal2 253.4 $t(ion)
port vcm  metal2 253.4 $ygm

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
cd $out
gds write gm.gds
quit -noprompt
