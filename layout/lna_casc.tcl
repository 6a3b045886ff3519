# =============================================================================
# lna_casc.tcl    LNA cascodes, tanks, gate-bias replica and R_ct
# =============================================================================
# M3 (left) and M4 (right) are mirror images about x = 0, each a column of
# gencells with shorted dummies at both ends and one dummy on the centre
# line; CT1 and CT2 sit beside them, mirrored too. R_t lies across the
# centre line under the o buses, so the mirror maps it onto itself. The
# replica is one row of nf = 2 units, Mrep (R) and Mrc (C) in the order
# R C R R C R R C R, which puts both on one centroid at their 6:3 ratio.
# Ccas, Cvb and the replica sit in a row above the irep bus, and their
# bottom plates form one vss sheet that also takes the returns of CT1 and
# CT2.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
set wf       5.0     ;# finger width, um
set nf_side  120     ;# fingers per cascode (M3 = M4 = nf_side fingers of wf x lf)
set nrows    2       ;# rows; each gencell holds nf_side / nrows fingers
set ct_w     15.15   ;# CT1, CT2 MIM side, um
set rt_w     2.85    ;# R_t width, um (res_high_po_2p85)
set rt_l     9.3     ;# R_t length, um
set cas_w    30.0    ;# Ccas unit and Cvb side, um
set ncas     3       ;# Ccas units
set rct_l    7.5     ;# R_ct length, um (res_high_po_1p41)
set rrep_w   0.18    ;# R_rep width, um (res_generic_m1)
set rrep_l   12.3    ;# R_rep length, um
set ndum     2       ;# fingers of each dummy gencell

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set lf       0.15    ;# gate length (the pitch below holds for 0.15 only)
set pitch    0.48    ;# the gencell's finger pitch at L = 0.15
set hg       0.50    ;# met1 gate bar height
set hs       1.50    ;# met2 S/D strap height
set gs       0.36    ;# gap between the two straps of a gencell
set ht       0.50    ;# tap row and ring width
set tgap     0.60    ;# gate bar to tap row
set dgap     0.28    ;# diffusion gap between gencells in a row
set rgap     0.40    ;# end dummy diffusion to ring
set nlines   15      ;# met3 lines over each cascode, in the order of lpattern
set lpattern {g d o d o d o g o d o d o d g}
set lw       1.50    ;# met3 line width
set hb       3.00    ;# met4 bus height
set sb       0.50    ;# space between met4 buses
set bgap     1.00    ;# ring to the first bus
set cgap     1.50    ;# ring to a tank MIM's bottom plate
set mgap     1.00    ;# bottom plates of the MIM row, edge to edge
set rise     3.00    ;# riser inset from a top plate's side
set hrs      1.30    ;# replica strap height
set strip    4.00    ;# width of a tank MIM's vss strip to the MIM row
set cover    60      ;# share of each cascode stripe under mcons and met1, percent

if {$nf_side % $nrows != 0 || ($nf_side / $nrows) % 2 != 0} {
    error "nrows must divide nf_side into gencells of an even finger count"
}
if {$lf != 0.15} { error "the finger pitch is drawn for L = 0.15 only" }
if {[llength $lpattern] != $nlines} { error "lpattern must hold nlines nets" }
set nfd [expr {$nf_side / $nrows}]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# a contact region with the metals below and above it; Magic fills a large
# region with an array of cuts
proc via {type x1 y1 x2 y2} {
    array set below {mcon locali via1 metal1 via2 metal2 via3 metal3}
    array set above {mcon metal1 via1 metal2 via2 metal3 via3 metal4}
    array set lo    {mcon 0.0 via1 0.06 via2 0.05 via3 0.06}
    array set hi    {mcon 0.06 via1 0.06 via2 0.05 via3 0.02}
    set l $lo($type); set h $hi($type)
    rect $below($type) [expr {$x1 - $l}] [expr {$y1 - $l}] [expr {$x2 + $l}] [expr {$y2 + $l}]
    rect $above($type) [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $type $x1 $y1 $x2 $y2
}
# a gencell of n fingers: diffusion width, finger i and S/D stripe j centres
proc devw {n} { return [expr {($n - 1) * $::pitch + 0.77}] }
proc fx {cx n i} { return [expr {$cx + ($i - ($n - 1) / 2.0) * $::pitch}] }
proc sx {cx n j} { return [expr {$cx + ($j - $n / 2.0) * $::pitch}] }
# an nfet gencell centred at cx cy, with the gencell's own options in args
proc nfet {name cx cy n args} {
    set x [sn [expr {$cx - [devw $n] / 2.0}]]
    set y [sn [expr {$cy - ($::wf + 0.88) / 2.0}]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $::wf l $::lf nf $n guard 0 {*}$args
    select clear
}
# The gencell contacts each finger at one end only below L = 0.26 um, so
# every finger gets a poly bar, licons, li and a met1 bar at both ends.
# Returns the met1 bars {x1 x2 bottom-y1 bottom-y2 top-y1 top-y2}.
proc gatebars {cx y0 n} {
    set xf0 [fx $cx $n 0]
    set xfn [fx $cx $n [expr {$n - 1}]]
    set bars [list [expr {$xf0 - 0.145}] [expr {$xfn + 0.145}]]
    foreach sgn {-1 1} {
        set p1 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.11)}]
        set p2 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.44)}]
        set c1 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.19)}]
        set c2 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.36)}]
        set m1 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.16)}]
        set m2 [expr {$y0 + $sgn * ($::wf / 2.0 + 0.16 + $::hg)}]
        rect poly [expr {$xf0 - 0.165}] $p1 [expr {$xfn + 0.165}] $p2
        rect li   [expr {$xf0 - 0.165}] $c1 [expr {$xfn + 0.165}] $c2
        for {set i 0} {$i < $n} {incr i} {
            set x [fx $cx $n $i]
            rect pc   [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
            rect mcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        }
        rect metal1 [expr {$xf0 - 0.145}] $m1 [expr {$xfn + 0.145}] $m2
        lappend bars [expr {min($m1,$m2)}] [expr {max($m1,$m2)}]
    }
    return $bars
}
# a dummy gencell with stripes and gate pads shorted on met1 to the tap rows
# at y0 - reach and y0 + reach
proc dummy {name cx y0 reach} {
    nfet $name $cx $y0 $::ndum
    set x1 [expr {[sx $cx $::ndum 0] - 0.115}]
    set x2 [expr {[sx $cx $::ndum $::ndum] + 0.115}]
    rect metal1 $x1 [expr {$y0 + $::wf / 2.0 - 0.3}] $x2 [expr {$y0 + $reach}]
    rect metal1 $x1 [expr {$y0 - $reach}] $x2 [expr {$y0 - $::wf / 2.0 + 0.3}]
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
# a MIM gencell centred at cx cy, flipped left to right if flip; returns its
# met3 plate width and height
proc mim {name w cx cy flip} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    set b [box values]
    if {$flip} { sideways }
    select clear
    centre $name $cx $cy
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
}
# The gencell's geometry about the MIM centre: met3 plate +-pw/2; capm from
# -pw/2 + 0.2, w wide; top-plate met4 0.195 inside capm; the bottom plate's
# via3 strip (met4) from pw/2 - 0.5 to pw/2 - 0.02. All mirror when flipped.
proc capm_centre {w pw cx flip} {
    set c [expr {-$pw / 2.0 + 0.2 + $w / 2.0}]
    return [expr {$flip ? $cx - $c : $cx + $c}]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
set wdev     [devw $nfd]
set wdum     [devw $ndum]
set rowpitch [sn [expr {$wf + 0.32 + 2 * $hg + 2 * $tgap + $ht}]]
proc rowy {r} { return [expr {($r - ($::nrows - 1) / 2.0) * $::rowpitch}] }

# x centres in a row: left dummy, M3, centre dummy, M4, right dummy
set xa     [sn [expr {-($wdum / 2.0 + $dgap + $wdev / 2.0)}]]
set xb     [expr {-$xa}]
set xdl    [sn [expr {$xa - $wdev / 2.0 - $dgap - $wdum / 2.0}]]
set xdr    [expr {-$xdl}]
set xring  [sn [expr {-$xdl + $wdum / 2.0 + $rgap}]]    ;# inner edge of the ring
set xo     [expr {$xring + $ht}]                        ;# outer edge of the ring
set xout   [sn [expr {$xa - $wdev / 2.0}]]              ;# M3's span, xout to xin
set xin    [sn [expr {$xa + $wdev / 2.0}]]
set ybot   [sn [expr {[rowy 0] - $rowpitch / 2.0}]]     ;# ring centre lines
set ytop   [sn [expr {[rowy [expr {$nrows - 1}]] + $rowpitch / 2.0}]]
set yringlo [expr {$ybot - $ht / 2.0}]
set yringhi [expr {$ytop + $ht / 2.0}]

# met4 buses: o above the array, irep above them, d below
set yo1    [expr {$yringhi + $bgap}]
set yo2    [expr {$yo1 + $hb}]
set yg1    [expr {$yo2 + $sb}]
set yg2    [expr {$yg1 + $hb}]
set yd2    [expr {$yringlo - $bgap}]
set yd1    [expr {$yd2 - $hb}]

load lna_casc_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Cascodes
# -----------------------------------------------------------------------------
# Drains (o) take the outer stripes, so the sources (d) carry the smaller
# junction, and the o strap lies above the d strap in every row. The o
# stripes carry mcons and met1 over their upper part only and the d stripes
# over their lower part. With full stripes the cell held 127 fF from d to o
# (84 fF now), which cost the macro 0.9 dB of S11 at ss_hot through the tuned
# pair drains; the li left bare adds about 0.13 ohm to each bus.
array set gatebar {}    ;# gatebar(side,row): met1 bars of the gencell
array set strap {}      ;# strap(side,row,net): {x1 x2 y1 y2}
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [rowy $r]
    foreach cx [list $xa $xb] side {1 2} {
        set name "M[expr {$side + 2}]_r${r}"
        nfet $name $cx $y0 $nfd viasrc +$cover viadrn -$cover
        set gatebar($side,$r) [gatebars $cx $y0 $nfd]
        set strap($side,$r,d) [list [expr {$cx - $wdev / 2.0}] [expr {$cx + $wdev / 2.0}] \
                                    [expr {$y0 - $gs / 2.0 - $hs}] [expr {$y0 - $gs / 2.0}]]
        set strap($side,$r,o) [list [expr {$cx - $wdev / 2.0}] [expr {$cx + $wdev / 2.0}] \
                                    [expr {$y0 + $gs / 2.0}] [expr {$y0 + $gs / 2.0 + $hs}]]
        foreach net {d o} {
            lassign $strap($side,$r,$net) x1 x2 y1 y2
            rect metal2 $x1 $y1 $x2 $y2
        }
        for {set j 0} {$j <= $nfd} {incr j} {
            set x [sx $cx $nfd $j]
            set net [expr {$j % 2 == 0 ? "o" : "d"}]
            lassign $strap($side,$r,$net) x1 x2 y1 y2
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        }
    }
    foreach cx [list $xdl 0.0 $xdr] tag {L M R} {
        dummy "D${tag}_r${r}" $cx $y0 [expr {$rowpitch / 2.0}]
    }
}

# tap rows between the rows, and the ring's sides
for {set r 0} {$r <= $nrows} {incr r} {
    set yc [expr {[rowy 0] + ($r - 0.5) * $rowpitch}]
    tap [expr {-$xo}] [expr {$yc - $ht / 2.0}] $xo [expr {$yc + $ht / 2.0}]
}
tap [expr {-$xo}] $yringlo [expr {-$xring}] $yringhi
tap $xring $yringlo $xo $yringhi

# -----------------------------------------------------------------------------
# Met3 lines over each cascode, the right side the mirror of the left
# -----------------------------------------------------------------------------
set lpitch [expr {($xin - $xout) / double($nlines)}]
if {$lpitch - $lw < 0.3} { error "met3 lines of $lw um do not fit at a pitch of $lpitch um" }
set ylo_g [lindex $gatebar(1,0) 2]                          ;# row 0's bottom gate bar
set yhi_d [lindex $strap(1,[expr {$nrows - 1}],d) 3]        ;# top row's d strap
set ylo_o [lindex $strap(1,0,o) 2]                          ;# row 0's o strap
for {set n 0} {$n < $nlines} {incr n} {
    set net [lindex $lpattern $n]
    foreach side {1 2} {
        set xl [sn [expr {$xout + ($n + 0.5) * $lpitch}]]
        set xc [expr {$side == 1 ? $xl : -$xl}]
        set lx1 [expr {$xc - $lw / 2.0}]
        set lx2 [expr {$xc + $lw / 2.0}]
        switch $net {
            d { set ly1 $yd1;   set ly2 $yhi_d; set by1 $yd1; set by2 $yd2 }
            o { set ly1 $ylo_o; set ly2 $yo2;   set by1 $yo1; set by2 $yo2 }
            g { set ly1 $ylo_g; set ly2 $yg2;   set by1 $yg1; set by2 $yg2 }
        }
        rect metal3 $lx1 $ly1 $lx2 $ly2
        rect via3 [expr {$lx1 + 0.03}] [expr {$by1 + 0.03}] [expr {$lx2 - 0.03}] [expr {$by2 - 0.03}]
        for {set r 0} {$r < $nrows} {incr r} {
            if {$net ne "g"} {
                lassign $strap($side,$r,$net) sx1 sx2 sy1 sy2
                rect via2 [expr {$lx1 + 0.03}] [expr {$sy1 + 0.05}] [expr {$lx2 - 0.03}] [expr {$sy2 - 0.05}]
            } else {
                lassign $gatebar($side,$r) gx1 gx2 b1 b2 t1 t2
                foreach {y1 y2} [list $b1 $b2 $t1 $t2] {
                    rect metal2 [expr {$lx1 - 0.03}] $y1 [expr {$lx2 + 0.03}] $y2
                    rect via1 [expr {$lx1 + 0.03}] [expr {$y1 + 0.06}] [expr {$lx2 - 0.03}] [expr {$y2 - 0.06}]
                    rect via2 [expr {$lx1 + 0.03}] [expr {$y1 + 0.05}] [expr {$lx2 - 0.03}] [expr {$y2 - 0.05}]
                }
            }
        }
    }
}

# -----------------------------------------------------------------------------
# CT1 left and CT2 right, vss strips outward
# -----------------------------------------------------------------------------
set pt_ct [expr {$ct_w + 1.86}]
set mx2   [sn [expr {$xo + $cgap + $pt_ct / 2.0}]]
set mx1   [expr {-$mx2}]
set my_ct [sn [expr {$yo1 - 0.8 - ($ct_w + 0.4) / 2.0}]]
lassign [mim CT1 $ct_w $mx1 $my_ct 1] pw_ct ph_ct
mim CT2 $ct_w $mx2 $my_ct 0
set cc1 [capm_centre $ct_w $pw_ct $mx1 1]                    ;# CT1's top-plate centre
set cc2 [expr {-$cc1}]
set ytp_ct [expr {$my_ct + $ct_w / 2.0 - 0.195}]               ;# top of the top plates
set ytop_ct [expr {$my_ct + $ph_ct / 2.0}]                     ;# top of the met3 plates

# o buses, fed at the middle of each cascode, and the risers into the top plates
set hr_ct [expr {$ct_w / 2.0 - $rise}]
rect metal4 [expr {$cc1 - $hr_ct}] $yo1 $xin $yo2
rect metal4 [expr {$cc1 - $hr_ct}] [expr {$ytp_ct - 1.0}] [expr {$cc1 + $hr_ct}] $yo2
rect metal4 [expr {-$xin}] $yo1 [expr {$cc2 + $hr_ct}] $yo2
rect metal4 [expr {$cc2 - $hr_ct}] [expr {$ytp_ct - 1.0}] [expr {$cc2 + $hr_ct}] $yo2
port o1 metal4 [expr {$xa - 1.0}] $yo1 [expr {$xa + 1.0}] $yo2
port o2 metal4 [expr {$xb - 1.0}] $yo1 [expr {$xb + 1.0}] $yo2

# R_t from o1 to o2, turned to lie along the buses. Each head takes the o
# line above it through via1 and via2, with no metal of its own to the bus.
set yrt [expr {($yo1 + $yo2) / 2.0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rt_w]] Rt l $rt_l guard 0
select cell Rt
rotate 90
select clear
centre Rt 0.0 $yrt
# The gencell's head met1 runs from 0.06 to 2.105 um in from each end of
# the poly, over its whole width less 0.02 um at each side.
set xh1 [expr {-$rt_l / 2.0 - 2.02}]
set xh2 [expr {-$rt_l / 2.0 + 0.025}]
set hit 0
for {set n 0} {$n < $nlines} {incr n} {
    if {[lindex $lpattern $n] ne "o"} { continue }
    set xl [sn [expr {$xout + ($n + 0.5) * $lpitch}]]
    set vx1 [expr {max($xl - $lw / 2.0, $xh1) + 0.1}]
    set vx2 [expr {min($xl + $lw / 2.0, $xh2) - 0.1}]
    if {$vx2 - $vx1 < 0.5} { continue }
    foreach s {-1 1} {
        set x1 [expr {$s * $vx1}]
        set x2 [expr {$s * $vx2}]
        foreach type {via1 via2} {
            via $type [expr {min($x1,$x2)}] [expr {$yrt - $rt_w / 2.0 + 0.2}] [expr {max($x1,$x2)}] [expr {$yrt + $rt_w / 2.0 - 0.2}]
        }
    }
    set hit 1
    break
}
if {!$hit} { error "no o line crosses R_t's heads: move rt_l or the lines" }

# d buses, fed at the middle of each cascode
rect metal4 $xout $yd1 $xin $yd2
rect metal4 [expr {-$xin}] $yd1 [expr {-$xout}] $yd2
port d1 metal4 [expr {$xa - 1.0}] $yd1 [expr {$xa + 1.0}] $yd2
port d2 metal4 [expr {$xb - 1.0}] $yd1 [expr {$xb + 1.0}] $yd2

# bottom plates to the ring's sides
foreach s {-1 1} {
    rect metal3 [expr {$s * ($mx2 - $pw_ct / 2.0)}] [expr {$yringlo + 0.3}] [expr {$s * $xring}] [expr {$yringhi - 0.3}]
    set vx1 [expr {$s * ($xring + 0.1)}]
    set vx2 [expr {$s * ($xo - 0.1)}]
    via via1 [expr {min($vx1,$vx2)}] [expr {$yringlo + 0.4}] [expr {max($vx1,$vx2)}] [expr {$yringhi - 0.4}]
    via via2 [expr {min($vx1,$vx2)}] [expr {$yringlo + 0.4}] [expr {max($vx1,$vx2)}] [expr {$yringhi - 0.4}]
}

# -----------------------------------------------------------------------------
# MIM row: Ccas1 to Ccas3 and Cvb, symmetric about x = 0
# -----------------------------------------------------------------------------
set pt_cas [expr {$cas_w + 1.86}]
set ph_cas [expr {$cas_w + 0.4}]
set mpitch [expr {$pt_cas + $mgap}]
set nmim   [expr {$ncas + 1}]
set ymim   [sn [expr {$yg2 + 1.5 + $ph_cas / 2.0}]]
set ymim1  [expr {$ymim - $ph_cas / 2.0}]
set ymim2  [expr {$ymim + $ph_cas / 2.0}]
set ytp_cas [expr {$ymim - $cas_w / 2.0 + 0.195}]              ;# bottom of the top plates
set hr_cas [expr {$cas_w / 2.0 - $rise}]
for {set k 0} {$k < $nmim} {incr k} {
    set x [sn [expr {($k - ($nmim - 1) / 2.0) * $mpitch}]]
    if {$k < $ncas} {
        mim Ccas[expr {$k + 1}] $cas_w $x $ymim 0
        set c [capm_centre $cas_w $pt_cas $x 0]
        rect metal4 [expr {$c - $hr_cas}] $yg1 [expr {$c + $hr_cas}] [expr {$ytp_cas + 1.0}]
    } else {
        # Cvb flipped, so its top plate faces the replica
        mim Cvb $cas_w $x $ymim 1
        set xcvb $x
    }
    if {$k > 0} { rect metal3 [expr {$x - $mpitch + $pt_cas / 2.0}] $ymim1 [expr {$x - $pt_cas / 2.0}] $ymim2 }
}
set xsheet1 [expr {-($nmim - 1) / 2.0 * $mpitch - $pt_cas / 2.0}]
set xsheet2 [expr {-$xsheet1}]
port vss metal3 -1.0 [expr {$ymim2 - 2.0}] 1.0 $ymim2

# tank MIM returns, up the outer side of each into the sheet
foreach s {-1 1} {
    set x1 [expr {$s * ($mx2 + $pw_ct / 2.0)}]
    rect metal3 $x1 [expr {$ytop_ct - 0.5}] [expr {$x1 - $s * $strip}] [expr {$ymim1 + 0.5}]
}

# irep bus: the cascode gate lines, the Ccas risers and the replica
set xrep_l [expr {$xsheet2 + 4.5}]                            ;# replica block's left edge
rect metal4 [expr {[capm_centre $cas_w $pt_cas [expr {-($nmim - 1) / 2.0 * $mpitch}] 0] - $hr_cas}] $yg1 \
            [expr {$xrep_l + 3.0}] $yg2
port irep metal4 -1.0 $yg1 1.0 $yg2

# -----------------------------------------------------------------------------
# Replica: Mrep (R) and Mrc (C) units of nf = 2, a dummy at each end
# -----------------------------------------------------------------------------
set units   {R C R R C R R C R}
set nunit   [expr {[llength $units] + 2}]
set upitch  [expr {[devw 2] + $dgap}]
set xr0     [sn [expr {$xrep_l + 2.0 + $nunit * $upitch / 2.0}]]
set yr0     [sn [expr {$yg2 + 1.2 + 4.26}]]
set reach   [expr {$wf / 2.0 + 0.16 + $hg + $tgap + $ht / 2.0}]   ;# row centre to tap centre
proc unitx {k} { return [expr {$::xr0 + ($k - ($::nunit - 1) / 2.0) * $::upitch}] }
set xu1 [expr {[unitx 0] - $wdum / 2.0}]
set xu2 [expr {[unitx [expr {$nunit - 1}]] + $wdum / 2.0}]

# straps from the bottom: irep, vbias, srep
set ys(irep)  [list [expr {$yr0 - $wf / 2.0 + 0.12}] [expr {$yr0 - $wf / 2.0 + 0.12 + $hrs}]]
set ys(vbias) [list [expr {$yr0 - $hrs / 2.0}] [expr {$yr0 + $hrs / 2.0}]]
set ys(srep)  [list [expr {$yr0 + $wf / 2.0 - 0.12 - $hrs}] [expr {$yr0 + $wf / 2.0 - 0.12}]]
proc strapvia {x net} {
    lassign $::ys($net) y1 y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}
for {set k 0} {$k < $nunit} {incr k} {
    set cx [unitx $k]
    if {$k == 0 || $k == $nunit - 1} {
        dummy "Drep$k" $cx $yr0 $reach
        continue
    }
    set t [lindex $units [expr {$k - 1}]]
    nfet "[expr {$t eq "R" ? "Mrep" : "Mrc"}]_u$k" $cx $yr0 2
    gatebars $cx $yr0 2
    # diode: the drain stripe runs into both gate bars
    rect metal1 [expr {$cx - 0.115}] [expr {$yr0 - $wf / 2.0 - 0.3}] [expr {$cx + 0.115}] [expr {$yr0 + $wf / 2.0 + 0.3}]
    if {$t eq "R"} { set outer srep; set inner vbias } else { set outer vbias; set inner irep }
    strapvia [sx $cx 2 0] $outer
    strapvia [sx $cx 2 1] $inner
    strapvia [sx $cx 2 2] $outer
}
tap [expr {$xu1 - 0.4}] [expr {$yr0 - $reach - $ht / 2.0}] [expr {$xu2 + 0.4}] [expr {$yr0 - $reach + $ht / 2.0}]

# R_ct right of the row, its low end on the vbias strap
set xrct [sn [expr {$xu2 + 2.5}]]
set yrct [sn [expr {$yr0 + 4.75}]]
box values [sn [expr {$xrct - 1.27}]]um [sn [expr {$yrct - 6.395}]]um [sn [expr {$xrct - 1.27}]]um [sn [expr {$yrct - 6.395}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 Rct l $rct_l
select clear
set yrct_hi [expr {$yrct + $rct_l / 2.0 - 0.055}]              ;# inner end of the high pad
# top tap row, run on into the resistor's guard ring
tap [expr {$xu1 - 0.4}] [expr {$yr0 + $reach - $ht / 2.0}] [expr {$xrct - 1.2}] [expr {$yr0 + $reach + $ht / 2.0}]

# straps, vss and vbias carried left to the sheet and to Cvb. Unrelated
# met3 keeps 1.2 um from the bottom-plate sheet (capm.2b) and every via2
# keeps off the capm, so the sheet takes its via2 on a tab of its own.
lassign $ys(irep) y1 y2
rect metal2 [expr {$xu1 + $wdum}] $y1 [expr {$xu2 - $wdum}] $y2

# R_rep, Mrep's source resistor: the srep strap rises at the row's right end
# to a met1 line over the top tap row, whose far end drops onto the row. It
# is met1 like the pair's source wiring, so the two drops track over the
# metal corners.
lassign $ys(srep) y1 y2
rect metal2 [expr {$xu1 + $wdum}] $y1 $xu2 $y2
set yrr1 [expr {$yr0 + $reach + $ht / 2.0 + 0.3}]
set yrr2 [expr {$yrr1 + $rrep_w}]
set xrr2 [expr {$xu2 - 1.06}]
set xrr1 [expr {$xrr2 - $rrep_l}]
via via1 [expr {$xu2 - 1.0}] [expr {$yrr1 - 0.04}] [expr {$xu2 - 0.1}] [expr {$yrr1 + 0.54}]
rect metal2 [expr {$xu2 - 1.06}] $y1 [expr {$xu2 - 0.04}] [expr {$yrr1 + 0.6}]
rect rmetal1 $xrr1 $yrr1 $xrr2 $yrr2
rect metal1 [expr {$xrr1 - 0.4}] [expr {$yrr1 - 0.3}] $xrr1 $yrr2
lassign $ys(vbias) y1 y2
set xv1 [expr {$xsheet2 + 2.8}]
set xv2 [expr {$xv1 + 1.0}]
rect metal2 [expr {$xv1 - 0.2}] $y1 [expr {$xrct + 0.6}] $y2
via via1 [expr {$xrct - 0.5}] [expr {$y1 + 0.06}] [expr {$xrct + 0.5}] [expr {$y2 - 0.06}]
via via2 $xv1 [expr {$y1 + 0.05}] $xv2 [expr {$y2 - 0.05}]
via via3 $xv1 [expr {$y1 + 0.06}] $xv2 [expr {$y2 - 0.06}]
rect metal4 [expr {[capm_centre $cas_w $pt_cas $xcvb 1] + $cas_w / 2.0 - 1.0}] [expr {$y1 - 0.5}] [expr {$xv2 + 0.2}] [expr {$y2 + 0.5}]

# irep strap down to the bus
lassign $ys(irep) y1 y2
set xi1 [expr {$xu1 + $wdum + 0.2}]
set xi2 [expr {$xi1 + 2.0}]
via via2 $xi1 [expr {$y1 + 0.05}] $xi2 [expr {$y2 - 0.05}]
rect metal3 [expr {$xi1 - 0.05}] [expr {$yg1 + 0.2}] [expr {$xi2 + 0.05}] $y2
via via3 $xi1 [expr {$yg1 + 0.3}] $xi2 [expr {$yg2 - 0.3}]
rect metal4 $xrep_l $yg1 [expr {$xi2 + 0.02}] $yg2

# ct on the resistor's high end
port ct metal1 [expr {$xrct - 0.6}] [expr {$yrct_hi + 0.4}] [expr {$xrct + 0.6}] [expr {$yrct_hi + 1.6}]

# -----------------------------------------------------------------------------
# One flat cell, lna_casc, to GDS
# -----------------------------------------------------------------------------
puts "lna_casc: $nrows rows of 2 x $nfd fingers of $wf x $lf um, row pitch $rowpitch um"
puts "lna_casc: $nlines met3 lines of $lw um at [format %.4f $lpitch] um on each side"
flatten lna_casc
load lna_casc
select top cell
set bb [box values]
puts "lna_casc: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
gds write lna_casc.gds
quit -noprompt
