# =============================================================================
# lna_pair.tcl    LNA input pair: cross-coupled M1/M2 array and the two Cex MIMs
# =============================================================================
# M1 (A) and M2 (B) are gencells crossed from row to row (A B / B A), with a
# shorted dummy gencell at both ends and between them in every row, so that
# both sides share one centroid. The gencell contacts each finger at one end
# only below L = 0.26 um, so the script draws a poly bar, licons, li and a
# met1 bar at both ends of every finger, which quarters the gate resistance.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
set wf       5.0     ;# finger width, um
set nf_side  600     ;# fingers per side (M1 = M2 = nf_side fingers of wf x lf)
set nrows    8       ;# rows (even); each gencell holds nf_side / nrows fingers
set cex_w    30.0    ;# Cex MIM width, um (the kit's largest is 30)
set cex_l    30.0    ;# Cex MIM length, um
set ndum     2       ;# fingers of each dummy gencell

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set lf       0.15    ;# gate length (the pitch below holds for 0.15 only)
set pitch    0.48    ;# the gencell's finger pitch at L = 0.15
set hg       0.50    ;# met1 gate bar height
set hs       0.98    ;# met2 S/D strap height
set gs       0.36    ;# gap between the two straps of a gencell
set ht       0.50    ;# tap row and ring width
set tgap     0.60    ;# gate bar to tap row
set dgap     0.28    ;# diffusion gap between gencells in a row
set rgap     0.40    ;# end dummy diffusion to ring
set ngroups  6       ;# groups of six met3 lines (g1 s1 d1 d2 s2 g2) across the array
set lw       1.50    ;# met3 line width
set hb       3.00    ;# met4 bus height
set sb       1.60    ;# space between buses, the met5 spacing rule
set bus_metal5  1    ;# met5 over every met4 bus, via4 along its length
set feed_middle 1    ;# ports at the middle of each bus, where the level above connects
# The buses nearer the array (s1, d1, g2) have their ports moved off the
# middle by as much as matches their far partners' resistance, so the two
# sides carry equal currents and gate resistance (python -m ugaro.wiring).
set feed_s1    -20.97
set feed_d1    -19.36
set feed_g2     22.785
set bgap     1.00    ;# ring to the first bus
set cgap     1.50    ;# ring to a MIM's bottom plate
set ccov     100     ;# MIM top-plate contact coverage, percent (the gencell's default)

if {$nrows % 2 != 0 || $nf_side % $nrows != 0} {
    error "nrows must be even and divide nf_side"
}
if {$lf != 0.15} { error "the finger pitch is drawn for L = 0.15 only" }
set nfd [expr {$nf_side / $nrows}]
if {2 * $hs + $gs > $wf - 0.12} { set hs [expr {floor(($wf - 0.12 - $gs) / 2.0 * 200.0) / 200.0}] }
if {$hs < 0.38} { error "fingers of $wf um leave no room for two S/D straps" }

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# a gencell of n fingers: diffusion width, finger i and S/D stripe j centres
proc devw {n} { return [expr {($n - 1) * $::pitch + 0.77}] }
proc fx {cx n i} { return [expr {$cx + ($i - ($n - 1) / 2.0) * $::pitch}] }
proc sx {cx n j} { return [expr {$cx + ($j - $n / 2.0) * $::pitch}] }
# an nfet gencell centred at cx cy
proc nfet {name cx cy n} {
    set x [sn [expr {$cx - [devw $n] / 2.0}]]
    set y [sn [expr {$cy - ($::wf + 0.88) / 2.0}]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $::wf l $::lf nf $n guard 0
    select clear
}
# a p+ tap strip on li and met1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect psc  [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect psc  [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
    }
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
set wdev     [devw $nfd]
set wdum     [devw $ndum]
set rowpitch [sn [expr {$wf + 0.32 + 2 * $hg + 2 * $tgap + $ht}]]
proc rowy {r} { return [expr {($r - ($::nrows - 1) / 2.0) * $::rowpitch}] }

# x centres in a row: left dummy, left gencell, middle dummy, right gencell, right dummy
set xdm    0.0
set xa     [sn [expr {-($wdum / 2.0 + $dgap + $wdev / 2.0)}]]
set xb     [expr {-$xa}]
set xdl    [sn [expr {$xa - $wdev / 2.0 - $dgap - $wdum / 2.0}]]
set xdr    [expr {-$xdl}]
set xring  [sn [expr {-$xdl + $wdum / 2.0 + $rgap}]]    ;# inner edge of the ring
set xo     [expr {$xring + $ht}]                        ;# outer edge of the ring
set xspan1 [sn [expr {$xa - $wdev / 2.0}]]              ;# the met3 lines lie over
set xspan2 [expr {-$xspan1}]                            ;# xspan1 to xspan2
set ybot   [sn [expr {[rowy 0] - $rowpitch / 2.0}]]     ;# ring centre lines
set ytop   [sn [expr {[rowy [expr {$nrows - 1}]] + $rowpitch / 2.0}]]
set yringlo [expr {$ybot - $ht / 2.0}]
set yringhi [expr {$ytop + $ht / 2.0}]

# M1 on the left in even rows, M2 in odd rows
proc leftside {r} { return [expr {$r % 2 == 0 ? 1 : 2}] }
# the two straps of side `side` in row r, {net y1 y2} from the bottom, about the row centre
proc straps {r side} {
    if {$r % 2 == 0} { set nets [list s$side d$side] } else { set nets [list d$side s$side] }
    return [list [lindex $nets 0] [expr {-$::gs / 2.0 - $::hs}] [expr {-$::gs / 2.0}] \
                 [lindex $nets 1] [expr {$::gs / 2.0}] [expr {$::gs / 2.0 + $::hs}]]
}

load lna_pair_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
array set gatebar {}    ;# {x1 x2 bottom-bar y1 y2 top-bar y1 y2 net} of each gencell
array set strap {}      ;# strap(row,net): {x1 x2 y1 y2} ...
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [rowy $r]
    set ls [leftside $r]
    foreach {cx side col} [list $xa $ls left $xb [expr {3 - $ls}] right] {
        set name "M${side}_r${r}"
        nfet $name $cx $y0 $nfd
        set xf0 [fx $cx $nfd 0]
        set xfn [fx $cx $nfd [expr {$nfd - 1}]]
        # gate, at both ends of every finger: poly bar, licon, li, mcon, met1 bar
        set bars {}
        foreach sgn {-1 1} {
            set p1 [expr {$y0 + $sgn * ($wf / 2.0 + 0.11)}]
            set p2 [expr {$y0 + $sgn * ($wf / 2.0 + 0.44)}]
            set c1 [expr {$y0 + $sgn * ($wf / 2.0 + 0.19)}]
            set c2 [expr {$y0 + $sgn * ($wf / 2.0 + 0.36)}]
            set m1 [expr {$y0 + $sgn * ($wf / 2.0 + 0.16)}]
            set m2 [expr {$y0 + $sgn * ($wf / 2.0 + 0.16 + $hg)}]
            rect poly [expr {$xf0 - 0.165}] [expr {min($p1,$p2)}] [expr {$xfn + 0.165}] [expr {max($p1,$p2)}]
            rect li   [expr {$xf0 - 0.165}] [expr {min($c1,$c2)}] [expr {$xfn + 0.165}] [expr {max($c1,$c2)}]
            for {set i 0} {$i < $nfd} {incr i} {
                set x [fx $cx $nfd $i]
                rect pc   [expr {$x - 0.085}] [expr {min($c1,$c2)}] [expr {$x + 0.085}] [expr {max($c1,$c2)}]
                rect mcon [expr {$x - 0.085}] [expr {min($c1,$c2)}] [expr {$x + 0.085}] [expr {max($c1,$c2)}]
            }
            rect metal1 [expr {$xf0 - 0.145}] [expr {min($m1,$m2)}] [expr {$xfn + 0.145}] [expr {max($m1,$m2)}]
            lappend bars [expr {min($m1,$m2)}] [expr {max($m1,$m2)}]
        }
        set gatebar($name) [list [expr {$xf0 - 0.145}] [expr {$xfn + 0.145}] {*}$bars g$side]
        # sources and drains: the gencell's own two straps, via1 from every stripe
        array unset sy
        foreach {net y1 y2} [straps $r $side] {
            set sy($net) [list [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
            rect metal2 [expr {$cx - $wdev / 2.0}] [expr {$y0 + $y1}] [expr {$cx + $wdev / 2.0}] [expr {$y0 + $y2}]
            lappend strap($r,$net) [list [expr {$cx - $wdev / 2.0}] [expr {$cx + $wdev / 2.0}] [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
        }
        for {set j 0} {$j <= $nfd} {incr j} {
            set x [sx $cx $nfd $j]
            # outer stripes are sources: even j on the left, mirrored on the right
            if {$col eq "left"} { set src [expr {$j % 2 == 0}] } else { set src [expr {($nfd - $j) % 2 == 0}] }
            lassign $sy([expr {$src ? "s$side" : "d$side"}]) y1 y2
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        }
    }
    # dummies: stripes and gate pads on met1, up and down to the tap rows
    foreach cx [list $xdl $xdm $xdr] tag {L M R} {
        nfet "D${tag}_r${r}" $cx $y0 $ndum
        set x1 [expr {[sx $cx $ndum 0] - 0.115}]
        set x2 [expr {[sx $cx $ndum $ndum] + 0.115}]
        rect metal1 $x1 [expr {$y0 + $wf / 2.0 - 0.3}] $x2 [expr {$y0 + $rowpitch / 2.0}]
        rect metal1 $x1 [expr {$y0 - $rowpitch / 2.0}] $x2 [expr {$y0 - $wf / 2.0 + 0.3}]
    }
}

# -----------------------------------------------------------------------------
# Substrate: tap rows between the rows, and the ring
# -----------------------------------------------------------------------------
for {set r 0} {$r <= $nrows} {incr r} {
    set yc [expr {[rowy 0] + ($r - 0.5) * $rowpitch}]
    tap [expr {-$xo}] [expr {$yc - $ht / 2.0}] $xo [expr {$yc + $ht / 2.0}]
}
tap [expr {-$xo}] $yringlo [expr {-$xring}] $yringhi
tap $xring $yringlo $xo $yringhi

# -----------------------------------------------------------------------------
# Met4 buses: d1 d2 above the array; s1 s2 g2 g1 below it
# -----------------------------------------------------------------------------
# The order below is mirrored by side, so that the g1 lines cross the s2 bus
# as the g2 lines cross the s1 bus and the two cross terms match.
proc bus_below {k} {
    set top [expr {$::yringlo - $::bgap - $k * ($::hb + $::sb)}]
    return [list [expr {$top - $::hb}] $top]
}
proc bus_above {k} {
    set bot [expr {$::yringhi + $::bgap + $k * ($::hb + $::sb)}]
    return [list $bot [expr {$bot + $::hb}]]
}
set busy(s1) [bus_below 0]
set busy(s2) [bus_below 1]
set busy(g2) [bus_below 2]
set busy(g1) [bus_below 3]
set busy(d1) [bus_above 0]
set busy(d2) [bus_above 1]

# -----------------------------------------------------------------------------
# Met3 lines over the array, mirror-symmetric with the sides swapped
# -----------------------------------------------------------------------------
set pattern {g1 s1 d1 d2 s2 g2}
set nlines  [expr {6 * $ngroups}]
set lpitch  [expr {($xspan2 - $xspan1) / double($nlines)}]
if {$lpitch - $lw < 0.3} { error "met3 lines of $lw um do not fit at a pitch of $lpitch um" }
set ytopbar [expr {[rowy [expr {$nrows - 1}]] + $wf / 2.0 + 0.16 + $hg}]
for {set n 0} {$n < $nlines} {incr n} {
    set net [lindex $pattern [expr {$n % 6}]]
    set xc  [sn [expr {($n - ($nlines - 1) / 2.0) * $lpitch}]]
    set lx1 [expr {$xc - $lw / 2.0}]
    set lx2 [expr {$xc + $lw / 2.0}]
    lassign $busy($net) by1 by2
    switch -glob $net {
        d* { set ly1 [expr {[rowy 0] - $wf / 2.0}]; set ly2 $by2 }
        s* { set ly1 $by1; set ly2 [expr {[rowy [expr {$nrows - 1}]] + $wf / 2.0}] }
        g* { set ly1 $by1; set ly2 $ytopbar }
    }
    rect metal3 $lx1 $ly1 $lx2 $ly2
    rect via3 [expr {$lx1 + 0.03}] [expr {$by1 + 0.03}] [expr {$lx2 - 0.03}] [expr {$by2 - 0.03}]
    for {set r 0} {$r < $nrows} {incr r} {
        if {[string match {[sd]*} $net]} {
            foreach one $strap($r,$net) {
                lassign $one sx1 sx2 sy1 sy2
                set vx1 [expr {max($lx1 + 0.03, $sx1 + 0.05)}]
                set vx2 [expr {min($lx2 - 0.03, $sx2 - 0.05)}]
                if {$vx2 - $vx1 < 0.28} continue
                rect via2 $vx1 [expr {$sy1 + 0.05}] $vx2 [expr {$sy2 - 0.05}]
            }
        } else {
            foreach name [array names gatebar *_r$r] {
                lassign $gatebar($name) gx1 gx2 b1 b2 t1 t2 gnet
                if {$gnet ne $net} continue
                set vx1 [expr {max($lx1 + 0.03, $gx1 + 0.06)}]
                set vx2 [expr {min($lx2 - 0.03, $gx2 - 0.06)}]
                if {$vx2 - $vx1 < 0.28} continue
                foreach {y1 y2} [list $b1 $b2 $t1 $t2] {
                    rect metal2 [expr {$vx1 - 0.06}] $y1 [expr {$vx2 + 0.06}] $y2
                    rect via1 $vx1 [expr {$y1 + 0.06}] $vx2 [expr {$y2 - 0.06}]
                    rect via2 $vx1 [expr {$y1 + 0.05}] $vx2 [expr {$y2 - 0.05}]
                }
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Cex1 left, Cex2 right and mirrored, bottom-plate strips towards the array
# -----------------------------------------------------------------------------
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cex1 w $cex_w l $cex_l ccov $ccov
select cell Cex1
set cb [box values]
set cw [expr {([lindex $cb 2] - [lindex $cb 0]) / 200.0}]   ;# met3 plate width
set ch [expr {([lindex $cb 3] - [lindex $cb 1]) / 200.0}]   ;# met3 plate height
select clear
set mx1 [sn [expr {-$xo - $cgap - $cw / 2.0}]]
set mx2 [expr {-$mx1}]
set my  [sn [expr {$yringlo + $ch / 2.0}]]
centre Cex1 $mx1 $my
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cex2 w $cex_w l $cex_l ccov $ccov
select cell Cex2
sideways
select clear
centre Cex2 $mx2 $my
# the gencell's geometry about the MIM centre: met3 plate +-cw/2; capm from
# -cw/2 + 0.2, cex_w wide; top-plate met4 0.195 inside capm; the bottom
# plate's via3 strip (met4) from cw/2 - 0.5 to cw/2 - 0.02
set strip1 [list [expr {$mx1 + $cw / 2.0 - 0.5}] [expr {$mx1 + $cw / 2.0 - 0.02}]]
set strip2 [list [expr {$mx2 - $cw / 2.0 + 0.02}] [expr {$mx2 - $cw / 2.0 + 0.5}]]
set ystrip [expr {$my - $ch / 2.0 + 0.06}]                ;# bottom of the strip
set yplate [expr {$my - $cex_l / 2.0 + 0.195}]            ;# bottom of the top-plate met4
set c1     [expr {$mx1 - $cw / 2.0 + 0.2 + $cex_w / 2.0}] ;# centre of Cex1's top plate
set c2     [expr {-$c1}]
set rise   [expr {$cex_w / 2.0 - 3.0}]                    ;# half width of a gate riser

# a met4 bus from x1 to x2, met5 over it, and its port
proc bus {net x1 x2} {
    lassign $::busy($net) y1 y2
    rect metal4 $x1 $y1 $x2 $y2
    set top metal4
    if {$::bus_metal5} {
        rect metal5 $x1 $y1 $x2 $y2
        rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        set top metal5
    }
    if {$::feed_middle} {
        set x 0.0
        if {[info exists ::feed_$net]} { set x [set ::feed_$net] }
        port $net $top [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    } elseif {[string index $net 1] eq "1"} {
        port $net $top $::xspan1 $y1 [expr {$::xspan1 + 4}] $y2
    } else {
        port $net $top [expr {$::xspan2 - 4}] $y1 $::xspan2 $y2
    }
    return [list $y1 $y2]
}

# source buses to the strips, gate buses to the top plates
lassign [bus s1 [lindex $strip1 0] $xspan2] y1 y2
lassign $strip1 sx1 sx2
rect metal4 $sx1 $y1 $sx2 [expr {$ystrip + 0.5}]
lassign [bus s2 $xspan1 [lindex $strip2 1]] y1 y2
lassign $strip2 sx1 sx2
rect metal4 $sx1 $y1 $sx2 [expr {$ystrip + 0.5}]
lassign [bus g1 [expr {$c1 - $rise}] $xspan2] y1 y2
rect metal4 [expr {$c1 - $rise}] $y1 [expr {$c1 + $rise}] [expr {$yplate + 1.0}]
lassign [bus g2 $xspan1 [expr {$c2 + $rise}]] y1 y2
rect metal4 [expr {$c2 - $rise}] $y1 [expr {$c2 + $rise}] [expr {$yplate + 1.0}]
bus d1 $xspan1 $xspan2
bus d2 $xspan1 $xspan2
port vss metal1 [expr {-$xo}] $yringlo [expr {-$xring}] [expr {$yringlo + $ht}]

# -----------------------------------------------------------------------------
# One flat cell, lna_pair, to GDS
# -----------------------------------------------------------------------------
puts "lna_pair: $nrows rows of 2 x $nfd fingers of $wf x $lf um, row pitch $rowpitch um"
puts "lna_pair: $nlines met3 lines of $lw um at [format %.4f $lpitch] um"
flatten lna_pair
load lna_pair
select top cell
set bb [box values]
puts "lna_pair: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
gds write lna_pair.gds
quit -noprompt
