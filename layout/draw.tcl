# =============================================================================
# draw.tcl    Drawing procedures shared by the cell scripts
# =============================================================================

# coordinates snapped to the 5 nm grid
proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [sn [expr {min($x1, $x2)}]]um [sn [expr {min($y1, $y2)}]]um \
               [sn [expr {max($x1, $x2)}]]um [sn [expr {max($y1, $y2)}]]um
    paint $layer
}

# a port label on a layer over a rectangle
proc port {text layer x1 y1 x2 y2} {
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    label $text c $layer
}

# via1 on a 0.23 um stripe at x, met1 widened to the via and carried past it
proc stripevia {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# met1 to met3 with via1 and via2 on one area of at least 0.28 um square
proc stack13 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect metal2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    rect metal3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
    rect via1 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
}

# move an instance so that its bounding box is centred at cx cy
proc centre {inst cx cy} {
    select cell $inst
    set b [box values]
    set wu [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set hu [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [sn [expr {$cx - $wu / 2.0}]]um [sn [expr {$cy - $hu / 2.0}]]um
    select clear
}

# Magic's DRC of the top cell, each rule's count and first place printed
# after the cell's name
proc drc_report {name} {
    select top cell
    drc check
    drc catchup
    puts "$name: Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "$name: DRC $why ([llength $boxes]) at [lrange [lindex $boxes 0] 0 3]"
    }
}
