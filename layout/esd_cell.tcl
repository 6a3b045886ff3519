# =============================================================================
# esd_cell.tcl    Pad ESD cell drawing shared by esd_pad and esd_ext
# =============================================================================
# A cell's script sets CELL and its sizes, then sources this file.
#
# West to east: the pad diodes inside an n-well guard ring, the rail clamp,
# its three inverters, R_trig and C_trig. The bond pad is not drawn; it lies
# west of the cell and meets the met5 combs of pad_up and pad_down along their
# west edges. D_up's cathode bus reaches the clamp's drain bus through a strap
# drawn here, and that rail, the guard ring and the drivers' supply are one
# net, vdd. The resistance of every zap path is in the cell's wiring file in
# spice/, which tests/test_esd_wiring.py recomputes from the cell's sizes.
#
# Every metal and cut on a zap path is sized for the current it carries for
# 150 ns, at the project's zap limits in ugaro/wiring.py: 0.25 A per um2 of
# metal section, which heats met1 by about 170 to 260 K if no heat leaves
# it, and per cut 31.25 times that cut's DC average figure in the kit's tech
# LEF. The test checks them with the thicknesses of the kit's Magic
# technology.

# -----------------------------------------------------------------------------
# Helpers, um
# -----------------------------------------------------------------------------
# Coordinates may be expressions in the caller's variables.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc coords {values} { lmap v $values { uplevel 2 [list expr $v] } }
proc R {layer args} {
    lassign [coords $args] x1 y1 x2 y2
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
# A contact region with its two metals around it; Magic fills it with cuts.
proc V {type args} {
    lassign [coords $args] x1 y1 x2 y2
    lassign [dict get {mcon {li m1 0.0 0.06} via1 {m1 m2 0.06 0.06} via2 {m2 m3 0.05 0.05}
        via3 {m3 m4 0.06 0.02} via4 {m4 m5 0.0 0.21}} $type] below above l h
    if {$type ne "mcon"} { R $below $x1-$l $y1-$l $x2+$l $y2+$l }
    R $above $x1-$h $y1-$h $x2+$h $y2+$h
    R $type $x1 $y1 $x2 $y2
}
# Vias from metal `from` up to metal `to` over one region
proc stack {from to args} {
    lassign [coords $args] x1 y1 x2 y2
    for {set k $from} {$k < $to} {incr k} { V via$k $x1 $y1 $x2 $y2 }
}
# A port label over a metal rectangle, numbered as in the schematic
proc pin {name layer args} {
    lassign [coords $args] x1 y1 x2 y2
    R $layer $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make [dict get {pad_up 1 pad_down 2 vdd 3 vss_clamp 4 vss 5} $name]
}
# A tap (p+ on vss or n+ on vdd) with licons, li and mcons over it
proc tap {type args} {
    lassign [coords $args] x1 y1 x2 y2
    R $type $x1 $y1 $x2 $y2
    R locali $x1+0.05 $y1+0.05 $x2-0.05 $y2-0.05
    R [string map {diff diffcont} $type] $x1+0.13 $y1+0.13 $x2-0.13 $y2-0.13
    V mcon $x1+0.13 $y1+0.13 $x2-0.13 $y2-0.13
}
# A diode junction with its licons and li, and its via stack to met5 over
# the centred regions (mcon, via1, via2, via3, via4) of the list
proc junction {type x1 y1 x2 y2 regions} {
    global JCT_IN
    set xc [expr {($x1 + $x2) / 2.0}]; set yc [expr {($y1 + $y2) / 2.0}]
    R $type $x1 $y1 $x2 $y2
    R locali $x1+$JCT_IN-0.08 $y1+$JCT_IN-0.08 $x2-$JCT_IN+0.08 $y2-$JCT_IN+0.08
    R ${type}c $x1+$JCT_IN $y1+$JCT_IN $x2-$JCT_IN $y2-$JCT_IN
    foreach via {mcon via1 via2 via3 via4} {w h} $regions { V $via $xc-$w/2 $yc-$h/2 $xc+$w/2 $yc+$h/2 }
}
# A block of junctions, each ringed by the other diffusion's tap: stripes of
# width tw between the rows, sides of width sw between the columns. Where the
# ring faces a junction it has licons with mcons over them, RING_IN + 0.08 um
# inside its edges; li keeps RING_IN inside them, and met1 covers the mcons
# along every stripe and side, the stripes' out to xe. The count junctions
# fill the rows from the west; a short last row leaves its east places bare
# inside the mesh. Returns the junctions, row by row.
proc block {type tap x0 y0 ncol nrow count w h tw sw xe regions} {
    global DIFF_GAP RING_IN
    set gap $DIFF_GAP; set e $RING_IN; set f [expr {$RING_IN + 0.08}]
    set cont [string map {diff diffcont} $tap]
    set px [expr {$w + 2 * $gap + $sw}]; set py [expr {$h + 2 * $gap + $tw}]
    set ytop [expr {$y0 + $nrow * $py + $tw}]
    for {set j 0} {$j <= $nrow} {incr j} {
        set y [expr {$y0 + $j * $py}]
        R $tap $x0 $y $xe $y+$tw
        R locali $x0+0.05 $y+$e $xe-0.05 $y+$tw-$e
        R metal1 $x0 $y+$f-0.06 $xe $y+$tw-$f+0.06
    }
    for {set i 0} {$i <= $ncol} {incr i} {
        set x [expr {$x0 + $i * $px}]
        R $tap $x $y0 $x+$sw $ytop
        R locali $x+$e $y0+0.05 $x+$sw-$e $ytop-0.05
        R metal1 $x+$f-0.06 $y0 $x+$sw-$f+0.06 $ytop
    }
    set units {}
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol && [llength $units] < $count} {incr c} {
            set x1 [expr {$x0 + $sw + $gap + $c * $px}]; set x2 [expr {$x1 + $w}]
            set y1 [expr {$y0 + $tw + $gap + $r * $py}]; set y2 [expr {$y1 + $h}]
            junction $type $x1 $y1 $x2 $y2 $regions
            lappend units [list $x1 $y1 $x2 $y2]
            foreach {xa ya xb yb} [list $x1 $y1-$gap-$tw+$f $x2 $y1-$gap-$f  $x1 $y2+$gap+$f $x2 $y2+$gap+$tw-$f \
                    $x1-$gap-$sw+$f $y1 $x1-$gap-$f $y2  $x2+$gap+$f $y1 $x2+$gap+$sw-$f $y2] {
                R $cont $xa $ya $xb $yb
                V mcon $xa $ya $xb $yb
            }
        }
    }
    return $units
}
# Met5 comb: a spine from x = 0 to SPINE and a finger over each row of units
# to 0.21 um past the row's last via4 region. Returns the spine's y range.
proc comb {units w4 h4} {
    global SPINE
    set y1 [expr {([lindex $units 0 1] + [lindex $units 0 3] - $h4) / 2.0 - 0.21}]
    set y2 [expr {([lindex $units end 1] + [lindex $units end 3] + $h4) / 2.0 + 0.21}]
    R metal5 0 $y1 $SPINE $y2
    set east [dict create]
    foreach unit $units { dict set east [lindex $unit 1] $unit }
    dict for {row unit} $east {
        lassign $unit x1 ya x2 yb
        R metal5 $SPINE ($ya+$yb-$h4)/2-0.21 ($x1+$x2+$w4)/2+0.21 ($ya+$yb+$h4)/2+0.21
    }
    return [list $y1 $y2]
}
# Move an instance so that its bounding box is centred at cx cy
proc centre {inst cx cy} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$cx - ($x2 - $x1) / 400.0}]]um [g [expr {$cy - ($y2 - $y1) / 400.0}]]um
    select clear
}

drc off
load ${CELL}_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Pad diodes
# -----------------------------------------------------------------------------
# Both blocks ring every junction with its tap, and the rings' met1 runs east
# into the block's bus; above met1 the rings carry no metal, since any beside
# the pad's via stacks adds to the pad capacitance. Each junction has a via
# stack up to a met5 comb: a spine along the west edge, where the bond pad
# meets it, and a finger over each row of junctions.
set XD  [expr {$GR_W + $GR_GAP + 1.3}]        ;# west edge of both rings
set YD  [expr {$GR_W + $GR_GAP}]              ;# south edge of D_dn's ring
set NDROW [expr {($NDN + $DN_COLS - 1) / $DN_COLS}]
set NROW  [expr {($NUP + $UP_COLS - 1) / $UP_COLS}]
set dnh [expr {$NDROW * ($DN_TAP_W + $DN_H + 2 * $DIFF_GAP) + $DN_TAP_W}]
set uph [expr {$NROW * ($TAP_W + $UP_H + 2 * $DIFF_GAP) + $TAP_W}]

# Where the clamp stands taller than the diodes, both blocks rise until the
# clamp's drain bus lies beside D_up's bus, which the strap between them needs.
set bustop [expr {2 * $CL_BUS_H + 4.25 + $CL_ROWS * ($CL_WF + 3.02)}]
set YD [expr {max($YD, ceil(($bustop - $uph - 0.7 - $dnh) * 20.0) / 20.0)}]

# D_dn: n+ cathodes in p+ rings on vss, and its return bus
set XR [expr {$XD + ($DN_COLS + 1) * $DN_SIDE_W + $DN_COLS * ($DN_W + 2 * $DIFF_GAP) + $BUS_GAP}]
set dntop [expr {$YD + $dnh}]
set dn [block ndiode psubdiff $XD $YD $DN_COLS $NDROW $NDN $DN_W $DN_H $DN_TAP_W $DN_SIDE_W $XR+$RBUS_W $DN_STACK]
foreach layer {metal1 metal2 metal3} { R $layer $XR $YD $XR+$RBUS_W $dntop }
stack 1 3 $XR+0.2 $YD+0.2 $XR+$RBUS_W-0.2 $dntop-0.2

# D_up: p+ anodes in n+ rings, in an n-well on vdd, and its cathode bus
set YU  [expr {$dntop + 0.7}]
set XU  [expr {$XD + ($UP_COLS + 1) * $SIDE_W + $UP_COLS * ($UP_W + 2 * $DIFF_GAP) + $BUS_GAP}]
set uptop [expr {$YU + $uph}]
R nwell $XD-0.4 $dntop+0.3 $XU+$UBUS_W+0.4 $uptop+0.4
set up [block pdiode nsubdiff $XD $YU $UP_COLS $NROW $NUP $UP_W $UP_H $TAP_W $SIDE_W $XU+$UBUS_W $UP_STACK]
foreach layer {metal1 metal2 metal3 metal4} { R $layer $XU $YU $XU+$UBUS_W $uptop }
stack 1 4 $XU+0.2 $YU+0.2 $XU+$UBUS_W-0.2 $uptop-0.2

# p+ ring on vss around the D_up n-well; its south side is D_dn's top stripe
set px1 [expr {$XD - 1.3}]; set px2 [expr {$XU + $UBUS_W + 1.3}]
set py2 [expr {$uptop + 1.3}]
set ys [expr {$dntop - $DN_TAP_W}]
foreach {x1 y1 x2 y2} [list $px1 $ys $px1+0.6 $py2  $px2-0.6 $ys $px2 $py2  $px1 $py2-0.6 $px2 $py2] { tap psubdiff $x1 $y1 $x2 $y2 }
R psubdiff $px1 $ys $px2 $dntop

# pad combs
set spine_dn [comb $dn [lindex $DN_STACK 8] [lindex $DN_STACK 9]]
set spine_up [comb $up [lindex $UP_STACK 8] [lindex $UP_STACK 9]]

# -----------------------------------------------------------------------------
# Guard ring: n-well on vdd around both diode blocks
# -----------------------------------------------------------------------------
# Its n+ tap collects the electrons that a negative pad excursion injects from
# D_dn's cathodes, before they reach the drivers' n-wells. The kit's rules
# (sky130A.tech) hold no spacing for pad-connected junctions, only LU.2 and
# LU.3 (every diffusion within 15 um of a tap) and the well rules, so the
# ring keeps nwell.2a (1.27 um) to the D_up n-well and difftap.9 (0.34 um) to
# D_dn's n+ with room to spare, 1.5 um clear of the diodes' p+ taps. Every
# side has met2 over via1 along its length. The strap ties the east side to
# the rail and D_up's bus, extended on met2, the north and south sides; the
# west side lies under the pad's spines, where more metal would load the
# pad, so it is tied at both its ends.
set GX2 [expr {$px2 + $GR_GAP + $GR_W}]
set GY2 [expr {$py2 + $GR_GAP + $GR_W}]
foreach {x1 y1 x2 y2} [list 0 0 $GX2 $GR_W 0 [expr {$GY2 - $GR_W}] $GX2 $GY2 0 0 $GR_W $GY2 [expr {$GX2 - $GR_W}] 0 $GX2 $GY2] {
    R nwell $x1 $y1 $x2 $y2
    tap nsubdiff $x1+0.3 $y1+0.3 $x2-0.3 $y2-0.3
    V via1 $x1+0.5 $y1+0.5 $x2-0.5 $y2-0.5
}
R metal2 $XU 0.44 $XU+$UBUS_W $GY2-0.44

# -----------------------------------------------------------------------------
# Rail clamp
# -----------------------------------------------------------------------------
# One nfet gencell per row, with poly bars and contacts at both ends of every
# finger (as in lna_pair), a drain strap above a source strap in each row, and
# met3/met4 lines up the array: drain and source alternately, and one gate
# line at the east end. Drain lines end in the drain bus above the array,
# source lines in the vss_clamp bus below it.
set pitch 0.48
set rowpitch [expr {$CL_WF + 0.32 + 1.0 + 1.2 + 0.5}]
set devw  [expr {($CL_NF - 1) * $pitch + 0.77}]
set CX0   [expr {$GX2 + $CL_GAP}]             ;# west edge of the rows
set CXC   [expr {$CX0 + $devw / 2.0}]
set CY0   [expr {$CL_BUS_H + 3.0 + $rowpitch / 2.0}]   ;# centre of row 0
proc rowy {r} { global CY0 rowpitch; return [expr {$CY0 + $r * $rowpitch}] }
proc fx {i} { global CXC CL_NF pitch; return [expr {$CXC + ($i - ($CL_NF - 1) / 2.0) * $pitch}] }
proc sx {j} { global CXC CL_NF pitch; return [expr {$CXC + ($j - $CL_NF / 2.0) * $pitch}] }

set gbars {}
set xf0 [fx 0]; set xfn [fx [expr {$CL_NF - 1}]]
for {set r 0} {$r < $CL_ROWS} {incr r} {
    set y0 [rowy $r]
    set yb [g [expr {$y0 - ($CL_WF + 0.88) / 2.0}]]
    box [g $CX0]um ${yb}um [g $CX0]um ${yb}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M_clamp_r$r w $CL_WF l 0.15 nf $CL_NF guard 0
    select clear
    foreach sgn {-1 1} {
        set e [expr {$y0 + $sgn * $CL_WF / 2.0}]
        R poly   $xf0-0.165 $e+$sgn*0.11 $xfn+0.165 $e+$sgn*0.44
        R locali $xf0-0.165 $e+$sgn*0.19 $xfn+0.165 $e+$sgn*0.36
        for {set i 0} {$i < $CL_NF} {incr i} {
            set x [fx $i]
            R polycont $x-0.085 $e+$sgn*0.19 $x+0.085 $e+$sgn*0.36
            R mcon     $x-0.085 $e+$sgn*0.19 $x+0.085 $e+$sgn*0.36
        }
        R metal1 $xf0-0.145 $e+$sgn*0.16 $xfn+0.145 $e+$sgn*0.66
        lappend gbars [lsort -real [list [expr {$e + $sgn * 0.16}] [expr {$e + $sgn * 0.66}]]]
    }
    # drain strap above, source strap below; via1 from every stripe
    set dy1 [expr {$y0 + 0.18}];          set dy2 [expr {$dy1 + $CL_HS}]
    set sy2 [expr {$y0 - 0.18}];          set sy1 [expr {$sy2 - $CL_HS}]
    foreach {a b} [list $dy1 $dy2 $sy1 $sy2] { R metal2 $CX0 $a $CX0+$devw $b }
    set straps($r) [list drain $dy1 $dy2 source $sy1 $sy2]
    for {set j 0} {$j <= $CL_NF} {incr j} {
        set x [sx $j]
        if {$j % 2} { set y1 $dy1; set y2 $dy2 } else { set y1 $sy1; set y2 $sy2 }
        R metal1 $x-0.16 $y1 $x+0.16 $y2
        R via1 $x-0.13 $y1+0.06 $x+0.13 $y2-0.06
    }
}

# p+ tap rows between and around the rows, joined at both ends
set tx1 [expr {$CX0 - 1.2}]; set tx2 [expr {$CX0 + $devw + 1.2}]
for {set r 0} {$r <= $CL_ROWS} {incr r} {
    set yc [expr {[rowy $r] - $rowpitch / 2.0}]
    tap psubdiff $tx1 $yc-0.25 $tx2 $yc+0.25
}
set ty1 [expr {[rowy 0] - $rowpitch / 2.0 - 0.25}]
set ty2 [expr {[rowy $CL_ROWS] - $rowpitch / 2.0 + 0.25}]
tap psubdiff $tx1 $ty1 $tx1+0.6 $ty2
tap psubdiff $tx2-0.6 $ty1 $tx2 $ty2

# lines: drain, source, ..., then the gate line
set span [expr {$devw - 0.2}]
set bx1 [expr {$CXC - $span / 2.0}]; set bx2 [expr {$CXC + $span / 2.0}]
set lpitch [expr {$span / double($CL_LINES + 1)}]
set ybus_d [list [expr {$ty2 + 1.0}] [expr {$ty2 + 1.0 + $CL_BUS_H}]]
set ybus_s [list [expr {$ty1 - 1.0 - $CL_BUS_H}] [expr {$ty1 - 1.0}]]
set ylast [expr {[rowy [expr {$CL_ROWS - 1}]] + $CL_WF / 2.0}]
set extent [dict create gate [list [expr {[rowy 0] - $CL_WF / 2.0 - 0.66}] [expr {$ylast + 0.66}]] \
    drain [list [expr {[rowy 0] - $CL_WF / 2.0}] [lindex $ybus_d 1]] source [list [lindex $ybus_s 0] $ylast]]
set lines {}
for {set n 0} {$n <= $CL_LINES} {incr n} {
    set xc  [expr {$bx1 + ($n + 0.5) * $lpitch}]
    set lx1 [expr {$xc - $CL_LW / 2.0}]; set lx2 [expr {$xc + $CL_LW / 2.0}]
    set net [expr {$n == $CL_LINES ? "gate" : ($n % 2 ? "source" : "drain")}]
    lassign [dict get $extent $net] ly1 ly2
    lappend lines [list $net $lx1 $lx2]
    R metal3 $lx1 $ly1 $lx2 $ly2
    # met4 over each d/s line, tied down between the rows only: via3 over a
    # via2 landing breaks up the cut arrays
    if {$net ne "gate"} {
        R metal4 $lx1 $ly1 $lx2 $ly2
        for {set r 0} {$r <= $CL_ROWS} {incr r} {
            set yc [expr {[rowy $r] - $rowpitch / 2.0}]
            if {$yc - 1.0 < $ly1 || $yc + 1.0 > $ly2} continue
            V via3 $lx1+0.1 $yc-1.0 $lx2-0.1 $yc+1.0
        }
    }
    # landings: a line takes a via2 only on the straps (or, for the gate
    # line, the gate bars) of its own net
    for {set r 0} {$r < $CL_ROWS} {incr r} {
        foreach {snet y1 y2} $straps($r) {
            if {$snet ne $net} continue
            V via2 $lx1+0.1 $y1+0.1 $lx2-0.1 $y2-0.1
        }
    }
    if {$net eq "gate"} {
        foreach bar $gbars { stack 1 3 $lx1+0.3 [lindex $bar 0]+0.06 $lx2-0.3 [lindex $bar 1]-0.06 }
    }
}

# drain and source buses, met3 to met5
foreach ybus [list $ybus_d $ybus_s] {
    lassign $ybus y1 y2
    foreach layer {metal3 metal4 metal5} { R $layer $bx1 $y1 $bx2 $y2 }
    V via3 $bx1+0.2 $y1+0.2 $bx2-0.2 $y2-0.2
    V via4 $bx1+0.4 $y1+0.4 $bx2-0.4 $y2-0.4
}

# strap from D_up's bus to the drain bus's west end: met3 and met4 from the
# bus, met5 from the p+ ring on, clear of the pad's combs, and a via2 down
# to the guard ring's east side
lassign $ybus_d y1 y2
if {$y1 < $YU || $y2 > $uptop} { error "the drain bus lies beside no part of D_up's bus" }
foreach layer {metal3 metal4} { R $layer $XU $y1 $bx1 $y2 }
R metal5 $px2 $y1 $bx1 $y2
V via3 $XU+0.2 $y1+0.2 $bx1-0.2 $y2-0.2
V via4 $px2+0.4 $y1+0.4 $bx1-0.4 $y2-0.4
V via2 $GX2-$GR_W+0.5 $y1+0.2 $GX2-0.5 $y2-0.2

# -----------------------------------------------------------------------------
# Clamp drivers
# -----------------------------------------------------------------------------
# The trigger enters from the east and each inverter drives the next one to
# its west. In an inverter the pfet sits over the nfet with their last
# stripes aligned: the gate link (met1) runs up the east side, the drain link
# (met2) up the west end of the narrower device, and the output leaves west at
# the middle height on met2. Sources are met2 sheets out to the rails.
set YN   27.0                                 ;# nfet row
set YP   40.0                                 ;# pfet row
set YMID [expr {[rowy 3] - $rowpitch / 2.0}]  ;# outputs, on the clamp's gate branch
lassign [list [expr {$YN - 4.9}] [expr {$YN - 3.14}]] rs1 rs2
lassign [list [expr {$YP + 3.27}] [expr {$YP + 4.9}]] rd1 rd2

# One gencell with its last stripe at xe. Returns the x of its drain and
# source stripes, its drain and source straps, the outer edges of its gate
# bars and the x range of its guard ring's centre line.
proc mos {type name xe yc w l nf} {
    set p [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf
    select clear
    centre $name [expr {$xe - $nf * $p / 2.0}] $yc
    set drains {}; set sources {}
    for {set j 0} {$j <= $nf} {incr j} { lappend [expr {$j % 2 ? "drains" : "sources"}] [expr {$xe - ($nf - $j) * $p}] }
    set g1 [expr {$w / 2.0 + ($l < 0.2 ? 0.16 : 0.205)}]; set g2 [expr {$g1 + 0.23}]
    # gate bars out to the gate link at xe + 0.30 .. xe + 0.56, from the
    # first finger that reaches each bar
    set top [expr {$xe - ($nf - ($nf == 1 ? 0 : 1) - 0.5) * $p}]
    set bottom [expr {$xe - ($nf - 0.5) * $p}]
    R metal1 $top-0.145 $yc+$g1 $xe+0.56 $yc+$g2
    R metal1 $bottom-0.145 $yc-$g2 $xe+0.56 $yc-$g1
    # straps: drain towards the other device, source towards the rail
    set hs [expr {($w - 0.6) / 2.0}]
    set up [list [expr {$yc + 0.18}] [expr {$yc + 0.18 + $hs}]]
    set dn [list [expr {$yc - 0.18 - $hs}] [expr {$yc - 0.18}]]
    if {$type eq "n"} { set ds $up; set ss $dn } else { set ds $dn; set ss $up }
    foreach xs [list $drains $sources] ys [list $ds $ss] {
        lassign $ys y1 y2
        R metal2 [lindex $xs 0]-0.16 $y1 [lindex $xs end]+0.16 $y2
        foreach x $xs {
            R metal1 $x-0.16 $y1 $x+0.16 $y2
            R via1 $x-0.13 $y1+0.06 $x+0.13 $y2-0.06
        }
    }
    # the guard ring's centre line lies 0.265 um inside the gencell's well
    select cell $name
    lassign [box values] bx1 _ bx2
    select clear
    return [list $drains $sources $ds $ss [expr {$yc - $g2}] [expr {$yc + $g2}] [expr {$bx1 / 200.0 + 0.265}] [expr {$bx2 / 200.0 - 0.265}]]
}

set XDRV [expr {$tx2 + 4.0}]
set xw $XDRV
set links {}
set k 3
foreach inv $INVERTERS {
    lassign $inv wp lp np wn ln nn
    set xe [expr {$xw + max($np * ($lp < 0.2 ? 0.48 : $lp + 0.29), $nn * ($ln < 0.2 ? 0.48 : $ln + 0.29)) + 0.2}]
    lassign [mos p MP$k $xe [expr {$YP + 2.5 - $wp / 2.0}] $wp $lp $np] pdr psr pds pss pg1 pg2 prx1 prx2
    lassign [mos n MN$k $xe [expr {$YN - 2.5 + $wn / 2.0}] $wn $ln $nn] ndr nsr nds nss ng1 ng2 nrx1 nrx2
    # gate link, east side; drain link at the west end of the narrower strap
    R metal1 $xe+0.30 $ng1 $xe+0.56 $pg2
    set xl [expr {max([lindex $pdr 0], [lindex $ndr 0]) - 0.16}]
    R metal2 $xl [lindex $nds 0] $xl+0.5 [lindex $pds 1]
    # source sheets to the rails
    R metal2 [lindex $psr 0]-0.16 [lindex $pss 0] [lindex $psr end]+0.16 $rd2
    R metal2 [lindex $nsr 0]-0.16 $rs1 [lindex $nsr end]+0.16 [lindex $nss 1]
    # ring ties: the pfet's north side to vdd, the nfet's south side to vss
    V mcon $prx1+0.1 $YP+3.245 $prx2-0.1 $YP+3.415
    V mcon $nrx1+0.1 $YN-3.37 $nrx2-0.1 $YN-3.2
    lappend links [list $xl [expr {$xe + 0.30}]]
    set xw [expr {$xe + 2.5}]
    incr k -1
}
set XDE [expr {$xw - 2.5 + 1.2}]              ;# east end of the drivers

# one n-well over the pfet row; the rails on met1 and met2
R nwell $XDRV-1.2 $YP-3.83 $XDE $YP+3.63
foreach layer {metal1 metal2} {
    R $layer $tx2-0.6 $rs1 $XDE $rs2
    R $layer $XDRV-1.2 $rd1 $XDE $rd2
}
V via1 $tx2-0.5 $rs1+0.1 $XDE-0.1 $rs2-0.1
V via1 $XDRV-1.1 $rd1+0.1 $XDE-0.1 $rd2-0.1

# outputs west at YMID, on met2: inverter 3 to the clamp's gate branch,
# inverters 2 and 1 to the gate link of the one west of them
lassign [concat {*}$links] xl3 xg3 xl2 xg2 xl1 xg1
lassign [list [expr {$YMID - 0.3}] [expr {$YMID + 0.3}]] yg1 yg2
R metal3 [lindex $lines end 1] $yg1 $tx2+2.0 $yg2
R metal2 $tx2+1.0 $yg1 $xl3+0.5 $yg2
V via2 $tx2+1.1 $yg1+0.1 $tx2+1.9 $yg2-0.1
foreach {xg xl} [list $xg3 $xl2 $xg2 $xl1] {
    R metal2 $xg $yg1 $xl+0.5 $yg2
    V via1 $xg $yg1+0.06 $xg+0.26 $yg2-0.06
}

# -----------------------------------------------------------------------------
# R_trig and C_trig
# -----------------------------------------------------------------------------
# R_trig's two heads are at its south end: the west one is the trigger, the
# east one rises on met2 to the vdd rail. C_trig's top plates reach the
# trigger on met4 over R_trig.
set RXC [expr {$XDE + 1.0 + 4.6}]
set RYC [expr {$rs2 + 10.44}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R_trig l $RT_L nx $RT_NX snake 1
select clear
centre R_trig $RXC $RYC
set hy1 [expr {$RYC - 10.15}]; set hy2 [expr {$RYC - 7.99}]
foreach sgn {-1 1} { V mcon $RXC+$sgn*3.735-0.085 $hy1+0.1 $RXC+$sgn*3.735+0.085 $hy2-0.1 }
V mcon $RXC-4.0 $RYC-10.8 $RXC+4.0 $RYC-10.63
R metal1 $RXC-4.1 $rs1 $RXC+4.1 $RYC-10.57
R metal2 $XDE $rs1 $RXC+4.1 $rs2
# vdd head
set hx [expr {$RXC + 3.735}]
V via1 $hx-0.13 $hy1+0.3 $hx+0.13 $hy2-0.3
R metal2 $hx-0.19 $hy1+0.24 $hx+0.25 $rd2
R metal2 $XDE $rd1 $hx+0.25 $rd2
# trigger head, west on met1 to inverter 1's gate link
set hx [expr {$RXC - 3.735}]
lassign [list [expr {$hy2 - 0.8}] [expr {$hy2 - 0.2}]] yt1 yt2
R metal1 $xg1 $yt1 $hx+0.145 $yt2
R metal1 $xg1 $yt1 $xg1+0.26 $YMID
set xts [expr {$XDE + 0.2}]                   ;# trigger stack to met4
stack 1 4 $xts $yt1+0.1 $xts+0.6 $yt2-0.1

# C_trig: four units on one met3 plate, top plates joined on met4
set CTX0 [expr {$RXC + 4.6 + 3.0}]            ;# plate, west edge
set ctgap 1.5
set ctx1 [expr {$CTX0 + 2.0}]
set cty1 [expr {$YMID - $CT_SIDE - $ctgap / 2.0}]
set ctw [expr {2 * $CT_SIDE + $ctgap}]
R metal3 $CTX0 $cty1-0.8 $ctx1+$ctw+0.8 $cty1+$ctw+0.8
foreach {i j} {0 0 0 1 1 0 1 1} {
    set x1 [expr {$ctx1 + $i * ($CT_SIDE + $ctgap)}]; set x2 [expr {$x1 + $CT_SIDE}]
    set y1 [expr {$cty1 + $j * ($CT_SIDE + $ctgap)}]; set y2 [expr {$y1 + $CT_SIDE}]
    R mimcap $x1 $y1 $x2 $y2
    R metal4 $x1+0.195 $y1+0.195 $x2-0.195 $y2-0.195
    R mimcc $x1+0.2 $y1+0.2 $x2-0.2 $y2-0.2
}
set xm [expr {$ctx1 + $ctw / 2.0}]; set ym [expr {$cty1 + $ctw / 2.0}]
R metal4 $xm-2.0 $cty1+1.0 $xm+2.0 $cty1+$ctw-1.0
R metal4 $ctx1+1.0 $ym-2.0 $ctx1+$ctw-1.0 $ym+2.0
R metal4 $xts $yt1 $ctx1+1.0 $yt1+2.0
# plate to vss: via2 west of the units, onto the rail's met2
R metal2 $RXC+4.1 $rs1 $CTX0+1.5 $rs2
V via2 $CTX0+0.2 $rs1+0.2 $CTX0+1.3 $rs2-0.2

# -----------------------------------------------------------------------------
# Ties across the cell
# -----------------------------------------------------------------------------
# The drivers' vdd rail rises on met2 to an extension of the drain bus. The
# diodes' p+ ring reaches the clamp's taps on met3 over the guard ring's met2,
# at the first clamp row beside the ring's east side.
lassign $ybus_d y1 y2
R metal3 $bx2 $y1 $XDRV+1.0 $y2
R metal2 $XDRV-1.0 $rd1 $XDRV+1.0 $y2
V via2 $XDRV-0.8 $y1+0.2 $XDRV+0.8 $y2-0.2
set tie 0
while {[rowy $tie] - 1.0 < $dntop - $DN_TAP_W} { incr tie }
set ys [rowy $tie]
if {$tie >= $CL_ROWS || $ys + 1.0 > $py2} { error "no clamp row lies beside the diodes' p+ ring" }
stack 1 3 $px2-0.55 $ys-0.9 $px2-0.05 $ys+0.9
R metal3 $px2-0.6 $ys-1.0 $tx1+0.6 $ys+1.0
stack 1 3 $tx1+0.05 $ys-0.9 $tx1+0.55 $ys+0.9

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
set yd [expr {($YD + $dntop) / 2.0}]
pin pad_up    metal5 0 [lindex $spine_up 0] 1.0 [lindex $spine_up 1]
pin pad_down  metal5 0 [lindex $spine_dn 0] 1.0 [lindex $spine_dn 1]
pin vdd       metal5 $CXC-1.0 $y1 $CXC+1.0 $y2
pin vss_clamp metal5 $CXC-1.0 [lindex $ybus_s 0] $CXC+1.0 [lindex $ybus_s 1]
pin vss       metal2 $XR $yd-1.0 $XR+$RBUS_W $yd+1.0

# -----------------------------------------------------------------------------
# One flat cell, checked and written
# -----------------------------------------------------------------------------
flatten $CELL
load $CELL
select top cell
set bb [box values]
puts "$CELL: [format {%.2f x %.2f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
cif ostyle gdsii
gds write $CELL
drc on
drc style drc(full)
drc check
drc catchup
puts "$CELL: Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes]) at [lrange [lindex $boxes 0] 0 3]"
}
quit -noprompt
