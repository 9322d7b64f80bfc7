# sevmir layout: draws the leaf cells sevmir_startup and sevmir_core here, and sevmir_biasgen,
# sevmir_bank and the top cell sevmir in sevmir_macro.tcl, from the kit's Magic device
# generators, and writes one GDS file for each into build/layout. Run from the project's root
# with 'make layout'. Lengths are in um.

# --- drawing -------------------------------------------------------------------------------

# paint a rectangle; each corner may be an expression in the caller's variables
proc r {layer x1 y1 x2 y2} {
    foreach c {x1 y1 x2 y2} {
        set $c [expr {round([uplevel 1 [list expr [set $c]]] * 200) / 200.0}]
    }
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 and via2 with their metal pads
proc v1 {x y} {
    foreach l {m1 m2} { r $l {$x - 0.16} {$y - 0.16} {$x + 0.16} {$y + 0.16} }
    r via1 {$x - 0.13} {$y - 0.13} {$x + 0.13} {$y + 0.13}
}
proc v2 {x y} {
    foreach l {m2 m3} { r $l {$x - 0.185} {$y - 0.185} {$x + 0.185} {$y + 0.185} }
    r via2 {$x - 0.14} {$y - 0.14} {$x + 0.14} {$y + 0.14}
}

# a tap of diffusion kind psd or nsd: contacts and li, and metal1 unless m1 is 0
proc tap {kind x1 y1 x2 y2 {m1 1}} {
    set in [expr {min($x2 - $x1, $y2 - $y1) / 2.0 - 0.085}]
    r $kind $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    r [string map {sd sc} $kind] {$x1 + $in} {$y1 + $in} {$x2 - $in} {$y2 - $in}
    if {$m1} {
        r m1 $x1 $y1 $x2 $y2
        r mcon {$x1 + $in} {$y1 + $in} {$x2 - $in} {$y2 - $in}
    }
}

# a tap ring 0.6 wide inside the outline; metal1 on the sides listed (bottom right top left)
proc ring {kind x1 y1 x2 y2 {sides {b r t l}}} {
    set t 0.6
    tap $kind $x1 $y1 $x2 [expr {$y1 + $t}] [expr {"b" in $sides}]
    tap $kind [expr {$x2 - $t}] $y1 $x2 $y2 [expr {"r" in $sides}]
    tap $kind $x1 [expr {$y2 - $t}] $x2 $y2 [expr {"t" in $sides}]
    tap $kind $x1 $y1 [expr {$x1 + $t}] $y2 [expr {"l" in $sides}]
}

# a port label (index in the schematic's order) or, with no index, a net label
proc pin {name layer x y {index {}}} {
    r $layer {$x - 0.1} {$y - 0.1} {$x + 0.1} {$y + 0.1}
    label $name c $layer
    if {$index ne ""} { port make $index }
}

# --- devices -------------------------------------------------------------------------------

# the kit's generated cell of a device with these parameters, made once
proc gen {device args} {
    global gens
    if {![info exists gens($device/$args)]} {
        box values 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$device gen {*}$args
        set gens($device/$args) [instance list celldef gen]
        select cell gen
        delete
    }
    return $gens($device/$args)
}

# One generated cell for each size, placed with its origin at x y, turned by 180 degrees when
# flip is 1. G holds the placed device's terminals: left strip xl and right strip xr (0.23 wide), the
# diffusion's bot and top, and the gate contact's metal, g1 to g2 in y and x +- gw. The
# offsets are those of the generator's single finger with its gate contact on top.
proc fet {kind w l x y {flip 0}} {
    global G
    set cell [gen ${kind}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0]
    getcell $cell {*}[expr {$flip ? 180 : {}}] child 0 0 parent ${x}um ${y}um
    set p [expr {$kind eq "pfet"}]
    set s [expr {$flip ? -1 : 1}]
    set yc [expr {$y - $s * ($p ? 0.18 : 0.155)}]
    set gap [expr {$p ? 0.205 : 0.16}]
    array set G [list x $x xl [expr {$x - $l / 2.0 - 0.145}] xr [expr {$x + $l / 2.0 + 0.145}] \
        bot [expr {$yc - $w / 2.0}] top [expr {$yc + $w / 2.0}] gw [expr {max($l / 2.0 - 0.02, 0.145)}]]
    if {$flip} {
        set G(g2) [expr {$G(bot) - $gap}]
        set G(g1) [expr {$G(g2) - 0.23}]
    } else {
        set G(g1) [expr {$G(top) + $gap}]
        set G(g2) [expr {$G(g1) + 0.23}]
    }
}

# metal1 from the gate contact onto the drain (xr) or source (xl) strip
proc jumper {side} {
    global G
    set xs $G($side)
    if {$side eq "xr"} { r m1 {$xs - 0.4} {$G(top) - 0.4} {$xs + 0.115} $G(g2) }
    if {$side eq "xl"} { r m1 {$xs - 0.115} {$G(top) - 0.4} {$xs + 0.4} $G(g2) }
}

# One finger on its row's buses (bus(NET) is a bus's y), source strip left, drain strip right,
# every finger the same way round. A gate tied to its drain or source gets a jumper; any
# other gate meets a strap drawn over the contacts, or with gy a strap above, reached by a riser.
proc unit {kind w l x y d g s {gy {}}} {
    global G bus
    fet $kind $w $l $x $y
    v1 $G(xl) $bus($s)
    v1 $G(xr) $bus($d)
    if {$g eq $d} {
        jumper xr
    } elseif {$g eq $s} {
        jumper xl
    } elseif {$gy ne ""} {
        r m1 {$G(x) - $G(gw)} $G(g1) {$G(x) + $G(gw)} $gy
    }
}

# a metal2 bus across a row
proc hbus {net y x1 x2} {
    global bus
    set bus($net) $y
    r m2 $x1 {$y - 0.5} $x2 {$y + 0.5}
}

# a supply bus from one side of a tap ring to the other, on the ring's metal1
proc sbus {net y x1 x2} {
    hbus $net $y $x1 $x2
    v1 [expr {$x1 + 0.3}] $y
    v1 [expr {$x2 - 0.3}] $y
}

# an n-tap strip between two fingers, on the row's VDD bus
proc ntap {x y1 y2} {
    global bus
    tap nsd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    v1 $x $bus(VDD)
}

# a metal3 rail over a metal2 supply bus, joined to it by a row of via2, under the top cell's
# rows of via3 and via4
proc rail {x1 x2 y} {
    r via2 $x1 {$y - 0.14} $x2 {$y + 0.14}
    r m3 {$x1 - 0.1} {$y - 0.7} {$x2 + 0.1} {$y + 0.7}
}

# a metal3 landing for the top cell's via3, on a metal2 bus (two via2) or, with stack 1, on a
# metal1 strap (via1 and via2 under it)
proc land {x y {stack 0}} {
    if {$stack} { v1 $x $y }
    foreach dx {-0.28 0.28} { v2 [expr {$x + $dx}] $y }
    r m2 {$x - 0.465} {$y - 0.185} {$x + 0.465} {$y + 0.185}
    r m3 {$x - 0.7} {$y - 0.7} {$x + 0.7} {$y + 0.7}
}

# ===========================================================================================
# sevmir_core
# ===========================================================================================
cellname create sevmir_core
load sevmir_core
set X0 33.6

# --- NMOS row: nine units 4 + 1 + 4, M1 at the centre, a dummy at each end --------------
# Taps: the p-tap ring, whose top side has no metal1 so that the cascode gate risers cross
# it, a strip under each row, and one with no metal1 between the M2 gate contacts and their
# strap, so that no diffusion lies more than 15 um from a tap.
set yn 35.415
set gn 50.8
ring psd [expr {$X0 - 33.1}] 0 [expr {$X0 + 33.1}] 84.3 {b r l}
tap psd [expr {$X0 - 33.1}] 20.4 [expr {$X0 + 33.1}] 21.0
tap psd [expr {$X0 - 33.1}] 49.7 [expr {$X0 + 33.1}] 50.3 0
tap psd [expr {$X0 - 33.1}] 54.4 [expr {$X0 + 33.1}] 55.0
foreach {net y} {vr 25 VBN 37 vd2 44} { hbus $net $y [expr {$X0 - 25}] [expr {$X0 + 25}] }
sbus VSS 30 [expr {$X0 - 33.1}] [expr {$X0 + 33.1}]

# the NMOS unit, one nfet 27.4/4
proc nunit {x d g s} {
    global yn gn
    unit nfet 27.4 4 $x $yn $d $g $s $gn
}
set m1x {}
set m2x {}
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {$X0 + ($j - 5) * 5.2}]
    if {$j == 0 || $j == 10} {
        nunit $x VSS VSS VSS
    } elseif {$j == 5} {
        nunit $x VBN VBN VSS
        lappend m1x $x
    } else {
        nunit $x vd2 VBN2 vr
        lappend m2x $x
    }
}
r m1 {$X0 - 22.8} $gn {$X0 + 22.8} {$gn + 0.6}
pin VBN2 m1 [expr {$X0 - 20}] [expr {$gn + 0.3}] 6
pin vr m2 [expr {$X0 - 20}] 25

# --- M2 cascodes: one nfet 27.4/1 over each M2 unit, dummies at M1's place and the ends ----
set yc 69.415
set gc 84.8
foreach {net y} {vd2 59 VBP 78} { hbus $net $y [expr {$X0 - 25}] [expr {$X0 + 25}] }
sbus VSS 64 [expr {$X0 - 33.1}] [expr {$X0 + 33.1}]
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {$X0 + ($j - 5) * 5.2}]
    if {$j == 0 || $j == 5 || $j == 10} {
        unit nfet 27.4 1 $x $yc VSS VSS VSS
    } else {
        unit nfet 27.4 1 $x $yc VBP VCM vd2 $gc
    }
}
r m1 {$X0 - 22.8} $gc {$X0 + 22.8} {$gc + 0.6}
pin VCM m1 [expr {$X0 - 20}] [expr {$gc + 0.3}] 9
pin vd2 m2 [expr {$X0 - 20}] 59

# --- resistor: four segments in series by metal, a dummy bar each side -------------------
# bars b0 .. b5; heads are metal1, y +-6.125 .. 8.17 from a bar's centre, x +-2.845
set yr 10.33
for {set b 0} {$b <= 5} {incr b} {
    set xb($b) [expr {$X0 + ($b - 2.5) * 6.5}]
    getcell [gen res_high_po_5p73 l 12.3 guard 0] child 0 0 parent $xb($b)um ${yr}um
}
set rtop [list [expr {$yr + 6.125}] [expr {$yr + 8.17}]]
set rbot [list [expr {$yr - 8.17}] [expr {$yr - 6.125}]]
# r1 at the bottom of b1 and b2, r2 at the top of b2 and b3, r3 at the bottom of b3 and b4,
# VSS at the top of b4 and the dummy b5
foreach {b heads} [list 1 $rbot 2 $rtop 3 $rbot 4 $rtop] {
    lassign $heads y1 y2
    r m1 {$xb($b) + 2.5} $y1 {$xb($b) + 4.0} $y2
}
# dummies: both heads joined on the outer side and tied to the ring's bottom
foreach {b x1 x2} {0 -3.4 -2.6 5 2.6 3.4} {
    r m1 {$xb($b) + $x1} 0.3 {$xb($b) + $x2} {$yr + 8.17}
}
# vr from the top of b1 up to its bus
v1 $xb(1) [expr {$yr + 7.15}]
r m2 {$xb(1) - 0.25} {$yr + 7.15} {$xb(1) + 0.25} 25

# --- PMOS mirror and cascodes: ABBA finger by finger, a dummy at each row end ------------
# A row of 18 fingers 50/1 at y: A (drain da, source sa) and B (db, sb) alternate ABBA, all
# gates on g under one strap, a VDD dummy at each end, and an n-tap between the ABBA groups
# so that no diffusion lies more than 15 um from a tap. Returns the x of the A and B fingers.
proc prow {y g da sa db sb} {
    global X0
    foreach x [list [expr {$X0 - 12}] $X0 [expr {$X0 + 12}]] {
        ntap $x [expr {$y - 25.18}] [expr {$y + 24.82}]
    }
    set ax {}
    set bx {}
    for {set i 0} {$i <= 17} {incr i} {
        set x [expr {$X0 + ($i - 8.5) * 3.0}]
        set k [expr {($i - 1) % 4}]
        if {$i == 0 || $i == 17} {
            unit pfet 50 1 $x $y VDD VDD VDD
        } elseif {$k == 0 || $k == 3} {
            unit pfet 50 1 $x $y $da $g $sa
            lappend ax $x
        } else {
            unit pfet 50 1 $x $y $db $g $sb
            lappend bx $x
        }
    }
    r m1 {$X0 - 22.98} {$y + 25.025} {$X0 + 22.98} {$y + 25.555}
    return [list $ax $bx]
}
ring nsd [expr {$X0 - 33.1}] 86.4 [expr {$X0 + 33.1}] 194.0
r nwell {$X0 - 33.5} 86.0 {$X0 + 33.5} 194.4
# cascode row: M3c (A) and M4c (B), gates on VCP
set y2 113.68
foreach {net y} {p3 94 p4 102 VBN 120 VBP 132} { hbus $net $y [expr {$X0 - 27}] [expr {$X0 + 27}] }
sbus VDD 110 [expr {$X0 - 33.1}] [expr {$X0 + 33.1}]
prow $y2 VCP VBP p3 VBN p4
pin VCP m1 [expr {$X0 - 20}] [expr {$y2 + 25.29}] 8
# mirror row above: M3 (A) and M4 (B), gates on VBP
set y1 166.68
foreach {net y} {p3 147 p4 155} { hbus $net $y [expr {$X0 - 27}] [expr {$X0 + 27}] }
sbus VDD 182 [expr {$X0 - 33.1}] [expr {$X0 + 33.1}]
lassign [prow $y1 VBP p3 VDD p4 VDD] m3x m4x

# --- supply cancelling capacitor: pfet 2/3 fingers, vd2 to VDD -----------------------------
# A column in the free strip between the n-tap ring and the rows' left dummies. Each finger's
# strips join the ring's metal1 under the finger, and its gate runs right to a vd2 strap that
# metal3 brings up from the cascodes' vd2 bus. The finger count sets the size, and the strip
# has room for 32.
set ncap 16
set xcap 3.5
for {set k 0} {$k < $ncap} {incr k} {
    fet pfet 2 3 $xcap [expr {89.18 + 3.2 * $k}]
    r m1 1.0 {$G(bot) - 0.3} {$G(xr) + 0.115} {$G(bot) + 0.25}
    r m1 {$G(x) + $G(gw) - 0.2} $G(g1) 6.5 $G(g2)
}
r m1 6.1 87.4 6.5 $G(g2)
foreach y {59 87.6} { v2 6.3 $y }
v1 6.3 87.6
r m3 5.8 58.5 6.8 88.1
r m2 6.1 58.5 {$X0 - 24.9} 59.5

# --- clamps ---------------------------------------------------------------------------------
# xmpdp, VBP to VDD: source on the mirror row's VDD bus, drain down to metal3 and over to VBP
fet pfet 2 0.15 [expr {$X0 + 29.5}] 182.18
v1 $G(xl) 182
r m1 {$G(xr) - 0.115} 179.3 {$G(xr) + 0.115} $G(bot)
v1 $G(xr) 179.5
v2 $G(xr) 179.5
r m3 {$X0 - 2} 179 {$G(xr) + 0.185} 180
r m1 {$G(x) - 0.145} $G(g1) {$G(x) + 0.145} 191.5
pin PDB m1 $G(x) 185.5 4
# PDB down the right edge on metal3, to meet the top cell's strap at the bottom
land $G(x) 191.2 1
r m3 $G(x) 190.5 {$X0 + 31.4} 191.9
r m3 {$X0 + 30.6} 2.3 {$X0 + 31.4} 191.9
r m3 {$X0 + 30.3} 2.3 {$X0 + 31.7} 3.7
# xmpdn, VBN to VSS: source down to the ring, drain down to metal3 and over to VBN
fet nfet 1 0.15 [expr {$X0 + 25}] 9.155
r m1 {$G(xl) - 0.115} 0.3 {$G(xl) + 0.115} $G(bot)
r m1 {$G(xr) - 0.115} 6.8 {$G(xr) + 0.115} $G(bot)
v1 $G(xr) 7
v2 $G(xr) 7
r m3 {$X0 + 1} 6.5 {$G(xr) + 0.185} 7.5
r m1 {$G(x) - 0.145} $G(g1) {$G(x) + 0.145} 12
pin PD m1 $G(x) 11.5 3

# --- metal3 between the rows ------------------------------------------------------------
# p3 and p4 from the cascode row to the mirror row; VBN from its clamp through the NMOS rows
# to the cascode row; vd2 between the NMOS rows; VBP from the M2 cascodes through the PMOS
# cascode row and its clamp to the mirror row's gate strap
r m3 {$X0 - 12.5} 93.5 {$X0 - 11.5} 147.5
foreach y {94 147} { v2 [expr {$X0 - 12}] $y }
r m3 {$X0 + 11.5} 101.5 {$X0 + 12.5} 155.5
foreach y {102 155} { v2 [expr {$X0 + 12}] $y }
r m3 {$X0 + 1} 6.5 {$X0 + 2} 120.5
foreach y {37 120} { v2 [expr {$X0 + 1.5}] $y }
r m3 {$X0 - 5} 43.5 {$X0 - 4} 59.5
foreach y {44 59} { v2 [expr {$X0 - 4.5}] $y }
r m3 {$X0 - 2} 77.5 {$X0 - 1} {$y1 + 25.6}
foreach y {78 132} { v2 [expr {$X0 - 1.5}] $y }
v1 [expr {$X0 - 1.5}] [expr {$y1 + 25.29}]
v2 [expr {$X0 - 1.5}] [expr {$y1 + 25.29}]
pin VBN m3 [expr {$X0 + 1.5}] 60 5
pin VBP m3 [expr {$X0 - 1.5}] 90 7
pin VDD m1 $X0 193.7 1
pin VSS m1 $X0 0.3 2

# --- landings for the top cell -----------------------------------------------------------
# VDD along the mirror row's source bus, VSS on the NMOS row's, and the ports on metal1 straps
rail [expr {$X0 - 32.7}] [expr {$X0 - 2.5}] 182
rail [expr {$X0 - 0.5}] [expr {$X0 + 30.1}] 182
foreach dx {-27 -18 -9 9 18 27} { land [expr {$X0 + $dx}] 30 }
land [expr {$X0 - 20}] [expr {$y2 + 25.29}] 1
land [expr {$X0 - 20}] [expr {$gc + 0.3}] 1
land [expr {$X0 + 25}] 11.5 1

# --- centroids --------------------------------------------------------------------------
proc mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }
foreach {a ax ay b bx by} [list M1 $m1x $yn M2 $m2x $yn M3 $m3x $y1 M4 $m4x $y1] {
    set ca [mean $ax]
    set cb [mean $bx]
    puts [format "centroid %s (%.3f, %.3f) um, %s (%.3f, %.3f) um, offset (%.3f, %.3f) um" \
        $a $ca $ay $b $cb $by [expr {$cb - $ca}] [expr {$by - $ay}]]
}

# ===========================================================================================
# sevmir_startup
# ===========================================================================================
cellname create sevmir_startup
load sevmir_startup
set XP 3.5
# channel of metal2 tracks between the small devices below and the sense pair above
array set trk {VSS 19.0 VBN 19.8 PDB 20.6 kick 21.4 PD 22.2 sense 23.0 nor1 23.8 VDD 24.6 VCP 25.4 VCM 26.2}
array unset on

# a metal1 riser from y up to a net's track
proc rise {x y net} {
    global trk on
    r m1 {$x - 0.115} $y {$x + 0.115} $trk($net)
    v1 $x $trk($net)
    lappend on($net) $x
}

# A small device turned over under a channel of tracks, diffusion top at ytop: its strips rise
# to their tracks, and its gate contact runs out to the left and rises beside it.
proc small {kind w l x d g s {ytop 15.5}} {
    global G
    fet $kind $w $l $x [expr {$ytop - $w / 2.0 - ($kind eq "pfet" ? 0.18 : 0.155)}] 1
    rise $G(xl) $G(top) $s
    rise $G(xr) $G(top) $d
    set xg [expr {$x - $l / 2.0 - 0.625}]
    r m1 {$xg - 0.115} $G(g1) {$x + $G(gw)} $G(g2)
    rise $xg $G(g1) $g
}

# NOR, PDB inverter and pull-in; the PMOS in their own n-well with a tap on its left
r nwell {$XP - 3} 12 {$XP + 7} 16.5
tap nsd [expr {$XP - 2.5}] 12.5 [expr {$XP - 1.9}] 16
rise [expr {$XP - 2.2}] 16 VDD
r m1 {$XP - 2.5} 16 {$XP - 1.9} 27.6
small pfet 2 0.15 $XP nor1 sense VDD
small pfet 2 0.15 [expr {$XP + 3}] kick PD nor1
small pfet 2 0.15 [expr {$XP + 6}] PDB PD VDD
ring psd [expr {$XP + 7.5}] 0 [expr {$XP + 69.6}] 17.8 {b r l}
rise [expr {$XP + 7.8}] 17.8 VSS
small nfet 1 0.15 [expr {$XP + 10}] kick sense VSS
small nfet 1 0.15 [expr {$XP + 13}] kick PD VSS
small nfet 1 0.15 [expr {$XP + 16}] PDB PD VSS

# always-on pull-down: eight nfet 0.5/20 in series, sense at the top left, VSS at the
# bottom left; w1 .. w7 join the ends alternately at the right and the left
set xc [expr {$XP + 31}]
for {set k 1} {$k <= 8} {incr k} {
    set yd($k) [expr {18.0 - 2.0 * $k}]
    fet nfet 0.5 20 $xc [expr {$yd($k) + 0.155}]
}
proc chainend {sg y} {
    global xc
    r m1 {$xc + $sg * 10.03} {$y - 0.25} {$xc + $sg * 10.9} {$y + 0.25}
}
for {set k 1} {$k < 8} {incr k} {
    set sg [expr {$k % 2 ? 1 : -1}]
    chainend $sg $yd($k)
    chainend $sg $yd([expr {$k + 1}])
    r m1 {$xc + $sg * 10.6} {$yd([expr {$k + 1}]) - 0.25} {$xc + $sg * 10.9} {$yd($k) + 0.25}
}
chainend -1 $yd(1)
rise [expr {$xc - 10.75}] [expr {$yd(1) - 0.25}] sense
r m1 {$xc - 10.9} {$yd(1) - 0.25} {$xc - 10.6} {$yd(1) + 0.25}
chainend -1 $yd(8)
r m1 {$xc - 10.9} 0.3 {$xc - 10.6} {$yd(8) + 0.25}
# the gates, on VDD
r m1 {$xc - 0.2} {$yd(8) + 0.41} {$xc + 0.2} {$yd(1) + 0.64}
rise $xc [expr {$yd(1) + 0.64}] VDD

# current-limited kick: nfet 0.5/20 pull-in (VDD to VBN), VCM pull-up (VDD to VCM) and VCP
# pull-down (VCP to VSS) in a column of their own, gates on kick
# The two VDD ends join on the left. The right ends jog out one by one to their risers.
set xk [expr {$XP + 55}]
foreach {k y} {1 16 2 14 3 12} {
    fet nfet 0.5 20 $xk [expr {$y + 0.155}]
    r m1 {$xk - 10.9} {$y - 0.25} {$xk - 10.03} {$y + 0.25}
    r m1 {$xk + 10.03} {$y - 0.25} {$xk + 10.1 + 0.8 * $k} {$y + 0.25}
}
r m1 {$xk - 10.9} 13.75 {$xk - 10.6} 16.25
rise [expr {$xk - 10.75}] 16.25 VDD
r m1 {$xk - 10.9} 0.3 {$xk - 10.6} 12.25
foreach {k y net} {1 16 VBN 2 14 VCM 3 12 VCP} {
    rise [expr {$xk + 9.95 + 0.8 * $k}] [expr {$y + 0.25}] $net
}
r m1 {$xk - 0.2} 12.41 {$xk + 0.2} 16.64
rise $xk 16.64 kick

# sense pair: xms (gates VBP) and xmsc (gates VCP), two fingers each, own n-well and ring
ring nsd [expr {$XP - 3}] 27 [expr {$XP + 12}] 81.6
r nwell {$XP - 3.4} 26.6 {$XP + 12.4} 82
set ys 54.28
sbus VDD 35 [expr {$XP - 3}] [expr {$XP + 12}]
foreach {net y} {ps 50 sense 65} { hbus $net $y [expr {$XP - 1}] [expr {$XP + 11}] }
foreach i {0 1} { unit pfet 50 1 [expr {$XP + 0.75 + 3 * $i}] $ys ps VBP VDD }
foreach i {2 3} { unit pfet 50 1 [expr {$XP + 0.75 + 3 * $i}] $ys sense VCP ps }
r m1 {$XP + 0.27} {$ys + 25.025} {$XP + 4.23} {$ys + 25.555}
r m1 {$XP + 6.27} {$ys + 25.025} {$XP + 10.23} {$ys + 25.555}
pin VBP m1 [expr {$XP + 2.25}] [expr {$ys + 25.29}] 6
pin VCP m1 [expr {$XP + 8.25}] [expr {$ys + 25.29}] 7
# sense down to the channel
r m3 {$XP + 4.75} 22.5 {$XP + 5.75} 65.5
foreach y {23 65} { v2 [expr {$XP + 5.25}] $y }
lappend on(sense) [expr {$XP + 5.25}]
# VCP down to the channel, for the kick's pull-down
r m3 {$XP + 8} 25.05 {$XP + 9} 79.75
v2 [expr {$XP + 8.5}] $trk(VCP)
v1 [expr {$XP + 8.5}] [expr {$ys + 25.29}]
v2 [expr {$XP + 8.5}] [expr {$ys + 25.29}]
lappend on(VCP) [expr {$XP + 8.5}]

# the channel's tracks, each from its first riser to its last; PDB and VCM run on to the top
# cell's landings
lappend on(PDB) [expr {$XP + 40}]
lappend on(VCM) [expr {$XP + 20}]
foreach net [array names trk] {
    set xs [lsort -real $on($net)]
    r m2 {[lindex $xs 0] - 0.3} {$trk($net) - 0.15} {[lindex $xs end] + 0.3} {$trk($net) + 0.15}
}
pin VDD m1 [expr {$XP + 4.5}] 81.3 1
pin VSS m1 [expr {$XP + 25}] 0.3 2
pin PD m2 [lindex [lsort -real $on(PD)] 0] $trk(PD) 3
pin PDB m2 [lindex [lsort -real $on(PDB)] 0] $trk(PDB) 4
pin VBN m2 [lindex $on(VBN) 0] $trk(VBN) 5
pin VCM m2 [lindex $on(VCM) 0] $trk(VCM) 8

# landings for the top cell: VCP lands on its riser
land [expr {$XP + 2.25}] [expr {$ys + 25.29}] 1
rail [expr {$XP - 2.6}] [expr {$XP + 4.1}] 35
foreach x {20 40 60} { land [expr {$XP + $x}] 0.3 1 }
land [expr {$XP + 14}] $trk(PD)
land [expr {$XP + 40}] $trk(PDB)
land [lindex $on(VBN) 0] $trk(VBN)
land [expr {$XP + 20}] $trk(VCM)

source layout/sevmir_macro.tcl

# --- write ------------------------------------------------------------------------------
# Magic leaves the poly resistor implant out of a generated resistor that it writes a second
# time in one session, so 'make layout' runs this script twice: SEVMIR_WRITE=leaves writes the
# four leaves, and SEVMIR_WRITE=top writes the top cell with them.
array set written {leaves {sevmir_startup sevmir_core sevmir_biasgen sevmir_bank} top sevmir}
foreach cell $written($env(SEVMIR_WRITE)) {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.005}]
    set h [expr {($y2 - $y1) * 0.005}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell $w $h [expr {$w * $h}]]
    gds write build/layout/$cell.gds
}
quit -noprompt
