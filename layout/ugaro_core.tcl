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
    ref_trim   270 192.67 266.0
    noise_inj  0   129.0  73.25
    ext_sw     h   166.0  208.0
    esd_ext    h   272.0  -119.0
    mode_ctl   0   120.0  50.0
    lna_pair   180 395.0  261.87
    lna_casc   v   395.0  206.6
    out_buf    0   395.0  140.8
}

# core outline
set XW    0.0
set XE    492.0
set YS  -122.0
set YN    312.0

# bond pads: 60 um of top metal with a 54 um passivation opening
set PAD_X1  0.0
set PAD_Y1  252.0
set PAD_W   60.0
set PAD_OPEN 3.0
set PAD2_X1 276.0
set PAD2_Y1 -92.0

# axes of the mirrored lines: the p lines about the Dicke switch's, the
# LNA's pairs of lines about the pair's and the buffer's
set AXIS_IN 109.3
set AXIS_AMP 395.0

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
set PORTS {pad pad2 p2 g1 g2 ct src1 src2 d1 d2 o1 o2 outp outn vdd vss ibias dicke hot ext en trim0 trim1 trim2 trim3}
set CLASS {pad inout pad2 inout p2 inout outp output outn output vdd inout vss inout ibias input dicke input hot input ext input en input}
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
# Lines that carry signal, bias or zap current
# -----------------------------------------------------------------------------
# One row a rectangle: the line it belongs to, its layers, the direction of
# its current and its corners in um. Rows in x, y or - are drawn here; rows in
# X or Y lie inside a cell, from the line's landing to the cell's port label,
# and are only counted. python -m ugaro.wiring sums each line's resistance
# from this table, and the zap check loads it with the ESD bench's split.
set LINES {
    pad_esd   metal5        y    6.44  248.5   64.21  252.5
    pad_strap metal5        x   60.0   262.0   76.0   270.0
    p1_stub   metal5        y   76.0   261.81  94.4   266.0
    p1_stub   metal5        y   89.0   258.46  94.4   261.81
    p1_stub   metal4+metal5 Y   89.0   239.48  94.4   258.96
    p1_line   metal5        y   76.0   266.0   94.4   312.0
    p2_stub   metal5        y  124.2   261.81 142.6   266.0
    p2_stub   metal5        y  124.2   258.46 129.6   261.81
    p2_stub   metal4+metal5 Y  124.2   239.48 129.6   258.96
    p2_line   metal5        y  124.2   266.0  142.6   312.0
    p2_feed   metal5        x  142.6   262.0  153.5   270.0
    p2_feed   metal5        -  153.5   262.0  163.6   270.0
    p2_feed   via4          -  145.8   264.2  162.8   267.8
    p2_tap    metal4+metal5 Y  124.2   220.0  129.6   239.48
    p2_tap    metal5        y  124.2   208.6  129.6   220.5
    inj       metal5        y  124.2   197.3  129.6   208.6
    inj       via4          -  124.4   197.5  129.4   198.9
    inj       metal4        y  124.2   194.6  129.6   199.1
    inj       metal4        x  124.2   194.6  142.0   196.2
    inj       via3          -  140.5   194.75 141.35  196.05
    inj       metal3        -  140.4   194.65 141.45  196.2
    inj       via2          -  140.5   194.75 141.35  196.05
    inj       metal2        y  140.4   192.1  141.45  196.2
    inj       via1          -  140.5   192.2  141.35  193.5
    inj       metal1        -  140.35  191.75 141.5   193.7
    vss_sw    metal3+metal4+metal5 Y 82.4 227.95 87.4 239.48
    vss_sw    metal5        x    0.0   224.3   87.4   231.6
    vss_sw    metal5        y    0.0   216.09   7.75  224.3
    vss_ddn   via3          -    5.0   233.8   25.0   235.9
    vss_ddn   metal4        -    4.9   233.7   25.1   236.0
    vss_ddn   via4          -    5.2   234.0   24.8   235.7
    vss_ddn   metal5        y    5.0   231.6   25.0   236.0
    vss_ddn   metal5        x    0.0   224.3   15.0   231.6
    vss_ddn   metal5        y    0.0   216.09   7.75  224.3
    vdd_esd   metal5        y   50.35   16.5   56.35  187.26
    vdd_esd   metal5        Y   50.35  187.26  56.35  222.7
    vdd_esd   via4          -   50.55   16.7   56.15   19.8
    vdd_esd   metal4        -   50.45   16.6   56.25   19.9
    vdd_esd   via3          -   50.55   16.7   56.15   19.8
    vdd_esd   metal3        x    1.0    16.0   53.35   28.0
    pad2_esd  metal5        x  272.0  -111.56 276.0  -11.99
    px        metal5        y  285.0   -32.0  299.0   213.85
    px        metal5        x  169.0   201.61 299.0   213.85
    xp2       metal4        x  124.2   205.0  142.4   212.16
    xp2       metal4        -  142.0   210.56 142.9   212.16
    xp2       via4          -  124.6   205.4  129.2   211.76
    vss_x     metal5        x  136.2   218.59 142.7   220.19
    vss_esdx  metal5        y  239.7  -122.0  258.95  -45.7
    vss_esdx  via4          -  251.7  -115.2  254.0   -49.6
    vss_esdx  metal4        -  251.5  -115.4  254.2   -49.4
    vss_esdx  via3          -  251.8  -115.3  253.9   -49.5
    vdd_esdx  metal5        y  185.0   -14.53 240.0    20.0
}

# -----------------------------------------------------------------------------
# Bond pad
# -----------------------------------------------------------------------------
set PAD_X2 [expr {$PAD_X1 + $PAD_W}]
set PAD_Y2 [expr {$PAD_Y1 + $PAD_W}]
rect metal5 $PAD_X1 $PAD_Y1 $PAD_X2 $PAD_Y2
rect glass [expr {$PAD_X1 + $PAD_OPEN}] [expr {$PAD_Y1 + $PAD_OPEN}] \
           [expr {$PAD_X2 - $PAD_OPEN}] [expr {$PAD_Y2 - $PAD_OPEN}]
pin pad metal5 [expr {$PAD_X1 + $PAD_OPEN}] [expr {$PAD_Y1 + $PAD_OPEN}] \
               [expr {$PAD_X2 - $PAD_OPEN}] [expr {$PAD_Y2 - $PAD_OPEN}]

set PAD2_X2 [expr {$PAD2_X1 + $PAD_W}]
set PAD2_Y2 [expr {$PAD2_Y1 + $PAD_W}]
rect metal5 $PAD2_X1 $PAD2_Y1 $PAD2_X2 $PAD2_Y2
rect glass [expr {$PAD2_X1 + $PAD_OPEN}] [expr {$PAD2_Y1 + $PAD_OPEN}] \
           [expr {$PAD2_X2 - $PAD_OPEN}] [expr {$PAD2_Y2 - $PAD_OPEN}]
pin pad2 metal5 [expr {$PAD2_X1 + $PAD_OPEN}] [expr {$PAD2_Y1 + $PAD_OPEN}] \
                [expr {$PAD2_X2 - $PAD_OPEN}] [expr {$PAD2_Y2 - $PAD_OPEN}]

# -----------------------------------------------------------------------------
# Input lines
# -----------------------------------------------------------------------------
# The bridge meets the ESD cell's pad_down and pad_up combs on its north
# edge. Each p line leaves its bar at the bar's width and widens once it has
# cleared the vss bar beside it, p2 the mirror image of p1 about the switch
# axis, and the pad strap and p2 feed leave them at the same height. The
# injector branch leaves the p2 bar's south end and drops to met4 below the
# switch so that the vss and mode lines cross it; it lands on noise_inj's
# met1 head at x 140.3 to 141.6, y 191.7 to 193.8. The vss pin lies on the
# clamp's bar, through which the +1 A zap returns, and the corridor from the
# switch's vss bar to it runs between the ESD cell's vdd bar and its pad_up
# comb. D_dn's ring strap (met3 at x 3.5 to 26.9, y 233.6 to 236.1) meets
# the corridor from the north.
proc draw_lines {} {
    foreach {line layers dir x1 y1 x2 y2} $::LINES {
        if {$dir in {X Y}} continue
        foreach layer [split $layers +] { rect $layer $x1 $y1 $x2 $y2 }
    }
}
pin pad metal5 76.0 [expr {$YN - 2.0}] 94.4 $YN
pin p2  metal5 124.2 [expr {$YN - 2.0}] 142.6 $YN
set CLAMP_Y1 158.41
set CLAMP_Y2 216.09
rect metal5 0.0 [expr {$VSS_Y1 + 0.5}] 7.75 $CLAMP_Y2
rect via4 0.6 [expr {$VSS_Y1 + 0.7}] 7.15 [expr {$VSS_Y2 - 0.7}]
pin vss metal5 0.0 $CLAMP_Y1 1.75 $CLAMP_Y2

# switch's east vss bar to ref_trim's vss bar on met4, through via3
rect metal4 131.2 250.0 140.1 256.0
rect via3   138.65 250.2 139.85 255.8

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
# inputs on met2 at x 119, out to the west edge below the ESD cell; ext
# turns south furthest west and runs west highest, so that none cross
foreach {net y1 xturn yw} {dicke 54.35 115.6 30.6  en 55.05 114.6 32.0  hot 55.75 113.6 33.4  ext 56.45 112.6 34.8} {
    rect metal2 $xturn $y1 119.2 [expr {$y1 + 0.4}]
    rect metal2 $xturn $yw [expr {$xturn + 0.4}] [expr {$y1 + 0.4}]
    rect metal2 $XW $yw [expr {$xturn + 0.4}] [expr {$yw + 0.4}]
    pin $net metal2 $XW $yw [expr {$XW + 1.0}] [expr {$yw + 0.4}]
}

# rails: vdd on met3 to the strap, vss on met4 to its strap
# each stack lands on the rail's clear strip along the cell's edge
stack 1 3 120.2 62.2 124.0 62.8
rect metal3 117.0 62.14 124.06 62.86
rect metal3 117.0 [expr {$VDD_Y1 + 0.5}] 118.0 62.86
stack 1 4 124.2 50.3 127.6 50.7
rect metal4 124.1 [expr {$VSS_Y1 + 0.5}] 127.7 50.8

# drops at x 122.82 (dq), 128.42 (hq), 129.82 (enb), 131.22 (enq) and
# 136.82 (xq), from y 53.4 to 58.7; each fans out on met4 to a via4 of its own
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
# ext_sw: p2 from the injector branch, xq from the mode gates, its rails
# -----------------------------------------------------------------------------
# The cell is mirrored, so its p2 exit faces the branch and its px bar the
# px line from the east. The p2 strap (xp2) runs on met4 under the switch's
# vss line and meets the branch's met5 through a via4 array.

# xq on met4 from its drop, north on met5 east of noise_inj, whose bias
# core it must not cross since xq moves at every Dicke edge in the ext
# state, and west above it down to the cell's met2 track at its east edge
drop_via 136.82 213.0 214.18 53.6 54.9
rect metal5 212.79 53.39 214.39 199.1
rect metal5 174.1 197.5 214.39 199.1
stack 2 5 174.3 197.6 175.6 198.9
rect metal2 172.3 198.6 173.0 199.56
rect metal2 172.3 198.6 174.6 199.0

# vss: S_sh's met5 bar (vss_x) and the driver's met1 rail west onto the
# switch's vss line
rect metal1 135.0 201.5 142.9 202.3
stack 1 5 132.3 201.0 135.3 202.8

# vdd: a met2 line from ref_trim's vdd drop onto the cell's met1 rail, met
# past its east end
stack 2 5 302.6 195.25 306.5 196.55
rect metal2 172.6 195.56 302.7 196.16
rect metal1 172.3 195.56 174.0 196.16
foreach x {172.75 173.35} {
    rect via1 $x 195.73 [expr {$x + 0.26}] 195.99
}

# -----------------------------------------------------------------------------
# Second pad: bond pad, ESD cell and px line
# -----------------------------------------------------------------------------
# The ESD cell lies along the south edge, mirrored so that its combs face the
# bond pad on the east. Its clamp and D_dn's return bus reach a vss pin of
# their own on the south edge, where a -1 A zap at pad2 returns, and its vdd
# bar rises onto the vdd strap. The px line leaves the bond pad north,
# crosses the straps and runs west onto ext_sw's px bar.
rect metal5 180.41 $YS 258.95 -111.25
pin vss metal5 180.41 $YS 258.95 [expr {$YS + 2.0}]
vdd_drop 185.0 240.0

# -----------------------------------------------------------------------------
# ref_trim: vdd from its met1 bar, trim inputs north on met2
# -----------------------------------------------------------------------------
rect metal1 301.0 244.0 306.7 246.5
stack 1 5 303.4 244.2 306.5 246.3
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
# LNA lines
# -----------------------------------------------------------------------------
# The pair is turned over, so g1's bus runs along the north edge and takes
# the balun's end at its port, while g2's bus leaves at its west end; s1
# leaves east around g1's bus and s2 west around g2's, as mirror images about
# the pair's axis as the drain, tank and output lines are, but for s1's
# rise, drawn narrower so that both sources see the same resistance with
# their buses, whose connections to the fingers differ between the sides. d1 leaves its bus west and d2 east, each
# folding back under the pair onto its cascode port and on south to the
# mid-node coil. The tank lines run from the cascode's o ports over the
# buffer, whose o inputs they reach below its vdd bar, to the load tanks.
# irep leaves the buffer west and rises on met4 onto the cascode's plate;
# vdd reaches the buffer's bar from the east. The LNA column's vdd and vss
# lines end in pins of their own on the south edge, so that its supply
# currents do not cross the core to the pins at the clamp, and the
# cascodes' vss line, which holds the bias replica's ground, carries none of
# the buffer's sink current above the buffer's tap.
# The pair's buses are fed at their ends, not at the ports where the cell's
# own wiring figures start; the nodal solve of layout/lna_pair.tcl fed at
# each end, less that at the port, is the bus's part of its line: line, bus,
# and the end's x in the pair's own um.
set BUS_ENDS {
    g2        g2    69.785
    src1      s1   -41.625
    src2      s2    41.625
    d1        d1    37.195
    d2        d2   -37.195
}

append LINES {
    g2        metal5        y  325.215 304.4  328.2   312.0
    src1      metal5        x  436.0   280.0  466.4   307.4
    src1      metal5        y  466.4   280.0  478.3   312.0
    src2      metal5        x  323.6   280.0  354.0   302.8
    src2      metal5        y  304.0   280.0  323.6   312.0
    d1        metal5        x  347.0   225.54 358.3   228.54
    d1        metal5        y  347.0   215.9  355.0   228.54
    d1_casc   metal5        x  347.0   215.9  379.55  218.85
    d1_casc   metal5        -  379.55  215.9  394.0   218.85
    d1_casc   via4          -  366.0   216.1  393.0   218.6
    d1_coil   metal5        y  352.0   157.0  355.0   215.9
    d1_coil   metal5        y  347.0   -122.0  355.0   157.0
    d2        metal5        x  431.7   220.94 443.0   223.94
    d2        metal5        y  435.0   215.9  443.0   223.94
    d2_casc   metal5        x  410.45  215.9  443.0   218.85
    d2_casc   metal5        -  396.0   215.9  410.45  218.85
    d2_casc   via4          -  397.0   216.1  424.0   218.6
    d2_coil   metal5        y  435.0   157.0  438.0   215.9
    d2_coil   metal5        y  435.0   -122.0  443.0   157.0
    o1        metal5        y  384.0   146.0  387.6   204.0
    o1        via4          -  384.2   195.0  387.4   213.0
    o1        metal5        -  384.0   204.0  387.6   214.0
    o1        via4          -  384.2   146.2  387.4   151.8
    o1        metal4        -  383.9   146.0  391.72  152.0
    o1        via3          -  390.72  146.2  391.52  151.8
    o1_tank   metal5        y  384.0   123.4  387.6   204.0
    o1_tank   metal5        y  379.6   -122.0  387.6   123.4
    o2        metal5        y  402.4   146.0  406.0   204.0
    o2        via4          -  402.6   195.0  405.8   213.0
    o2        metal5        -  402.4   204.0  406.0   214.0
    o2        via4          -  402.6   146.2  405.8   151.8
    o2        metal4        -  398.28  146.0  406.1   152.0
    o2        via3          -  398.48  146.2  399.28  151.8
    o2_tank   metal5        y  402.4   123.4  406.0   204.0
    o2_tank   metal5        y  402.4   -122.0  410.4   123.4
    outp      via3          -  393.42  139.3  394.52  141.0
    outp      metal4        -  390.8   139.2  394.72  141.1
    outp      via4          -  391.11  139.5  392.29  140.68
    outp      metal5        y  390.9   -122.0  392.5   141.1
    outn      via3          -  395.48  139.3  396.58  141.0
    outn      metal4        -  395.28  139.2  399.2   141.1
    outn      via4          -  397.71  139.5  398.89  140.68
    outn      metal5        y  397.5   -122.0  399.1   141.1
    irep      metal2        x  374.6   130.2  382.4   132.2
    irep      via2          -  374.9   130.5  376.1   131.9
    irep      metal3        -  374.84  130.44 376.16  131.96
    irep      via3          -  374.9   130.5  376.1   131.9
    irep      metal4        -  374.8   130.4  376.2   132.0
    irep      metal4        y  374.5   130.4  375.9   190.0
    irep      metal4        x  374.5   188.6  386.0   190.0
    ibias     metal1        -  408.85  142.97 409.45  143.35
    ibias     via1          -  408.9   143.03 409.4   143.29
    ibias     metal2        -  408.84  142.97 409.46  143.37
    ibias     via2          -  408.9   143.02 409.4   143.32
    ibias     metal3        -  408.84  142.94 409.46  143.4
    ibias     via3          -  408.9   143.01 409.4   143.33
    ibias     metal4        -  408.5   142.5  409.8   143.8
    ibias     via4          -  408.56  142.56 409.74  143.74
    ibias     metal5        y  408.35  126.8  409.95  143.95
    ibias     metal5        x  408.35  126.8  415.6   128.4
    ibias     metal5        y  414.0   -122.0  415.6   128.4
    vdd_buf   metal5        y  418.0   -122.0  424.0   154.8
    vdd_buf   via4          -  418.2   153.2  423.8   154.5
    vdd_buf   metal4        x  413.0   152.8  424.0   154.8
    vss_amp   metal5        y  426.0   -122.0  433.4   138.6
    vss_casc  metal5        y  426.0   138.6  433.4   188.4
    vss_casc  metal4        -  426.1   159.8  429.6   188.2
    vss_casc  via4          -  426.3   160.0  429.4   188.0
    vss_buf   via4          -  426.3   136.9  429.4   140.4
    vss_buf   metal4        x  401.9   136.7  429.7   140.6
    vss_buf   via3          -  402.0   136.9  410.0   137.7
    vss_buf   metal3        -  401.9   136.8  410.1   137.8
    vss_buf   via2          -  402.0   136.9  410.0   137.7
    ct        metal1        -  485.3   174.9  489.2   176.8
    ct        via1          -  487.3   175.0  489.0   176.7
    ct        metal2        -  487.24  174.94 489.06  176.76
    ct        via2          -  487.3   175.0  489.0   176.7
    ct        metal3        -  487.24  174.94 489.06  176.76
    ct        via3          -  487.3   175.0  489.0   176.7
    ct        metal4        -  487.2   174.9  489.1   176.8
    ct        via4          -  487.3   175.0  489.0   176.7
    ct        metal5        y  487.1   174.8  489.2   312.0
}
draw_lines

# the LNA column's supply lines also meet the straps on their way
vdd_drop 418.0 424.0
vss_drop 426.0 433.4

# balun's secondary ends and centre tap, source coils, on the north edge
pin g1   metal5 393.0 [expr {$YN - 3.0}] 397.0 $YN
pin g2   metal5 325.215 [expr {$YN - 2.0}] 328.2 $YN
pin src1 metal5 466.4 [expr {$YN - 2.0}] 478.3 $YN
# src2's label stays clear of the trim pins' labels, which a box over the
# whole line end would give src2's class and use
pin src2 metal5 316.6 [expr {$YN - 2.0}] 323.6 $YN
pin ct   metal5 487.1 [expr {$YN - 2.0}] 489.2 $YN

# mid-node coil, load tanks, outputs and the reference current, on the
# south edge
foreach {net x1 x2} {d1 347.0 355.0  d2 435.0 443.0  o1 379.6 387.6  o2 402.4 410.4
                     outp 390.9 392.5  outn 397.5 399.1  ibias 414.0 415.6
                     vdd 418.0 424.0  vss 426.0 433.4} {
    pin $net metal5 $x1 $YS $x2 [expr {$YS + 2.0}]
}

# names of the lines between cells, for the extraction of the top level
name dq   metal5 108.5 150.0 110.1 151.6
name hq   metal5 125.29 80.0 126.89 81.6
name enq  metal5 133.29 80.0 134.89 81.6
name enb  metal5 129.39 80.0 130.99 81.6
name xq   metal5 212.79 120.0 214.39 121.6
name irep metal4 374.5 160.0 375.9 161.4

# pair's vss ring, through a stack on its west side (east once turned), out
# west on met5 and down to the vss strap
stack 1 5 355.7 261.17 356.9 262.57
rect metal5 317.0 260.6 357.1 262.2
rect metal5 317.0 [expr {$VSS_Y1 + 0.5}] 318.6 262.2
vss_drop 317.0 318.6

# buffer enable inputs: en at its east edge, enb at its west edge
rect metal2 413.3 135.3 416.3 135.9
rect via2 415.55 135.35 416.05 135.85
rect metal3 415.5 64.0 416.1 135.95
rect metal2 373.3 149.0 376.7 149.6
rect via2 373.55 149.05 374.05 149.55
rect metal3 373.5 66.0 374.1 149.65

# -----------------------------------------------------------------------------
# Check and write the layout and its abstract
# -----------------------------------------------------------------------------
drc_report ugaro_core
gds write ugaro_core.gds
lef write ugaro_core.lef -hide
quit -noprompt
