# sevmir_bank, the mirror bank: sourced by sevmir_layout.tcl after the core, whose procs it uses

# ===========================================================================================
# sevmir_bank
# ===========================================================================================
cellname create sevmir_bank
load sevmir_bank

# port pad of metal3 on the cell's edge, joined by via2 to a metal2 stub that runs to x2
proc pad {name index x y x2} {
    r m3 {$x - 0.7} {$y - 0.7} {$x + 0.7} {$y + 0.7}
    v2 $x $y
    r m2 $x {$y - 0.16} $x2 {$y + 0.16}
    pin $name m3 $x $y $index
}

# supply landing on a metal2 bus: via2 and a metal3 pad, for a via3 from the top cell's metal4
proc landing {x y} {
    v2 $x $y
    r m3 {$x - 0.7} {$y - 0.7} {$x + 0.7} {$y + 0.7}
}

# via1 and via2 stacked, for a metal3 wire onto metal1
proc v12 {x y} {
    v1 $x $y
    v2 $x $y
}

# --- PMOS rows: mirror units and their cascodes, 34 finger positions at 3 um ----------------
# Every row strap covers a run of fingers on one gate net. The lower net of a row takes a
# metal2 line over its straps; the upper net rises from each of its straps to a line above.
proc straps {y xs gates lower upper xlow xup} {
    set runs {}
    set x0 [lindex $xs 0]
    set last [lindex $gates 0]
    foreach x [concat $xs end] g [concat $gates end] {
        if {$g ne $last} {
            if {$last in [list $lower $upper]} { lappend runs $last $x0 $xprev }
            set x0 $x
            set last $g
        }
        set xprev $x
    }
    set ylow [expr {$y + 25.29}]
    set yup [expr {$y + 26.27}]
    set xmax($lower) $xlow
    set xmax($upper) $xup
    foreach {g a b} $runs {
        set xm [expr {($a + $b) / 2.0}]
        r m1 {$a - 0.48} {$y + 25.025} {$b + 0.48} {$y + 25.555}
        if {$g eq $upper} {
            r m1 {$xm - 0.16} {$y + 25.4} {$xm + 0.16} {$yup + 0.16}
            v1 $xm $yup
        } else {
            v1 $xm $ylow
        }
        set xmax($g) [expr {max($xmax($g), $xm)}]
    }
    r m2 $xlow {$ylow - 0.16} $xmax($lower) {$ylow + 0.16}
    r m2 $xup {$yup - 0.16} $xmax($upper) {$yup + 0.16}
    v2 $xlow $ylow
    v2 $xup $yup
}

set XP 56.0
set y1 166.68
set y2 113.68
ring nsd 2.4 86.4 109.6 194.0
r nwell 2.0 86.0 110.0 194.4
foreach x [list [expr {$XP - 36}] [expr {$XP - 24}] [expr {$XP - 12}] $XP [expr {$XP + 12}] \
    [expr {$XP + 24}] [expr {$XP + 36}]] {
    foreach y [list $y1 $y2] { ntap $x [expr {$y - 25.18}] [expr {$y + 24.82}] }
}

# Mirror row ABCD DCBA four times: xpr (A, gate VBP) and xps1 to xps3 (B to D, gate vbpf).
# The cascode row holds xprc's eight fingers over A and one xps cascode over a finger each of
# B, C and D beside the centre. Every other place is a VDD dummy, as are both row ends.
set mrow -ABCDDCBAABCDDCBAABCDDCBAABCDDCBA-
set crow -A------AA----CBAA--D---AA------A-
array set mdev {A {1 pr VBP VDD} B {1 ps1 vbpf VDD} C {1 ps2 vbpf VDD} D {1 ps3 vbpf VDD}}
array set cdev {A {1 VBB VCP pr} B {0.5 ISRC3X vcpf ps1} C {0.5 ISRC3X vcpf ps2} \
    D {0.5 ISRC3X vcpf ps3} - {1 VDD VDD VDD}}
set mdev(-) $cdev(-)

# a row of fingers by its string; returns the gate net of every place
proc bankrow {y row devices} {
    global XP
    upvar $devices dev
    set gates {}
    for {set i 0} {$i < [string length $row]} {incr i} {
        lassign $dev([string index $row $i]) l d g s
        unit pfet 50 $l [expr {$XP + ($i - 16.5) * 3.0}] $y $d $g $s
        lappend gates $g
    }
    return $gates
}
set px {}
for {set i 0} {$i < [string length $mrow]} {incr i} { lappend px [expr {$XP + ($i - 16.5) * 3.0}] }

# cascode row
foreach {net y} {pr 92 ps1 96 ps2 100 ps3 104 VBB 120 ISRC3X 130} {
    hbus $net $y 8 108
    set ybus($net) $y
}
sbus VDD 110 2.4 109.6
straps $y2 $px [bankrow $y2 $crow cdev] vcpf VCP 7.5 3.0

# mirror row
foreach {net y} {pr 146 ps1 152 ps2 158 ps3 164} { hbus $net $y 8 108 }
sbus VDD 182 2.4 109.6
straps $y1 $px [bankrow $y1 $mrow mdev] vbpf VBP 6.0 4.5

# mirror drains down to their cascodes
foreach {net x} [list pr [expr {$XP - 24}] ps1 [expr {$XP - 12}] ps2 [expr {$XP + 12}] \
    ps3 [expr {$XP + 24}]] {
    r m3 {$x - 0.5} {$ybus($net) - 0.5} {$x + 0.5} {$bus($net) + 0.5}
    v2 $x $ybus($net)
    v2 $x $bus($net)
}

# --- NMOS sinks and reference: nine units in one row under their cascodes ------------------
# The 60/2 units are turned over, so that their gates face down and each drain strip runs
# straight up in metal1 into the source strip of its 30/0.5 cascode, 1.54 um to the right.
# A p-tap strip between columns keeps every diffusion within 15 um of a tap.
set XN 80.0
ring psd 0 -37.0 109.6 84.3 {b r l}
sbus VSS 17.5 0 109.6
sbus VSS 52.5 0 109.6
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

# --- filter capacitors: three 50/14 fingers each, PMOS ones in their own n-well ------------
# xcfp and xcfc above (VDD), xcfn and xcfcn below (VSS), fingers one above the other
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
foreach x $cx pg {vbpf vbpf vcpf} ng {vbbf vbbf vcnf} {
    fet pfet 50 14 $x 55.44
    foreach s {xl xr} { v1 $G($s) 55 }
    set yg [expr {$pg eq "vbpf" ? 81.2 : 81.9}]
    r m1 {$x - 0.3} $G(g1) {$x + 0.3} {$yg + 0.16}
    v1 $x $yg
    fet nfet 50 14 $x 1.455
    foreach s {xl xr} { v1 $G($s) 17.5 }
    set yg [expr {$ng eq "vbbf" ? 27.3 : 28.2}]
    r m1 {$x - 0.3} $G(g1) {$x + 0.3} {$yg + 0.16}
    v1 $x $yg
}
foreach {x1 x2 y} {6.0 25.07 81.2 7.5 40.75 81.9 9.39 54.3 27.3 40.75 51.3 28.2} {
    r m2 $x1 {$y - 0.16} $x2 {$y + 0.16}
}
# the capacitor well's ring to the PMOS rows' ring, across the p-tap ring's top side, which
# has no metal1
r m1 16.98 83.0 17.48 86.4

# --- filter resistors: seven 100 um segments of res_high_po_0p35, a dummy bar each side ----
# bars b0 .. b8 from the top, heads x +-49.945 .. 52.05 from the centre
set XR 54.8
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 gen l 100 guard 0
set rdef [instance list celldef gen]
select cell gen
delete
for {set b 0} {$b <= 8} {incr b} {
    set ybar($b) [expr {-26.0 - 1.2 * $b}]
    getcell $rdef 90 child 0 0 parent ${XR}um $ybar($b)um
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
foreach b {0 8} {
    r m1 0.3 {$ybar($b) - 0.125} $hl {$ybar($b) + 0.125}
    r m1 $hr {$ybar($b) - 0.125} 109.3 {$ybar($b) + 0.125}
}
# xrfp VBP to vbpf and xrfc VCP to vcpf, joined on the right
head $hl $ybar(1) 4.5
link $hr $ybar(1) $ybar(2)
head $hl $ybar(2) 6.0
head $hl $ybar(3) 3.0
link $hr $ybar(3) $ybar(4)
head $hl $ybar(4) 7.5
# xrfcn VCN to vcnf, joined on the left, and xrfn VBB to vbbf
head $hr $ybar(5) 49.8
link $hl $ybar(5) $ybar(6)
head $hr $ybar(6) 51.3
head $hl $ybar(7) 52.8
head $hr $ybar(7) 54.3

# --- power-down clamp xmc, VBB to VSS, turned over under a tap strip -------------------------
tap psd 51.3 -18.2 109.6 -17.6
fet nfet 1 0.15 60 -20.155 1
r m1 {$G(xl) - 0.115} $G(top) {$G(xl) + 0.115} -18.2
v1 $G(xr) -20.0
r m2 52.8 -20.16 $G(xr) -19.84
v2 52.8 -20.0
r m1 {$G(x) - 0.145} -21.76 {$G(x) + 0.145} $G(g2)
v1 $G(x) -21.6

# --- metal3 between the gate lines, the filters and the capacitors ---------------------------
# VCP, VBP, vbpf and vcpf run down the left edge from the PMOS rows' gate lines to the
# resistors; VCN, vcnf, VBB and vbbf run down beside the NMOS units.
foreach {x ya yb} [list 3.0 $ybar(3) 139.97 4.5 $ybar(1) 192.95 6.0 $ybar(2) 191.97 \
    7.5 $ybar(4) 138.97 49.8 $ybar(5) 81.5 51.3 $ybar(6) 82.9 52.8 $ybar(7) 120 \
    54.3 $ybar(7) 27.3] {
    r m3 {$x - 0.3} {$ya - 0.185} {$x + 0.3} {$yb + 0.185}
}
foreach {x y} {6.0 81.2 7.5 81.9 49.8 60 49.8 81.5 51.3 28.2 54.3 27.3 52.8 -13.8 52.8 57.5 \
    52.8 120} {
    v2 $x $y
}
foreach {x y} {51.3 82.9 54.3 -14.9} { v12 $x $y }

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
for {set x 10} {$x < 110} {incr x 12} { landing $x 182 }
foreach x {20 35 70 85 100} { landing $x 17.5 }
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
