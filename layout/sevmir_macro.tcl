# sevmir layout, second part: the leaf cells sevmir_biasgen and sevmir_bank and the top cell
# sevmir. Sourced by sevmir_layout.tcl, whose procs it uses.

# ===========================================================================================
# sevmir_biasgen
# ===========================================================================================
cellname create sevmir_biasgen
load sevmir_biasgen

# a metal3 riser between via2 stops; a stop listed as {y v1} also gets a via1
proc m3rise {x stops} {
    set ys {}
    foreach stop $stops {
        lassign $stop y via1
        v2 $x $y
        if {$via1 ne ""} { v1 $x $y }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    r m3 {$x - 0.5} [lindex $ys 0] {$x + 0.5} [lindex $ys end]
}

# --- PMOS rows: the branches' copies at the core's mirror and cascode heights ---------------
# Mirror row: xmlc, xma and xmma on VBP, then the triode device xmpt on VCP. The cascodes sit
# under their own copies and xmpd under xmpt; xmlc has none. An n-tap strip between the two
# groups keeps every diffusion within 15 um of a tap.
ring nsd 0.4 86.4 41.6 194.0
r nwell 0 86.0 42.0 194.4
set y2 113.68
foreach {net y x1 x2} {pa 94 10.5 14.2 pm 94 16.5 20.2 pt 94 22.5 30.5
        VCN 102 11.8 15.5 VCM 102 17.8 21.5 VCP 126 23.8 41.6} {
    hbus $net $y $x1 $x2
}
sbus VDD 110 0.4 41.6
ntap 22.0 [expr {$y2 - 25.18}] [expr {$y2 + 24.82}]
foreach {x d s} {8.5 VDD VDD 11.5 VCN pa 14.5 VCN pa 17.5 VCM pm 20.5 VCM pm
        23.5 VCP pt 26.5 VCP pt 29.5 VDD VDD} {
    set g [expr {$d eq "VDD" ? "VDD" : "VCP"}]
    unit pfet 50 1 $x $y2 $d $g $s
}
r m1 11.02 {$y2 + 25.025} 26.98 {$y2 + 25.555}

set y1 166.68
foreach {net y x1 x2} {vlo 150 3.5 9.5 pa 150 11.5 15.5 pm 150 17.5 21.5 pt 150 29.5 37.5} {
    hbus $net $y $x1 $x2
}
sbus VDD 182 0.4 41.6
ntap 22.0 [expr {$y1 - 25.18}] [expr {$y1 + 24.82}]
array unset copies
array set device {vlo xmlc pa xma pm xmma}
foreach {x d} {2.5 VDD 5.5 vlo 8.5 vlo 11.5 pa 14.5 pa 17.5 pm 20.5 pm 39.5 VDD} {
    set g [expr {$d eq "VDD" ? "VDD" : "VBP"}]
    unit pfet 50 1 $x $y1 $d $g VDD
    if {$d ne "VDD"} { lappend copies($device($d)) $x }
}
unit pfet 50 14 30.0 $y1 pt VCP VDD
r m1 5.02 {$y1 + 25.025} 20.98 {$y1 + 25.555}
r m1 23.02 {$y1 + 25.025} 36.98 {$y1 + 25.555}

# VBP from the copies' gate strap out to the edge on metal2, under VCP's riser
v1 20.5 [expr {$y1 + 25.29}]
r m2 20.35 187.75 20.65 [expr {$y1 + 25.45}]
r m2 20.35 187.75 41.6 188.25

# drains down to the cascodes' sources
foreach {net x} {pa 12 pm 18 pt 30} { m3rise $x {94 150} }

# --- NMOS stacks ------------------------------------------------------------------------
# Diffusion tops at 82.5 under the p-tap ring's top side: the vlo pair xmld and xmsk (40/1),
# xmnt over xmnb, the two xmmt fingers over xmmb. A tap strip beside xmmt keeps it within
# 15 um of a tap.
ring psd 0.4 39.7 41.6 84.3
tap psd 22.25 55.0 22.75 83.0
foreach {net y x1 x2} {vlo 74 3.5 6.5 VCM 76 17.8 41.6 VCP 78 8.8 25.5 VCN 80 13.0 41.6
        mb 58 16.5 20.2} {
    hbus $net $y $x1 $x2
}
sbus VSS 70 0.4 41.6
v1 22.5 70

# xmld, diode on vlo, and xmsk, its mirror into VCP; one strap on both gates
unit nfet 40 1 5.5 62.655 vlo vlo VSS
unit nfet 40 1 8.5 62.655 VCP vlo VSS
r m1 5.02 $G(g1) 8.98 $G(g2)

# xmnt, diode on VCN, with xmnb turned over below it, drain strip under xmnt's source strip
fet nfet 15 0.5 13.0 75.155
v1 $G(xr) 80
jumper xr
fet nfet 3 2 11.46 64.945 1
r m1 {$G(xr) - 0.115} $G(top) {$G(xr) + 0.115} 67.5
r m1 {$G(xl) - 0.115} $G(top) {$G(xl) + 0.115} 70.16
v1 $G(xl) 70
r m1 {$G(x) + $G(gw)} $G(g1) 14.36 $G(g2)
set ynb [expr {($G(g1) + $G(g2)) / 2.0}]

# xmmt, two cascode units as a diode on VCM, over xmmb
foreach x {17.5 20.5} { unit nfet 27.4 1 $x 68.955 VCM VCM mb }
fet nfet 2 2.5 18.46 53.045 1
r m1 {$G(xr) - 0.115} $G(top) {$G(xr) + 0.115} 55.1
r m1 19.6 $G(g1) 20.66 $G(g2)
v1 20.5 [expr {($G(g1) + $G(g2)) / 2.0}]
v2 20.5 [expr {($G(g1) + $G(g2)) / 2.0}]
v1 $G(xl) 53.2
set mrx $G(xl)

# --- VCM resistor: four 1p41 segments of 12 um in series by metal, a dummy bar each side --
# bars b0 .. b5; heads are metal1, y +-5.945 .. 8.05 from a bar's centre, x +-0.655
set yr 60.2
for {set b 0} {$b <= 5} {incr b} {
    set xb($b) [expr {25.0 + $b * 2.7}]
    getcell [gen res_high_po_1p41 l 12 guard 0] child 0 0 parent $xb($b)um ${yr}um
}
set rtop [list [expr {$yr + 5.945}] [expr {$yr + 8.05}]]
set rbot [list [expr {$yr - 8.05}] [expr {$yr - 5.945}]]
# mr at the bottom of b1, mr1 at the top of b1 and b2, mr2 at the bottom of b2 and b3,
# mr3 at the top of b3 and b4, VSS at the bottom of b4 and the dummy b5
foreach {b heads} [list 1 $rtop 2 $rbot 3 $rtop 4 $rbot] {
    lassign $heads ya yb
    r m1 {$xb($b) + 0.5} $ya {$xb($b) + 2.2} $yb
}
# dummies: both heads joined on the outer side and tied to the VSS bus
foreach {b x1 x2} {0 -1.2 -0.4 5 0.4 1.2} {
    r m1 {$xb($b) + $x1} [lindex $rbot 0] {$xb($b) + $x2} 70.16
    v1 [expr {$xb($b) + ($x1 + $x2) / 2.0}] 70
}
# mr from xmmb's source
v1 $xb(1) [expr {$yr - 7.0}]
r m2 {$mrx - 0.16} 53.05 $xb(1) 53.35

# --- clamps and the VCM pull-up, under a channel of metal2 tracks ---------------------------
# The clamps hang below the channel like the start-up's small devices. The pull-up pair
# xmmu2 (bottom) and xmmu (turned over, top) share one gate block between them; mu joins
# their right ends and VDD leaves the left end past xmmu.
set ylow 44.4
array unset trk
array unset on
array set trk {VSS 45.2 vlo 46.0 PDB 46.8 VCN 47.6 VCM 48.4 PD 49.2 VCP 50.0 VDD 50.8}

small nfet 1 0.15 10.9 vlo PD VSS $ylow
small nfet 1 0.15 13.4 VCN PD VSS $ylow
small nfet 1 0.15 15.9 VCM PD VSS $ylow

r nwell 16.7 40.9 40.2 45.0
small pfet 2 0.15 17.6 VCP PDB VDD $ylow
set xs 29.4
fet pfet 0.5 20 $xs 42.51
r m1 {$xs - 10.9} $G(bot) {$xs - 10.03} $G(top)
r m1 {$xs + 10.03} $G(bot) {$xs + 10.9} $G(top)
set ymu $G(bot)
r m1 {$xs - 9.98} $G(g1) {$xs + 9.98} 43.695
fet pfet 0.5 20 $xs 43.97 1
r m1 {$xs + 10.03} $G(bot) {$xs + 10.9} $G(top)
r m1 {$xs + 10.6} $ymu {$xs + 10.9} $G(top)
rise $G(xl) $G(top) VCM
rise $xs $G(g2) PD
tap nsd [expr {$xs - 10.9}] 41.2 [expr {$xs + 10.0}] 41.7
rise [expr {$xs - 10.75}] 41.2 VDD

# nets from above, and the ports' ends
foreach {net x} {vlo 4 VCN 14.2 VCM 20 VCP 25 VDD 36} { lappend on($net) $x }
lappend on(VSS) 41.3
v1 41.3 $trk(VSS)
foreach net {PD PDB} { lappend on($net) 41.4 }
foreach net [array names trk] {
    set xs [lsort -real $on($net)]
    r m2 {[lindex $xs 0] - 0.3} {$trk($net) - 0.15} {[lindex $xs end] + 0.3} {$trk($net) + 0.15}
}

# --- metal3 from the PMOS rows down to the NMOS stacks and the channel ------------------
m3rise 4 [list 150 74 $trk(vlo)]
m3rise 14.2 [list 102 80 [list $ynb v1] $trk(VCN)]
m3rise 20 [list 102 76 $trk(VCM)]
m3rise 25 [list [list [expr {$y1 + 25.29}] v1] 126 78 $trk(VCP)]
m3rise 36 [list 110 $trk(VDD)]

# --- supply landings and ports --------------------------------------------------------
rail 0.9 23.8 182
rail 26.2 41.9 182
pin VDD m3 41.4 182 1
foreach x {9.0 17.0 22.5 30.5} { land $x 70 }
foreach {name index y} [list VSS 2 70 PD 3 $trk(PD) PDB 4 $trk(PDB) VBP 5 188 VCP 6 126 VCN 7 80 \
        VCM 8 76] {
    land 41.4 $y
    pin $name m3 41.4 $y $index
}

# --- centroids --------------------------------------------------------------------------
foreach {a b} {xma xmma xma xmlc} {
    set ca [mean $copies($a)]
    set cb [mean $copies($b)]
    puts [format "centroid %s (%.3f, %.3f) um, %s (%.3f, %.3f) um, offset (%.3f, %.3f) um" \
        $a $ca $y1 $b $cb $y1 [expr {$cb - $ca}] 0.0]
}

# ===========================================================================================
# sevmir_bank
# ===========================================================================================
cellname create sevmir_bank
load sevmir_bank

# port pad of metal3 on the cell's edge, joined by via2 to a metal2 stub that runs to x2
proc pad {name index x y x2} {
    land $x $y
    r m2 $x {$y - 0.16} $x2 {$y + 0.16}
    pin $name m3 $x $y $index
}

# via1 and via2 stacked, for a metal3 wire onto metal1
proc v12 {x y} {
    v1 $x $y
    v2 $x $y
}

# --- PMOS rows: mirror units and their cascodes, 34 finger positions at 3 um ----------------
# Every row strap covers a run of fingers on one gate net. The lower net of a row takes a
# metal2 line over its straps; the upper net, and a third if any, rise from each of their
# straps to lines above.
proc straps {y xs gates lower upper xlow xup {third {}} {xthird 0}} {
    set runs {}
    set x0 [lindex $xs 0]
    set last [lindex $gates 0]
    foreach x [concat $xs end] g [concat $gates end] {
        if {$g ne $last} {
            if {$last in [list $lower $upper $third]} { lappend runs $last $x0 $xprev }
            set x0 $x
            set last $g
        }
        set xprev $x
    }
    set ylow [expr {$y + 25.29}]
    set yup [expr {$y + 26.27}]
    set ythird [expr {$y + 28.6}]
    set xmax($lower) $xlow
    set xmax($upper) $xup
    set xmax($third) $xthird
    foreach {g a b} $runs {
        set xm [expr {($a + $b) / 2.0}]
        # The third net's line lies over the next row's ends, so its riser takes a finger's
        # centre, clear of that row's strips and n-taps.
        if {$g eq $third} { set xm [expr {$a + 3.0 * floor(($b - $a) / 6.0)}] }
        r m1 {$a - 0.48} {$y + 25.025} {$b + 0.48} {$y + 25.555}
        if {$g eq $upper || $g eq $third} {
            set yl [expr {$g eq $upper ? $yup : $ythird}]
            r m1 {$xm - 0.16} {$y + 25.4} {$xm + 0.16} {$yl + 0.16}
            v1 $xm $yl
        } else {
            v1 $xm $ylow
        }
        set xmax($g) [expr {max($xmax($g), $xm)}]
    }
    r m2 $xlow {$ylow - 0.16} $xmax($lower) {$ylow + 0.16}
    r m2 $xup {$yup - 0.16} $xmax($upper) {$yup + 0.16}
    v2 $xlow $ylow
    v2 $xup $yup
    if {$third ne ""} {
        r m2 $xthird {$ythird - 0.16} $xmax($third) {$ythird + 0.16}
        v2 $xthird $ythird
    }
}

set XM 56.0
set y1 166.68
set y2 113.68
ring nsd 2.4 86.4 109.6 194.0
r nwell 2.0 86.0 110.0 194.4
foreach x [list [expr {$XM - 36}] [expr {$XM - 24}] [expr {$XM - 12}] $XM [expr {$XM + 12}] \
    [expr {$XM + 24}] [expr {$XM + 36}]] {
    foreach y [list $y1 $y2] { ntap $x [expr {$y - 25.18}] [expr {$y + 24.82}] }
}

# Mirror row ABCD DCBA four times: xpr (A, gate VBP) and xps1 to xps3 (B to D, gate vbpf).
# The cascode row holds xprc's eight fingers over A and the three xps cascodes at the right end,
# next to the ISRC3X pad, so that the output's line stays short. Every other inner place (E) is
# a MOS capacitor on vcpf, and both row ends are VDD dummies.
set mrow -ABCDDCBAABCDDCBAABCDDCBAABCDDCBA-
set crow -AEEEEEEAAEEEEEEAAEEEEEEAAEEEBCDA-
array set mdev {A {1 pr VBP VDD} B {1 ps1 vbpf VDD} C {1 ps2 vbpf VDD} D {1 ps3 vbpf VDD}}
array set cdev {A {1 VBB VCP pr} B {0.5 ISRC3X vcpf ps1} C {0.5 ISRC3X vcpf ps2} \
    D {0.5 ISRC3X vcpf ps3} E {1 VDD vcpf VDD} - {1 VDD VDD VDD}}
set mdev(-) $cdev(-)

# a row of fingers by its string; returns the gate net of every place
proc bankrow {y row devices} {
    global XM
    upvar $devices dev
    set gates {}
    for {set i 0} {$i < [string length $row]} {incr i} {
        lassign $dev([string index $row $i]) l d g s
        unit pfet 50 $l [expr {$XM + ($i - 16.5) * 3.0}] $y $d $g $s
        lappend gates $g
    }
    return $gates
}
set px {}
for {set i 0} {$i < [string length $mrow]} {incr i} { lappend px [expr {$XM + ($i - 16.5) * 3.0}] }

# cascode row
foreach {net y x1} {pr 92 8 ps1 96 8 ps2 100 8 ps3 104 8 VBB 120 8 ISRC3X 130 92} {
    hbus $net $y $x1 108
    set ybus($net) $y
}
sbus VDD 110 2.4 109.6
straps $y2 $px [bankrow $y2 $crow cdev] vcpf VCP 7.5 3.0

# mirror row
foreach {net y} {pr 146 ps1 152 ps2 158 ps3 164} { hbus $net $y 8 108 }
sbus VDD 182 2.4 109.6
straps $y1 $px [bankrow $y1 $mrow mdev] vbpf VBP 6.0 4.5

# mirror drains down to their cascodes
foreach {net x} [list pr [expr {$XM - 24}] ps1 [expr {$XM - 12}] ps2 [expr {$XM + 12}] \
    ps3 [expr {$XM + 24}]] {
    r m3 {$x - 0.5} {$ybus($net) - 0.5} {$x + 0.5} {$bus($net) + 0.5}
    v2 $x $ybus($net)
    v2 $x $bus($net)
}

# --- NMOS sinks and reference: nine units in one row under their cascodes ------------------
# The 60/2 units are turned over, so that their gates face down and each drain strip runs
# straight up in metal1 into the source strip of its 30/0.5 cascode, 1.54 um to the right.
# A p-tap strip between columns keeps every diffusion within 15 um of a tap.
set XN 80.0
ring psd 0 -41.6 109.6 84.3 {b r l}
sbus VSS 17.5 16.73 109.6
# The upper VSS bus starts right of the capacitor well, because across the well it coupled
# vbpf's gates and riser to VSS and moved ISRC3X with VDD.
hbus VSS 52.5 51.0 109.6
v1 109.3 52.5
foreach {net y} {VBB 57.5 ISNK1X 62.5 ISNK2X 67.5 ISNKH 72.5} {
    hbus $net $y 52.3 [expr {$net eq "VBB" ? 108.5 : 110}]
}
for {set j -1} {$j <= 9} {incr j} {
    set x [expr {$XN + ($j - 5) * 5.2 + 2.75}]
    tap psd [expr {$x - 0.25}] -12.5 [expr {$x + 0.25}] 80.0
    foreach y {17.5 52.5} { v1 $x $y }
}

# Cascode drain of every place, left to right. Each drain strip crosses every output bus and
# takes its via1 on the one named here. The gates follow: VBB marks the reference and VSS a
# dummy, any other a sink on the filtered gates.
set ndrain {VSS ISNK2X ISNK1X VBB ISNK2X ISNKH ISNK2X VBB ISNK1X ISNK2X VSS}

# One place: the unit's diffusion spans y -12.5 to 47.5 and the cascode's 50 to 80. The VBB
# line (-13.8) and the vbbf strap (-15.2) lie under the units, the VCN line (81.5) and the vcnf
# strap (82.6) over the cascodes. A dummy is tied to VSS at every terminal.
proc ncolumn {x drain} {
    global G bus
    fet nfet 60 2 $x 17.345 1
    v1 $G(xl) 17.5
    if {$drain eq "VSS"} {
        v1 $G(xr) 17.5
        r m1 {$G(xl) - 0.115} $G(g1) {$G(xl) + 0.4} {$G(bot) + 0.4}
    } elseif {$drain eq "VBB"} {
        r m1 {$x - $G(gw)} -13.96 {$x + $G(gw)} $G(g2)
        v1 $x -13.8
    } else {
        r m1 {$x - $G(gw)} -15.2 {$x + $G(gw)} $G(g2)
    }
    r m1 {$G(xr) - 0.115} $G(top) {$G(xr) + 0.115} 50.0
    fet nfet 30 0.5 [expr {$x + 1.54}] 65.155
    v1 $G(xr) $bus($drain)
    if {$drain eq "VSS"} {
        jumper xr
    } elseif {$drain eq "VBB"} {
        r m1 {$G(x) - $G(gw)} $G(g1) {$G(x) + $G(gw)} 81.66
        v1 $G(x) 81.5
    } else {
        r m1 {$G(x) - $G(gw)} $G(g1) {$G(x) + $G(gw)} 82.6
    }
}
set nx {}
foreach drain $ndrain {
    set x [expr {$XN + ([llength $nx] - 5) * 5.2}]
    ncolumn $x $drain
    lappend nx $x
}
# gate lines: VCN and the vcnf strap over the cascodes, VBB and the vbbf strap under the units
hbus VCN 81.5 49.6 92.5
r m1 51.1 82.6 {$XN + 22.57} 83.2
hbus VBB -13.8 52.6 91.0
r m1 54.1 -15.2 {$XN + 21.78} -14.6

# --- filter capacitors: 50/14 fingers, PMOS ones in their own n-well -----------------------
# xcfp (two fingers) and xcfc above, on VDD; xcfn's two fingers below, on VSS
set cx {9.39 25.07 40.75}
ring nsd 1.2 29.36 48.94 83.0
r nwell 0.8 28.96 49.34 83.4
hbus VDD 55 1.5 48.64
foreach x {1.5 48.64} { v1 $x 55 }
foreach x {17.23 32.91} {
    ntap $x 30.26 80.26
    tap psd [expr {$x - 0.25}] -23.7 [expr {$x + 0.25}] 26.3
    v1 $x 17.5
}
foreach x $cx g {vbpf vbpf vcpf} {
    fet pfet 50 14 $x 55.44
    foreach s {xl xr} { v1 $G($s) 55 }
    set yg [expr {$g eq "vbpf" ? 81.2 : 81.9}]
    r m1 {$x - 0.3} $G(g1) {$x + 0.3} {$yg + 0.16}
    v1 $x $yg
}
foreach x [lrange $cx 1 end] {
    fet nfet 50 14 $x 1.455
    foreach s {xl xr} { v1 $G($s) 17.5 }
    r m1 {$x - 0.3} $G(g1) {$x + 0.3} 27.46
    v1 $x 27.3
}
foreach {x1 x2 y} {6.0 25.07 81.2 7.5 40.75 81.9 25.07 54.3 27.3} {
    r m2 $x1 {$y - 0.16} $x2 {$y + 0.16}
}
# the capacitor well's ring to the PMOS rows' ring, across the p-tap ring's top side, which
# has no metal1
r m1 16.98 83.0 17.48 86.4
# VDD plate over the capacitors' gates
# It keeps the VCN stub (y = 60) off vbpf and vcpf, which follow VDD. Unshielded, the stub put
# 5 fF on them.
r m1 1.2 31.0 48.94 79.5

# xcfcn, twelve 8/7.3 fingers in a row under the capacitors, gates strapped on top
set xcn {}
for {set k 0} {$k < 12} {incr k} {
    fet nfet 8 7.3 [expr {5.0 + 8.2 * $k}] -28.645
    foreach s {xl xr} { v1 $G($s) -29.2 }
    lappend xcn $G(x)
}
r m1 [expr {[lindex $xcn 0] - $G(gw)}] $G(g1) [expr {[lindex $xcn end] + $G(gw)}] $G(g2)
set ycn [expr {($G(g1) + $G(g2)) / 2.0}]
r m2 0 -29.36 109.6 -29.04
foreach x {0.3 109.3} { v1 $x -29.2 }

# --- P filter resistors: ten 40 um segments of res_high_po_0p35 in the capacitors' n-well ---
# xrfp (VBP to vbpf) and xrfc (VCP to vcpf) stand upright at the cell's left edge, a dummy bar
# each side, in an n-well below the capacitor well, so that their bodies and the filtered
# lines to the PMOS rows couple to VDD and not to the substrate.
r nwell 0.8 -21.5 16.0 29.0
set yp 2.0
for {set k 0} {$k <= 11} {incr k} {
    set xp($k) [expr {1.5 + 1.2 * $k}]
    getcell [gen res_high_po_0p35 l 40 guard 0] child 0 0 parent $xp($k)um ${yp}um
}
# a link of two bars' heads, top (1) or bottom (-1)
proc plink {xa xb side} {
    global yp
    set y1 [expr {$yp + $side * 20.3}]
    set y2 [expr {$yp + $side * 21.7}]
    r m1 {$xa - 0.125} [expr {min($y1, $y2)}] {$xb + 0.125} [expr {max($y1, $y2)}]
}
foreach {k side} {1 -1 2 1 3 -1 4 1 6 -1 7 1 8 -1 9 1} {
    plink $xp($k) $xp([expr {$k + 1}]) $side
}
# terminals: VBP and VCP at the tops of bars 1 and 6, vbpf and vcpf at the feet of bars 5 and 10,
# each onto its metal3 line by a metal2 stub
foreach {k y x2} [list 1 [expr {$yp + 20.3}] 4.5 6 [expr {$yp + 21.1}] 3.0 \
        5 [expr {$yp - 21.7}] 6.0 10 [expr {$yp - 20.9}] 7.5] {
    v1 $xp($k) $y
    r m2 [expr {min($xp($k), $x2)}] {$y - 0.16} [expr {max($xp($k), $x2)}] {$y + 0.16}
    v2 $x2 $y
    set ystub($x2) $y
}
# dummies: both heads joined on the outer side and tied to the capacitor well's ring
foreach {k dx} {0 -0.3 11 0.5} {
    set xo [expr {$xp($k) + $dx}]
    r m1 [expr {min($xo, $xp($k)) - 0.125}] [expr {$yp - 22.1}] [expr {max($xo, $xp($k)) + 0.125}] \
        [expr {$yp - 19.9}]
    r m1 [expr {min($xo, $xp($k)) - 0.125}] [expr {$yp + 19.9}] [expr {max($xo, $xp($k)) + 0.125}] \
        [expr {$yp + 22.1}]
    r m1 {$xo - 0.125} [expr {$yp - 22.1}] {$xo + 0.125} 29.96
}

# --- N filter resistors: five 100 um segments of res_high_po_0p35, a dummy bar each side ----
# bars b0 .. b4 from the top, heads x +-49.945 .. 52.05 from the centre
set XR 54.8
for {set b 0} {$b <= 4} {incr b} {
    set ybar($b) [expr {-35.0 - 1.2 * $b}]
    getcell [gen res_high_po_0p35 l 100 guard 0] 90 child 0 0 parent ${XR}um $ybar($b)um
}
set hl [expr {$XR - 51.0}]
set hr [expr {$XR + 51.0}]

# a head onto a metal2 stub that ends on the metal3 wire at x2
proc head {x y x2} {
    v1 $x $y
    r m2 $x {$y - 0.16} $x2 {$y + 0.16}
    v2 $x2 $y
}
# two heads at x joined in metal1
proc link {x ya yb} {
    r m1 {$x - 1.05} {$ya + 0.125} {$x + 1.05} {$yb - 0.125}
}
# dummies tied to the ring on both sides
foreach b {0 4} {
    r m1 0.3 {$ybar($b) - 0.125} $hl {$ybar($b) + 0.125}
    r m1 $hr {$ybar($b) - 0.125} 109.3 {$ybar($b) + 0.125}
}
# xrfcn VCN to vcnf, joined on the left, and xrfn VBB to vbbf
head $hr $ybar(1) 49.8
link $hl $ybar(1) $ybar(2)
head $hr $ybar(2) 51.3
head $hl $ybar(3) 52.8
head $hr $ybar(3) 54.3

# --- power-down clamp xmc, VBB to VSS, turned over under a tap strip -------------------------
tap psd 51.3 -18.2 109.6 -17.6
fet nfet 1 0.15 60 -20.155 1
r m1 {$G(xl) - 0.115} $G(top) {$G(xl) + 0.115} -18.2
v1 $G(xr) -20.0
r m2 52.8 -20.16 $G(xr) -19.84
v2 52.8 -20.0
r m1 {$G(x) - 0.145} -21.76 {$G(x) + 0.145} $G(g2)
v1 $G(x) -21.6

# --- cancelling capacitors on ps1 to ps3, NMOS fingers under the clamp's tap strip -----------
# The fingers are turned over, with sources and drains up into the strip and gates strapped
# below. The counts are set on the extracted bank at every corner. The strip's left end, where
# six fingers on pr stood, is left empty (see the bank's schematic).
# Each net runs right on its own metal2 track (yt) and climbs on metal3 over the VSS dummy
# column at x = 106 (xv) to its bus in the cascode row. Risers between the sink columns put
# 2 to 3 fF each onto the units' vbbf gates and undid the sinks' gain.
set xq 82.2
foreach {net count w l yt xv} {ps1 3 1 1 -23.9 105.7 ps2 3 1 1 -21.9 106.4 ps3 3 1 1 -21.2 107.1} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$xq + $l / 2.0 + 0.5}]
        fet nfet $w $l $x [expr {-18.855 - $w / 2.0}] 1
        foreach s {xl xr} { r m1 {$G($s) - 0.115} $G(top) {$G($s) + 0.115} -18.2 }
        lappend xs $x
        set xq [expr {$xq + $l + 1.0}]
    }
    set xg [lindex $xs [expr {$count / 2}]]
    set yq [expr {($G(g1) + $G(g2)) / 2.0}]
    r m1 {[lindex $xs 0] - $G(gw)} $G(g1) {[lindex $xs end] + $G(gw)} $G(g2)
    v12 $xg $yq
    r m3 {$xg - 0.2} {min($yq, $yt) - 0.185} {$xg + 0.2} {max($yq, $yt) + 0.185}
    v2 $xg $yt
    r m2 {$xg - 0.185} {$yt - 0.16} {$xv + 0.185} {$yt + 0.16}
    v2 $xv $yt
    r m3 {$xv - 0.2} {$yt - 0.185} {$xv + 0.2} {$ybus($net) + 0.185}
    v2 $xv $ybus($net)
}

# --- metal3 between the gate lines, the filters and the capacitors ---------------------------
# VCP, VBP, vbpf and vcpf run down the left edge from the PMOS rows' gate lines to the
# resistors; VCN, vcnf, VBB and vbbf run down beside the NMOS units.
foreach {x ya yb} [list 3.0 $ystub(3.0) 139.97 4.5 $ystub(4.5) 192.95 6.0 $ystub(6.0) 191.97 \
    7.5 $ystub(7.5) 138.97 49.8 $ybar(1) 81.5 51.3 $ybar(2) 82.9 52.8 $ybar(3) 120 \
    54.3 $ybar(3) 27.3] {
    r m3 {$x - 0.3} {$ya - 0.185} {$x + 0.3} {$yb + 0.185}
}
foreach {x y} {6.0 81.2 7.5 81.9 49.8 60 49.8 81.5 54.3 27.3 52.8 -13.8 52.8 57.5 52.8 120} {
    v2 $x $y
}
# VDD guards beside vbpf's riser where it has no neighbour: under VBP's riser, tied by metal2
# to the left dummy's metal1, and over vcpf's, joined to the VDD rail. An open side put about
# 1 fF to VSS on vbpf, and each fF moved ISRC3X 0.16 %/V at 1 MHz at ss_cold.
r m3 4.2 {$ystub(6.0) - 0.185} 4.8 {$ystub(4.5) - 0.5}
v2 4.5 0
r m2 1.2 -0.16 4.5 0.16
v1 1.2 0
r m3 7.2 139.5 7.8 192.5
# and a metal2 guard under vbpf's gate line in the mirror row, from the same riser
r m2 7.3 {$y1 + 24.5} 92.5 {$y1 + 24.82}
v2 7.5 [expr {$y1 + 24.66}]
# vcpf's riser, its line to the capacitors and its gate line in the cascode row are guarded the
# same way, from a metal3 riser on their right that joins the one over vcpf's.
r m3 8.7 -21.0 9.3 140.1
r m3 7.2 139.5 9.3 140.1
r m2 8.7 82.44 41.0 82.76
v2 9.0 82.6
r m2 8.8 {$y2 + 24.5} 92.5 {$y2 + 24.82}
v2 9.0 [expr {$y2 + 24.66}]
foreach {x y} {51.3 82.9 54.3 -14.9} { v12 $x $y }
v12 51.3 $ycn

# --- ports and supply landings ------------------------------------------------------------
pad VBP 4 0.7 150 4.5
v2 4.5 150
pad VCP 5 0.7 125 3.0
v2 3.0 125
pad VCN 6 0.7 60 49.8
pad PD 3 0.7 -21.6 60
foreach {name index y} {ISNK1X 7 62.5 ISNK2X 8 67.5 ISNKH 9 72.5 ISRC3X 10 130} {
    pad $name $index 109.3 $y 108
}
rail 7.0 109.3 182
foreach x {20 35 70 85 100} { land $x 17.5 }
pin VDD m3 10 182 1
pin VSS m3 20 17.5 2

# --- centroids --------------------------------------------------------------------------
foreach net {VBB ISNK1X ISNK2X ISNKH} {
    set at($net) {}
    foreach x $nx drain $ndrain { if {$drain eq $net} { lappend at($net) $x } }
}
set at(A) {}
set at(BCD) {}
foreach x $px u [split $mrow ""] {
    if {$u eq "A"} { lappend at(A) $x } elseif {$u ne "-"} { lappend at(BCD) $x }
}
foreach {a ka ya b kb yb} [list xnr VBB 17.5 ISNK1X ISNK1X 17.5 xnr VBB 17.5 ISNK2X ISNK2X 17.5 \
    xnr VBB 17.5 ISNKH ISNKH 17.5 xpr A $y1 ISRC3X BCD $y1] {
    set ca [mean $at($ka)]
    set cb [mean $at($kb)]
    puts [format "centroid %s (%.3f, %.3f) um, %s (%.3f, %.3f) um, offset (%.3f, %.3f) um" \
        $a $ca $ya $b $cb $yb [expr {$cb - $ca}] [expr {$yb - $ya}]]
}

# ===========================================================================================
# sevmir, the top cell
# ===========================================================================================
# The bias generator, core and bank stand side by side with their PMOS rows at one height, so a
# gradient across the macro moves M3 and the bank's units alike. The start-up sits under the
# bias generator, its sense column below the generator and its long strip under the core.
# Signals run on metal4 and drop onto the leaves' metal3 landings. VDD and VSS are metal5
# straps; VDD covers the mirror rows from y = 140 to 194.4.
cellname create sevmir
load sevmir
set BX -45.0
set KX 70.0
set SX -45.0
set SY -45.5
foreach {cell id x y} [list sevmir_biasgen xbiasgen $BX 0 sevmir_core xcore 0 0 \
        sevmir_bank xbank $KX 0 sevmir_startup xstartup $SX $SY] {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $id
}

# a wire of width w through the points, each leg horizontal or vertical
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] xa ya xb yb
        r $layer {min($xa, $xb) - $h} {min($ya, $yb) - $h} {max($xa, $xb) + $h} {max($ya, $yb) + $h}
    }
}

# via3 onto a leaf's metal3; via3 and via4 up to metal5 (a supply stack on a 1.4 um landing)
proc v3 {x y} {
    foreach l {m3 m4} { r $l {$x - 0.3} {$y - 0.3} {$x + 0.3} {$y + 0.3} }
    r via3 {$x - 0.16} {$y - 0.16} {$x + 0.16} {$y + 0.16}
}
proc v4 {x y} {
    r m4 {$x - 0.7} {$y - 0.7} {$x + 0.7} {$y + 0.7}
    r m5 {$x - 1.0} {$y - 1.0} {$x + 1.0} {$y + 1.0}
    r via4 {$x - 0.6} {$y - 0.6} {$x + 0.6} {$y + 0.6}
}
proc stack {x y} {
    foreach l {m3 m4} { r $l {$x - 0.7} {$y - 0.7} {$x + 0.7} {$y + 0.7} }
    r via3 {$x - 0.5} {$y - 0.5} {$x + 0.5} {$y + 0.5}
    v4 $x $y
}

# --- signals on metal4 ------------------------------------------------------------------
# Landings, from the leaves: bias generator ports at x = BX + 41.4, core risers of VBP (x 32.1)
# and VBN (x 35.1), bank ports at x = KX + 0.7 and KX + 109.3, start-up landings on its tracks.
set xg [expr {$BX + 41.4}]
set xk [expr {$KX + 0.7}]
set xo [expr {$KX + 109.3}]
wire m4 1.0 [expr {$SX + 5.75}] [expr {$SY + 79.57}] [expr {$SX + 5.75}] 188 32.1 188
wire m4 1.0 32.1 150 $xk 150
foreach {x y} [list [expr {$SX + 5.75}] [expr {$SY + 79.57}] $xg 188 32.1 188 32.1 150 $xk 150] { v3 $x $y }

wire m4 1.4 [expr {$SX + 12}] [expr {$SY + 79}] [expr {$SX + 12}] 125.5 $xo 125.5
wire m4 1.0 13.6 125.5 13.6 138.97
foreach {x y} [list [expr {$SX + 12}] [expr {$SY + 79}] $xg 125.9 $xk 125.1 13.6 138.97] { v3 $x $y }

wire m4 1.0 [expr {$SX + 23.5}] [expr {$SY + 26.2}] [expr {$SX + 23.5}] 85.1 13.6 85.1
wire m4 1.0 [expr {$SX + 23.5}] 76 $xg 76
foreach {x y} [list [expr {$SX + 23.5}] [expr {$SY + 26.2}] $xg 76 13.6 85.1] { v3 $x $y }

wire m4 1.0 $xg 80 68.5 80 68.5 60 $xo 60
foreach {x y} [list $xg 80 $xk 60] { v3 $x $y }

# PD along the bottom, up to the bias generator and the core over metal5
wire m4 1.0 [expr {$SX + 17.5}] [expr {$SY + 22.2}] [expr {$SX + 17.5}] -28 $xo -28
wire m4 1.0 $xk -28 $xk -21.6
wire m4 1.0 -1.5 49.2 $xg 49.2
foreach {x ya yb} {-1.5 -28 49.2 58.6 -28 11.5} {
    wire m5 1.6 $x $ya $x $yb
    foreach y [list $ya $yb] { v4 $x $y }
}
foreach {x y} [list [expr {$SX + 17.5}] [expr {$SY + 22.2}] $xk -21.6 $xg 49.2 58.6 11.5] { v3 $x $y }

# PDB from the start-up to the bias generator and to the core's riser at its bottom right
wire m4 1.0 [expr {$SX + 43.5}] [expr {$SY + 20.6}] [expr {$SX + 43.5}] 46.8 $xg 46.8
wire m4 1.0 [expr {$SX + 43.5}] -8 64.6 -8 64.6 3
foreach {x y} [list [expr {$SX + 43.5}] [expr {$SY + 20.6}] $xg 46.8 64.6 3] { v3 $x $y }

# VBN over metal5 from the start-up's kick to the core, and M2's gates joined to it
set xn [expr {$SX + 69.25}]
wire m5 1.6 $xn [expr {$SY + 19.8}] $xn 8 35.1 8
foreach {x y} [list $xn [expr {$SY + 19.8}] 35.1 8] {
    v3 $x $y
    v4 $x $y
}
v1 35.1 51.1
v2 35.1 51.1

# --- supplies on metal5 -------------------------------------------------------------------
# VDD is one plate over the mirror rows, with rows of via3 and via4 down to the leaves' rails on
# every mirror row's source bus, and a leg to the start-up's sense copy. The rail of the bias
# generator's left part makes room for VBP's metal4.
proc vrail {x1 x2 y} {
    r m4 $x1 {$y - 0.7} $x2 {$y + 0.7}
    r via3 {$x1 + 0.1} {$y - 0.5} {$x2 - 0.1} {$y + 0.5}
    r via4 {$x1 + 0.1} {$y - 0.59} {$x2 - 0.1} {$y + 0.59}
}
r m5 $BX 140 [expr {$KX + 110}] 194.4
foreach {x1 x2} [list [expr {$BX + 0.8}] [expr {$SX + 4.3}] [expr {$SX + 7.2}] [expr {$BX + 23.9}] \
        [expr {$BX + 26.1}] [expr {$BX + 42.0}] 0.8 31.2 33.0 63.8 [expr {$KX + 6.9}] [expr {$KX + 109.4}]] {
    vrail $x1 $x2 182
}
wire m5 3.2 [expr {$SX + 5}] [expr {$SY + 35}] [expr {$SX + 5}] 141
vrail [expr {$SX + 0.8}] [expr {$SX + 7.7}] [expr {$SY + 35}]
r m5 [expr {$SX + 0.5}] [expr {$SY + 34}] [expr {$SX + 8.0}] [expr {$SY + 36}]

r m5 3 16.5 [expr {$KX + 101}] 31
wire m5 1.6 5 [expr {$SY - 0.5}] 5 70 [expr {$BX + 17}] 70
wire m5 1.6 [expr {$SX + 22.7}] [expr {$SY - 0.5}] [expr {$SX + 64.3}] [expr {$SY - 0.5}]
foreach x {6.6 15.6 24.6 42.6 51.6 60.6} { stack $x 30 }
foreach x {20 35 70 85 100} { stack [expr {$KX + $x}] 17.5 }
foreach x {17 30.5 41.4} { stack [expr {$BX + $x}] 70 }
foreach x {23.5 43.5 63.5} { stack [expr {$SX + $x}] [expr {$SY + 0.3}] }

# --- ports and inner nets ----------------------------------------------------------------
pin VDD m5 [expr {$KX / 2.0}] 194 1
pin VSS m5 [expr {$SX + 43.5}] [expr {$SY - 0.5}] 2
pin PD m4 [expr {$xo + 0.3}] -28 3
foreach {name index y} {ISNK1X 4 62.5 ISNK2X 5 67.5 ISNKH 6 72.5 ISRC3X 7 130} {
    pin $name m3 $xo $y $index
}
pin VCN m4 [expr {$xo + 0.3}] 60 8
pin VCP m4 [expr {$xo + 0.3}] 125.5 9
foreach {name x y} [list VBP 20 188 VCM 0 85.1 PDB 30 -8] { pin $name m4 $x $y }
pin VBN m5 30 8
