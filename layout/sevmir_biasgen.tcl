# sevmir_biasgen, sourced by sevmir_layout.tcl after the start-up and core

cellname create sevmir_biasgen
load sevmir_biasgen

# a via2 under a metal3 pad of 1.2 um, where the top cell lands a via3; a port when named
proc land {x y {name {}} {index {}}} {
    v2 $x $y
    r m3 {$x - 0.6} {$y - 0.6} {$x + 0.6} {$y + 0.6}
    if {$name ne ""} { pin $name m3 $x $y $index }
}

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
set rdef1 {}
for {set b 0} {$b <= 5} {incr b} {
    set xb($b) [expr {25.0 + $b * 2.7}]
    if {$rdef1 eq ""} {
        box values 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 gen l 12 guard 0
        set rdef1 [instance list celldef gen]
        select cell gen
        delete
    }
    getcell $rdef1 child 0 0 parent $xb($b)um ${yr}um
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

# the start-up's small device, hung from this channel
proc lowfet {kind w l x d g s} {
    global G ylow
    fet $kind $w $l $x [expr {$ylow - $w / 2.0 - ($kind eq "pfet" ? 0.18 : 0.155)}] 1
    rise $G(xl) $G(top) $s
    rise $G(xr) $G(top) $d
    set xg [expr {$x - $l / 2.0 - 0.625}]
    r m1 {$xg - 0.115} $G(g1) {$x + $G(gw)} $G(g2)
    rise $xg $G(g1) $g
}
lowfet nfet 1 0.15 10.9 vlo PD VSS
lowfet nfet 1 0.15 13.4 VCN PD VSS
lowfet nfet 1 0.15 15.9 VCM PD VSS

r nwell 16.7 40.9 40.2 45.0
lowfet pfet 2 0.15 17.6 VCP PDB VDD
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
foreach x {2.0 13.0 22.5 33.0} { land $x 182 }
foreach x {9.0 17.0 22.5 30.5} { land $x 70 }
land 41.4 182 VDD 1
land 41.4 70 VSS 2
land 41.4 $trk(PD) PD 3
land 41.4 $trk(PDB) PDB 4
land 41.4 188 VBP 5
land 41.4 126 VCP 6
land 41.4 80 VCN 7
land 41.4 76 VCM 8

# --- centroids --------------------------------------------------------------------------
foreach {a b} {xma xmma xma xmlc} {
    set ca [mean $copies($a)]
    set cb [mean $copies($b)]
    puts [format "centroid %s (%.3f, %.3f) um, %s (%.3f, %.3f) um, offset (%.3f, %.3f) um" \
        $a $ca $y1 $b $cb $y1 [expr {$cb - $ca}] 0.0]
}
