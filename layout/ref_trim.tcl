# =============================================================================
# ref_trim.tcl    Reference load cell: R_ref, C_base and the 4-bit MIM trim
# =============================================================================
# C_base and the 15 trim units fill the inner 4 x 4 places of a 6 x 6 MIM
# array inside a ring of 20 shorted dummies (row 0 north, column 0 west):
#        c0  c1  c2  c3
#   r0   b2  b3  b3  b2
#   r1   b3  CB  b1  b3
#   r2   b3  b1  b0  b3
#   r3   b2  b3  b3  b2
# Bits 1 to 3 have their centroid at the centre, and bit 0 and C_base sit on
# the other diagonal. Below the array each bit's units reach their series
# resistors R_k and then their switches, a row each, with each bit's drain
# bias diode in the gap between the two. The four R_ref legs are
# mirror pairs about x = 0. The GDS is written before Magic's full DRC runs,
# because that DRC strips the RPM marker from the resistors, which then
# extract as generic poly.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
# unit sets the conductance step, rref_l the centre of the null, and rk_l and
# rk_l1 must follow unit to keep theta at 1 (refload bench). The schematic
# holds the same sizes, which tests/test_wiring.py compares.
set cbase  4.0       ;# C_base side in um (cap_mim_m3_1, square), set from the pad end
set unit   8.3       ;# trim unit side in um, 143 fF
set rk_l   4.62      ;# unit resistor length in um (res_high_po_2p85), theta = 1
set rk_l1  4.42      ;# the same in one-unit pieces, which carry a whole wire each
set rref_l 5.00      ;# R_ref leg length in um (res_high_po_5p73), about 89 ohm for four
set finger 4         ;# switch fingers of 5 um per unit

# -----------------------------------------------------------------------------
# Derived geometry
# -----------------------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
set big   [expr {max($cbase, $unit)}]
# place pitch: room for two wires in a channel between units, and for a wire
# beside C_base; it does not shrink below 13.4 um, so smaller units leave the
# wiring as it is
set P     [g [expr {max($big + 7.2, 13.4)}]]
set hu    [expr {$unit / 2.0}]      ;# unit capm half side
set hc    [expr {$cbase / 2.0}]     ;# C_base capm half side
set pin   0.195                     ;# top plate (metal4) inset from the capm edge
set edge  [g [expr {2.5 * $P + $hu + 0.8}]]   ;# outer edge of the dummies' metal3

proc cx {i} { global P; return [expr {($i - 2.5) * $P}] }   ;# place column centre
proc cy {j} { global P; return [expr {(2.5 - $j) * $P}] }   ;# place row centre

# -----------------------------------------------------------------------------
# Painting helpers
# -----------------------------------------------------------------------------
proc R {layer x1 y1 x2 y2} {
    set a [g [expr {min($x1, $x2)}]]; set b [g [expr {min($y1, $y2)}]]
    set c [g [expr {max($x1, $x2)}]]; set d [g [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
proc E {layer x1 y1 x2 y2} {
    set a [g [expr {min($x1, $x2)}]]; set b [g [expr {min($y1, $y2)}]]
    set c [g [expr {max($x1, $x2)}]]; set d [g [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    erase $layer
}
# A contact region with its two metals around it. Magic fills a large region
# with an array of cuts.
proc V {type x1 y1 x2 y2} {
    array set below {mcon li via1 m1 via2 m2 via3 m3 via4 m4}
    array set above {mcon m1 via1 m2 via2 m3 via3 m4 via4 m5}
    array set lo    {mcon 0.0 via1 0.06 via2 0.05 via3 0.06 via4 0.0}
    array set hi    {mcon 0.06 via1 0.06 via2 0.05 via3 0.02 via4 0.21}
    set l $lo($type); set h $hi($type)
    if {$type ne "mcon"} {
        R $below($type) [expr {$x1 - $l}] [expr {$y1 - $l}] [expr {$x2 + $l}] [expr {$y2 + $l}]
    }
    R $above($type) [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    R $type $x1 $y1 $x2 $y2
}
# Place a generated device with its centre at (x, y). The generator puts the
# device's centre at (hx, hy) from the box's corner: the halves of its fixed
# bounding box, or for the pfet that box less its nwell overhang.
proc place {device name x y hx hy args} {
    box [g [expr {$x - $hx}]]um [g [expr {$y - $hy}]]um [g [expr {$x - $hx}]]um [g [expr {$y - $hy}]]um
    magic::gencell sky130::$device $name {*}$args
    select clear
}
# A label on metal, made a port of the top cell, numbered as in the
# schematic's port order.
array set portno {p2 1 trim0 2 trim1 3 trim2 4 trim3 5 vdd 6 vss 7}
proc pin {name layer x1 y1 x2 y2} {
    global portno
    R $layer $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $portno($name)
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
drc off
load ref_trim
box 0 0 0 0

# -----------------------------------------------------------------------------
# MIM array
# -----------------------------------------------------------------------------
# Inner places by (column, row): the bit of each trim unit, or CB.
array set role {
    0,0 2  1,0 3  2,0 3  3,0 2
    0,1 3  1,1 CB 2,1 1  3,1 3
    0,2 3  1,2 1  2,2 0  3,2 3
    0,3 2  1,3 3  2,3 3  3,3 2
}

# One capacitor: capm, its contact and the top-plate metal4.
proc mim {x y half} {
    global pin
    R mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    R m4     [expr {$x - $half + $pin}] [expr {$y - $half + $pin}] [expr {$x + $half - $pin}] [expr {$y + $half - $pin}]
    R mimcc  [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
}
set hp [expr {$hu - $pin}]          ;# unit top plate half side

# Dummies (vss): each on a metal3 pad 0.8 um wider than its capm, the pads
# joined by a 1 um band along the array's outer edge. Each top plate is tied
# to its pad by a via3 on the place's outer side.
R m3 [expr {-$edge}] [expr {-$edge}] $edge $edge
E m3 [expr {-$edge + 1.0}] [expr {-$edge + 1.0}] [expr {$edge - 1.0}] [expr {$edge - 1.0}]
set hd [expr {$hu + 0.8}]
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        if {$i >= 1 && $i <= 4 && $j >= 1 && $j <= 4} continue
        set x [cx $i]; set y [cy $j]
        R m3 [expr {$x - $hd}] [expr {$y - $hd}] [expr {$x + $hd}] [expr {$y + $hd}]
        mim $x $y $hu
        if {$j == 0} {
            R m4 [expr {$x - 0.6}] [expr {$y + $hp - 0.1}] [expr {$x + 0.6}] [expr {$y + $hu + 0.7}]
            V via3 [expr {$x - 0.5}] [expr {$y + $hu + 0.3}] [expr {$x + 0.5}] [expr {$y + $hu + 0.62}]
        } elseif {$j == 5} {
            R m4 [expr {$x - 0.6}] [expr {$y - $hp + 0.1}] [expr {$x + 0.6}] [expr {$y - $hu - 0.7}]
            V via3 [expr {$x - 0.5}] [expr {$y - $hu - 0.62}] [expr {$x + 0.5}] [expr {$y - $hu - 0.3}]
        } elseif {$i == 0} {
            R m4 [expr {$x - $hp + 0.1}] [expr {$y - 0.6}] [expr {$x - $hu - 0.7}] [expr {$y + 0.6}]
            V via3 [expr {$x - $hu - 0.62}] [expr {$y - 0.5}] [expr {$x - $hu - 0.3}] [expr {$y + 0.5}]
        } else {
            R m4 [expr {$x + $hp - 0.1}] [expr {$y - 0.6}] [expr {$x + $hu + 0.7}] [expr {$y + 0.6}]
            V via3 [expr {$x + $hu + 0.3}] [expr {$y - 0.5}] [expr {$x + $hu + 0.62}] [expr {$y + 0.5}]
        }
    }
}

# The p2 bottom plate is a grid: a metal3 pad 0.4 um wider than each unit's
# capm, a 1.5 um strap down each column (1.25 um east of its centre line, off
# the wire channels), and one strap along the north edge that joins the
# columns where no wire runs yet.
set hpad [expr {$hu + 0.4}]
set ytop [expr {[cy 1] + $hu + 2.0}]            ;# north strap, 1 um
R m3 [expr {[cx 1] + 1.25}] $ytop [expr {[cx 4] + 2.75}] [expr {$ytop + 1.0}]
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 4} {incr r} {
        if {$role($c,$r) eq "CB"} continue
        set x [cx [expr {$c + 1}]]; set y [cy [expr {$r + 1}]]
        R m3 [expr {$x - $hpad}] [expr {$y - $hpad}] [expr {$x + $hpad}] [expr {$y + $hpad}]
        mim $x $y $hu
    }
}

# C_base at column 1, row 1: a vss island 0.8 um wider than its capm, fed on
# metal2 from the west dummy pad. Its top plate (p2) bridges column 1's strap
# around it: a metal4 stub north and one south, each onto a tongue of the
# strap that stays 1.34 um clear of the capm (capm.11).
set cbx [cx 2]; set cby [cy 2]
R m3 [expr {$cbx - $hc - 0.8}] [expr {$cby - $hc - 0.8}] [expr {$cbx + $hc + 0.8}] [expr {$cby + $hc + 0.8}]
mim $cbx $cby $hc
set sx1 [expr {$cbx + 1.25}]; set sx2 [expr {$cbx + 2.75}]
set tn [expr {max($cby + $hc + 0.8 + 0.4, $cby + $hc + 1.34) + 0.06}]   ;# north tongue's end
set ts [expr {min($cby - $hc - 0.8 - 0.4, $cby - $hc - 1.34) - 0.06}]   ;# south tongue's end
R m3 $sx1 $tn $sx2 [expr {$ytop + 1.0}]
R m3 $sx1 [cy 4] $sx2 $ts
R m4 [expr {$sx1 + 0.05}] [expr {$cby + $hc - $pin - 0.1}] [expr {$sx2 - 0.05}] [expr {$tn + 0.6}]
V via3 [expr {$sx1 + 0.15}] [expr {$tn + 0.2}] [expr {$sx2 - 0.15}] [expr {$tn + 0.52}]
R m4 [expr {$sx1 + 0.05}] [expr {$cby - $hc + $pin + 0.1}] [expr {$sx2 - 0.05}] [expr {$ts - 0.6}]
V via3 [expr {$sx1 + 0.15}] [expr {$ts - 0.52}] [expr {$sx2 - 0.15}] [expr {$ts - 0.2}]
# the other columns' straps, from row 3 to the north strap
foreach c {0 2 3} {
    set x [cx [expr {$c + 1}]]
    R m3 [expr {$x + 1.25}] [cy 4] [expr {$x + 2.75}] [expr {$ytop + 1.0}]
}
# C_base's island to metal2, west to the dummy pad beside it
set dpx [expr {[cx 0] + $hu + 0.165}]
V via2 [expr {$cbx - $hc - 0.6}] [expr {$cby - 0.3}] [expr {$cbx - $hc - 0.3}] [expr {$cby + 0.3}]
V via2 $dpx [expr {$cby - 0.3}] [expr {$dpx + 0.4}] [expr {$cby + 0.3}]
R m2 [expr {$dpx - 0.05}] [expr {$cby - 0.5}] [expr {$cbx - $hc - 0.25}] [expr {$cby + 0.5}]

# p2 leaves the grid on metal4 from a pad on the north strap at x = 0.
R m3 -1.0 $ytop 1.0 [expr {$ytop + 2.0}]
V via3 -0.8 [expr {$ytop + 0.2}] 0.8 [expr {$ytop + 1.8}]

# -----------------------------------------------------------------------------
# Top-plate wiring
# -----------------------------------------------------------------------------
# Wires are 0.8 um of metal4 in the channels between columns, each on the
# side of the column whose units it collects, and 3.3 um or more from a wire
# of another bit. Below the array each bit's wires meet a thin metal3 tie
# (the one net t_k) and then end on their own resistors, so no wide bus
# loads t_k and the wiring stays near proportional to each bit's units.
set ytie(3) [expr {-$edge - 2.3}]
set ytie(2) [expr {$ytie(3) - 3.0}]
set ytie(1) [expr {$ytie(2) - 3.0}]
set yjog [expr {$ytie(1) - 1.9}]
set rk_hy [expr {$rk_l / 2.0 + 2.645}]          ;# R_k generator's half height
set yr(0) [g [expr {$yjog - 1.4 - $rk_hy}]]     ;# R_k rows, taken by alternate pieces
set yr(1) [g [expr {$yr(0) - 2.0 * $rk_hy - 2.0}]]
set ydrain(3) [expr {$yr(1) - $rk_hy - 1.0}]    ;# drain ties, one per bit
set ydrain(2) [expr {$ydrain(3) - 1.0}]
set ydrain(1) [expr {$ydrain(2) - 1.0}]
set ys   [g [expr {$ydrain(1) - 1.0 - 3.37 - 0.73}]] ;# switch centre row
foreach row {0 1} {
    set yhead($row) [g [expr {$yr($row) + $rk_l / 2.0 + 1.0}]]   ;# R_k top heads, where the wires end
}
# Channel n lies between columns n - 1 and n (channel 0 west of column 0),
# its line at x = (n - 2) P. A unit's plate edge is eu from the line, C_base's
# eb; a wire sits 0.46 um off the unit plates it runs beside (1.46 um in the
# outer channels), and 0.495 um or more off C_base's.
proc chx {n} { global P; return [expr {($n - 2) * $P}] }
set eu [expr {$P / 2.0 - $hp}]
set eb [expr {$P / 2.0 - ($hc - $pin)}]
proc wx {x1} { return [list [g $x1] [g [expr {$x1 + 0.8}]]] }
set wL  [wx [expr {[chx 0] + $eu - 2.26}]]
set wAl [wx [expr {[chx 1] - $eu + 0.46}]]
set wAr [wx [expr {[chx 1] + $eu - 1.26}]]
set wMl [wx [expr {[chx 2] + max(0.495 - $eb, 0.46 - $eu)}]]
set wMr [wx [expr {[chx 2] + $eu - 1.26}]]
set wBl [wx [expr {[chx 3] - $eu + 0.46}]]
set wBr [wx [expr {[chx 3] + $eu - 1.26}]]
set wR  [wx [expr {[chx 4] - $eu + 1.46}]]
proc mid {w} { return [expr {([lindex $w 0] + [lindex $w 1]) / 2.0}] }
# bit 3's piece for the wire beside C_base sits halfway between bit 1's west
# piece and bit 0's piece, reached by a jog
set xMp [g [expr {([mid $wAr] + [mid $wMr]) / 2.0}]]
# bit, wire x1 x2, the units (column row) that it collects by a stub, units
# that reach it otherwise, the piece's centre x
set wires [list \
    [list 3 {*}$wL  {{0 1} {0 2}}       0 [mid $wL]] \
    [list 2 {*}$wAl {{0 0} {0 3}}       0 [mid $wAl]] \
    [list 1 {*}$wAr {{1 2}}             0 [mid $wAr]] \
    [list 3 {*}$wMl {{1 0} {2 0} {1 3}} 1 $xMp] \
    [list 0 {*}$wMr {{2 2}}             0 [mid $wMr]] \
    [list 1 {*}$wBl {{2 1}}             0 [mid $wBl]] \
    [list 2 {*}$wBr {{3 0} {3 3}}       0 [mid $wBr]] \
    [list 3 {*}$wR  {{3 1} {3 2}}       0 [mid $wR]] \
]
set pieces {}
foreach w $wires {
    lassign $w bit x1 x2 units more xp
    set row [expr {[llength $pieces] % 2}]
    set top -1e9
    foreach u $units {
        lassign $u c r
        set x [cx [expr {$c + 1}]]; set y [cy [expr {$r + 1}]]
        set top [expr {max($top, $y + 0.5)}]
        if {$x < $x1} {
            R m4 [expr {$x + $hp - 0.1}] [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        } else {
            R m4 $x1 [expr {$y - 0.5}] [expr {$x - $hp + 0.1}] [expr {$y + 0.5}]
        }
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    if {abs($xm - $xp) < 0.01} {
        R m4 $x1 $top $x2 [expr {$yhead($row) - 0.6}]
    } else {
        R m4 $x1 $top $x2 [expr {$yjog - 0.4}]
        R m4 [expr {min($x1, $xp - 0.4)}] [expr {$yjog - 0.4}] [expr {max($x2, $xp + 0.4)}] [expr {$yjog + 0.4}]
        R m4 [expr {$xp - 0.4}] [expr {$yjog + 0.4}] [expr {$xp + 0.4}] [expr {$yhead($row) - 0.6}]
    }
    if {$bit > 0} {
        V via3 [expr {$x1 + 0.1}] [expr {$ytie($bit) - 0.16}] [expr {$x2 - 0.1}] [expr {$ytie($bit) + 0.16}]
        lappend tiex($bit) $x1 $x2
    }
    lappend pieces [list $bit $xp [expr {[llength $units] + $more}] $row]
}

# Bit 3's unit at column 2, row 3 has a wire of another bit on each side, so
# a short metal5 jumper in the row channel south of it takes it over bit 0's
# wire to the bit 3 wire west of column 2.
set xu [cx 3]; set yu [cy 4]
set yj [expr {$yu - $hu - 1.1}]
set xw [mid $wMl]
R m4 [expr {$xu - 0.7}] [expr {$yu - $hp + 0.1}] [expr {$xu + 0.7}] [expr {$yj - 0.59}]
V via4 [expr {$xu - 0.59}] [expr {$yj - 0.59}] [expr {$xu + 0.59}] [expr {$yj + 0.59}]
V via4 [expr {$xw - 0.59}] [expr {$yj - 0.59}] [expr {$xw + 0.59}] [expr {$yj + 0.59}]
R m5 [expr {$xw - 0.8}] [expr {$yj - 0.8}] [expr {$xu + 0.8}] [expr {$yj + 0.8}]

# the ties, 0.5 um of metal3
foreach k {3 2 1} {
    set xs [lsort -real $tiex($k)]
    R m3 [lindex $xs 0] [expr {$ytie($k) - 0.25}] [lindex $xs end] [expr {$ytie($k) + 0.25}]
}

# -----------------------------------------------------------------------------
# Unit resistors
# -----------------------------------------------------------------------------
# Each switch piece has one res_high_po_2p85 leg per unit above it, drawn as
# one generator cell of that many legs at a 3.33 um pitch inside one guard
# ring. The cells are too wide for one row, so alternate pieces take the two
# rows and each wire or bar passes the other row between its cells. A
# one-unit piece has its own wire, and so 1.5 to 2.5 fF more on its top plate
# node than a unit of a shared wire; its shorter resistor keeps its theta,
# and with it its share of the susceptance, equal to the others'. The legs'
# tops are aligned. The wire lands on the joined top heads, and a metal2 bar
# takes the joined bottom heads down to the piece's drain strap. A bit's bars
# meet on a metal3 drain tie, so that each bit has one resistor and one
# switch as in the schematic. The rings of a row sit on one metal1 line that
# is tied to the vss bars at both sides.
set railx2 [expr {$edge - 0.835}]; set railx1 [expr {-$railx2}]
set n 0
foreach piece $pieces {
    lassign $piece k x units row
    set lk [expr {$units == 1 ? $rk_l1 : $rk_l}]
    set yc [expr {$yr($row) + ($rk_l - $lk) / 2.0}]
    set hb1 [expr {$lk / 2.0 - 0.025}]          ;# head metal1, from the body
    set hb2 [expr {$lk / 2.0 + 2.02}]
    set hx [expr {1.99 + ($units - 1) * 1.665}]
    place sky130_fd_pr__res_high_po_2p85 RK${k}_[incr n] $x $yc $hx [expr {$lk / 2.0 + 2.645}] l $lk nx $units
    set xh [expr {($units - 1) * 1.665 + 1.405}]
    R m1 [expr {$x - $xh}] [expr {$yc + $hb1}] [expr {$x + $xh}] [expr {$yc + $hb2}]
    R m1 [expr {$x - $xh}] [expr {$yc - $hb2}] [expr {$x + $xh}] [expr {$yc - $hb1}]
    # top: the wire comes down to a via stack on the heads
    set yh $yhead($row)
    V via1 [expr {$x - 0.3}] [expr {$yh - 0.8}] [expr {$x + 0.3}] [expr {$yh + 0.4}]
    V via2 [expr {$x - 0.3}] [expr {$yh - 0.8}] [expr {$x + 0.3}] [expr {$yh + 0.4}]
    V via3 [expr {$x - 0.3}] [expr {$yh - 0.8}] [expr {$x + 0.3}] [expr {$yh + 0.4}]
    # bottom: down to the drain strap
    V via1 [expr {$x - 0.3}] [expr {$yc - $hb2 + 0.3}] [expr {$x + 0.3}] [expr {$yc - $hb1 - 0.3}]
    R m2 [expr {$x - 0.4}] [expr {$ys + 1.06}] [expr {$x + 0.4}] [expr {$yc - $hb1 - 0.24}]
    if {$k > 0} {
        V via2 [expr {$x - 0.3}] [expr {$ydrain($k) - 0.15}] [expr {$x + 0.3}] [expr {$ydrain($k) + 0.15}]
        lappend drainx($k) $x
    }
    # ring
    set xg [expr {2.075 + ($units - 1) * 1.665}]
    set yring [expr {$yr($row) + $rk_l / 2.0 + 2.56}]
    V mcon [expr {$x - $xg + 0.2}] $yring [expr {$x + $xg - 0.2}] [expr {$yring + 0.17}]
}
foreach k {3 2 1} {
    set xs [lsort -real $drainx($k)]
    R m3 [expr {[lindex $xs 0] - 0.4}] [expr {$ydrain($k) - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$ydrain($k) + 0.25}]
}
foreach row {0 1} {
    set yring [expr {$yr($row) + $rk_l / 2.0 + 2.56}]   ;# rings' top side, 0.17 um of li
    R m1 $railx1 [expr {$yring - 0.06}] $railx2 [expr {$yring + 0.23}]
    foreach s {-1 1} {
        set x1 [expr {min($s * ($railx2 - 2.0), $s * $railx2)}]; set x2 [expr {$x1 + 2.0}]
        R m1 $x1 [expr {$yring - 0.06}] $x2 [expr {$yring + 0.8}]
        V via1 [expr {$x1 + 0.2}] [expr {$yring + 0.1}] [expr {$x2 - 0.2}] [expr {$yring + 0.6}]
        V via2 [expr {$x1 + 0.2}] [expr {$yring + 0.1}] [expr {$x2 - 0.2}] [expr {$yring + 0.6}]
    }
}

# -----------------------------------------------------------------------------
# R_ref: four legs north of the array, mirror pairs about x = 0
# -----------------------------------------------------------------------------
# Both bars are metal2 under metal3 with via2 along their length, the p2 feed
# is a wide metal4 strap, and vss is labelled at the middle of its bar, where
# the level above returns it, so the termination carries little wiring.
set legs   {-13.5 -4.5 4.5 13.5}
set rbar_h 1.5       ;# p2 and vss bar height
set rfeed_w 4.0      ;# p2 feed width, metal4
# A leg longer than 2.24 um moves its centre north by half the difference, so
# the p2 head and bar stay where the wiring solve has them.
set dl [expr {($rref_l - 2.24) / 2.0}]
set yR [g [expr {$edge + 1.0 + 3.765 + $dl}]]
set n 0
foreach x $legs {
    place sky130_fd_pr__res_high_po_5p73 Rref[incr n] $x $yR 3.43 [expr {3.765 + $dl}] l $rref_l
    # vss end (north): via1 to the vss bar, and the guard ring tied to it
    R m1 [expr {$x - 2.845}] [expr {$yR + $dl + 1.095}] [expr {$x + 2.845}] [expr {$yR + $dl + 3.91}]
    V mcon [expr {$x - 2.8}] [expr {$yR + $dl + 3.68}] [expr {$x + 2.8}] [expr {$yR + $dl + 3.85}]
    V via1 [expr {$x - 2.55}] [expr {$yR + $dl + 1.45}] [expr {$x + 2.55}] [expr {$yR + $dl + 2.75}]
    # p2 end (south): via1 to the p2 bar
    V via1 [expr {$x - 2.55}] [expr {$yR - $dl - 2.75}] [expr {$x + 2.55}] [expr {$yR - $dl - 1.45}]
}
# p2 bar, fed at x = 0 from the array
set pb1 [expr {$yR - $dl - 1.35 - $rbar_h}]; set pb2 [expr {$yR - $dl - 1.35}]
R m2 -16.5 $pb1 16.5 $pb2
R m3 -16.5 $pb1 16.5 $pb2
V via2 -16.3 [expr {$pb1 + 0.1}] 16.3 [expr {$pb2 - 0.1}]
R m4 [expr {-$rfeed_w / 2.0}] $ytop [expr {$rfeed_w / 2.0}] [expr {$pb2 + 0.1}]
V via3 [expr {-$rfeed_w / 2.0 + 0.2}] [expr {$pb1 + 0.1}] [expr {$rfeed_w / 2.0 - 0.2}] [expr {$pb2 - 0.1}]
# vss bar, labelled at its middle and fed from both ends down to the ring
set vb1 [expr {$yR + $dl + 1.35}]; set vb2 [expr {$vb1 + $rbar_h}]
R m2 -18.4 $vb1 18.4 $vb2
R m3 -18.4 $vb1 18.4 $vb2
V via2 -18.2 [expr {$vb1 + 0.1}] 18.2 [expr {$vb2 - 0.1}]
box [g -2.0]um [g $vb1]um [g 2.0]um [g $vb2]um
label vss c metal3
foreach s {-1 1} {
    R m2 [expr {$s * 17.4}] $vb2 [expr {$s * 18.4}] [expr {$edge - 0.7}]
    V via2 [expr {$s * 17.5}] [expr {$edge - 0.635}] [expr {$s * 18.3}] [expr {$edge - 0.235}]
}

# -----------------------------------------------------------------------------
# Switch pieces, gate lines and buffers
# -----------------------------------------------------------------------------
# S_k is drawn as one nfet piece under each of bit k's resistor cells, finger
# fingers of 5 um per unit that the wire collects (so 20 um of width per unit,
# as in the schematic). Drains (odd strips) sit on a metal2 strap that the
# resistors' bar lands on; sources (even strips) go down to the vss rail. Each
# piece's gate comes down on metal2 to its bit's metal3 gate line, which the
# buffer drives.
set yv  [g [expr {$ys - 3.37}]]                   ;# switches' ring contacts, on the vss rail
array set yline {}
set yline(3) [g [expr {$yv - 1.69 - 2.9}]]
set yline(2) [expr {$yline(3) - 1.5}]
set yline(1) [expr {$yline(2) - 1.5}]
set yline(0) [expr {$yline(1) - 1.5}]
set yvb [g [expr {$yline(0) - 0.3 - 1.0 - 0.23}]] ;# buffers' vss rail reference
set yn  [g [expr {$yvb - 1.6 - 1.37 + 0.17}]]     ;# buffer nfet row
set yp  [g [expr {$yn - 4.05}]]                   ;# buffer pfet row
set yg  [g [expr {($yn - 0.89 + $yp + 1.435) / 2.0}]]   ;# gate links

set n 0
foreach piece $pieces {
    lassign $piece k x units
    set N [expr {$finger * $units}]
    set hx [expr {$N * 0.24 + 0.57}]
    place sky130_fd_pr__nfet_01v8 S${k}_[incr n] $x $ys $hx 3.285 w 5 l 0.15 nf $N
    set half [expr {$N * 0.24}]
    for {set s 0} {$s <= $N} {incr s} {
        set xs [expr {$x - $half + $s * 0.48}]
        set yy [expr {($s % 2) ? $ys + 1.25 : $ys - 1.25}]
        R m1 [expr {$xs - 0.16}] [expr {$yy - 0.19}] [expr {$xs + 0.16}] [expr {$yy + 0.19}]
        V via1 [expr {$xs - 0.13}] [expr {$yy - 0.13}] [expr {$xs + 0.13}] [expr {$yy + 0.13}]
    }
    R m2 [expr {min($x - 0.4, $x - $half + 0.32)}] [expr {$ys + 1.06}] [expr {max($x + 0.4, $x + $half - 0.32)}] [expr {$ys + 1.44}]
    R m2 [expr {$x - $half - 0.16}] [expr {$ys - 1.44}] [expr {$x + $half + 0.16}] [expr {$ys - 1.06}]
    # sources down to the vss rail
    R m2 [expr {$x - 0.4}] [expr {$ys - 1.44}] [expr {$x + 0.4}] [expr {$yv - 1.0}]
    V via1 [expr {$x - 0.3}] [expr {$yv - 1.0}] [expr {$x + 0.3}] [expr {$yv - 0.4}]
    # gate: straps over the top and bottom contacts, joined at the west side,
    # and down to the gate line
    set xside [expr {$x - $half - 0.575}]
    set xlast [expr {$x + ($N - 1) / 2.0 * 0.48 + 0.145}]
    R m1 [expr {$xside - 0.225}] [expr {$ys + 2.66}] $xlast [expr {$ys + 2.89}]
    R m1 [expr {$xside - 0.225}] [expr {$ys - 2.89}] [expr {$xlast - 0.48}] [expr {$ys - 2.66}]
    R m1 [expr {$xside - 0.225}] [expr {$ys - 2.89}] [expr {$xside + 0.225}] [expr {$ys + 2.89}]
    V via1 [expr {$xside - 0.13}] [expr {$ys - 0.13}] [expr {$xside + 0.13}] [expr {$ys + 0.13}]
    R m2 [expr {$xside - 0.2}] [expr {$yline($k) - 0.2}] [expr {$xside + 0.2}] [expr {$ys + 0.2}]
    V via2 [expr {$xside - 0.15}] [expr {$yline($k) - 0.15}] [expr {$xside + 0.15}] [expr {$yline($k) + 0.15}]
    lappend linex($k) $xside
    # guard ring's bottom side to the vss rail
    V mcon [expr {$x - $half - 0.3}] $yv [expr {$x + $half + 0.3}] [expr {$yv + 0.17}]
}

# Buffers: inverter A (trimk -> bk) and B (bk -> gk), nfet over pfet, B's
# output rising at xr to its gate line.
# the risers sit halfway between switch pieces
set xr(3) [g [expr {([mid $wL] + [mid $wAl]) / 2.0}]]
set xr(2) [g [expr {([mid $wAr] + $xMp) / 2.0}]]
set xr(1) [g [expr {([mid $wMr] + [mid $wBl]) / 2.0}]]
set xr(0) [g [expr {([mid $wBr] + [mid $wR]) / 2.0}]]
foreach k {3 2 1 0} {
    set xb [expr {$xr($k) - 0.22}]
    set xa [expr {$xb - 4.0}]
    foreach {inv xi} [list A $xa B $xb] {
        place sky130_fd_pr__nfet_01v8 N$inv$k $xi $yn 0.79 1.285 w 1 l 0.15 nf 1
        place sky130_fd_pr__pfet_01v8 P$inv$k $xi $yp 0.79 1.83 w 2 l 0.15 nf 1
        # sources (west strips) through the ring's west side to the rails
        R m1 [expr {$xi - 0.6}] [expr {$yn - 0.2}] [expr {$xi - 0.105}] [expr {$yn + 0.2}]
        R m1 [expr {$xi - 0.935}] [expr {$yn - 0.2}] [expr {$xi - 0.6}] [expr {$yvb + 0.2}]
        V mcon [expr {$xi - 0.875}] [expr {$yn - 0.1}] [expr {$xi - 0.705}] [expr {$yn + 1.0}]
        V mcon [expr {$xi - 0.6}] [expr {$yn + 1.2}] [expr {$xi + 0.6}] [expr {$yn + 1.37}]
        R m1 [expr {$xi - 0.6}] [expr {$yp - 0.2}] [expr {$xi - 0.105}] [expr {$yp + 0.2}]
        R m1 [expr {$xi - 0.935}] [expr {$yp + 0.2}] [expr {$xi - 0.6}] [expr {$yp - 2.2}]
        V mcon [expr {$xi - 0.875}] [expr {$yp - 1.5}] [expr {$xi - 0.705}] [expr {$yp + 0.1}]
        V mcon [expr {$xi - 0.6}] [expr {$yp - 1.915}] [expr {$xi + 0.6}] [expr {$yp - 1.745}]
        # drains (east strips) joined on metal2
        V via1 [expr {$xi + 0.12}] [expr {$yn - 0.13}] [expr {$xi + 0.38}] [expr {$yn + 0.13}]
        V via1 [expr {$xi + 0.12}] [expr {$yp - 0.13}] [expr {$xi + 0.38}] [expr {$yp + 0.13}]
        R m2 [expr {$xi + 0.06}] [expr {$yp - 0.19}] [expr {$xi + 0.44}] [expr {$yn + 0.19}]
        # gates: nfet's south contact to pfet's north contact, input via at yg;
        # the unused contacts' pads grown to metal1's least area
        R m1 [expr {$xi - 0.145}] [expr {$yn + 0.66}] [expr {$xi + 0.145}] [expr {$yn + 0.96}]
        R m1 [expr {$xi - 0.145}] [expr {$yp - 1.505}] [expr {$xi + 0.145}] [expr {$yp - 1.205}]
        R m1 [expr {$xi - 0.145}] [expr {$yp + 1.205}] [expr {$xi + 0.145}] [expr {$yn - 0.66}]
        R m1 [expr {$xi - 0.6}] [expr {$yg - 0.19}] [expr {$xi + 0.145}] [expr {$yg + 0.19}]
        V via1 [expr {$xi - 0.55}] [expr {$yg - 0.13}] [expr {$xi - 0.29}] [expr {$yg + 0.13}]
    }
    # A's output to B's input
    R m2 [expr {$xa + 0.06}] [expr {$yg - 0.2}] [expr {$xb - 0.26}] [expr {$yg + 0.2}]
    # B's output up to the gate line
    R m2 [expr {$xr($k) - 0.2}] $yn [expr {$xr($k) + 0.2}] [expr {$yline($k) + 0.2}]
    V via2 [expr {$xr($k) - 0.15}] [expr {$yline($k) - 0.15}] [expr {$xr($k) + 0.15}] [expr {$yline($k) + 0.15}]
    lappend linex($k) $xr($k)
    # trimk input, down to the cell's south edge
    R m2 [expr {$xa - 1.8}] [expr {$yg - 0.2}] [expr {$xa - 0.26}] [expr {$yg + 0.2}]
    pin trim$k m2 [expr {$xa - 1.8}] [expr {$yp - 4.3}] [expr {$xa - 1.4}] [expr {$yg + 0.2}]
    set bufx1($k) [expr {$xa - 2.0}]
}

# Drain bias diodes: PD_k, a pfet with gate and drain on d_k and source and
# well on b_k, sits in the gap between the resistor rows and the switches,
# where d_k is at hand, so the drain node carries only the device and a short
# metal2 stub to the bit's drain tie (bit 0: to its piece's bar). The long way
# down to the buffers is taken by b_k, a static node, on a metal4 riser that
# lands on the buffers' link (bits 1 to 3) or on a metal3 line from A's drain
# strap (bit 0).
set yt [g [expr {$ydrain(1) - 1.0}]]             ;# risers' upper end, clear of the ties
set yd [g [expr {($ys + 3.285 + $yr(1) - $rk_hy) / 2.0}]]   ;# diode row, mid-gap
foreach k {3 2 1} { set xd($k) [g [expr {$xr($k) - 4.22 + 2.25}]] }
set px0 [lindex [lsearch -index 0 -inline $pieces 0] 1]
set xd(0) [g [expr {$px0 - 2.435}]]
set yb0 [g [expr {$yp + 1.2}]]
foreach k {3 2 1 0} {
    set x $xd($k)
    place sky130_fd_pr__pfet_01v8 PD$k $x $yd 0.79 1.04 w 0.42 l 0.15 nf 1
    # ring to the source
    R m1 [expr {$x - 0.935}] [expr {$yd - 0.19}] [expr {$x - 0.105}] [expr {$yd + 0.19}]
    V mcon [expr {$x - 0.875}] [expr {$yd - 0.17}] [expr {$x - 0.705}] [expr {$yd + 0.17}]
    # gate pads joined to the drain, out east to the drain's via
    R m1 [expr {$x + 0.105}] [expr {$yd - 0.645}] [expr {$x + 0.335}] [expr {$yd + 0.645}]
    R m1 [expr {$x - 0.145}] [expr {$yd + 0.415}] [expr {$x + 1.5}] [expr {$yd + 0.645}]
    R m1 [expr {$x - 0.145}] [expr {$yd - 0.645}] [expr {$x + 0.335}] [expr {$yd - 0.415}]
    V via1 [expr {$x + 1.3}] [expr {$yd + 0.33}] [expr {$x + 1.7}] [expr {$yd + 0.73}]
    # source down to the riser's head
    set r [expr {$x - 0.25}]
    V via1 [expr {$r - 0.15}] [expr {$yd - 0.15}] [expr {$r + 0.15}] [expr {$yd + 0.15}]
    R m2 [expr {$r - 0.2}] [expr {$yt - 0.2}] [expr {$r + 0.2}] [expr {$yd + 0.19}]
    V via2 [expr {$r - 0.15}] [expr {$yt - 0.15}] [expr {$r + 0.15}] [expr {$yt + 0.15}]
    V via3 [expr {$r - 0.16}] [expr {$yt - 0.16}] [expr {$r + 0.16}] [expr {$yt + 0.16}]
    R m3 [expr {$r - 0.3}] [expr {$yt - 0.25}] [expr {$r + 0.3}] [expr {$yt + 0.25}]
    set yland [expr {$k > 0 ? $yg : $yb0}]
    R m4 [expr {$r - 0.2}] [expr {$yland - 0.2}] [expr {$r + 0.2}] [expr {$yt + 0.2}]
    V via3 [expr {$r - 0.16}] [expr {$yland - 0.16}] [expr {$r + 0.16}] [expr {$yland + 0.16}]
    if {$k > 0} {
        V via2 [expr {$r - 0.15}] [expr {$yg - 0.15}] [expr {$r + 0.15}] [expr {$yg + 0.15}]
        R m3 [expr {$r - 0.3}] [expr {$yg - 0.25}] [expr {$r + 0.3}] [expr {$yg + 0.25}]
    }
}
# drains to their ties, bit 0's to its bar
foreach k {3 1} {
    set x [expr {$xd($k) + 1.5}]
    R m2 [expr {$x - 0.2}] [expr {min($ydrain($k), $yd + 0.33) - 0.2}] [expr {$x + 0.2}] [expr {max($ydrain($k), $yd + 0.73) + 0.2}]
}
foreach k {3 2 1} {
    set x [expr {$xd($k) + 1.5}]
    V via2 [expr {$x - 0.15}] [expr {$ydrain($k) - 0.15}] [expr {$x + 0.15}] [expr {$ydrain($k) + 0.15}]
}
R m2 [expr {$xd(0) + 1.3}] [expr {$yd + 0.33}] $px0 [expr {$yd + 0.73}]
# b_0 from A's drain strap
set xt [expr {$xr(0) - 4.22 + 0.25}]
V via2 [expr {$xt - 0.15}] [expr {$yb0 - 0.15}] [expr {$xt + 0.15}] [expr {$yb0 + 0.15}]
R m3 [expr {$xd(0) - 0.45}] [expr {$yb0 - 0.2}] [expr {$xt + 0.2}] [expr {$yb0 + 0.2}]

# gate lines, 0.6 um of metal3
foreach k {3 2 1 0} {
    set xs [lsort -real $linex($k)]
    R m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yline($k) - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$yline($k) + 0.3}]
}

# vss rail under the switches (metal1 over their rings), tied up to the dummy
# band on metal3 at both sides and down to the buffers' vss rail on metal1
R m1 $railx1 [expr {$yv - 1.69}] $railx2 [expr {$yv + 0.23}]
foreach s {-1 1} {
    set x1 [expr {$s * ($railx2 - 2.0)}]; set x2 [expr {$s * $railx2}]
    R m3 $x1 [expr {-$edge + 0.5}] $x2 [expr {$yv - 1.6}]
    V via2 [expr {min($x1, $x2) + 0.2}] [expr {$yv - 1.4}] [expr {max($x1, $x2) - 0.2}] [expr {$yv - 0.4}]
    V via1 [expr {min($x1, $x2) + 0.2}] [expr {$yv - 1.4}] [expr {max($x1, $x2) - 0.2}] [expr {$yv - 0.4}]
}
set bx1 [expr {$bufx1(3) - 1.5}]; set bx2 [expr {$xr(0) + 2.5}]
R m1 $bx1 [expr {$yvb - 1.69}] $bx2 [expr {$yvb + 0.23}]
R m1 $bx1 [expr {$yvb}] [expr {$bx1 + 1.0}] [expr {$yv - 1.5}]
R m1 [expr {$bx2 - 1.0}] [expr {$yvb}] $bx2 [expr {$yv - 1.5}]
# vdd rail under the pfets
R m1 [expr {$bufx1(3) - 1.0}] [expr {$yp - 3.0}] [expr {$xr(0) + 1.5}] [expr {$yp - 1.685}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
pin p2  m4 -1.0 [expr {$edge + 0.2}] 1.0 [expr {$edge + 0.8}]
pin vdd m1 [expr {$bufx1(3) - 1.0}] [expr {$yp - 3.0}] [expr {$bufx1(3) + 1.0}] [expr {$yp - 1.685}]
pin vss m1 [expr {$railx2 - 2.0}] [expr {$yv - 1.69}] $railx2 [expr {$yv + 0.23}]

# -----------------------------------------------------------------------------
# Write, then check
# -----------------------------------------------------------------------------
# The GDS goes first: Magic's full DRC loads a CIF style of its own, under
# which the resistors would lose their RPM layer.
select top cell
cif ostyle gdsii
gds write ref_trim
puts "ref_trim: wrote ref_trim.gds, C_base $cbase um, pitch $P um"
drc on
drc style drc(full)
drc check
drc catchup
puts "ref_trim: Magic DRC errors: [llength [join [dict values [drc listall why]]]]"
quit -noprompt
