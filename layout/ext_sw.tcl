# =============================================================================
# ext_sw.tcl    External reference switch S_x, shunt S_sh and driver
# =============================================================================
# S_x is a row of nf = 2 pairs in a p+ guard ring, p2 on the middle stripe
# of each and px on the outer two, so that p2 holds half as many stripes as
# px and every px stripe serves one finger. The gap between two pairs is
# filled with px diffusion and a third licon column, and a column of li,
# mcons and met1 over it carries px's current a pitch away from the p2
# stripes. A met2 to met4 band across the top of the row straps the p2
# stripes and runs east on met4 to the p2 port; the px columns stop in met1
# below it and drop on met2 over the lower gate bar to the px bus, which
# runs west to the px bar. The gate pads alternate between the ends of the
# fingers, so a met1 bar runs along each end and the two meet west of the
# row. The inverters sit under the ring at its east end, nfets next to its
# south side (their vss) and pfets below them over the vdd rail, and the
# last drain climbs on met2 to the lower gate bar, east of the px bus.
#
# S_sh sits north of S_x in a ring of its own that shares S_x's north side.
# Its pairs have px on the middle stripes and vss on the columns; a met2 to
# met4 band across the foot of the row straps the px stripes and runs west
# into the px bar, which is carried north to meet it, and the vss columns
# drop north over the upper gate bar to a vss bus along the cell's top. The
# bus ends in a met5 bar at the east edge for the core's vss. xb, the first
# inverter's output, leaves the driver on met3, climbs east of S_x's ring
# on met2 and lands on S_sh's gate link at the east end of its row.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# S_x: pairs of fingers and finger width; a width near 0.2 um above a
# multiple of 0.34 um keeps a stripe's licon count away from a step
set pairs   12
set wf      4.26

# the p2 band (met2 to met4) inside the row and its met4 exit, the px bus
# (met2 to met4) below the row, and the via1 at the lower end of each px
# column
set p2_band 1.35
set p2_exit 1.6
set px_bus  4.0
set rise    2.20

# S_sh: pairs, finger width, the px band (met2 to met4) across the foot of
# its row, the vss bus (met2 to met4) above it, the met1 of its px stripes
# and vss columns, the li of its px stripes, and the met5 bar on the bus's
# east end
set sh_pairs 9
set sh_wf   2.56
set sh_band 1.20
set sh_bus  1.60
set sh_m1   0.60
set sh_li   0.30
set vss_bar 9.60

# inverters from xq to S_x's gate, west to east: {nfet name W L, pfet
# name W L}, nf 1
set inverters {
    {N1 1.0 0.15 P1 2.0 0.15}
    {N2 0.42 0.5 P2 1.0 0.15}
}

# px bar (met4 and met5), the p2 port at the end of its exit (met4), and
# their gap to the guard ring
set bar_w   3.4
set pin_w   1.6
set bar_gap 0.3

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set lg      0.15    ;# gate length (the pair offsets below hold for 0.15 only)
set mid     0.28    ;# middle stripe, its licons at the 0.055 um minimum from both gates
set gap     0.40    ;# between two pairs, filled with column diffusion and licons
set col_w   0.40    ;# met1 of a px column
set gbar    0.23    ;# met1 gate bar height, from 0.16 um off the diffusion (the pads')
set bus_gap 0.80    ;# lower gate bar to the px bus
set riser   0.40    ;# met2 drop of a px column
set link_x  1.00    ;# gate link, west of the diffusion by this much
set link_w  0.50
set ring_w  0.60    ;# guard ring
set ring_in 0.60    ;# gate metal to the ring
set ring_e  2.00    ;# east diffusion edge to the ring, past gx's landing and up to the p2 port's place
set gate_x  0.90    ;# gx rises this far east of the diffusion, over the last drain
set col_gap 2.00    ;# inverter columns (gate centres) apart
set tap_gap 0.45    ;# ring to the nfets' diffusion
set track_h 0.40    ;# met2 track in the driver's channel
set rail_h  0.60    ;# vdd rail
set xb_w    0.30    ;# xb's met2 riser and its met2 line to S_sh

if {$lg != 0.15} { error "the pair offsets are drawn for L = 0.15 only" }
if {$rise + $p2_band + 0.4 > $wf} { error "the px vias reach the p2 band" }
if {$sh_band + 0.6 > $sh_wf} { error "S_sh's vss vias reach its px band" }

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]


# an nf = 1 gencell of length l with its gate centred on cx; its stripes
# lie l / 2 + 0.145 um either side. nfets get the gate pad at the bottom
# with the diffusion from y, pfets at the top with the diffusion up to y,
# so that both pads face the channel between the rows.
proc fet {type name cx y w l} {
    if {$type eq "nfet"} {
        set x [expr {$cx - 0.29 - $l / 2.0}]
        set y0 [expr {$y - 0.44}]
        set pads {topc 0 botc 1}
    } else {
        set x [expr {$cx - 0.47 - $l / 2.0}]
        set y0 [expr {$y - $w - 0.31}]
        set pads {topc 1 botc 0}
    }
    box values [sn $x]um [sn $y0]um [sn $x]um [sn $y0]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 {*}$pads
    select clear
}

# One nf = 2 pair of fingers of width w from (x0, y0), as the kit's gencell
# draws it but for a middle stripe of width mid: outer stripes with li and
# licons, the middle one with li of width liw, licons, mcons and met1 of
# width m1w, and the first gate's pad below the diffusion, the second's
# above. The pads sit 0.02 um further out than the gencell's, which keeps
# 0.21 um of poly to the other gate.
proc pair {x0 y0 w liw m1w} {
    set mid $::mid
    set g1 [expr {$x0 + 0.31}]
    set g2 [expr {$x0 + 0.46 + $mid}]
    set y1 [expr {$y0 + $w}]
    rect ndiff $x0 $y0 [expr {$x0 + 0.92 + $mid}] $y1
    rect poly $g1 [expr {$y0 - 0.11}] [expr {$g1 + 0.15}] [expr {$y1 + 0.13}]
    rect poly $g2 [expr {$y0 - 0.13}] [expr {$g2 + 0.15}] [expr {$y1 + 0.11}]
    foreach {gx y} [list [expr {$g1 - 0.02}] [expr {$y0 - 0.44}] [expr {$g2 + 0.02}] [expr {$y1 + 0.11}]] {
        rect poly    [expr {$gx - 0.09}] $y [expr {$gx + 0.24}] [expr {$y + 0.33}]
        rect pc      [expr {$gx - 0.01}] [expr {$y + 0.08}] [expr {$gx + 0.16}] [expr {$y + 0.25}]
        rect locali  [expr {$gx - 0.09}] [expr {$y + 0.08}] [expr {$gx + 0.24}] [expr {$y + 0.25}]
        rect mcon    [expr {$gx - 0.01}] [expr {$y + 0.08}] [expr {$gx + 0.16}] [expr {$y + 0.25}]
        rect metal1  [expr {$gx - 0.07}] [expr {$y + 0.05}] [expr {$gx + 0.22}] [expr {$y + 0.28}]
    }
    set cx [expr {$x0 + 0.46 + $mid / 2.0}]
    foreach {sx half} [list [expr {$x0 + 0.145}] 0.085 $cx [expr {$liw / 2.0}] [expr {$x0 + 0.775 + $mid}] 0.085] {
        rect ndiffc [expr {$sx - 0.085}] [expr {$y0 + 0.175}] [expr {$sx + 0.085}] [expr {$y1 - 0.175}]
        rect locali [expr {$sx - $half}] [expr {$y0 - 0.02}] [expr {$sx + $half}] [expr {$y1 + 0.02}]
    }
    rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.065}] [expr {$cx + 0.085}] [expr {$y1 - 0.065}]
    rect metal1 [expr {$cx - $m1w / 2.0}] $y0 [expr {$cx + $m1w / 2.0}] $y1
}

# via2 and via3 over a met2 to met4 band
proc band {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.03}] [expr {$y1 + 0.05}] [expr {$x2 - 0.03}] [expr {$y2 - 0.05}]
    rect metal3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect metal4 $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Pair k of S_x has its diffusion from x = pair_x k to pair_x k + 0.92 + mid
# and from y = 0 to wf; its p2 stripe is at pair_x k + 0.46 + mid / 2 and
# its fingers at pair_x k + 0.385 (pad below) and + 0.535 + mid (pad
# above). px column c (0 to pairs) lies midway between pair c - 1 and pair
# c, gap / 2 + 0.145 um from each px stripe it joins. S_sh's pairs and vss
# columns follow the same pitch from x = 0 and y = sh_y0.
set ppitch  [expr {0.92 + $mid + $gap}]
proc pair_x {k} { return [expr {$k * $::ppitch}] }
proc column_x {c} { return [expr {$c * $::ppitch - $::gap / 2.0}] }
proc stripe_x {k} { return [expr {[pair_x $k] + 0.46 + $::mid / 2.0}] }
set devw    [expr {[pair_x [expr {$pairs - 1}]] + 0.92 + $mid}]
set gy1     [expr {-0.16 - $gbar}]                        ;# lower gate bar
set gy2     [expr {$wf + 0.16 + $gbar}]                   ;# upper gate bar
set bus(px) [list [expr {$gy1 - $bus_gap - $px_bus}] [expr {$gy1 - $bus_gap}]]
set bus(p2) [list [expr {$wf - 0.10 - $p2_band}] [expr {$wf - 0.10}]]
set rx1     [expr {-$link_x - $link_w - $ring_in - $ring_w}]
set rx2     [expr {$devw + $ring_e + $ring_w}]
set ry1     [expr {[lindex $bus(px) 0] - $ring_in - $ring_w}]
set ry2     [expr {$gy2 + $ring_in + $ring_w}]
set xw      [expr {$rx1 - $bar_gap - $bar_w}]               ;# cell's west edge
set xe      [expr {$rx2 + $bar_gap + $pin_w}]               ;# and east edge

# S_sh: its row from ring_in above S_x's ring, its gate link east of the
# row, its ring's east side past the link, the vss bus above the upper
# gate bar with the ring's north side along its top
set sh_devw [expr {[pair_x [expr {$sh_pairs - 1}]] + 0.92 + $mid}]
set sh_gy1  [expr {$ry2 + $ring_in}]
set sh_y0   [expr {$sh_gy1 + $gbar + 0.16}]
set sh_y1   [expr {$sh_y0 + $sh_wf}]
set sh_gy2  [expr {$sh_y1 + 0.16 + $gbar}]
set bus(sh_px) [list [expr {$sh_y0 + 0.10}] [expr {$sh_y0 + 0.10 + $sh_band}]]
set bus(vss) [list [expr {$sh_gy2 + $bus_gap}] [expr {$sh_gy2 + $bus_gap + $sh_bus}]]
set sh_link [expr {$sh_devw + $link_x}]
set sh_rx2  [expr {$sh_link + $link_w + $ring_in + $ring_w}]
set sh_ry2  [lindex $bus(vss) 1]

# driver rows down from the ring: nfets with their bottoms aligned, the
# channel, pfets with their tops aligned, the vdd rail
set wnmax 0.0
set wpmax 0.0
foreach inverter $inverters {
    lassign $inverter nname wn ln pname wp lp
    set wnmax [expr {max($wnmax, $wn)}]
    set wpmax [expr {max($wpmax, $wp)}]
}
set yn1     [expr {$ry1 - $tap_gap - $wnmax}]              ;# nfet diffusion bottoms
set yt2     [expr {$yn1 - 0.60}]                           ;# channel track
set yt1     [expr {$yt2 - $track_h}]
set yp2     [expr {$yt1 - 0.60}]                           ;# pfet diffusion tops
set yv2     [expr {$yp2 - $wpmax - 0.40}]                  ;# vdd rail
set yv1     [expr {$yv2 - $rail_h}]
set xbx     [expr {$rx2 + $bar_gap + $xb_w / 2.0}]         ;# xb's riser, east of the ring

load ext_sw_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# S_x
# -----------------------------------------------------------------------------
# p2's met1 takes via1 in the p2 band
lassign $bus(p2) q1 q2
for {set k 0} {$k < $pairs} {incr k} {
    pair [pair_x $k] 0 $wf 0.17 0.23
    stripevia [stripe_x $k] [expr {$q1 + 0.06}] [expr {$q2 - 0.06}]
}

# px columns: the gap filled with diffusion and licons between two
# pairs, li over both stripes, mcons and met1 along its middle up to
# the p2 band, via1 at its lower end and a met2 drop to the px bus
lassign $bus(px) p1 p2
for {set c 0} {$c <= $pairs} {incr c} {
    set x [column_x $c]
    if {$c > 0 && $c < $pairs} {
        rect ndiff [expr {$x - $gap / 2.0}] 0 [expr {$x + $gap / 2.0}] $wf
        rect ndiffc [expr {$x - 0.085}] 0.10 [expr {$x + 0.085}] [expr {$wf - 0.10}]
    }
    rect locali [expr {$x - 0.37}] 0 [expr {$x + 0.37}] $wf
    rect mcon [expr {$x - 0.085}] 0.10 [expr {$x + 0.085}] [expr {$q1 - 0.10}]
    rect metal1 [expr {$x - $col_w / 2.0}] 0.05 [expr {$x + $col_w / 2.0}] [expr {$q1 - 0.05}]
    rect via1 [expr {$x - 0.13}] 0.12 [expr {$x + 0.13}] $rise
    rect metal2 [expr {$x - $riser / 2.0}] $p1 [expr {$x + $riser / 2.0}] [expr {$rise + 0.06}]
}

# the p2 band, met2 to met4, and its met4 exit east to the cell's edge;
# the exit starts two pairs early, where the band's met4 carries nearly
# all of the current
set x1 [expr {[stripe_x 0] - 0.13}]
set x2 [expr {[stripe_x [expr {$pairs - 1}]] + 0.13}]
band $x1 $q1 $x2 $q2
rect metal4 [expr {$x2 - 2 * $ppitch}] [expr {$q2 - $p2_exit}] $xe $q2

# the px bus, met2 to met4, and its met3 and met4 exit west to the bar
set x1 [expr {[column_x 0] - $riser / 2.0}]
set x2 [expr {[column_x $pairs] + $riser / 2.0}]
rect metal2 $x1 $p1 $x2 $p2
rect via2 [expr {$x1 + 0.03}] [expr {$p1 + 0.05}] [expr {$x2 - 0.03}] [expr {$p2 - 0.05}]
rect metal3 [expr {$xw + 0.1}] $p1 $x2 $p2
rect via3 [expr {$x1 + 0.06}] [expr {$p1 + 0.06}] [expr {$x2 - 0.06}] [expr {$p2 - 0.06}]
rect metal4 $xw $p1 $x2 $p2

# gate bars over the pads at both ends, and the link west of the row
set xg1 [expr {-$link_x - $link_w}]
set last [pair_x [expr {$pairs - 1}]]
set xgx [expr {$devw + $gate_x}]
rect metal1 $xg1 $gy1 [expr {$xgx + 0.16}] -0.16
rect metal1 $xg1 [expr {$wf + 0.16}] [expr {$last + 0.70 + $mid}] $gy2
rect metal1 $xg1 $gy1 [expr {-$link_x}] $gy2

# -----------------------------------------------------------------------------
# S_sh
# -----------------------------------------------------------------------------
# px stripes: li and met1 wider than S_x's for the zap current, and two
# via1 across in the px band
lassign $bus(sh_px) b1 b2
for {set k 0} {$k < $sh_pairs} {incr k} {
    pair [pair_x $k] $sh_y0 $sh_wf $sh_li $sh_m1
    set x [stripe_x $k]
    rect via1 [expr {$x - $sh_m1 / 2.0}] [expr {$b1 + 0.06}] [expr {$x + $sh_m1 / 2.0}] [expr {$b2 - 0.06}]
}

# vss columns: filled gaps as in S_x, met1 over the full height, via1
# above the px band and a met2 drop north to the vss bus
lassign $bus(vss) v1 v2
for {set c 0} {$c <= $sh_pairs} {incr c} {
    set x [column_x $c]
    if {$c > 0 && $c < $sh_pairs} {
        rect ndiff [expr {$x - $gap / 2.0}] $sh_y0 [expr {$x + $gap / 2.0}] $sh_y1
        rect ndiffc [expr {$x - 0.085}] [expr {$sh_y0 + 0.10}] [expr {$x + 0.085}] [expr {$sh_y1 - 0.10}]
    }
    rect locali [expr {$x - 0.37}] $sh_y0 [expr {$x + 0.37}] $sh_y1
    rect mcon [expr {$x - 0.085}] [expr {$sh_y0 + 0.10}] [expr {$x + 0.085}] [expr {$sh_y1 - 0.10}]
    rect metal1 [expr {$x - $sh_m1 / 2.0}] [expr {$sh_y0 + 0.05}] [expr {$x + $sh_m1 / 2.0}] [expr {$sh_y1 - 0.05}]
    rect via1 [expr {$x - $sh_m1 / 2.0}] [expr {$b2 + 0.20}] [expr {$x + $sh_m1 / 2.0}] [expr {$sh_y1 - 0.12}]
    rect metal2 [expr {$x - $sh_m1 / 2.0}] [expr {$b2 + 0.14}] [expr {$x + $sh_m1 / 2.0}] $v1
}

# the px band over the row and its met3 and met4 exit west into the bar
set x1 [expr {[stripe_x 0] - $sh_m1 / 2.0}]
set x2 [expr {[stripe_x [expr {$sh_pairs - 1}]] + $sh_m1 / 2.0}]
band $x1 $b1 $x2 $b2
rect metal3 [expr {$xw + 0.1}] $b1 $x1 $b2
rect metal4 $xw $b1 $x1 $b2

# the vss bus from the ring's west side to the cell's east edge, with a
# met5 bar on its east end for the core's vss
band $rx1 $v1 $xe $v2
rect metal5 [expr {$xe - $vss_bar}] $v1 $xe $v2
rect via4 [expr {$xe - $vss_bar + 0.19}] [expr {$v1 + 0.19}] [expr {$xe - 0.19}] [expr {$v2 - 0.19}]

# gate bars from the first pad at each end to the link east of the row,
# which reaches down to xb's landing
rect metal1 0.22 [expr {$sh_y0 - 0.39}] [expr {$sh_link + $link_w}] [expr {$sh_y0 - 0.16}]
rect metal1 [expr {0.41 + $mid}] [expr {$sh_y1 + 0.16}] [expr {$sh_link + $link_w}] $sh_gy2
rect metal1 $sh_link [expr {$sh_gy1 - 0.30}] [expr {$sh_link + $link_w}] $sh_gy2

# -----------------------------------------------------------------------------
# Guard rings, p+ on vss
# -----------------------------------------------------------------------------
tapstrip p $rx1 $ry1 $rx2 [expr {$ry1 + $ring_w}]
tapstrip p $rx1 [expr {$ry2 - $ring_w}] $rx2 $ry2
tapstrip p $rx1 [expr {$ry1 + $ring_w}] [expr {$rx1 + $ring_w}] [expr {$ry2 - $ring_w}]
tapstrip p [expr {$rx2 - $ring_w}] [expr {$ry1 + $ring_w}] $rx2 [expr {$ry2 - $ring_w}]
# the south side's met1 runs on to both cell edges as the vss rail
rect metal1 $xw $ry1 $xe [expr {$ry1 + $ring_w}]

# S_sh's ring: S_x's north side, its own west and east sides, and the
# north side under the vss bus, tied to it by a row of via1
tapstrip p $rx1 $ry2 [expr {$rx1 + $ring_w}] [expr {$sh_ry2 - $ring_w}]
tapstrip p [expr {$sh_rx2 - $ring_w}] $ry2 $sh_rx2 [expr {$sh_ry2 - $ring_w}]
tapstrip p $rx1 [expr {$sh_ry2 - $ring_w}] $sh_rx2 $sh_ry2
rect via1 [expr {$rx1 + 0.1}] [expr {$sh_ry2 - $ring_w + 0.17}] [expr {$sh_rx2 - 0.1}] [expr {$sh_ry2 - 0.17}]

# -----------------------------------------------------------------------------
# px bar and p2 port
# -----------------------------------------------------------------------------
# px: met4 and met5 over S_x's ring and on north to S_sh's px band, via3
# from each met3 exit and via4 along the bar. p2 keeps to met4, its exit
# running to the east edge, so that little of its metal faces the
# substrate.
set bar(px) [list $xw $ry1 [expr {$xw + $bar_w}] $ry2]
lassign $bar(px) x1 y1 x2 y2
set y2 [expr {$b2 + 0.25}]
rect metal4 $x1 $y1 $x2 $y2
rect metal5 $x1 $y1 $x2 $y2
rect via4 [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
rect via3 [expr {$x1 + 0.2}] [expr {[lindex $bus(px) 0] + 0.06}] [expr {$x2 - 0.2}] [expr {[lindex $bus(px) 1] - 0.06}]
rect via3 [expr {$x1 + 0.2}] [expr {$b1 + 0.06}] [expr {$x2 - 0.2}] [expr {$b2 - 0.06}]
set bar(p2) [list [expr {$xe - $pin_w}] [expr {[lindex $bus(p2) 1] - $p2_exit}] $xe [lindex $bus(p2) 1]]

# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
# the columns run west from the last, whose drain is gx; xq comes in from
# the west edge to the first gate on the channel track, and each drain
# goes on along the track to the next gate
set count [llength $inverters]
set xtrack $xw
set k 0
foreach inverter $inverters {
    lassign $inverter nname wn ln pname wp lp
    set cx [expr {$xgx - $lp / 2.0 - 0.145 - ($count - 1 - $k) * $col_gap}]
    fet nfet $nname $cx $yn1 $wn $ln
    fet pfet $pname $cx $yp2 $wp $lp
    set sn [expr {$ln / 2.0 + 0.145}]
    set sp [expr {$lp / 2.0 + 0.145}]
    # sources: nfet up to the ring, pfet down to the vdd rail
    rect metal1 [expr {$cx - $sn - 0.115}] [expr {$yn1 + $wn - 0.1}] [expr {$cx - $sn + 0.115}] $ry1
    rect metal1 [expr {$cx - $sp - 0.115}] $yv2 [expr {$cx - $sp + 0.115}] [expr {$yp2 - $wp + 0.1}]
    # drains: via1 near the channel on both, joined on met2 over the pfet's
    # drain stripe
    set dn [expr {$yn1 + max(0.34, min(0.9, $wn - 0.2))}]
    set dp [expr {$yp2 - max(0.34, min(0.9, $wp - 0.2))}]
    stripevia [expr {$cx + $sn}] [expr {$yn1 + 0.08}] $dn
    stripevia [expr {$cx + $sp}] $dp [expr {$yp2 - 0.08}]
    rect metal2 [expr {$cx + $sp - 0.13}] [expr {$yn1 + 0.02}] [expr {$cx + $sn + 0.13}] [expr {$dn + 0.06}]
    rect metal2 [expr {$cx + $sp - 0.13}] [expr {$dp - 0.06}] [expr {$cx + $sp + 0.13}] [expr {$dn + 0.06}]
    # gate riser from pad to pad, with a landing west of it on the track
    rect metal1 [expr {$cx - 0.145}] [expr {$yp2 + 0.205}] [expr {$cx + 0.145}] [expr {$yn1 - 0.16}]
    rect metal1 [expr {$cx - 0.61}] [expr {$yt1 - 0.03}] [expr {$cx + 0.145}] [expr {$yt2 + 0.03}]
    rect via1 [expr {$cx - 0.58}] $yt1 [expr {$cx - 0.32}] $yt2
    rect metal2 $xtrack $yt1 [expr {$cx - 0.29}] $yt2
    set xtrack [expr {$cx + $sp - 0.13}]
    if {$k == 0} {
        set xbd [expr {$cx + $sp}]
        set xby [expr {$dp - 0.06}]
    }
    incr k
}

# gx from the last drain up to the lower gate bar
rect metal1 [expr {$xgx - 0.16}] [expr {$gy1 - 0.27}] [expr {$xgx + 0.16}] $gy1
rect metal2 [expr {$xgx - 0.13}] $yt1 [expr {$xgx + 0.13}] [expr {$gy1 + 0.08}]
rect via1 [expr {$xgx - 0.13}] [expr {$gy1 - 0.24}] [expr {$xgx + 0.13}] [expr {$gy1 + 0.02}]

# xb from under the first drain east on met3, which crosses gx's met2, up
# east of the ring on met2 and west above S_x's ring to S_sh's link
rect metal2 [expr {$xbd - 0.18}] [expr {$xby - 0.40}] [expr {$xbd + 0.18}] $xby
rect via2 [expr {$xbd - 0.14}] [expr {$xby - 0.34}] [expr {$xbd + 0.14}] [expr {$xby - 0.06}]
rect metal3 [expr {$xbd - 0.18}] [expr {$xby - 0.40}] [expr {$xbx + 0.18}] $xby
rect via2 [expr {$xbx - 0.14}] [expr {$xby - 0.34}] [expr {$xbx + 0.14}] [expr {$xby - 0.06}]
rect metal2 [expr {$xbx - 0.18}] [expr {$xby - 0.40}] [expr {$xbx + 0.18}] $xby
set xbt [expr {$sh_gy1 - 0.30}]
rect metal2 [expr {$xbx - $xb_w / 2.0}] $xby [expr {$xbx + $xb_w / 2.0}] [expr {$xbt + $xb_w}]
rect metal2 [expr {$sh_link}] $xbt [expr {$xbx + $xb_w / 2.0}] [expr {$xbt + $xb_w}]
rect via1 [expr {$sh_link + 0.05}] [expr {$xbt + 0.02}] [expr {$sh_link + 0.31}] [expr {$xbt + 0.28}]

# n-well over the pfets and the rail, and the vdd rail along the cell
rect nwell $xw [expr {$yv1 - 0.3}] $xe [expr {$yp2 + 0.50}]
tapstrip n [expr {$xw + 0.3}] $yv1 [expr {$xe - 0.3}] $yv2
rect metal1 $xw $yv1 $xe $yv2

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
port px  metal5 {*}$bar(px)
port p2  metal4 {*}$bar(p2)
port xq  metal2 $xw $yt1 [expr {$xw + 0.5}] $yt2
port vdd metal1 $xw $yv1 [expr {$xw + 1.0}] $yv2
port vss metal1 $xw $ry1 [expr {$xw + 1.0}] [expr {$ry1 + $ring_w}]

# -----------------------------------------------------------------------------
# One flat cell, ext_sw, to GDS
# -----------------------------------------------------------------------------
flatten ext_sw
load ext_sw
select top cell
set bb [box values]
puts "ext_sw: S_x [expr {2 * $pairs}] x $wf um, diffusion [format %.3f $devw] um long"
puts "ext_sw: S_sh [expr {2 * $sh_pairs}] x $sh_wf um, diffusion [format %.3f $sh_devw] um long"
puts "ext_sw: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
puts "ext_sw: origin at the west end of S_x's diffusion, box [format {%.3f %.3f %.3f %.3f} [expr {[lindex $bb 0] / 200.0}] [expr {[lindex $bb 1] / 200.0}] [expr {[lindex $bb 2] / 200.0}] [expr {[lindex $bb 3] / 200.0}]]"
drc_report ext_sw
gds write ext_sw.gds
quit -noprompt
