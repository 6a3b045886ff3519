# =============================================================================
# tsense.tcl    Temperature sensor: PNP array, amplifier and divider
# =============================================================================
# The origin is the centroid of the 5 x 5 PNP array, which the core places
# at (120.5, 278.0), so that the array spans core x 104.3 to 136.7 and y
# 261.8 to 294.2. The rest is meant to fill the strip north of y 279.5 from
# x 60 to 137.4: a west block of rows, a band of met3 spines east of it,
# and a north block of rows over the array. Each row has a tap rail and
# channels of met2 tracks, which run to the spines; a net with rows in both
# blocks has a spine in each, joined by a met2 line under the blocks, where
# the emitter and base leads from the array also come in. The RF lines on
# met5 pass over core x 76 to 94.4 and 124.2 to 142.6 (cell x -44.5 to
# -26.1 and 3.7 to 22.1), so met4 and the MIM keep between them, and the
# cell uses no met5.

# -----------------------------------------------------------------------------
# Devices and rows
# -----------------------------------------------------------------------------
# MOS as in the schematic: name, type (n, p, nlvt, plvt), W, L, nf, m,
# drain, gate, source; every finger is a unit of W / nf
set mos {
    {MENP  p    1.0  0.15 1 1  enb  en   vdd}
    {MENN  n    0.5  0.15 1 1  enb  en   vss}
    {MA1T  p    0.5  20.0 1 1  fa1  enb  vdd}
    {MA1B  p    0.5  20.0 1 1  e1   enb  fa1}
    {MA2T  p    0.5  20.0 1 1  fa2  enb  vdd}
    {MA2B  p    0.5  20.0 1 1  e1   enb  fa2}
    {MA3T  p    0.5  20.0 1 1  fa3  enb  vdd}
    {MA3B  p    0.5  20.0 1 1  e1   enb  fa3}
    {MA4T  p    0.5  20.0 1 1  fa4  enb  vdd}
    {MA4B  p    0.5  20.0 1 1  e1   enb  fa4}
    {MBT   p    0.5  20.0 1 1  fb   enb  vdd}
    {MBB   p    0.5  20.0 1 1  e2   enb  fb}
    {M1    n    24.0 12.0 2 1  a1   e2   tail}
    {M2    n    24.0 12.0 2 1  a2   e1   tail}
    {MC1   nlvt 20.0 0.5  1 1  n1   e2   a1}
    {MC2   nlvt 20.0 0.5  1 1  out1 e2   a2}
    {MC3   p    4.0  1.0  1 1  n1   v1   p1}
    {MC4   p    4.0  1.0  1 1  out1 v1   p2}
    {M3    plvt 2.0  20.0 1 1  p1   n1   vdd}
    {M4    plvt 2.0  20.0 1 1  p2   n1   vdd}
    {M5    n    4.0  8.0  1 1  tail nb   vss}
    {MBP   p    0.5  20.0 1 1  nb   enb  vdd}
    {MBN   n    4.0  8.0  1 1  nb   nb   vss}
    {MBD   n    0.42 0.15 1 1  nb   enb  vss}
    {MSW   p    20.0 0.15 2 1  vs6  enb  vdd}
    {M6    p    20.0 1.0  1 1  tout out1 vs6}
    {MSD   n    0.42 2.0  1 1  out1 enb  vss}
    {MIP   p    0.42 4.0  1 1  sx   tout vdd}
    {MIN   n    0.42 1.0  1 1  sx   tout vss}
    {MGP1  p    0.42 0.15 1 1  kb   sx   vdd}
    {MGP2  p    0.42 0.15 1 1  kb   en   vdd}
    {MGN1  n    0.42 0.15 1 1  kb   sx   gs}
    {MGN2  n    0.42 0.15 1 1  gs   en   vss}
    {MKA   p    2.0  1.0  1 1  e1   kb   vdd}
    {MKB   p    0.5  1.0  1 1  e2   kb   vdd}
}

# Each finger of these is drawn as that many parallel units, which LVS
# merges, so that a wide single finger does not set a whole row's height.
set folds {MC1 4 MC2 4 M6 4 MSW 2}

# res_high_po unit, um, and the chains of units: name, nets from end to end
set wres     0.35
set lres      6.0
set chains {
    {R tout r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 v2 r32 r33 r34 v1 r36 r37 r38 r39 r40 r41 r42 r43 vss}
}

# MIMs: name, W, L, top plate, bottom plate
set mims {
    {CC 20.5 20.5 out1 tout}
}

# Rows from the bottom in the west block and in the north block over the
# array: kind (n, p, r for a row of upright resistor units, fn or fp for a
# stack of long units, c for MIMs over the rows that follow) and units west
# to east or bottom to top. -NAME is a
# shorted dummy shaped like NAME, ~NAME a stack's unit with its drain west,
# a resistor unit is its chain's name and its place in the chain from 1
# (the schematic's name), and - is a resistor dummy. The pair is a cross of
# two rows, and the four units between v2 and v1 (R32 to R35) sit at the
# middle of the second resistor row.
set west {
    {n  {M1 M2}}
    {n  {M2 M1}}
    {n  {MC1 MC2 MC1 MC2 M5 MBN MC2 MC1 MC2 MC1}}
    {n  {MSD MBD MENN MGN1 MGN2 MIN}}
    {fp {M3 M4}}
    {p  {M6 M6 MSW MSW MSW MSW M6 M6 MC3 MC4 MIP MGP1 MGP2 MKA MKB MENP}}
    {r  {- R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 -}}
    {r  {- R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 -}}
}
set north {
    {c  {CC}}
    {fp {MBP MA1T ~MA1B ~MA2B MA2T MBT ~MBB MA3T ~MA3B ~MA4B MA4T}}
}

# PNP array, north row first: 1 is Q1, 2 a unit of Q2, d a dummy
set pattern {
    {d d d d d}
    {d 2 2 2 d}
    {d 2 1 2 d}
    {d 2 2 2 d}
    {d d d d d}
}
set ports {tout en vdd vss}

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
# floorplan, in the cell's coordinates
set core     {120.5 278.0}   ;# the origin in the core
set xlimit   -60.50  ;# west limit
set xwest    -59.70  ;# west end of the west block's units, a well's margin in
set xeast     16.90  ;# east limit
set ynorth    34.00  ;# north limit, the core's edge
set ystrip     1.50  ;# south edge of the strip beside the array
set xregionb -25.50  ;# region (b)'s west edge, south of the strip
set xrfwest  -26.10  ;# the west RF line's east edge
set xrf        3.70  ;# the east RF line's west edge

# rows and stacks
set ugap       0.34  ;# diffusion gap between units
set rgap       0.80  ;# poly gap between resistor units
set hrail      0.60  ;# tap rail
set wtrack     0.40  ;# met2 track
set ptrack     0.70  ;# track pitch
set dgap       0.30  ;# diffusion or head to the nearest track
set ggap       1.50  ;# tallest diffusion top to the first gate track
set rowgap     0.80  ;# last gate track to the next row's rail
set sgap       1.40  ;# a stack's diffusion top to the next unit's
set ngap       0.60  ;# a stack's rail to its first diffusion
set ygap       1.00  ;# array to the north block's rail (n-well spacing)
set wstrap     1.00  ;# MIM met4 straps

# spines and the lines below the blocks
set wspine     0.40  ;# met3 spine
set pspine     0.70  ;# spine pitch
set xrow       1.50  ;# rows to the nearest spine
set xport    -25.20  ;# west limit of the spines that reach below the blocks
set ybottom   -0.20  ;# first line below the blocks
set plead      1.00  ;# pitch of the lines that start on met3

# PNP array
set step       6.44  ;# the kit's pitch
set wring      1.60  ;# Q2's met2 emitter ring
set wbase      0.50  ;# Q2's met2 base ring

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# tracks in the order in which a row meets its nets
proc asis {nets end kind} { return $nets }

# each unit's model flavour (_lvt or none), for draw.tcl's mosfet
set flavour {}

# A via1 on a base ring's side at x y, the ring's met1 widened inwards to
# enclose it; vertical sides if upright. The ring itself keeps clear of the
# collector bands by more than the wide-metal spacing.
proc basevia {x y upright} {
    if {$upright} {
        set sign [expr {$x < 0 ? 1 : -1}]
        rect metal1 [expr {$x - $sign * 0.245}] [expr {$y - 0.25}] [expr {$x + $sign * 0.26}] [expr {$y + 0.25}]
    } else {
        set sign [expr {$y < 0 ? 1 : -1}]
        rect metal1 [expr {$x - 0.25}] [expr {$y - $sign * 0.245}] [expr {$x + 0.25}] [expr {$y + $sign * 0.26}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# heads {position end} of one net, in runs of neighbours at the same end
proc runs {heads} {
    set out {}
    foreach head [lsort -integer -index 0 $heads] {
        lassign $head p end
        set prev [lindex $out end end]
        if {$prev ne "" && [lindex $prev 0] == $p - 1 && [lindex $prev 1] == $end} {
            lset out end [concat [lindex $out end] [list $head]]
        } else {
            lappend out [list $head]
        }
    }
    return $out
}

# A row of upright res_high_po units from x at y, as tokens names them west
# to east in units (name -> net at the foot, net at the top); - is a dummy
# strapped on met1 from head to head and tied to vss at its foot.
# Neighbours that share a net at one end meet on a met1 bridge there; a net
# with any other head, or with terminals outside the row (uses), lands on a
# track below or above the row. Returns the y of the next row.
proc resrow {tokens units w l uses x y} {
    set len [expr {$l + 4.16}]
    set heads {}
    foreach token $tokens p [range 0 [expr {[llength $tokens] - 1}]] {
        lassign [expr {$token eq "-" ? {vss vss} : [dict get $units $token]}] foot top
        dict lappend heads $foot [list $p 0]
        if {$token ne "-"} { dict lappend heads $top [list $p 1] }
    }
    # a run of neighbours at one end is one group, landed once
    set cbnets {}
    set canets {}
    set groups {}
    set bridges {}
    dict for {net list} $heads {
        set runs [runs $list]
        if {[llength $runs] > 1 || [dict get $uses $net] > [llength $list]} {
            foreach run $runs {
                lappend groups [list $net [lindex $run 0]]
                set end [lindex $run 0 1]
                if {$end == 0 && $net ni $cbnets} { lappend cbnets $net }
                if {$end == 1 && $net ni $canets} { lappend canets $net }
            }
        }
        foreach run $runs { lappend bridges {*}[lmap a [lrange $run 0 end-1] b [lrange $run 1 end] {list $a $b}] }
    }
    set ych [expr {$y + $::hrail + $::dgap}]
    set cb [channel $cbnets $ych]
    set yd [expr {$ych + [span [llength $cbnets]] + $::dgap}]
    set ca [channel $canets [expr {$yd + $len + $::dgap}]]
    set pitch [expr {$w + $::rgap}]
    foreach token $tokens p [range 0 [expr {[llength $tokens] - 1}]] {
        set xu [expr {$x + $p * $pitch}]
        polyres [expr {$token eq "-" ? "RD" : "RU"}][incr ::count] $w $l $xu $yd
        resheads $xu $w $yd $len
        if {$token eq "-"} { rect metal1 [expr {$xu + 0.05}] [expr {$yd + 0.1}] [expr {$xu + $w - 0.05}] [expr {$yd + $len - 0.1}] }
    }
    foreach bridge $bridges {
        lassign $bridge a b
        set end [lindex $a 1]
        set yb [expr {$end ? $yd + $len - 1.8 : $yd + 0.3}]
        rect metal1 [expr {$x + [lindex $a 0] * $pitch + $w / 2.0}] $yb [expr {$x + [lindex $b 0] * $pitch + $w / 2.0}] [expr {$yb + 1.5}]
    }
    foreach group $groups {
        lassign $group net head
        lassign $head p end
        set hx [expr {$x + $p * $pitch + $w / 2.0}]
        if {$end} { land $ca $net $hx 0.125 [expr {$yd + $len - 1.0}] } else { land $cb $net $hx 0.125 [expr {$yd + 1.0}] }
    }
    tapstrip p $x $y [expr {$x + [llength $tokens] * $pitch - $::rgap}] [expr {$y + $::hrail}]
    reachspine vss metal1 $y [expr {$y + $::hrail}]
    return [expr {$yd + $len + $::dgap + [span [llength $canets]] + $::rowgap}]
}

# A stack of single-finger units of one type and L from x at y upwards, as
# tokens names them from the bottom in devices (name -> type W L drain gate
# source), each with its source stripe west and its drain stripe east, or
# the other way round for ~NAME, over a tap rail like a row's. Stripes are
# joined by a met1 bridge between neighbours on one net, and every other
# stripe, and every run of bridged stripes whose net goes further, leaves
# on a met2 line for its spine: along its unit from the end facing the
# band, in the gap above it from the far end. Stubs out beyond the
# diffusion carry the bridges and vias clear of the gate pads. One met1
# bar down the middle joins the pads and lands on a track above the stack.
# Returns the y of the next row.
proc fetstack {kind tokens devices x y} {
    set wmax 0
    set gates {}
    foreach token [string map {~ {}} $tokens] {
        lassign [dict get $devices $token] type w l d g s
        if {$type ne $kind} { error "$token in a stack of $kind units" }
        if {[info exists lstack] && $l != $lstack} { error "$token: a stack holds one L" }
        set lstack $l
        set wmax [expr {max($wmax, $w)}]
        if {$g ni $gates} { lappend gates $g }
    }
    if {[llength $gates] != 1} { error "the stack's units have gates [join $gates {, }]" }
    set dw [expr {$lstack + 0.58}]
    set pitch [expr {$wmax + $::sgap}]
    set y0 [expr {$y + $::hrail + $::ngap}]
    set last [expr {[llength $tokens] - 1}]
    set heads {}
    foreach token $tokens p [range 0 $last] {
        set name [string trimleft $token ~]
        lassign [dict get $devices $name] type w l d g s
        set unit S[incr ::count]_
        if {$::flavourof($name) ne ""} { dict set ::flavour $unit _$::flavourof($name) }
        unitfet $kind $unit $x [expr {$y0 + $p * $pitch}] $w $l
        set flip [expr {[string index $token 0] eq "~"}]
        dict lappend heads $s [list $p $flip]
        dict lappend heads $d [list $p [expr {!$flip}]]
    }
    set tokens [string map {~ {}} $tokens]
    # a stub from each stripe outwards to a bar or a via1 beyond the diffusion
    set sx [list [expr {$x + 0.145}] [expr {$x + $dw - 0.145}]]
    set ox [list [expr {$x - 0.35}] [expr {$x + $dw + 0.35}]]
    set ycs [lmap token $tokens p [range 0 $last] {expr {$y0 + $p * $pitch + [lindex [dict get $devices $token] 1] / 2.0}}]
    dict for {net list} $heads {
        set runs [runs $list]
        set tracked [expr {[llength $runs] > 1 || [dict get $::uses $net] > [llength $list]}]
        foreach run $runs {
            foreach head $run {
                lassign $head p end
                if {[llength $run] == 1 && !$tracked} { continue }
                set xo [lindex $ox $end]
                set xs [lindex $sx $end]
                set yc [lindex $ycs $p]
                rect metal1 [expr {min($xs, $xo) - 0.13}] [expr {$yc - 0.19}] [expr {max($xs, $xo) + 0.13}] [expr {$yc + 0.19}]
            }
            foreach a [lrange $run 0 end-1] b [lrange $run 1 end] {
                set xo [lindex $ox [lindex $a 1]]
                rect metal1 [expr {$xo - 0.13}] [lindex $ycs [lindex $a 0]] [expr {$xo + 0.13}] [lindex $ycs [lindex $b 0]]
            }
        }
        if {!$tracked} { continue }
        foreach run $runs {
            lassign [lindex $run 0] p end
            set xo [lindex $ox $end]
            set yc [lindex $ycs $p]
            set w [lindex [dict get $devices [lindex $tokens $p]] 1]
            rect via1 [expr {$xo - 0.13}] [expr {$yc - 0.13}] [expr {$xo + 0.13}] [expr {$yc + 0.13}]
            rect metal2 [expr {$xo - 0.2}] [expr {$yc - 0.2}] [expr {$xo + 0.2}] [expr {$yc + 0.2}]
            if {$end == ($::block eq "w")} {
                set yt [expr {$yc - $::wtrack / 2.0}]
            } else {
                if {$p == $last} { error "the top unit's far stripe cannot leave the stack" }
                set yt [expr {$y0 + $p * $pitch + $w + ($pitch - $w) / 2.0}]
                rect metal2 [expr {$xo - 0.2}] [expr {$yc - 0.2}] [expr {$xo + 0.2}] [expr {$yt + $::wtrack}]
            }
            if {![info exists ::landed([list $net $yt])]} { reachspine $net metal2 $yt [expr {$yt + $::wtrack}] }
            lappend ::landed([list $net $yt]) $xo
        }
    }
    # gate bar, its pad on top of the highest unit onto a track above
    set cx [expr {$x + $dw / 2.0}]
    set wtop [lindex [dict get $devices [lindex $tokens end]] 1]
    set ytop [expr {$y0 + $last * $pitch + $wtop}]
    set ypad [expr {$kind eq "p" ? 0.205 : 0.16}]
    rect metal1 [expr {$cx - 0.145}] [expr {$y0 + [lindex [dict get $devices [lindex $tokens 0]] 1] + $ypad}] [expr {$cx + 0.145}] [expr {$ytop + $ypad + 0.23}]
    set ca [channel $gates [expr {$ytop + $::ggap}]]
    land $ca [lindex $gates 0] $cx 0.145 [expr {$ytop + $ypad + 0.23}]
    tapstrip [expr {$kind eq "n" ? "p" : "n"}] [expr {$x - 1.15}] $y [expr {$x + $dw + 1.15}] [expr {$y + $::hrail}]
    reachspine [expr {$kind eq "n" ? "vss" : "vdd"}] metal1 $y [expr {$y + $::hrail}]
    # tap strips up both sides on li, for the latch-up rule's 15 um
    foreach xt [list [expr {$x - 1.15}] [expr {$x + $dw + 0.8}]] {
        tapstrip [expr {$kind eq "n" ? "p" : "n"}] $xt $y [expr {$xt + 0.35}] [expr {$ytop + 0.3}] 0
    }
    if {$kind eq "p"} { rect nwell [expr {$x - 1.5}] [expr {$y - 0.4}] [expr {$x + $dw + 1.5}] [expr {$ytop + 0.7}] }
    return [expr {$ytop + $::ggap + [span 1] + $::rowgap}]
}

# -----------------------------------------------------------------------------
# Tables and checks
# -----------------------------------------------------------------------------
# uses counts the terminals of every net, so that a row can tell a net that
# its bridges close from one that needs a track
foreach device $mos {
    lassign $device name type w l nf m d g s
    set fold($name) [expr {[dict exists $folds $name] ? [dict get $folds $name] : 1}]
    dict set dev $name [list [string index $type 0] [expr {$w / $nf / $fold($name)}] $l $d $g $s]
    set flavourof($name) [string range $type 1 end]
    foreach net [list $d $g $s] { dict incr uses $net [expr {$nf * $m * $fold($name)}] }
    set units($name) 0
}
foreach row [concat $west $north] {
    lassign $row kind tokens
    if {$kind eq "r"} { lappend resunits {*}$tokens; continue }
    if {$kind in {c}} { continue }
    foreach token $tokens {
        set name [string trimleft $token ~-]
        if {[string index $token 0] ne "-"} { incr units($name) }
    }
}
foreach device $mos {
    lassign $device name - w l nf m
    if {$units($name) != $nf * $m * $fold($name)} { error "$name: the rows hold $units($name) units, not $nf x $m x $fold($name)" }
}
foreach chain $chains {
    set name [lindex $chain 0]
    set nets [lrange $chain 1 end]
    for {set k 0} {$k < [llength $nets] - 1} {incr k} {
        set a [lindex $nets $k]
        set b [lindex $nets [expr {$k + 1}]]
        # the even nets of a chain at the foot, so that each unit meets the
        # next one at the same end
        dict set runits $name[expr {$k + 1}] [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
        dict incr uses $a
        dict incr uses $b
        if {"$name[expr {$k + 1}]" ni $resunits} { error "$name[expr {$k + 1}] is not in a resistor row" }
    }
}
foreach device $mims { foreach net [lrange $device 3 4] { dict incr uses $net } }
foreach net [concat $ports e1 e2 v1 v2] { dict incr uses $net }

# every device of xschem/tsense.sch in the tables with the same sizes
foreach device $mos { dict set drawn [lindex $device 0] [lrange $device 2 5] }
foreach name [dict keys $runits] { dict set drawn $name [list $wres $lres] }
foreach device $mims { dict set drawn [lindex $device 0] [concat [lrange $device 1 2] 1] }
schematic_check [file join [file dirname [file normalize [info script]]] .. xschem tsense.sch] $drawn

# -----------------------------------------------------------------------------
# PNP array
# -----------------------------------------------------------------------------
# Every unit is the kit's fixed layout; neighbours share their collector
# rings, which carry met1 bands to vss. Each base ring gets its own met1
# ring; a dummy is filled with met1 from its collector ring inwards. Q2's
# emitters meet on a met2 ring through their centres and its bases on a
# met2 ring over their outer base sides. Q1's emitter and base leave on
# met3 across both rings, as does Q2's emitter; Q2's base leaves on met2.
load tsense_build
box 0 0 0 0
set n [llength $pattern]
set x0 [expr {-(($n - 1) * $step + 6.7) / 2.0}]
set q2 {}
for {set i 0} {$i < $n} {incr i} {
    for {set j 0} {$j < $n} {incr j} {
        set xu [expr {$x0 + $i * $step}]
        set yu [expr {$x0 + $j * $step}]
        box values [sn $xu]um [sn $yu]um [sn $xu]um [sn $yu]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q${i}_$j
        select clear
        set kind [lindex $pattern [expr {$n - 1 - $j}] $i]
        frame {rect metal1} [expr {$xu + 0.945}] [expr {$yu + 0.945}] [expr {$xu + 5.755}] [expr {$yu + 5.755}] 0.36
        frame {rect mcon} [expr {$xu + 1.03}] [expr {$yu + 1.03}] [expr {$xu + 5.67}] [expr {$yu + 5.67}] 0.19
        set cx [expr {$xu + 3.35}]
        set cy [expr {$yu + 3.35}]
        switch $kind {
            d { rect metal1 [expr {$xu + 0.13}] [expr {$yu + 0.13}] [expr {$xu + 6.57}] [expr {$yu + 6.57}] }
            1 { set q1 [list $cx $cy] }
            2 {
                rect via1 [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + 0.6}] [expr {$cy + 0.6}]
                lappend q2 [list $i $j $cx $cy]
            }
        }
    }
}
set xa1 [expr {$x0 + 0.13}]
set xa2 [expr {-$x0 - 0.13}]
for {set k 0} {$k <= $n} {incr k} {
    set b1 [expr {$k == 0 ? $xa1 : $x0 + $k * $step - 0.365}]
    set b2 [expr {$k == $n ? $xa2 : $x0 + $k * $step + 0.625}]
    foreach layer {li metal1} {
        rect $layer $b1 $xa1 $b2 $xa2
        rect $layer $xa1 $b1 $xa2 $b2
    }
    rect mcon [expr {$b1 + 0.06}] [expr {$xa1 + 0.06}] [expr {$b2 - 0.06}] [expr {$xa2 - 0.06}]
    rect mcon [expr {$xa1 + 0.06}] [expr {$b1 + 0.06}] [expr {$xa2 - 0.06}] [expr {$b2 - 0.06}]
}

# Q2's rings: emitters through the centres, bases over the outer sides,
# with a via1 in the middle of every outer side
set is [lmap item $q2 {lindex $item 0}]
set js [lmap item $q2 {lindex $item 1}]
lassign [list [tcl::mathfunc::min {*}$is] [tcl::mathfunc::max {*}$is] [tcl::mathfunc::min {*}$js] [tcl::mathfunc::max {*}$js]] i1 i2 j1 j2
set r1 [expr {$x0 + $i1 * $step + 3.35 - $wring / 2.0}]
set r2 [expr {$x0 + $i2 * $step + 3.35 + $wring / 2.0}]
set r3 [expr {$x0 + $j1 * $step + 3.35 - $wring / 2.0}]
set r4 [expr {$x0 + $j2 * $step + 3.35 + $wring / 2.0}]
frame {rect metal2} $r1 $r3 $r2 $r4 $wring
set b1 [expr {$x0 + $i1 * $step + 1.19 - $wbase / 2.0}]
set b2 [expr {$x0 + $i2 * $step + 5.51 + $wbase / 2.0}]
set b3 [expr {$x0 + $j1 * $step + 1.19 - $wbase / 2.0}]
set b4 [expr {$x0 + $j2 * $step + 5.51 + $wbase / 2.0}]
frame {rect metal2} $b1 $b3 $b2 $b4 $wbase
foreach item $q2 {
    lassign $item i j cx cy
    foreach {side x y} [list $i1 [expr {$cx - 2.16}] $cy $i2 [expr {$cx + 2.16}] $cy] {
        if {$i == $side} { basevia $x $y 1 }
    }
    foreach {side x y} [list $j1 $cx [expr {$cy - 2.16}] $j2 $cx [expr {$cy + 2.16}]] {
        if {$j == $side} { basevia $x $y 0 }
    }
}
# lead origins: {x y layer}, the met3 ones dropping west of the base ring
lassign $q1 qx qy
set xdrop [expr {$b1 - 0.6}]
set origin(e1) [list $qx $qy metal3]
set origin(v1) [list [expr {$qx - 2.16}] $qy metal3]
set origin(e2) [list [expr {$r1 + $wring / 2.0}] $qy metal3]
set origin(v2) [list [expr {$b1 + $wbase / 2.0}] $qy metal2]
set yarray [expr {-$x0}]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# The west block's rows stand west of a band of met3 spines, the north
# block's rows east of it over the array. Every rail goes on met1 to its
# spine, which lies east of the west rows and west of the north rows.
proc rows {list x y prefix} {
    global count
    foreach row $list {
        lassign $row kind tokens
        if {$kind eq "c"} {
            foreach name $tokens { mim $name $y }
            continue
        } elseif {$kind eq "r"} {
            set next [resrow $tokens $::runits $::wres $::lres $::uses $x $y]
            set xend [expr {$x + [llength $tokens] * ($::wres + $::rgap) - $::rgap + 0.3}]
        } elseif {$kind in {fn fp}} {
            set kind [string index $kind 1]
            set next [fetstack $kind $tokens $::dev [expr {$x + 0.85}] $y]
            set xend [expr {$x + 0.85 + [lindex [dict get $::dev [string trimleft [lindex $tokens 0] ~]] 2] + 0.58 + 1.15}]
        } else {
            set name $prefix[incr count [llength $tokens]]_
            set ::flavour {}
            foreach token $tokens k [range 1 [llength $tokens]] {
                set flavour $::flavourof([string trimleft $token -])
                if {$flavour ne ""} { dict set ::flavour $name$k _$flavour }
            }
            set next [unitrow $kind $tokens $::dev $x $y asis $name]
            set xend [expr {$x + [::tcl::mathop::+ {*}[lmap t $tokens {expr {[lindex [dict get $::dev [string trimleft $t -]] 2] + 0.58 + $::ugap}}]] - $::ugap + 0.3}]
            if {$kind eq "p"} {
                # unitrow taps a pfet row's well only below the units, so
                # an n+ strip on li above them keeps tall units within the
                # latch-up rule's 15 um, as unitrow's own p+ strip does
                set stripes {}
                set wmax 0
                foreach t $tokens {
                    lassign [dict get $::dev [string trimleft $t -]] - w - d - src
                    if {[string index $t 0] ne "-"} { foreach net [list $d $src] { if {$net ne "vdd" && $net ni $stripes} { lappend stripes $net } } }
                    set wmax [expr {max($wmax, $w)}]
                }
                set ytop [expr {$y + $::hrail + 2 * $::dgap + [span [llength $stripes]] + $wmax}]
                tapstrip n [expr {$x - 0.3}] [expr {$ytop + 0.8}] $xend [expr {$ytop + 1.25}] 0
                rect nwell [expr {$x - 0.7}] [expr {$ytop - 1.0}] [expr {$xend + 0.4}] [expr {$ytop + 1.45}]
            }
        }
        lappend ::railrows [list [expr {$kind eq "p" ? "vdd" : "vss"}] $y [expr {$y + $::hrail}] [expr {$x - 0.3}] $xend]
        if {!$::dry} { puts "tsense: $prefix row [format {%-5s %6.2f x %5.2f um} [lindex $row 0] [expr {$xend - $x + 0.3}] [expr {$next - $y}]]" }
        set y $next
    }
    return $y
}

# A MIM with its west edge at xmim and its south edge at y, over the rows
# that follow, turned so that the gencell's bottom-plate strip faces the
# band: the bottom plate's met4 strap leaves that strip at mid-height, the
# top plate's rises from the plate's middle past the north edge, and both
# run west to their spines once these are placed.
proc mim {name y} {
    lassign [lsearch -inline -index 0 $::mims $name] - w l top bottom
    if {$::dry} {
        lassign [list [expr {$w + 1.86}] [expr {$l + 0.4}]] pw ph
    } else {
        lassign [mimcap $name $w $l] pw ph
        select cell $name
        sideways
        centre $name [expr {$::xmim + $pw / 2.0}] [expr {$y + $ph / 2.0}]
    }
    set x1 $::xmim
    set ::mimx2 [expr {$x1 + $pw}]
    set yb [expr {$y + $ph / 2.0 - $::wstrap / 2.0}]
    set yt [expr {$y + $ph + 1.0}]
    set xt [expr {$x1 + 1.86 + ($pw - 1.86) / 2.0}]
    rect metal4 [expr {$xt - $::wstrap / 2.0}] [expr {$y + $ph - 2.0}] [expr {$xt + $::wstrap / 2.0}] [expr {$yt + $::wstrap}]
    reachspine $top metal4 $yt [expr {$yt + $::wstrap}]
    reachspine $bottom metal4 $yb [expr {$yb + $::wstrap}]
    lappend ::straps [list $top|n $yt [expr {$xt + $::wstrap / 2.0}]] [list $bottom|n $yb [expr {$x1 + 0.4}]]
    set ::mimx1 $x1
    set ::ymimtop [expr {$yt + $::wstrap}]
}

# Every reach goes to the spine of its net's part in the block that drew
# it, w or n (::block, for draw.tcl's reachspine): the west parts' spines
# stand west of the north parts', so that no west track meets a north one in
# the band.

# The spine parts: every part of a net that reaches more than one place,
# joins another part or is a port, west to east in four groups: west parts
# that stay above the blocks' south edge, west parts that reach the lines
# below the blocks (joins, leads, the vss strap) or are ports, north parts
# that reach them, and the rest. Only the middle groups must lie between
# region (b)'s west edge and the leads' drops. Returns the parts and the
# size of the first group.
proc parts {} {
    set count {}
    foreach key [array names ::reach] { dict incr count [lindex [split $key |] 0] [llength $::reach($key)] }
    set groups {{} {} {} {}}
    foreach key [lsort [array names ::reach]] {
        lassign [split $key |] net block
        if {[dict get $count $net] <= 1 && $net ni $::ports} { continue }
        set low [expr {$net in {e1 v1 e2 v2 vss}}]
        if {$block eq "w"} {
            set k [expr {$low || $net in $::ports || [info exists ::reach($net|n)] ? 1 : 0}]
        } else {
            set k [expr {$low || [info exists ::reach($net|w)] ? 2 : 3}]
        }
        lset groups $k [concat [lindex $groups $k] [list $key]]
    }
    return [list [concat {*}$groups] [llength [lindex $groups 0]]]
}

# Below the blocks, met2 lines run west under the band: the leads of Q1's
# emitter and base and of Q2's emitter, whose met3 starts need a wider
# pitch, then Q2's base, then a join for every net with a spine in both
# blocks.
proc bottom {} {
    set ::lines {}
    set y $::ybottom
    foreach net {e1 v1 e2 v2} {
        set part [expr {[info exists ::reach($net|w)] ? "$net|w" : "$net|n"}]
        lappend ::lines [list $part {} $y]
        set y [expr {$y - ($net eq "e2" || $net eq "v2" ? $::ptrack : $::plead)}]
    }
    foreach key [array names ::reach *|w] {
        set net [lindex [split $key |] 0]
        if {[info exists ::reach($net|n)]} {
            lappend ::lines [list $net|w $net|n $y]
            set y [expr {$y - $::ptrack}]
        }
    }
    foreach line $::lines {
        lassign $line a b yl
        foreach part [concat $a $b] { lappend ::reach($part) [list metal2 $yl [expr {$yl + $::wtrack}]] }
    }
    return $y
}

# ports on the west part if there is one, the lines below the blocks, and
# under them the array's vss strap
proc finish {} {
    foreach net [concat $::ports vss] {
        set ::block [expr {[info exists ::reach($net|w)] ? "w" : "n"}]
        if {$net in $::ports} { reachspine $net metal3 [expr {$::ytopcell - 1.2}] [expr {$::ytopcell - 0.2}] }
    }
    set ::vsspart vss|$::block
    set ::yvss [expr {[bottom] - 0.3}]
    lappend ::reach($::vsspart) [list metal1 $::yvss [expr {$::yvss + 0.6}]]
    return $::yvss
}

proc assign {} {
    array unset ::spinex
    lassign [parts] ::spineparts n0
    set ::xband [expr {max($::xrows + $::xrow, $::xport - $n0 * $::pspine)}]
    foreach part $::spineparts k [range 0 [expr {[llength $::spineparts] - 1}]] {
        set ::spinex($part) [expr {$::xband + $::wspine / 2.0 + $k * $::pspine}]
    }
}

# every track from its west end to its east end, its spine being either
# side
proc tracks2 {} {
    foreach {key xs} [array get ::landed] {
        lassign $key net y
        set part $net|[expr {[lindex $xs 0] < $::xrows ? "w" : "n"}]
        if {([tcl::mathfunc::min {*}$xs] < $::xrows) != ([tcl::mathfunc::max {*}$xs] < $::xrows)} {
            error "a track of $net at y $y has landings in both blocks"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[info exists ::spinex($part)]} {
            set x1 [expr {min($x1, $::spinex($part) - $::wspine / 2.0)}]
            set x2 [expr {max($x2, $::spinex($part) + $::wspine / 2.0)}]
        }
        rect metal2 $x1 $y $x2 [expr {$y + $::wtrack}]
    }
}

set count 0
set dry 0
set straps {}
set block w
set ytop(west) [rows $west $xwest $ystrip W]
set xrows [tcl::mathfunc::max {*}[lmap r $railrows {lindex $r 4}]]
set ytopcell [expr {max($ynorth, $ytop(west) - $rowgap + 0.3)}]

# A dry run of the north block, with nothing painted, counts the spines
# that it adds, so that the block starts east of the band.
set saved [list [array get landed] [array get reach] $count $railrows]
proc restore {} {
    array unset ::landed
    array unset ::reach
    lassign $::saved a b ::count ::railrows
    set ::straps {}
    array set ::landed $a
    array set ::reach $b
}
foreach name {rect mosfet polyres} { rename $name ${name}_paint; proc $name args {} }
set dry 1
set xmim 0.0
set block n
rows $north 0.0 [expr {$yarray + $ygap}] N
finish
lassign [parts] list n0
set nspine [llength $list]
set xband [expr {max($xrows + $xrow, $xport - $n0 * $pspine)}]
foreach name {rect mosfet polyres} { rename $name {}; rename ${name}_paint $name }
set dry 0
restore
set xnorth [expr {$xband + $nspine * $pspine + $xrow}]
set xmim   [expr {$xnorth - $xrow + 0.6}]
set block n
set ytop(north) [rows $north $xnorth [expr {$yarray + $ygap}] N]
set ytopcell [expr {max($ytopcell, $ytop(north) - $rowgap + 0.3, [info exists ymimtop] ? $ymimtop : 0.0)}]

set ylast [finish]
assign
if {[llength $spineparts] != $nspine} { error "the dry run gave $nspine spines, the blocks [llength $spineparts]" }
if {$ylast < -17.0} { error "the lines below the blocks reach y $ylast" }

# -----------------------------------------------------------------------------
# Spines, rails and tracks
# -----------------------------------------------------------------------------
tracks2
# A west rail beside the array whose spine comes within met1's wide
# spacing of the array runs on into its vss band, or else fails.
foreach r $railrows {
    lassign $r net y1 y2 x1 x2
    set xs $spinex($net|[expr {$x1 < $xrows ? "w" : "n"}])
    if {$x1 < $xrows && $y1 < $yarray + 0.3 && $xs + $wspine / 2.0 > $xa1 - 0.3} {
        if {$net ne "vss"} { error "the $net rail at y $y1 meets the array" }
        set xs [expr {$xa1 + 0.5}]
    }
    rect metal1 [expr {min($x2, $xs)}] $y1 [expr {max($x1, $xs)}] $y2
}
foreach part $spineparts { set spiney($part) [spine $spinex($part) $wspine $reach($part) $spinex($part)] }
rect metal1 $spinex($vsspart) $yvss $xa1 [expr {$yvss + 0.6}]
# The floorplan's limits are reported, not enforced, while the circuit's
# sizes still move.
set outside {}
foreach strap $straps {
    lassign $strap part y x2
    set x1 [expr {$spinex($part) - $wspine / 2.0 - 0.1}]
    rect metal4 $x1 $y $x2 [expr {$y + $wstrap}]
    if {$x1 < $xrfwest} { lappend outside "a MIM strap reaches x [format %.3f $x1], under the west RF line" }
}
if {[info exists mimx1] && $mimx1 < [tcl::mathfunc::max {*}[lmap part $spineparts {set spinex($part)}]] + $wspine / 2.0 + 0.5} {
    error "the MIMs reach into the band"
}
if {[info exists mimx2] && $mimx2 > $xrf} { lappend outside "the MIM reaches x [format %.3f $mimx2], under the east RF line" }

# the leads from the array: met3 from a via stack or from Q2's emitter ring
# west to a via2 past the base ring, then met2 to the spine
foreach line $lines {
    lassign $line a b y
    set yc [expr {$y + $wtrack / 2.0}]
    if {$b ne ""} {
        set x2 [expr {$spinex($b) + $wspine / 2.0}]
    } else {
        lassign $origin([lindex [split $a |] 0]) x - layer
        set x2 [expr {$layer eq "metal2" ? $x : $xdrop + 0.3}]
        if {$layer eq "metal3"} {
            if {[string match v1|* $a]} { rect metal1 [expr {$x - 0.245}] [expr {$yc - 0.25}] [expr {$x + 0.26}] [expr {$yc + 0.25}] }
            if {![string match e2|* $a]} {
                stack13 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
            } else {
                rect via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
            }
            rect metal3 [expr {$xdrop - 0.2}] $y [expr {$x + 0.2}] [expr {$y + $wtrack}]
            rect via2 [expr {$xdrop - 0.14}] [expr {$yc - 0.14}] [expr {$xdrop + 0.14}] [expr {$yc + 0.14}]
        }
    }
    rect metal2 [expr {$spinex($a) - $wspine / 2.0}] $y $x2 [expr {$y + $wtrack}]
}
foreach part $spineparts {
    if {[lindex $spiney($part) 0] < $ybottom + $wtrack + 0.3 && $spinex($part) + $wspine / 2.0 > $xdrop - 0.5} {
        error "the spine of $part crosses the leads' met3"
    }
    if {[lindex $spiney($part) 0] < $ystrip && $spinex($part) - $wspine / 2.0 < $xregionb} {
        error "the spine of $part leaves region (b) below the blocks"
    }
}

# -----------------------------------------------------------------------------
# One flat cell, tsense, to GDS
# -----------------------------------------------------------------------------
# the kit's PNP cells carry labels of their own, which the flat cell drops
flatten -nolabels tsense
load tsense
foreach net $ports {
    set x $spinex($net|[expr {[info exists reach($net|w)] ? "w" : "n"}])
    set portx($net) $x
    port $net metal3 [expr {$x - $wspine / 2.0}] [expr {$ytopcell - 1.0}] [expr {$x + $wspine / 2.0}] $ytopcell
}

# The bench steps the divider tap v1 from outside, so v1 is labelled too.
set x $spinex(v1|[expr {[info exists reach(v1|w)] ? "w" : "n"}])
lassign $spiney(v1|[expr {[info exists reach(v1|w)] ? "w" : "n"}]) y1 y2
port v1 metal3 [expr {$x - $wspine / 2.0}] [expr {$y2 - 1.0}] [expr {$x + $wspine / 2.0}] $y2

lassign $core cx cy
puts "tsense: $count units, $nspine spines from x [format %.3f $xband], blocks end at y [format %.3f $ytop(west)] and [format %.3f $ytop(north)]"
foreach net $ports {
    puts "tsense: port $net at [format {%.3f %.3f} $portx($net) [expr {$ytopcell - 0.5}]], in the core [format {%.3f %.3f} [expr {$portx($net) + $cx}] [expr {$ytopcell - 0.5 + $cy}]]"
}
select top cell
set bb [lmap v [box values] {expr {$v / 200.0}}]
puts "tsense: bbox [lmap v $bb {format %.3f $v}]"
if {[lindex $bb 3] > $ynorth + 1e-6} { lappend outside "the cell reaches y [format %.3f [lindex $bb 3]], [format %.3f [expr {[lindex $bb 3] - $ynorth}]] um north of its limit" }
if {[lindex $bb 0] < $xlimit - 1e-6} { lappend outside "the cell reaches x [format %.3f [lindex $bb 0]], west of its limit" }
if {[lindex $bb 2] > $xeast + 1e-6} { lappend outside "the cell reaches x [format %.3f [lindex $bb 2]], [format %.3f [expr {[lindex $bb 2] - $xeast}]] um east of its limit" }
foreach item $outside { puts "tsense: outside the floorplan: $item" }
drc_report tsense
gds write tsense.gds
quit -noprompt
