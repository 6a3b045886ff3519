# =============================================================================
# out_buf.tcl    Output followers, their sinks and the bias mirrors
# =============================================================================
# Three rows, mirror-symmetric about x = 0. The followers M5 and M6 sit side
# by side between shorted dummies. Below them the sinks M7 and M8 and the
# nfet mirror M9 and M10 are single 4/0.5 fingers in one row, interleaved so
# that M7 and M8 each keep their centroid within 0.1 slot of the centre and
# M9 and M10 sit either side of it. The pfet mirror M11 and M12 is one
# 32-finger gencell whose drain stripes go A B B A along the row. M10's drain
# reaches the pfet gate bar on met3, and the pfet row's n-tap reaches the vdd
# bus on met3 risers at both sides. The standby switches take free ends of two
# rows: M13 and M14 sit west of M5's dummy above the ibias gate bar, and M15
# closes the pfet row east of its dummy.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
set wf       5.0     ;# follower finger width, um
set nff      8       ;# fingers per follower (W 10, nf 2, m 4 in the schematic)
set ws       4.0     ;# sink and nfet mirror finger width (one finger per device)
set wp       8.0     ;# pfet mirror finger width
set npf      32      ;# pfet fingers, M11 and M12 together
set ndum     2       ;# fingers of each follower and pfet dummy
set wsw      4.0     ;# standby nfet finger width, M13 and M14 (L 0.15)
# sink row from the west: 7 is M7 (outp), 8 is M8 (outn), 9 and 10 the mirror
set slots    {7 8 8 7 7 8 8 7 7 8 9 10 7 8 8 7 7 8 8 7 7 8}

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set lf       0.15    ;# follower gate length (the pitch below holds for 0.15 only)
set lm       0.50    ;# mirror gate length
set pitchf   0.48    ;# the gencell's finger pitch at L = 0.15
set pitchm   0.79    ;# and at L = 0.5
set hg       0.50    ;# follower met1 gate bar height
set hs       2.00    ;# follower met2 S/D strap height
set gs       0.36    ;# gap between the two follower straps
set hm       0.40    ;# mirror met1 gate bar height
set hss      1.40    ;# sink met2 drain strap height
set gss      0.60    ;# gap between the two sink straps
set hirep    2.00    ;# irep met2 strap height
set ht       0.50    ;# tap row and ring width
set hvss     1.00    ;# vss tap row under the sinks, met1 and met2
set dgap     0.28    ;# diffusion gap between gencells in a row
set cgap     0.60    ;# gap between M5 and M6
set tgap     0.60    ;# follower gate bar to tap row
set mgap     0.50    ;# sink gate bar to tap row
set sgap     1.00    ;# sink diffusion to the vss row
set wgap     1.10    ;# vss row to the pfet row's n-well
set ngap     0.60    ;# pfet diffusion to the n-tap row
set rgap     0.40    ;# sink dummy diffusion to the ring
set lwg      1.00    ;# met3 gate line width (o1, o2)
set lwd      1.10    ;# met3 drain line width (vdd)
set lws      1.30    ;# met3 source line width (outp, outn)
set lsp      0.30    ;# space between met3 lines
set lwr      0.40    ;# met3 pgate riser width
set wstack   1.20    ;# via stacks at both ends of the pgate riser
set lwv      1.00    ;# met3 vdd riser width
set hb       2.00    ;# met4 vdd bus height
set bgap     0.40    ;# top tap row to the vdd bus
set pgap     0.60    ;# vdd bus to the o1 and o2 labels
set xsw     -12.00   ;# centre of the M13 and M14 pair, over the irep strap
set swgap    0.60    ;# middle tap row to the M13 and M14 diffusion
set lwsw     0.40    ;# met2 and met3 width of the standby lines

if {$lf != 0.15 || $lm != 0.5} { error "the finger pitches are drawn for L = 0.15 and 0.5 only" }
if {$npf % 8 != 0} { error "npf must be a multiple of 8 for the A B B A drains" }
foreach {device count} {7 10 8 10 9 1 10 1} {
    if {[llength [lsearch -all $slots $device]] != $count} { error "the sink row holds no $count of M$device" }
}
if {$lwg + $lwd + $lws + 2 * $lsp + 0.1 > ($nff - 1) * $pitchf + 0.77} {
    error "the three met3 lines do not fit over a follower"
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# diffusion width of a gencell of n fingers, finger i and S/D stripe j centres
proc pitch {l} { return [expr {$l == 0.15 ? $::pitchf : $::pitchm}] }
proc devw {n l} { return [expr {($n - 1) * [pitch $l] + ($l == 0.15 ? 0.77 : 1.08)}] }
proc fx {cx n l i} { return [expr {$cx + ($i - ($n - 1) / 2.0) * [pitch $l]}] }
proc sx {cx n l j} { return [expr {$cx + ($j - $n / 2.0) * [pitch $l]}] }
# a gencell with its diffusion centred at cx cy. Its bounding box starts at
# the box, 0.44 um below the diffusion with a bottom gate contact and 0.13 um
# (the poly end cap) without one, and a pfet's n-well 0.18 um further out.
proc fet {type name cx cy w l n {botc 1}} {
    if {$type eq "pfet" && $botc} { error "pfets are placed without a bottom contact only" }
    set x [expr {$cx - [devw $n $l] / 2.0}]
    set y [expr {$cy - $w / 2.0 - ($botc ? 0.44 : 0.13)}]
    if {$type eq "pfet"} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - 0.18}]
    }
    set x [sn $x]; set y [sn $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $n guard 0 topc 1 botc $botc
    select clear
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# rows from the bottom: n-tap, pfet mirror, vss row, sinks, tap row,
# followers, tap row, vdd bus
set wfol   [devw $nff $lf]
set wfdum  [devw $ndum $lf]
set wsink  [devw 1 $lm]
set wpm    [devw $npf $lm]
set wpdum  [devw $ndum $lm]
set nslots [llength $slots]
set spitch [expr {$wsink + $dgap}]

set ys      0.0                                              ;# sink row centre
set ysbar   [expr {$ys + $ws / 2.0 + 0.16}]                  ;# sink gate bar bottom
set ymid1   [expr {$ysbar + $hm + $mgap}]                    ;# middle tap row
set ymid2   [expr {$ymid1 + $ht}]
set yf      [sn [expr {$ymid2 + $tgap + $wf / 2.0 + 0.16 + $hg}]]   ;# follower row centre
set ytop1   [expr {$yf + $wf / 2.0 + 0.16 + $hg + $tgap}]    ;# top tap row
set ytop2   [expr {$ytop1 + $ht}]
set ybus1   [expr {$ytop2 + $bgap}]                          ;# vdd bus
set ybus2   [expr {$ybus1 + $hb}]
set ypin1   [expr {$ybus2 + $pgap}]                          ;# o1 and o2 labels
set ypin2   [expr {$ypin1 + 0.6}]
set yvss2   [expr {$ys - $ws / 2.0 - $sgap}]                 ;# vss row
set yvss1   [expr {$yvss2 - $hvss}]
set ywell2  [expr {$yvss1 - $wgap}]                          ;# top of the pfet n-well
set yp      [sn [expr {$ywell2 - 0.5 - $wp / 2.0}]]          ;# pfet row centre
set ypbar   [expr {$yp + $wp / 2.0 + 0.205}]                 ;# pfet gate bar bottom
set yntap2  [expr {$yp - $wp / 2.0 - $ngap}]                 ;# n-tap row
set yntap1  [expr {$yntap2 - $ht}]
set ywell1  [expr {$yntap1 - 0.4}]

# x: follower M5 west of the centre, its dummy beyond it
set xm5    [sn [expr {-($cgap / 2.0 + $wfol / 2.0)}]]
set xm6    [expr {-$xm5}]
set xfd    [sn [expr {$xm5 - $wfol / 2.0 - $dgap - $wfdum / 2.0}]]
proc slotx {k} { return [expr {($k - ($::nslots + 1) / 2.0) * $::spitch}] }   ;# k = 0 .. nslots + 1
set xring  [sn [expr {[slotx [expr {$nslots + 1}]] + $wsink / 2.0 + $rgap}]]  ;# inner edge of the ring
set xo     [expr {$xring + $ht}]
set xpd    [sn [expr {$wpm / 2.0 + $dgap + $wpdum / 2.0}]]  ;# pfet dummies
set xwell  [expr {$xpd + $wpdum / 2.0 + 0.4}]
set xriser [expr {$xo + 0.4}]                                ;# inner edge of each vdd riser

load out_buf_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Followers: M5 west, M6 east, a dummy beyond each
# -----------------------------------------------------------------------------
# Drains (vdd) on the even stripes, so that both outer stripes are vdd and
# the outputs carry the least junction. Each gate is contacted at both ends
# of every finger: poly bar, licons, li, mcons and a met1 bar.
array set fline {}
foreach {name cx side} [list M5 $xm5 1 M6 $xm6 2] {
    fet nfet $name $cx $yf $wf $lf $nff
    set xf0 [fx $cx $nff $lf 0]
    set xfn [fx $cx $nff $lf [expr {$nff - 1}]]
    foreach sgn {-1 1} {
        set p1 [expr {$yf + $sgn * ($wf / 2.0 + 0.11)}]
        set p2 [expr {$yf + $sgn * ($wf / 2.0 + 0.44)}]
        set c1 [expr {$yf + $sgn * ($wf / 2.0 + 0.19)}]
        set c2 [expr {$yf + $sgn * ($wf / 2.0 + 0.36)}]
        set m1 [expr {$yf + $sgn * ($wf / 2.0 + 0.16)}]
        set m2 [expr {$yf + $sgn * ($wf / 2.0 + 0.16 + $hg)}]
        rect poly [expr {$xf0 - 0.165}] [expr {min($p1,$p2)}] [expr {$xfn + 0.165}] [expr {max($p1,$p2)}]
        rect li   [expr {$xf0 - 0.165}] [expr {min($c1,$c2)}] [expr {$xfn + 0.165}] [expr {max($c1,$c2)}]
        for {set i 0} {$i < $nff} {incr i} {
            set x [fx $cx $nff $lf $i]
            rect pc   [expr {$x - 0.085}] [expr {min($c1,$c2)}] [expr {$x + 0.085}] [expr {max($c1,$c2)}]
            rect mcon [expr {$x - 0.085}] [expr {min($c1,$c2)}] [expr {$x + 0.085}] [expr {max($c1,$c2)}]
        }
        rect metal1 [expr {$xf0 - 0.145}] [expr {min($m1,$m2)}] [expr {$xfn + 0.145}] [expr {max($m1,$m2)}]
    }
    # straps: drains above the centre, sources below
    set x1 [expr {$cx - $wfol / 2.0}]
    set x2 [expr {$cx + $wfol / 2.0}]
    rect metal2 $x1 [expr {$yf + $gs / 2.0}] $x2 [expr {$yf + $gs / 2.0 + $hs}]
    rect metal2 $x1 [expr {$yf - $gs / 2.0 - $hs}] $x2 [expr {$yf - $gs / 2.0}]
    for {set j 0} {$j <= $nff} {incr j} {
        set x [sx $cx $nff $lf $j]
        if {$j % 2 == 0} {
            set y1 [expr {$yf + $gs / 2.0}]
        } else {
            set y1 [expr {$yf - $gs / 2.0 - $hs}]
        }
        stripevia $x [expr {$y1 + 0.06}] [expr {$y1 + $hs - 0.06}]
    }
    # met3 lines over the device, gate line outermost: {net x1 x2}
    set e [expr {$side == 1 ? $x1 + 0.05 : $x2 - 0.05}]
    set s [expr {$side == 1 ? 1 : -1}]
    set a $e
    foreach net [list o$side vdd [expr {$side == 1 ? "outp" : "outn"}]] width [list $lwg $lwd $lws] {
        set b [expr {$a + $s * $width}]
        set fline($name,$net) [list [expr {min($a,$b)}] [expr {max($a,$b)}]]
        set a [expr {$b + $s * $lsp}]
    }
    set fbar($name) [list [expr {$xf0 - 0.145}] [expr {$xfn + 0.145}]]
}
foreach {name cx} [list DL $xfd DR [expr {-$xfd}]] {
    fet nfet $name $cx $yf $wf $lf $ndum
    set x1 [expr {[sx $cx $ndum $lf 0] - 0.115}]
    set x2 [expr {[sx $cx $ndum $lf $ndum] + 0.115}]
    rect metal1 $x1 [expr {$yf + $wf / 2.0 - 0.3}] $x2 $ytop1
    rect metal1 $x1 $ymid2 $x2 [expr {$yf - $wf / 2.0 + 0.3}]
}

# -----------------------------------------------------------------------------
# Sinks and nfet mirror: one 4/0.5 finger a slot, a dummy slot at each end
# -----------------------------------------------------------------------------
# Each finger's drain is on the stripe nearer the centre. Sources go down on
# met1 to the vss row, M9's drain up to the gate bar (ibias), M10's drain
# down to a via stack below the diffusion, and M7 and M8 drains through via1
# to the outp strap (upper) and the outn strap (lower).
set ystrap(outp) [list [expr {$ys + $gss / 2.0}] [expr {$ys + $gss / 2.0 + $hss}]]
set ystrap(outn) [list [expr {$ys - $gss / 2.0 - $hss}] [expr {$ys - $gss / 2.0}]]
set xsink1 [expr {[slotx 1] - $wsink / 2.0}]
set xsink2 [expr {-$xsink1}]
foreach net {outp outn} {
    lassign $ystrap($net) y1 y2
    rect metal2 $xsink1 $y1 $xsink2 $y2
}
set ydiff1 [expr {$ys - $ws / 2.0}]
set ydiff2 [expr {$ys + $ws / 2.0}]
for {set k 0} {$k <= $nslots + 1} {incr k} {
    set cx [slotx $k]
    set name [expr {$k == 0 || $k == $nslots + 1 ? "DS$k" : "S$k"}]
    fet nfet $name $cx $ys $ws $lm 1 0
    set west [sx $cx 1 $lm 0]
    set east [sx $cx 1 $lm 1]
    if {$k == 0 || $k == $nslots + 1} {
        # dummy: both stripes to the vss row, gate pad onto them
        foreach x [list $west $east] {
            rect metal1 [expr {$x - 0.115}] $yvss2 [expr {$x + 0.115}] [expr {$ydiff1 + 0.1}]
        }
        rect metal1 [expr {$west - 0.115}] [expr {$ydiff2 - 0.3}] [expr {$east + 0.115}] [expr {$ydiff2 + 0.39}]
        continue
    }
    set device [lindex $slots [expr {$k - 1}]]
    if {$k <= $nslots / 2} { set drain $east; set source $west } else { set drain $west; set source $east }
    rect metal1 [expr {$source - 0.115}] $yvss2 [expr {$source + 0.115}] [expr {$ydiff1 + 0.1}]
    switch $device {
        7 - 8 {
            lassign $ystrap([expr {$device == 7 ? "outp" : "outn"}]) y1 y2
            stripevia $drain [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
        }
        9 {
            rect metal1 [expr {$drain - 0.115}] [expr {$ydiff2 - 0.1}] [expr {$drain + 0.115}] [expr {$ysbar + 0.05}]
            set xm9 $drain
        }
        10 {
            rect metal1 [expr {$drain - 0.115}] [expr {$ydiff1 - 0.72}] [expr {$drain + 0.115}] [expr {$ydiff1 + 0.1}]
            stack13 [expr {$drain + 0.5 - $wstack}] [expr {$ydiff1 - 0.72}] [expr {$drain + 0.5}] [expr {$ydiff1 - 0.44}]
            set xm10 $drain
        }
    }
}
# gate bar over the pads of every active finger
set xg1 [expr {[slotx 1] - 0.23}]
set xg2 [expr {-$xg1}]
rect metal1 $xg1 $ysbar $xg2 [expr {$ysbar + $hm}]

# -----------------------------------------------------------------------------
# pfet mirror: 32 fingers in one diffusion, dummies at both ends
# -----------------------------------------------------------------------------
# Even stripes are sources, down on met1 to the n-tap row. Odd stripe 2i + 1
# is the drain of fingers 2i and 2i + 1, M11's (up on met1 to the gate bar)
# for i mod 4 of 0 or 3 and M12's (via1 to the irep strap) otherwise.
fet pfet MP 0.0 $yp $wp $lm $npf 0
set ypdiff1 [expr {$yp - $wp / 2.0}]
set ypdiff2 [expr {$yp + $wp / 2.0}]
set yirep1  [expr {$yp - $hirep / 2.0}]
set yirep2  [expr {$yp + $hirep / 2.0}]
rect metal2 [expr {-$wpm / 2.0}] $yirep1 [expr {$wpm / 2.0}] $yirep2
for {set j 0} {$j <= $npf} {incr j} {
    set x [sx 0.0 $npf $lm $j]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] $yntap2 [expr {$x + 0.115}] [expr {$ypdiff1 + 0.1}]
    } elseif {(($j - 1) / 2) % 4 == 0 || (($j - 1) / 2) % 4 == 3} {
        rect metal1 [expr {$x - 0.115}] [expr {$ypdiff2 - 0.1}] [expr {$x + 0.115}] [expr {$ypbar + 0.05}]
    } else {
        stripevia $x [expr {$yirep1 + 0.06}] [expr {$yirep2 - 0.06}]
    }
}
set xpg1 [expr {[fx 0.0 $npf $lm 0] - 0.23}]
set xpg2 [expr {-$xpg1}]
rect metal1 $xpg1 $ypbar $xpg2 [expr {$ypbar + $hm}]
foreach {name cx} [list DPL [expr {-$xpd}] DPR $xpd] {
    fet pfet $name $cx $yp $wp $lm $ndum 0
    set x1 [expr {[sx $cx $ndum $lm 0] - 0.115}]
    set x2 [expr {[sx $cx $ndum $lm $ndum] + 0.115}]
    for {set j 0} {$j <= $ndum} {incr j} {
        set x [sx $cx $ndum $lm $j]
        rect metal1 [expr {$x - 0.115}] $yntap2 [expr {$x + 0.115}] [expr {$ypdiff1 + 0.1}]
    }
    rect metal1 $x1 [expr {$ypdiff2 - 0.3}] $x2 [expr {$ypdiff2 + 0.435}]
}
rect nwell [expr {-$xwell}] $ywell1 $xwell $ywell2

# -----------------------------------------------------------------------------
# Standby switches
# -----------------------------------------------------------------------------
# M13 (ibias) and M14 (irep) are single fingers with their drains outside and
# their sources facing, which drop on met1 to the middle tap row. The gencell
# alternates the gate contacts of a two-finger device at L = 0.15, so each
# switch is a gencell of its own under one gate bar. M13's drain reaches the
# ibias gate bar on met2 over the tap row, M14's falls on met3 to the irep
# strap, and the gate bar leaves on met2 for the enb label at the west edge.
set ysw     [expr {$ymid2 + $swgap + $wsw / 2.0}]
set ydsw1   [expr {$ysw - $wsw / 2.0}]
set ydsw2   [expr {$ysw + $wsw / 2.0}]
set ysgbar  [expr {$ydsw2 + 0.16}]
set xedge   [expr {$xriser + $lwv}]
set dxsw    [expr {([devw 1 $lf] + $dgap) / 2.0}]
fet nfet SWA [expr {$xsw - $dxsw}] $ysw $wsw $lf 1 0
fet nfet SWB [expr {$xsw + $dxsw}] $ysw $wsw $lf 1 0
set xswib   [sx [expr {$xsw - $dxsw}] 1 $lf 0]
set xswrep  [sx [expr {$xsw + $dxsw}] 1 $lf 1]
foreach x [list [sx [expr {$xsw - $dxsw}] 1 $lf 1] [sx [expr {$xsw + $dxsw}] 1 $lf 0]] {
    rect metal1 [expr {$x - 0.115}] $ymid2 [expr {$x + 0.115}] [expr {$ydsw1 + 0.1}]
}
rect metal1 [expr {$xsw - $dxsw - 0.145}] $ysgbar [expr {$xsw + $dxsw + 0.145}] [expr {$ysgbar + $hm}]

# M13 drain to the ibias gate bar
stripevia $xswib [expr {$ydsw1 + 0.2}] [expr {$ydsw1 + 1.2}]
rect metal2 [expr {$xswib - $lwsw / 2.0}] $ysbar [expr {$xswib + $lwsw / 2.0}] [expr {$ydsw1 + 1.26}]
rect via1 [expr {$xswib - 0.13}] [expr {$ysbar + 0.06}] [expr {$xswib + 0.13}] [expr {$ysbar + $hm - 0.06}]

# M14 drain to the irep strap
stack13 [expr {$xswrep - 0.14}] [expr {$ysw - 0.14}] [expr {$xswrep + 0.14}] [expr {$ysw + 0.14}]
rect metal3 [expr {$xswrep - $lwsw / 2.0}] [expr {$yp - 0.5}] [expr {$xswrep + $lwsw / 2.0}] [expr {$ysw + 0.165}]
rect via2 [expr {$xswrep - 0.15}] [expr {$yp - 0.4}] [expr {$xswrep + 0.15}] [expr {$yp + 0.4}]

# enb to the west edge
rect via1 [expr {$xsw - 0.13}] [expr {$ysgbar + 0.06}] [expr {$xsw + 0.13}] [expr {$ysgbar + $hm - 0.06}]
rect metal2 [expr {-$xedge}] $ysgbar [expr {$xsw + 0.19}] [expr {$ysgbar + $hm}]

# M15 beyond the east pfet dummy, in a widened n-well. Its drain joins M11's
# outermost drain stripe on a met2 jumper above the irep strap, and its source
# drops to the n-tap row's met1, which already runs on to the vdd riser.
set xpsw    [sn [expr {$xpd + $wpdum / 2.0 + $dgap + $wsink / 2.0}]]
fet pfet PSW $xpsw $yp $wp $lm 1 0
set xpswd   [sx $xpsw 1 $lm 0]
set xpsws   [sx $xpsw 1 $lm 1]
set xm11    [sx 0.0 $npf $lm [expr {$npf - 1}]]
rect metal1 [expr {$xpsws - 0.115}] $yntap2 [expr {$xpsws + 0.115}] [expr {$ypdiff1 + 0.1}]
rect metal1 [expr {$xpsw - 0.23}] $ypbar [expr {$xpsw + 0.23}] [expr {$ypbar + $hm}]
rect nwell $xwell $ywell1 [expr {$xpsw + $wsink / 2.0 + 0.4}] $ywell2
foreach x [list $xm11 $xpswd] {
    stripevia $x [expr {$yirep2 + 1.0}] [expr {$yirep2 + 1.6}]
}
rect metal2 [expr {$xm11 - 0.19}] [expr {$yirep2 + 0.94}] [expr {$xpswd + 0.19}] [expr {$yirep2 + 1.66}]

# en to the east edge
rect via1 [expr {$xpsw - 0.13}] [expr {$ypbar + 0.06}] [expr {$xpsw + 0.13}] [expr {$ypbar + $hm - 0.06}]
rect metal2 [expr {$xpsw - 0.19}] $ypbar $xedge [expr {$ypbar + $hm}]

# -----------------------------------------------------------------------------
# Substrate and well ties
# -----------------------------------------------------------------------------
# p+ ring round the nfet rows, the middle tap row, and the vss row under the
# sinks with a met2 strap over it; n+ row under the pfets
tapstrip p [expr {-$xo}] $ytop1 $xo $ytop2
tapstrip p [expr {-$xo}] $ymid1 $xo $ymid2
tapstrip p [expr {-$xo}] $yvss1 $xo $yvss2
tapstrip p [expr {-$xo}] $yvss1 [expr {-$xring}] $ytop2
tapstrip p $xring $yvss1 $xo $ytop2
rect metal2 [expr {-$xo}] $yvss1 $xo $yvss2
rect via1 [expr {-$xo + 0.2}] [expr {$yvss1 + 0.12}] [expr {$xo - 0.2}] [expr {$yvss2 - 0.12}]
tapstrip n [expr {-$xwell + 0.4}] $yntap1 [expr {$xwell - 0.4}] $yntap2

# -----------------------------------------------------------------------------
# Met3 lines and the vdd bus
# -----------------------------------------------------------------------------
# Each follower carries its gate line, drain line and source line. The gate
# line lands on both gate bars and runs up past the bus to its label; the
# drain line rises from the drain strap to the bus; the source line falls
# from the source strap to the sink straps, where it lands on its own.
set ysrc1 [expr {$yf - $gs / 2.0 - $hs}]
set ysrc2 [expr {$yf - $gs / 2.0}]
set ydrn1 [expr {$yf + $gs / 2.0}]
set ydrn2 [expr {$ydrn1 + $hs}]
set ybarlo [list [expr {$yf - $wf / 2.0 - 0.16 - $hg}] [expr {$yf - $wf / 2.0 - 0.16}]]
set ybarhi [list [expr {$yf + $wf / 2.0 + 0.16}] [expr {$yf + $wf / 2.0 + 0.16 + $hg}]]
set yout1 [lindex $ystrap(outn) 0]
rect metal4 [expr {-$xriser - $lwv}] $ybus1 [expr {$xriser + $lwv}] $ybus2
foreach {name side} {M5 1 M6 2} {
    set out [expr {$side == 1 ? "outp" : "outn"}]
    # gate
    lassign $fline($name,o$side) lx1 lx2
    lassign $fbar($name) gx1 gx2
    rect metal3 $lx1 [lindex $ybarlo 0] $lx2 $ypin2
    set vx1 [expr {max($lx1 + 0.03, $gx1 + 0.06)}]
    set vx2 [expr {min($lx2 - 0.03, $gx2 - 0.06)}]
    foreach {y1 y2} [concat $ybarlo $ybarhi] {
        rect metal2 [expr {$vx1 - 0.06}] $y1 [expr {$vx2 + 0.06}] $y2
        rect via1 $vx1 [expr {$y1 + 0.06}] $vx2 [expr {$y2 - 0.06}]
        rect via2 $vx1 [expr {$y1 + 0.05}] $vx2 [expr {$y2 - 0.05}]
    }
    port o$side metal3 $lx1 $ypin1 $lx2 $ypin2
    # drain
    lassign $fline($name,vdd) lx1 lx2
    rect metal3 $lx1 $ydrn1 $lx2 $ybus2
    rect via2 [expr {$lx1 + 0.03}] [expr {$ydrn1 + 0.05}] [expr {$lx2 - 0.03}] [expr {$ydrn2 - 0.05}]
    rect via3 [expr {$lx1 + 0.03}] [expr {$ybus1 + 0.03}] [expr {$lx2 - 0.03}] [expr {$ybus2 - 0.03}]
    # source
    lassign $fline($name,$out) lx1 lx2
    rect metal3 $lx1 $yout1 $lx2 $ysrc2
    rect via2 [expr {$lx1 + 0.03}] [expr {$ysrc1 + 0.05}] [expr {$lx2 - 0.03}] [expr {$ysrc2 - 0.05}]
    lassign $ystrap($out) y1 y2
    rect via2 [expr {$lx1 + 0.03}] [expr {$y1 + 0.05}] [expr {$lx2 - 0.03}] [expr {$y2 - 0.05}]
    port $out metal3 $lx1 $yout1 $lx2 [expr {$yout1 + 0.5}]
}

# M10's drain down to the pfet gate bar. Both stacks reach 0.5 um east of
# the drain stripe, which keeps them clear of M10's own source stripe.
set rx1 [expr {$xm10 - $lwr / 2.0}]
set rx2 [expr {$xm10 + $lwr / 2.0}]
rect metal3 $rx1 $ypbar $rx2 [expr {$ydiff1 - 0.44}]
stack13 [expr {$xm10 + 0.5 - $wstack}] [expr {$ypbar + 0.06}] [expr {$xm10 + 0.5}] [expr {$ypbar + $hm - 0.06}]

# vdd risers from the n-tap row to the bus, one a side
foreach s {-1 1} {
    set x1 [expr {$s * $xriser}]
    set x2 [expr {$s * ($xriser + $lwv)}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    rect metal1 [expr {$s > 0 ? $xwell - 0.4 : $xa}] $yntap1 [expr {$s > 0 ? $xb : -$xwell + 0.4}] $yntap2
    rect metal3 $xa $yntap1 $xb $ybus2
    stack13 $xa $yntap1 $xb $yntap2
    rect via3 [expr {$xa + 0.03}] [expr {$ybus1 + 0.03}] [expr {$xb - 0.03}] [expr {$ybus2 - 0.03}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
port vdd   metal4 -1.0 $ybus1 1.0 $ybus2
port vss   metal2 -1.0 $yvss1 1.0 $yvss2
port ibias metal1 [expr {$xm9 - 0.115}] $ysbar [expr {$xm9 + 0.115}] [expr {$ysbar + $hm}]
port irep  metal2 -1.0 $yirep1 1.0 $yirep2
port en    metal2 [expr {$xedge - 0.5}] $ypbar $xedge [expr {$ypbar + $hm}]
port enb   metal2 [expr {-$xedge}] $ysgbar [expr {-$xedge + 0.5}] [expr {$ysgbar + $hm}]

# -----------------------------------------------------------------------------
# One flat cell, out_buf, to GDS
# -----------------------------------------------------------------------------
puts "out_buf: followers 2 x $nff fingers of $wf x $lf um, sinks $nslots slots at [format %.3f $spitch] um"
puts "out_buf: pfet mirror $npf fingers of $wp x $lm um, rows at y = $yf, $ys, $yp um"
flatten out_buf
load out_buf
select top cell
set bb [box values]
puts "out_buf: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
drc_report out_buf
gds write out_buf.gds
quit -noprompt
