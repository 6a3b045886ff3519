# =============================================================================
# ugaro_core.tcl    Assembled core: cells, bond pad and lines
# =============================================================================
# The input column sits west (bond pad, ESD, Dicke switch, trim, injector and
# mode gates) and the LNA column east (pair, cascodes, buffer). The balun and
# source coils connect on the north edge, the mid-node coil and the load
# tanks on the south edge, so the p1 and p2 lines and every differential
# pair of lines run as mirror images about their axes.
source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Cell placements: name, Magic orientation, origin in um
# -----------------------------------------------------------------------------
set PLACE {
    esd_pad    90  0.0    250.0
    dicke_sw   270 122.0  220.0
    ref_trim   270 191.67 266.0
    noise_inj  0   129.0  73.25
    mode_ctl   0   120.0  50.0
    lna_pair   180 395.0  261.87
    lna_casc   v   395.0  206.6
    out_buf    0   395.0  140.8
}

# core outline
set XW    0.0
set XE    492.0
set YS    0.0
set YN    312.0

# bond pad: 60 um of top metal with a 54 um passivation opening
set PAD_X1  0.0
set PAD_Y1  252.0
set PAD_W   60.0
set PAD_OPEN 3.0

# p1 and p2 lines from the switch bars to the balun's primary ends
set AXIS_IN 109.3                           ;# Dicke switch axis
set BAR_X1  89.0                            ;# p1 bar, mirrored for p2
set BAR_X2  94.4
set BAR_END 258.96
set LINE_W  10.0                            ;# above the vss bars
set LINE_Y0 261.81                          ;# vss bar end + met5 space

# pad strap and p2 feed, mirrored about the switch axis
set FEED_Y1 262.0
set FEED_Y2 270.0

# supply straps along the south edge: vss on met4, vdd on met3
set VSS_Y1  2.0
set VSS_Y2  14.0
set VDD_Y1  16.0
set VDD_Y2  28.0

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------
set METALS {metal1 metal2 metal3 metal4 metal5}
set VIAS   {via1 via2 via3 via4}

# vias from metal index lo to hi over one box, each metal grown by its margin
proc stack {lo hi x1 y1 x2 y2} {
    set grow {0.06 0.06 0.06 0.1 0.2}
    for {set m $lo} {$m <= $hi} {incr m} {
        set g [lindex $grow [expr {$m - 1}]]
        rect [lindex $::METALS [expr {$m - 1}]] [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        if {$m < $hi} { rect [lindex $::VIAS [expr {$m - 1}]] $x1 $y1 $x2 $y2 }
    }
}

# a labelled pin of the core, numbered as in spice/ugaro_core.spice
set PORTS {pad p2 g1 g2 ct src1 src2 d1 d2 o1 o2 outp outn vdd vss ibias dicke hot en trim0 trim1 trim2 trim3}
set CLASS {pad inout p2 inout outp output outn output vdd inout vss inout ibias input dicke input hot input en input}
proc pin {name layer x1 y1 x2 y2} {
    port $name $layer $x1 $y1 $x2 $y2
    magic::port make [expr {[lsearch $::PORTS $name] + 1}]
    magic::port class [expr {[dict exists $::CLASS $name] ? [dict get $::CLASS $name] : ([string match trim* $name] ? "input" : "inout")}]
    magic::port use [expr {$name eq "vdd" ? "power" : ($name eq "vss" ? "ground" : "signal")}]
}

# a net name for the extraction, not a pin
proc name {text layer x1 y1 x2 y2} {
    port $text $layer $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
foreach {cell orient x y} $PLACE {
    gds read [file join [pwd] $cell.gds]
}
load ugaro_core
box 0 0 0 0
foreach {cell orient x y} $PLACE {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify x$cell
}
select clear

# -----------------------------------------------------------------------------
# Bond pad and its bridge to the ESD cell's pad ports
# -----------------------------------------------------------------------------
set PAD_X2 [expr {$PAD_X1 + $PAD_W}]
set PAD_Y2 [expr {$PAD_Y1 + $PAD_W}]
rect metal5 $PAD_X1 $PAD_Y1 $PAD_X2 $PAD_Y2
rect glass [expr {$PAD_X1 + $PAD_OPEN}] [expr {$PAD_Y1 + $PAD_OPEN}] \
           [expr {$PAD_X2 - $PAD_OPEN}] [expr {$PAD_Y2 - $PAD_OPEN}]
pin pad metal5 [expr {$PAD_X1 + $PAD_OPEN}] [expr {$PAD_Y1 + $PAD_OPEN}] \
               [expr {$PAD_X2 - $PAD_OPEN}] [expr {$PAD_Y2 - $PAD_OPEN}]

# pad_down and pad_up combs end on the ESD cell's north edge at y 250
set BRIDGE_X1 6.44
set BRIDGE_X2 64.21
rect metal5 $BRIDGE_X1 248.5 $BRIDGE_X2 [expr {$PAD_Y1 + 0.5}]

# -----------------------------------------------------------------------------
# p1 and p2 lines, pad strap and p2 feed
# -----------------------------------------------------------------------------
# Each line leaves its bar at the bar's width and widens once it has
# cleared the vss bar beside it. p2 is the mirror image of p1.
proc mirror {x} { return [expr {2.0 * $::AXIS_IN - $x}] }
foreach side {p1 p2} {
    if {$side eq "p1"} {
        set bx1 $BAR_X1; set bx2 $BAR_X2
        set lx1 [expr {$BAR_X2 - $LINE_W}]; set lx2 $BAR_X2
    } else {
        set bx1 [mirror $BAR_X2]; set bx2 [mirror $BAR_X1]
        set lx1 [mirror $BAR_X2]; set lx2 [expr {[mirror $BAR_X2] + $LINE_W}]
    }
    rect metal5 $bx1 [expr {$BAR_END - 0.5}] $bx2 $LINE_Y0
    rect metal5 $lx1 $LINE_Y0 $lx2 $YN
    set line_x($side) [list $lx1 $lx2]
}
pin pad metal5 [lindex $line_x(p1) 0] [expr {$YN - 2.0}] [lindex $line_x(p1) 1] $YN
pin p2  metal5 [lindex $line_x(p2) 0] [expr {$YN - 2.0}] [lindex $line_x(p2) 1] $YN

# pad strap west to the bond pad, p2 feed east over ref_trim's p2 strip
rect metal5 $PAD_X2 $FEED_Y1 [lindex $line_x(p1) 0] $FEED_Y2
set FEED_X2 163.0
rect metal5 [lindex $line_x(p2) 1] $FEED_Y1 $FEED_X2 $FEED_Y2
rect via4 145.0 264.2 162.0 267.8

# -----------------------------------------------------------------------------
# Injector branch from the p2 bar's south end
# -----------------------------------------------------------------------------
# It drops to met4 below the switch so that the vss and mode lines cross it.
set INJ_X1 [mirror $BAR_X2]
set INJ_X2 [mirror $BAR_X1]
rect metal5 $INJ_X1 197.3 $INJ_X2 220.5
rect via4   [expr {$INJ_X1 + 0.2}] 197.5 [expr {$INJ_X2 - 0.2}] 198.9
rect metal4 $INJ_X1 194.6 $INJ_X2 199.1
rect metal4 $INJ_X1 194.6 142.0 196.2
# inj lands on the cell's met1 head at x 140.3 to 141.6, y 191.7 to 193.8
rect metal1 140.35 191.75 141.5 193.7
rect via1   140.5 192.2 141.35 193.5
rect metal2 140.4 192.1 141.45 196.2
rect via2   140.5 194.75 141.35 196.05
rect metal3 140.4 194.65 141.45 196.2
rect via3   140.5 194.75 141.35 196.05

# -----------------------------------------------------------------------------
# vss: pin at the clamp, corridor to the switch and the ESD cell's D_dn ring
# -----------------------------------------------------------------------------
# The +1 A zap returns through the clamp's bar, so the vss pin lies on it at
# the west edge. The corridor to the switch's vss bar runs between the ESD
# cell's vdd bar and its pad_up comb, and carries M_ant's share of -1 A.
set CLAMP_Y1 158.41
set CLAMP_Y2 216.09
set COR_Y1   224.3
set COR_Y2   231.6
rect metal5 0.0 [expr {$VSS_Y1 + 0.5}] 7.75 $CLAMP_Y2
pin vss metal5 0.0 $CLAMP_Y1 1.75 $CLAMP_Y2
rect metal5 0.0 $CLAMP_Y2 7.75 $COR_Y2
rect metal5 0.0 $COR_Y1 87.4 $COR_Y2
rect via4 0.6 [expr {$VSS_Y1 + 0.7}] 7.15 [expr {$VSS_Y2 - 0.7}]
# D_dn ring: met2 at x 3.85 to 26.55, clear of pad_down's comb below y 238.9
# the ring's met3 strap runs at x 3.5 to 26.9, y 233.6 to 236.1
rect via3   5.0 233.8 25.0 235.9
rect metal4 4.9 233.7 25.1 236.0
rect via4   5.2 234.0 24.8 235.7
rect metal5 5.0 $COR_Y2 25.0 236.0

# switch's east vss bar to ref_trim's vss bar on met4, through via3
rect metal4 131.2 250.0 140.8 256.0
rect via3   139.45 250.2 140.65 255.8

# -----------------------------------------------------------------------------
# Supply straps along the south edge
# -----------------------------------------------------------------------------
rect metal4 $XW $VSS_Y1 $XE $VSS_Y2
rect metal3 $XW $VDD_Y1 $XE $VDD_Y2
pin vdd metal3 $XW $VDD_Y1 [expr {$XW + 2.0}] $VDD_Y2

# a met5 drop onto the vdd strap at x1 to x2
proc vdd_drop {x1 x2} {
    rect metal5 $x1 [expr {$::VDD_Y1 + 0.5}] $x2 [expr {$::VDD_Y1 + 4.0}]
    stack 3 5 [expr {$x1 + 0.2}] [expr {$::VDD_Y1 + 0.7}] [expr {$x2 - 0.2}] [expr {$::VDD_Y1 + 3.8}]
}
# a met5 drop onto the vss strap
proc vss_drop {x1 x2} {
    rect metal5 $x1 [expr {$::VSS_Y1 + 0.5}] $x2 [expr {$::VSS_Y2 - 0.5}]
    rect via4 [expr {$x1 + 0.2}] [expr {$::VSS_Y1 + 0.7}] [expr {$x2 - 0.2}] [expr {$::VSS_Y2 - 0.7}]
}

# ESD cell's vdd bar down to the strap
rect metal5 50.35 [expr {$VDD_Y1 + 0.5}] 56.35 $CLAMP_Y1
vdd_drop 50.35 56.35

# -----------------------------------------------------------------------------
# Switch drivers: dicke and vdd leave the cell's south edge on met1
# -----------------------------------------------------------------------------
rect metal1 108.0 194.6 112.5 196.9
stack 1 5 108.4 194.8 112.1 196.0
rect metal1 99.5 194.6 104.5 196.9
stack 1 5 99.9 194.8 104.1 196.0

# driver vdd down to the strap, picking up noise_inj's vdd plate on the way
rect metal5 100.0 [expr {$VDD_Y1 + 0.5}] 104.0 196.2
vdd_drop 100.0 104.0

# noise_inj's nw ring to its own vdd ring, on met2
rect metal2 133.55 178.4 136.45 179.1
rect via1 133.65 178.45 134.0 179.05
rect via1 135.95 178.45 136.3 179.05

# -----------------------------------------------------------------------------
# Mode gates: inputs to the south edge, outputs to the switch and injector
# -----------------------------------------------------------------------------
# inputs on met2 at x 119; hot turns south furthest west so that none cross
foreach {net y1 xturn} {dicke 54.35 115.6  en 55.05 114.6  hot 55.75 113.6} {
    rect metal2 $xturn $y1 119.2 [expr {$y1 + 0.4}]
    rect metal2 $xturn $YS [expr {$xturn + 0.4}] [expr {$y1 + 0.4}]
    pin $net metal2 $xturn $YS [expr {$xturn + 0.4}] [expr {$YS + 1.0}]
}

# rails: vdd on met3 to the strap, vss on met4 to its strap
# each stack lands on the rail's clear strip along the cell's edge
stack 1 3 120.2 61.5 124.0 62.1
rect metal3 117.0 61.44 124.06 62.16
rect metal3 117.0 [expr {$VDD_Y1 + 0.5}] 118.0 62.16
stack 1 4 124.2 50.3 127.6 50.7
rect metal4 124.1 [expr {$VSS_Y1 + 0.5}] 127.7 50.8

# drops at x 122.82 (dq), 128.42 (hq), 129.82 (enb), 131.22 (enq), from y
# 53.4 to 58; each fans out on met4 to a via4 of its own
proc drop_via {xd x1 x2 y1 y2} {
    rect via3   [expr {$xd + 0.04}] [expr {$y1 + 0.1}] [expr {$xd + 0.36}] [expr {$y2 - 0.1}]
    rect metal4 [expr {min($xd, $x1) - 0.1}] $y1 [expr {max($xd + 0.4, $x2) + 0.1}] $y2
    rect via4   $x1 $y1 $x2 [expr {$y1 + 1.18}]
    rect metal5 [expr {$x1 - 0.21}] [expr {$y1 - 0.21}] [expr {$x2 + 0.21}] [expr {$y1 + 1.39}]
}
drop_via 122.82 122.3 123.48 53.6 54.9
drop_via 128.42 125.5 126.68 53.6 54.9
drop_via 129.82 129.6 130.78 56.6 57.9
drop_via 131.22 133.5 134.68 53.6 54.9

# dq north over noise_inj and west to the driver input
rect metal5 122.09 53.4 123.69 101.6
rect metal5 108.5 100.0 123.69 101.6
rect metal5 108.5 100.0 110.1 196.2

# noise_inj's vdd: its met4 strip at y 95.3 to 96.3, grown for a via4
rect metal4 117.2 95.34 120.0 97.7
rect via4   117.6 96.2 119.6 97.5
rect metal5 104.0 96.0 119.8 97.7

# a spine of noise_inj, reached through via3 and a via4 pad at y
proc spine_via {xs y} {
    rect via3   [expr {$xs + 0.12}] [expr {$y + 0.1}] [expr {$xs + 0.48}] [expr {$y + 1.1}]
    rect metal4 [expr {$xs - 0.3}] $y [expr {$xs + 0.9}] [expr {$y + 1.2}]
    rect via4   [expr {$xs - 0.29}] [expr {$y + 0.01}] [expr {$xs + 0.89}] [expr {$y + 1.19}]
    rect metal5 [expr {$xs - 0.5}] [expr {$y - 0.2}] [expr {$xs + 1.1}] [expr {$y + 1.4}]
}
# hq straight north onto its spine at x 125.7
rect metal5 125.29 53.4 126.89 105.4
spine_via 125.7 104.0
# enb north, then west onto its spine at x 123.0
rect metal5 129.39 56.4 130.99 115.6
rect metal5 122.5 114.0 130.99 115.6
spine_via 123.0 114.2
# enq north, then west onto the en piece at x 123.9, y 138.05 to 138.85
rect metal5 133.29 53.4 134.89 139.3
rect metal5 123.4 137.7 134.89 139.3
rect via3   124.02 138.2 124.38 138.7
rect metal4 123.6 137.85 124.8 139.05
rect via4   123.61 137.86 124.79 139.04

# noise_inj's vss spine (x 124.8, top 166.0) east to the switch's vss bar
spine_via 124.8 162.0
rect metal5 124.3 161.8 136.2 163.4
rect metal5 131.2 161.8 136.2 216.0

# enq and enb on met3 to the buffer, below noise_inj
rect metal3 131.22 57.9 131.62 64.6
rect metal3 131.22 64.0 416.1 64.6
rect metal3 129.82 57.9 130.22 66.6
rect metal3 129.82 66.0 374.1 66.6

# -----------------------------------------------------------------------------
# ref_trim: vdd from its met1 bar, trim inputs north on met2
# -----------------------------------------------------------------------------
rect metal1 300.5 244.0 306.7 246.5
stack 1 5 302.6 244.2 306.5 246.3
rect metal5 302.4 [expr {$VDD_Y1 + 0.5}] 306.7 246.5
vdd_drop 302.4 306.7

# each input leaves the cell's east edge and turns north; the upper bits
# turn first, so that no line crosses another
foreach {net y1 xturn} {trim0 283.73 309.0  trim1 267.73 311.0  trim2 251.29 313.0  trim3 236.23 315.0} {
    rect metal2 301.5 $y1 [expr {$xturn + 0.6}] [expr {$y1 + 1.0}]
    rect metal2 $xturn $y1 [expr {$xturn + 0.6}] $YN
    pin $net metal2 $xturn [expr {$YN - 1.0}] [expr {$xturn + 0.6}] $YN
}

# -----------------------------------------------------------------------------
# Pair: gate and source buses to the balun and source coils on the north edge
# -----------------------------------------------------------------------------
# The pair is turned over, so g1's bus runs along the north edge and s1
# leaves east around it; g2 and s2 mirror them about the pair's axis.
set AXIS_AMP 395.0
proc amirror {x} { return [expr {2.0 * $::AXIS_AMP - $x}] }
pin g1 metal5 461.8 [expr {$YN - 3.0}] 464.785 $YN
rect metal5 325.215 304.4 328.2 $YN
pin g2 metal5 325.215 [expr {$YN - 2.0}] 328.2 $YN
rect metal5 436.0 295.2 473.6 298.2
rect metal5 470.6 295.2 473.6 $YN
pin src1 metal5 470.6 [expr {$YN - 2.0}] 473.6 $YN
rect metal5 [amirror 473.6] 299.8 354.0 302.8
rect metal5 [amirror 473.6] 299.8 [amirror 470.6] $YN
pin src2 metal5 [amirror 473.6] [expr {$YN - 2.0}] [amirror 470.6] $YN

# pair's vss ring, through a stack on its west side (east once turned), out
# west on met5 and down to the vss strap
stack 1 5 355.7 261.17 356.9 262.57
rect metal5 317.0 260.6 357.1 262.2
rect metal5 317.0 [expr {$VSS_Y1 + 0.5}] 318.6 262.2
vss_drop 317.0 318.6

# -----------------------------------------------------------------------------
# Pair drains to the cascodes, and on to the mid-node coil on the south edge
# -----------------------------------------------------------------------------
# d1 leaves its bus west and d2 east, each folds back under the pair onto
# its cascode port
rect metal5 350.0 225.54 358.3 228.54
rect metal5 350.0 $YS 355.0 228.54
rect metal5 350.0 215.9 394.0 218.85
rect via4 366.0 216.1 393.0 218.6
rect metal5 [amirror 358.3] 220.94 [amirror 350.0] 223.94
rect metal5 [amirror 355.0] $YS [amirror 350.0] 223.94
rect metal5 [amirror 394.0] 215.9 [amirror 350.0] 218.85
rect via4 [amirror 393.0] 216.1 [amirror 366.0] 218.6
pin d1 metal5 350.0 $YS 355.0 [expr {$YS + 2.0}]
pin d2 metal5 [amirror 355.0] $YS [amirror 350.0] [expr {$YS + 2.0}]

# -----------------------------------------------------------------------------
# Tank nodes: cascode o ports, buffer inputs and the load tanks
# -----------------------------------------------------------------------------
# The buffer's o1 line lands on met3 below its vdd bar and fans out west on
# met4 to its own via4, clear of the output lines.
foreach side {1 2} {
    if {$side == 1} {
        set xo 390.62; set lx1 384.0; set lx2 387.6
    } else {
        set xo 398.38; set lx1 [amirror 387.6]; set lx2 [amirror 384.0]
    }
    rect via3 [expr {$xo + 0.1}] 146.2 [expr {$xo + 0.9}] 151.8
    rect metal4 [expr {min($xo, $lx1) - 0.1}] 146.0 [expr {max($xo + 1.0, $lx2) + 0.1}] 152.0
    rect via4 [expr {$lx1 + 0.2}] 146.2 [expr {$lx2 - 0.2}] 151.8
    rect metal5 $lx1 $YS $lx2 214.0
    rect via4 [expr {$lx1 + 0.2}] 195.0 [expr {$lx2 - 0.2}] 213.0
    pin o$side metal5 $lx1 $YS $lx2 [expr {$YS + 2.0}]
}

# outputs: met3 of the buffer up to met4 pads and met5 lines to the south edge
foreach {net xo lx1 lx2} {outp 393.32 390.9 392.5  outn 395.38 397.5 399.1} {
    rect via3 [expr {$xo + 0.1}] 139.3 [expr {$xo + 1.2}] 141.0
    rect metal4 [expr {min($xo, $lx1) - 0.1}] 139.2 [expr {max($xo + 1.3, $lx2) + 0.1}] 141.1
    rect via4 [expr {$lx1 + 0.21}] 139.5 [expr {$lx2 - 0.21}] 140.68
    rect metal5 $lx1 $YS $lx2 141.1
    pin $net metal5 $lx1 $YS $lx2 [expr {$YS + 2.0}]
}

# ibias: the buffer's met1 gate bar at its east end, up to met5 and south
rect metal1 408.85 142.97 409.45 143.35
rect via1   408.9 143.03 409.4 143.29
rect metal2 408.84 142.97 409.46 143.37
rect via2   408.9 143.02 409.4 143.32
rect metal3 408.84 142.94 409.46 143.4
rect via3   408.9 143.01 409.4 143.33
rect metal4 408.5 142.5 409.8 143.8
rect via4 408.56 142.56 409.74 143.74
rect metal5 408.35 $YS 409.95 143.95
pin ibias metal5 408.35 $YS 409.95 [expr {$YS + 2.0}]

# irep: the buffer's met2 bar west out of the cell, then north on met4 onto
# the cascode's irep plate
rect metal2 374.6 130.2 382.4 132.2
stack 2 4 374.9 130.5 376.1 131.9
rect metal4 374.5 130.4 375.9 190.0
rect metal4 374.5 188.6 386.0 190.0

# buffer enable inputs: en at its east edge, enb at its west edge
rect metal2 413.3 135.3 416.3 135.9
rect via2 415.55 135.35 416.05 135.85
rect metal3 415.5 64.0 416.1 135.95
rect metal2 373.3 149.0 376.7 149.6
rect via2 373.55 149.05 374.05 149.55
rect metal3 373.5 66.0 374.1 149.65

# buffer vdd from the east on met5, vss on met4 to the cascode's vss line
rect metal4 413.0 152.8 421.2 154.8
rect via4 418.2 153.2 421.0 154.5
rect metal5 418.0 [expr {$VDD_Y1 + 0.5}] 421.2 154.8
vdd_drop 418.0 421.2
rect via2 402.0 136.9 410.0 137.7
rect metal3 401.9 136.8 410.1 137.8
rect via3 402.0 136.9 410.0 137.7
rect metal4 401.9 136.7 429.7 138.6

# cascode vss plate east of the tank MIMs, down to the strap
rect metal4 426.1 159.8 429.6 188.2
rect via4 426.3 160.0 429.4 188.0
rect metal5 426.0 [expr {$VSS_Y1 + 0.5}] 429.72 188.4
vss_drop 426.0 429.72
rect via4 426.3 136.9 429.4 138.4

# cascode ct: met1 head at its east end, out east and north to the edge
rect metal1 485.3 174.9 489.2 176.8
stack 1 5 487.3 175.0 489.0 176.7
rect metal5 487.1 174.8 489.2 $YN
pin ct metal5 487.1 [expr {$YN - 2.0}] 489.2 $YN

# -----------------------------------------------------------------------------
# Check and write the layout and its abstract
# -----------------------------------------------------------------------------
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes]) at [lrange [lindex $boxes 0] 0 3]"
}
gds write ugaro_core.gds
lef write ugaro_core.lef -hide
quit -noprompt
