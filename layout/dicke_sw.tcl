# =============================================================================
# dicke_sw.tcl    Dicke switch cell: M_ant, M_ref, C_ant and the gate drivers
# =============================================================================
# M_ant and M_ref share one array of nf = 2 units with a vss source column
# between neighbours, A B B A along even rows and B A A B along odd rows, so
# that both switches have one centroid and the same diffusion sharing, and
# their R_on and C_off track. The p lines run beside the vss lines, not over
# them, to keep the capacitance of each switched end low.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# C_ant, the pad-end tuning capacitor: change these two and rerun
set CANT_W 17.5
set CANT_L 17.5

# switch units (nf = 2, 2 x 5 um) per switch, and rows of the array; the
# units of a row (2 SW_UNITS / SW_ROWS) must be even, the rows even too
set SW_UNITS 88
set SW_ROWS  4

# inverters N1/P1 to N4/P4, in order: {nfet finger width, fingers, pfet
# finger width, fingers}, um; the schematic's W = 10, nf = 2, mult = m is
# drawn as 2 m fingers of 5 um
set DRIVERS {
    {2.0 1 4.0 1}
    {2.0 1 4.0 1}
    {5.0 4 5.0 8}
    {5.0 4 5.0 8}
}

# -----------------------------------------------------------------------------
# Drawing helpers, all in um
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
proc um {v} { return "[format %.3f $v]um" }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc L {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Finger geometry: gate length, source/drain column width and pitch
set GL 0.15
set SD 0.29
set P  [expr {$GL + $SD}]

# One source/drain column with contacts from y1 to y2 (the diffusion edges)
proc sd_column {cont x y1 y2} {
    R locali [expr {$x + 0.06}] [expr {$y1 + 0.02}] [expr {$x + 0.23}] [expr {$y2 - 0.02}]
    R $cont  [expr {$x + 0.06}] [expr {$y1 + 0.10}] [expr {$x + 0.23}] [expr {$y2 - 0.10}]
    R mcon   [expr {$x + 0.06}] [expr {$y1 + 0.10}] [expr {$x + 0.23}] [expr {$y2 - 0.10}]
    R metal1 [expr {$x + 0.015}] [expr {$y1 + 0.04}] [expr {$x + 0.275}] [expr {$y2 - 0.04}]
}

# A via1 on the met1 of a column, from y1 to y2
proc col_via1 {x y1 y2} {
    R via1 [expr {$x + 0.015}] $y1 [expr {$x + 0.275}] $y2
}

# A gate contact head (poly bar, poly contact, li, mcon) over the column at
# x, above (side 1) or below (side -1) the diffusion edge at y
proc gate_head {x y side} {
    global GL P
    set bx1 [expr {$x - $GL}]
    set bx2 [expr {$x + $P}]
    if {$side > 0} {
        R poly $bx1 [expr {$y + 0.10}] $bx2 [expr {$y + 0.41}]
        set c1 [expr {$y + 0.19}]; set c2 [expr {$y + 0.36}]
    } else {
        R poly $bx1 [expr {$y - 0.41}] $bx2 [expr {$y - 0.10}]
        set c1 [expr {$y - 0.36}]; set c2 [expr {$y - 0.19}]
    }
    R polycont [expr {$x + 0.06}] $c1 [expr {$x + 0.23}] $c2
    R mcon     [expr {$x + 0.06}] $c1 [expr {$x + 0.23}] $c2
}

# -----------------------------------------------------------------------------
# Switch array
# -----------------------------------------------------------------------------
load dicke_sw
box 0 0 0 0

set UPR  [expr {2 * $SW_UNITS / $SW_ROWS}]    ;# units per row
# Each row holds as many A units as B ones. With rows of 4k + 2 units a row
# ends in A B or B A, which the next row mirrors, so the rows go in pairs.
if {(2 * $SW_UNITS) % $SW_ROWS || $UPR % 2 || ($UPR % 4 && $SW_ROWS % 2)} {
    puts "ERROR: $SW_UNITS units per switch do not fill $SW_ROWS rows evenly"
    quit -noprompt
}
set WF   5.0                                 ;# finger width
set RP   6.2                                 ;# row pitch
set TG   2.0                                 ;# more, for the tap strip
set XD   [expr {2 * $UPR * $P + $SD}]         ;# diffusion length of a row
set XGA  -2.2                                ;# gant bus, met2, left edge
set XGR  -3.2                                ;# gref bus, met2, left edge
set BUSW 0.6

# Row r starts at rowy r. A psub tap strip splits the array at its middle
# row gap, so that no diffusion is 15 um or more from a tap (LU.2).
set TAPROW [expr {($SW_ROWS + 1) / 2}]
proc rowy {r} {
    global RP TG TAPROW
    return [expr {$r * $RP + ($r >= $TAPROW ? $TG : 0.0)}]
}

proc unit_type {row u} {
    set pattern [expr {$row % 2 ? "BAAB" : "ABBA"}]
    return [string index $pattern [expr {$u % 4}]]
}

for {set r 0} {$r < $SW_ROWS} {incr r} {
    set yb [rowy $r]
    set yt [expr {$yb + $WF}]
    R ndiff 0 $yb $XD $yt
    # gates and their heads
    for {set u 0} {$u < $UPR} {incr u} {
        set t  [unit_type $r $u]
        set xd [expr {(2 * $u + 1) * $P}]     ;# the unit's drain column
        foreach xg [list [expr {$xd - $GL}] [expr {$xd + $SD}]] {
            if {$t eq "A"} {
                R poly $xg [expr {$yb - 0.13}] [expr {$xg + $GL}] [expr {$yt + 0.41}]
            } else {
                R poly $xg [expr {$yb - 0.41}] [expr {$xg + $GL}] [expr {$yt + 0.13}]
            }
        }
        gate_head $xd [expr {$t eq "A" ? $yt : $yb}] [expr {$t eq "A" ? 1 : -1}]
    }
    # source and drain columns, and their vias to the row straps
    for {set k 0} {$k <= 2 * $UPR} {incr k} {
        set x [expr {$k * $P}]
        sd_column ndiffc $x $yb $yt
        if {$k % 2 == 0} {
            col_via1 $x [expr {$yb + 1.85}] [expr {$yb + 3.15}]
        } elseif {[unit_type $r [expr {($k - 1) / 2}]] eq "A"} {
            col_via1 $x [expr {$yb + 3.60}] [expr {$yb + 4.86}]
        } else {
            col_via1 $x [expr {$yb + 0.14}] [expr {$yb + 1.40}]
        }
    }
    # gate straps: li over the poly contacts, met1 over it, out to the buses
    R locali [expr {$P + 0.06 - 0.10}] [expr {$yt + 0.19}] [expr {$XD - $P - 0.06 + 0.10}] [expr {$yt + 0.36}]
    R locali [expr {$P + 0.06 - 0.10}] [expr {$yb - 0.36}] [expr {$XD - $P - 0.06 + 0.10}] [expr {$yb - 0.19}]
    R metal1 $XGA [expr {$yt + 0.15}] [expr {$XD - 0.10}] [expr {$yt + 0.40}]
    R metal1 $XGR [expr {$yb - 0.40}] [expr {$XD - 0.10}] [expr {$yb - 0.15}]
    R metal1 $XGA [expr {$yt + 0.05}] [expr {$XGA + $BUSW}] [expr {$yt + 0.50}]
    R via1   [expr {$XGA + 0.05}] [expr {$yt + 0.10}] [expr {$XGA + $BUSW - 0.05}] [expr {$yt + 0.45}]
    R metal1 $XGR [expr {$yb - 0.55}] [expr {$XGR + $BUSW}] [expr {$yb - 0.05}]
    R via1   [expr {$XGR + 0.05}] [expr {$yb - 0.50}] [expr {$XGR + $BUSW - 0.05}] [expr {$yb - 0.10}]
    # met2 straps: p2, vss, p1 from the bottom
    R metal2 0 [expr {$yb - 0.30}] $XD [expr {$yb + 1.50}]
    R metal2 0 [expr {$yb + 1.75}] $XD [expr {$yb + 3.25}]
    R metal2 0 [expr {$yb + 3.50}] $XD [expr {$yb + 5.30}]
}
set YTOP [expr {[rowy [expr {$SW_ROWS - 1}]] + $WF}]  ;# top diffusion edge

# gate buses
R metal2 $XGA 5.05 [expr {$XGA + $BUSW}] [expr {$YTOP + 0.50}]
R metal2 $XGR -0.55 [expr {$XGR + $BUSW}] [expr {$YTOP - $WF - 0.05}]

# -----------------------------------------------------------------------------
# Guard ring, psub taps on vss, around the array and the gate buses
# -----------------------------------------------------------------------------
set GX1 -4.4; set GX2 [expr {$XD + 1.2}]
set GY1 -1.6; set GY2 [expr {$YTOP + 1.4}]
set GW 0.6
proc ring_side {x1 y1 x2 y2 horizontal} {
    R psubdiff $x1 $y1 $x2 $y2
    R metal1   $x1 $y1 $x2 $y2
    if {$horizontal} {
        set cy1 [expr {($y1 + $y2) / 2 - 0.085}]; set cy2 [expr {$cy1 + 0.17}]
        R locali [expr {$x1 + 0.05}] $cy1 [expr {$x2 - 0.05}] $cy2
        R psubdiffcont [expr {$x1 + 0.30}] $cy1 [expr {$x2 - 0.30}] $cy2
        R mcon         [expr {$x1 + 0.30}] $cy1 [expr {$x2 - 0.30}] $cy2
    } else {
        set cx1 [expr {($x1 + $x2) / 2 - 0.085}]; set cx2 [expr {$cx1 + 0.17}]
        R locali $cx1 [expr {$y1 + 0.05}] $cx2 [expr {$y2 - 0.05}]
        R psubdiffcont $cx1 [expr {$y1 + 0.70}] $cx2 [expr {$y2 - 0.70}]
        R mcon         $cx1 [expr {$y1 + 0.70}] $cx2 [expr {$y2 - 0.70}]
    }
}
ring_side $GX1 $GY1 $GX2 [expr {$GY1 + $GW}] 1
ring_side $GX1 [expr {$GY2 - $GW}] $GX2 $GY2 1
ring_side $GX1 $GY1 [expr {$GX1 + $GW}] $GY2 0
ring_side [expr {$GX2 - $GW}] $GY1 $GX2 $GY2 0
# the tap strip across the array, between rows TAPROW - 1 and TAPROW
set YT0 [expr {[rowy $TAPROW] - ($RP - $WF + $TG) / 2 - 0.2}]
set YT1 [expr {$YT0 + 0.9}]
R psubdiff $GX1 $YT0 $GX2 $YT1
R metal1   $GX1 $YT0 $GX2 $YT1
set cy1 [expr {($YT0 + $YT1) / 2 - 0.085}]; set cy2 [expr {$cy1 + 0.17}]
R locali [expr {$GX1 + 0.05}] $cy1 [expr {$GX2 - 0.05}] $cy2
R psubdiffcont [expr {$GX1 + 0.90}] $cy1 [expr {$GX2 - 0.90}] $cy2
R mcon         [expr {$GX1 + 0.90}] $cy1 [expr {$GX2 - 0.90}] $cy2

# -----------------------------------------------------------------------------
# Lines and bars
# -----------------------------------------------------------------------------
# Lines run up the array in the order vss p1 vss p2 ... vss. A vss line is
# met3; a p line is met4 and met5, beside the vss lines rather than over
# them, and reaches its row straps through a met3 pad and stacked vias at
# each crossing. So the p lines face vss only at those pads, which keeps
# their capacitance to vss low. The p1 lines end in the p1 bar above the
# array, the p2 ones in the p2 bar below it; both bars are met4 and met5.
# The vss lines join met3 plates under the p bars, which run on into the vss
# bars (met3 to met5) beyond them, and tie to the guard ring and the tap
# strip where they cross. The plates cost about 12 fF at each end and save
# about 0.04 ohm of R_on; the p lines beside rather than over the vss lines
# saved about 85 fF at each end for 0.05 ohm.
set WV 1.6; set WP 1.64; set SL 0.5
# an even number of p lines (p1 and p2 alike), the p line width stretched so
# that the lines span the whole diffusion; rounded down, so that no p line is
# narrower than WP and met5 keeps its 1.6 um width
set NPL [expr {2 * int($XD / (2 * ($WV + $WP + 2 * $SL)))}]
set WP  [expr {floor(100 * ($XD - ($NPL + 1) * $WV - 2 * $NPL * $SL) / $NPL) / 100}]
set YB2 [list [expr {$GY1 - 6.0}] [expr {$GY1 - 0.6}]]   ;# p2 bar
set YB1 [list [expr {$GY2 + 0.6}] [expr {$GY2 + 6.0}]]   ;# p1 bar
set YV1 [list [expr {[lindex $YB2 0] - 6.6}] [expr {[lindex $YB2 0] - 1.6}]]  ;# vss bars
set YV2 [list [expr {[lindex $YB1 1] + 1.6}] [expr {[lindex $YB1 1] + 6.6}]]

set lines {}
set x 0.0
for {set i 0} {$i < $NPL} {incr i} {
    lappend lines [list vss $x [expr {$x + $WV}]]
    set x [expr {$x + $WV + $SL}]
    lappend lines [list [expr {$i % 2 ? "p2" : "p1"}] $x [expr {$x + $WP}]]
    set x [expr {$x + $WP + $SL}]
}
lappend lines [list vss $x [expr {$x + $WV}]]
set XL2 [expr {$x + $WV}]                     ;# right end of the lines

# straps of each row, by net: {y1 y2}
proc strap {net yb} {
    switch $net {
        p2  { return [list [expr {$yb - 0.30}] [expr {$yb + 1.50}]] }
        vss { return [list [expr {$yb + 1.75}] [expr {$yb + 3.25}]] }
        p1  { return [list [expr {$yb + 3.50}] [expr {$yb + 5.30}]] }
    }
}

foreach line $lines {
    lassign $line net x1 x2
    switch $net {
        vss {
            R metal3 $x1 [lindex $YV1 0] $x2 [lindex $YV2 1]
            # down to the guard ring, bottom and top, and to the tap strip
            foreach {gy1 gy2} [list $GY1 [expr {$GY1 + $GW}] [expr {$GY2 - $GW}] $GY2 $YT0 $YT1] {
                R via1   [expr {$x1 + 0.05}] [expr {$gy1 + 0.05}] [expr {$x2 - 0.05}] [expr {$gy2 - 0.05}]
                R metal2 $x1 $gy1 $x2 $gy2
                R via2   [expr {$x1 + 0.05}] [expr {$gy1 + 0.05}] [expr {$x2 - 0.05}] [expr {$gy2 - 0.05}]
            }
        }
        p1 {
            R metal4 $x1 [expr {[lindex $YB2 1] + 0.4}] $x2 [lindex $YB1 0]
            R metal5 $x1 [expr {[lindex $YB2 1] + 1.6}] $x2 [lindex $YB1 0]
        }
        p2 {
            R metal4 $x1 [lindex $YB2 1] $x2 [expr {[lindex $YB1 0] - 0.4}]
            R metal5 $x1 [lindex $YB2 1] $x2 [expr {[lindex $YB1 0] - 1.6}]
        }
    }
    for {set r 0} {$r < $SW_ROWS} {incr r} {
        lassign [strap $net [rowy $r]] sy1 sy2
        R via2 [expr {$x1 + 0.03}] [expr {$sy1 + 0.05}] [expr {$x2 - 0.03}] [expr {$sy2 - 0.05}]
        if {$net ne "vss"} {
            R metal3 $x1 $sy1 $x2 $sy2
            R via3 [expr {$x1 + 0.01}] [expr {$sy1 + 0.05}] [expr {$x2 - 0.01}] [expr {$sy2 - 0.05}]
            R via4 [expr {$x1 + 0.2}] [expr {$sy1 + 0.05}] [expr {$x2 - 0.2}] [expr {$sy2 - 0.05}]
        }
    }
}

# p bars, met4 and met5
proc bar45 {x1 y1 x2 y2} {
    R metal4 $x1 $y1 $x2 $y2
    R via4   [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    R metal5 $x1 $y1 $x2 $y2
}
bar45 0 [lindex $YB1 0] $XL2 [lindex $YB1 1]
bar45 0 [lindex $YB2 0] $XL2 [lindex $YB2 1]

# vss bars, met3 to met5; the top one runs on into C_ant's bottom plate
set CX [expr {$GX2 + 0.6}]                    ;# C_ant, right of the array
set CY [expr {[lindex $YB1 0] - 0.4}]
proc bar34 {x1 y1 x2 y2} {
    R metal3 $x1 $y1 $x2 $y2
    R via3   [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    bar45 $x1 $y1 $x2 $y2
}
bar34 $GX1 [lindex $YV1 0] $GX2 [lindex $YV1 1]
bar34 $GX1 [lindex $YV2 0] [expr {$XL2 + 0.4}] [lindex $YV2 1]
R metal3 $GX1 [lindex $YV2 0] [expr {$CX + 1.0}] [lindex $YV2 1]
# vss met3 plates under the p bars, from the array's edges to the vss bars
R metal3 $GX1 [expr {$YTOP + 1.0}] $XL2 [lindex $YV2 0]
R metal3 $GX1 [lindex $YV1 1] $XL2 -1.0

# -----------------------------------------------------------------------------
# C_ant, right of the array
# -----------------------------------------------------------------------------
# Its top plate (met4) runs into the p1 bar, which is extended to it; its
# bottom plate (met3) into the top vss bar. Resize it with CANT_W and CANT_L.
box [um $CX] [um $CY] [um $CX] [um $CY]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cant w $CANT_W l $CANT_L
select clear
R metal4 $XL2 [lindex $YB1 0] [expr {$CX + 0.395 + 2.0}] [lindex $YB1 1]

# -----------------------------------------------------------------------------
# Gate drivers, left of the ring
# -----------------------------------------------------------------------------
# Each inverter: nfet below, pfet above in one nwell, gates joined by a met1
# link on the left, drains joined by a met2 link. Sources reach the vss rail
# (below) and the vdd rail (above) in met1.
set DX0 -24.0                                ;# block origin
set DY0 [expr {$YTOP / 2 - 7.5}]
set YN  [expr {$DY0 + 1.5}]                   ;# nfet diffusion bottom
set YP  [expr {$DY0 + 9.5}]                   ;# pfet diffusion bottom
set TA  [list [expr {$DY0 + 7.3}] [expr {$DY0 + 7.7}]]   ;# met3 track A: x1, gant
set TB  [list [expr {$DY0 + 8.2}] [expr {$DY0 + 8.6}]]   ;# met3 track B: x2, gref

# one device: type n or p, origin x0, diffusion from y0, finger width wf,
# fingers nf, gate heads on side (1 above, -1 below), sources in met1 out to
# the rail at y = rail; the drain strap (met2) is at the side of the gates. Returns {drain strap y1 y2, gate strap y1 y2}
proc fet {type x0 y0 wf nf side rail} {
    global GL SD P
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set xe [expr {$x0 + $nf * $P + $SD}]
    set y1 $y0; set y2 [expr {$y0 + $wf}]
    R $diff $x0 $y1 $xe $y2
    set ge [expr {$side > 0 ? $y2 : $y1}]
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x0 + $SD + $j * $P}]
        if {$side > 0} {
            R poly $xg [expr {$y1 - 0.13}] [expr {$xg + $GL}] [expr {$y2 + 0.10}]
        } else {
            R poly $xg [expr {$y1 - 0.10}] [expr {$xg + $GL}] [expr {$y2 + 0.13}]
        }
    }
    # poly bar over all fingers, contacts between fingers (or beside a lone one)
    set bx1 [expr {$x0 + $SD}]
    set bx2 [expr {$x0 + $nf * $P}]
    if {$nf == 1} {
        set bx1 [expr {$bx1 - 0.10}]; set bx2 [expr {$bx2 + 0.10}]
        set cxs [list [expr {$x0 + $SD + $GL / 2 - 0.085}]]
    } else {
        set cxs {}
        for {set k 1} {$k < $nf} {incr k} { lappend cxs [expr {$x0 + $k * $P + 0.06}] }
    }
    # a poly contact keeps 0.19 um from n diffusion, 0.235 um from p
    set dc [expr {$type eq "n" ? 0.19 : 0.235}]
    if {$side > 0} {
        set c1 [expr {$ge + $dc}]; set c2 [expr {$c1 + 0.17}]
        set py1 [expr {$ge + 0.10}]; set py2 [expr {$c2 + 0.05}]
    } else {
        set c2 [expr {$ge - $dc}]; set c1 [expr {$c2 - 0.17}]
        set py1 [expr {$c1 - 0.05}]; set py2 [expr {$ge - 0.10}]
    }
    set m1 [expr {$c1 - 0.04}]; set m2 [expr {$c2 + 0.04}]
    R poly $bx1 $py1 $bx2 $py2
    R locali [expr {[lindex $cxs 0] - 0.08}] $c1 [expr {[lindex $cxs end] + 0.25}] $c2
    foreach cx $cxs {
        R polycont $cx $c1 [expr {$cx + 0.17}] $c2
        R mcon     $cx $c1 [expr {$cx + 0.17}] $c2
    }
    R metal1 [expr {$x0 - 0.90}] $m1 [expr {[lindex $cxs end] + 0.23}] $m2
    # columns: even k sources (met1 out to the rail away from the gates),
    # odd k drains (via1 to the drain strap near the gates)
    if {$side > 0} {
        set dy1 [expr {$y2 - min(1.0, $wf / 2 - 0.1)}]; set dy2 [expr {$y2 - 0.10}]
    } else {
        set dy1 [expr {$y1 + 0.10}]; set dy2 [expr {$y1 + min(1.0, $wf / 2 - 0.1)}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $P}]
        sd_column $cont $x $y1 $y2
        if {$k % 2} {
            col_via1 $x [expr {$dy1 + 0.05}] [expr {$dy2 - 0.05}]
        } elseif {$side > 0} {
            R metal1 [expr {$x + 0.015}] $rail [expr {$x + 0.275}] [expr {$y1 + 0.1}]
        } else {
            R metal1 [expr {$x + 0.015}] [expr {$y2 - 0.1}] [expr {$x + 0.275}] $rail
        }
    }
    set dx2 [expr {$x0 + ($nf % 2 ? $nf : $nf - 1) * $P + 0.29}]
    R metal2 [expr {$x0 + $P}] [expr {$dy1 - 0.05}] $dx2 [expr {$dy2 + 0.05}]
    return [list [expr {$dy1 - 0.05}] [expr {$dy2 + 0.05}] $m1 $m2]
}

# a stacked via from met1 to met3 at x1..x2 over y1..y2
proc via13 {x1 y1 x2 y2} {
    R metal1 $x1 $y1 $x2 $y2
    R via1   [expr {$x1 + 0.02}] [expr {$y1 + 0.035}] [expr {$x2 - 0.02}] [expr {$y2 - 0.035}]
    R metal2 $x1 $y1 $x2 $y2
    R via2   [expr {$x1 + 0.03}] [expr {$y1 + 0.05}] [expr {$x2 - 0.03}] [expr {$y2 - 0.05}]
}

set x0 [expr {$DX0 + 1.2}]
set inv {}
foreach d $DRIVERS {
    lassign $d wn nn wp np
    set nres [fet n $x0 $YN $wn $nn 1 [expr {$DY0 + 0.4}]]
    set pres [fet p $x0 $YP $wp $np -1 [expr {$DY0 + 15.6}]]
    set width [expr {max($nn, $np) * $P + $SD}]
    # gate link, met1, on the left; drain link, met2, over the first drain
    set gx [expr {$x0 - 0.90}]
    R metal1 $gx [lindex $nres 2] [expr {$gx + 0.40}] [lindex $pres 3]
    set lx [expr {$x0 + $P}]
    R metal2 $lx [lindex $nres 0] [expr {$lx + 0.60}] [lindex $pres 1]
    lappend inv [list $x0 $gx $lx $width]
    set x0 [expr {$x0 + $width + 2.2}]
}
set DXE [expr {$x0 - 2.2 + 0.6}]             ;# right end of the devices

# wells, taps and rails
R nwell [expr {$DX0 + 0.0}] [expr {$YP - 0.7}] [expr {$DXE + 0.5}] [expr {$DY0 + 16.3}]
R psubdiff [expr {$DX0 + 0.3}] [expr {$DY0 + 0.15}] [expr {$DXE}] [expr {$DY0 + 0.65}]
R psubdiffcont [expr {$DX0 + 0.6}] [expr {$DY0 + 0.315}] [expr {$DXE - 0.3}] [expr {$DY0 + 0.485}]
R locali [expr {$DX0 + 0.4}] [expr {$DY0 + 0.315}] [expr {$DXE - 0.1}] [expr {$DY0 + 0.485}]
R mcon [expr {$DX0 + 0.6}] [expr {$DY0 + 0.315}] [expr {$DXE - 0.3}] [expr {$DY0 + 0.485}]
R metal1 [expr {$DX0 + 0.3}] [expr {$DY0 + 0.0}] [expr {$GX1 + $GW}] [expr {$DY0 + 0.8}]
R nsubdiff [expr {$DX0 + 0.3}] [expr {$DY0 + 15.35}] [expr {$DXE}] [expr {$DY0 + 15.85}]
R nsubdiffcont [expr {$DX0 + 0.6}] [expr {$DY0 + 15.515}] [expr {$DXE - 0.3}] [expr {$DY0 + 15.685}]
R locali [expr {$DX0 + 0.4}] [expr {$DY0 + 15.515}] [expr {$DXE - 0.1}] [expr {$DY0 + 15.685}]
R mcon [expr {$DX0 + 0.6}] [expr {$DY0 + 15.515}] [expr {$DXE - 0.3}] [expr {$DY0 + 15.685}]
R metal1 [expr {$DX0 + 0.3}] [expr {$DY0 + 15.2}] [expr {$DXE}] [expr {$DY0 + 16.0}]

# n-well guard on vdd between the drivers and the array
# M_ant's drains are pad-connected n+, and a negative pad excursion injects
# electrons into the substrate beside the driver pfets; this strip, joined to
# the drivers' well and tapped along its height, collects them. The kit's
# rules on this machine give only the 15 um tap distances (LU.2, LU.3), so
# the strip sits as close to the array ring as the well rules allow.
set NGX1 [expr {$DXE + 0.5}]
set NGX2 [expr {$NGX1 + 1.2}]
R nwell $NGX1 [expr {$DY0 - 1.0}] $NGX2 [expr {$DY0 + 16.3}]
R nsubdiff [expr {$NGX1 + 0.3}] [expr {$DY0 + 1.2}] [expr {$NGX2 - 0.3}] [expr {$DY0 + 15.85}]
set cx1 [expr {($NGX1 + $NGX2) / 2 - 0.085}]; set cx2 [expr {$cx1 + 0.17}]
R nsubdiffcont $cx1 [expr {$DY0 + 1.5}] $cx2 [expr {$DY0 + 15.55}]
R locali [expr {$cx1 - 0.0}] [expr {$DY0 + 1.4}] $cx2 [expr {$DY0 + 15.685}]
R mcon $cx1 [expr {$DY0 + 1.5}] $cx2 [expr {$DY0 + 15.55}]
R metal1 [expr {$cx1 - 0.06}] [expr {$DY0 + 1.3}] [expr {$cx2 + 0.06}] [expr {$DY0 + 16.0}]
R metal1 [expr {$DXE - 0.1}] [expr {$DY0 + 15.2}] [expr {$cx2 + 0.06}] [expr {$DY0 + 16.0}]

# met3 tracks: x1 and gant on A, x2 and gref on B
proc track {t x1 x2} { R metal3 $x1 [lindex $t 0] $x2 [lindex $t 1] }
proc link_via2 {lx t} { R via2 [expr {$lx + 0.03}] [expr {[lindex $t 0] + 0.03}] [expr {$lx + 0.57}] [expr {[lindex $t 1] - 0.03}] }
proc gate_via {gx t} { via13 $gx [expr {[lindex $t 0] - 0.0}] [expr {$gx + 0.40}] [lindex $t 1] }
lassign [lindex $inv 0] _ g1 l1
lassign [lindex $inv 1] _ g2 l2
lassign [lindex $inv 2] _ g3 l3
lassign [lindex $inv 3] _ g4 l4
# x1: inverter 1 drains to the gates of inverters 2 and 3
track $TA $l1 [expr {$g3 + 0.40}]
link_via2 $l1 $TA
gate_via $g2 $TA
gate_via $g3 $TA
# x2: inverter 2 drains to the gate of inverter 4
track $TB $l2 [expr {$g4 + 0.40}]
link_via2 $l2 $TB
gate_via $g4 $TB
# gant and gref out to the buses
track $TA $l3 [expr {$XGA + $BUSW}]
link_via2 $l3 $TA
R via2 [expr {$XGA + 0.05}] [expr {[lindex $TA 0] + 0.03}] [expr {$XGA + $BUSW - 0.05}] [expr {[lindex $TA 1] - 0.03}]
track $TB $l4 [expr {$XGR + $BUSW}]
link_via2 $l4 $TB
R via2 [expr {$XGR + 0.05}] [expr {[lindex $TB 0] + 0.03}] [expr {$XGR + $BUSW - 0.05}] [expr {[lindex $TB 1] - 0.03}]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
L p1    metal5 [expr {$XL2 / 2}] [expr {([lindex $YB1 0] + [lindex $YB1 1]) / 2}]
L p2    metal5 [expr {$XL2 / 2}] [expr {([lindex $YB2 0] + [lindex $YB2 1]) / 2}]
L vss   metal5 [expr {$XL2 / 2}] [expr {([lindex $YV2 0] + [lindex $YV2 1]) / 2}]
L vdd   metal1 [expr {$DX0 + 1.0}] [expr {$DY0 + 15.6}]
L dicke metal1 [expr {$g1 + 0.2}] [expr {$YN + 3.0}]

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------
drc_report dicke_sw
gds write dicke_sw.gds
quit -noprompt
